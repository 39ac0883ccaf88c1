"""Edges, per-period envelopes and wake-up time."""

import math

import numpy as np

from sacpa import MeasurementError
from sacpa.waves import as_record, carrier, resample, whole


def crossing(t, y, level, rising=True, after=None):
    """First time y crosses `level` in the given direction, interpolated linearly."""
    t, y = as_record(t, y)
    level = float(level)
    if after is not None:
        after = float(after)
        if not math.isfinite(after) or after < t[0] or after >= t[-1]:
            raise MeasurementError(f"{after!r} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s")
        value = np.interp(after, t, y)
        keep = t > after
        t = np.concatenate(([after], t[keep]))
        y = np.concatenate(([value], y[keep]))

    before, past = y[:-1], y[1:]
    if rising:
        found = np.flatnonzero((before < level) & (past >= level))
    else:
        found = np.flatnonzero((before > level) & (past <= level))
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:.6g}")

    k = found[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def enable_spans(t, enable):
    """(rise, fall) times of each on span of an enable record, crossing half its peak. A span
    still on at the end of the record falls at its last time."""
    t, enable = as_record(t, enable)
    half = float(np.max(enable)) / 2
    spans, after = [], t[0]
    while True:
        try:
            rise = crossing(t, enable, half, rising=True, after=after)
        except MeasurementError:
            break
        fall = crossing(t, enable, half, rising=False, after=rise) if np.min(enable[t > rise]) < half else t[-1]
        spans.append((rise, fall))
        after = fall
        if fall >= t[-1]:
            break
    return spans


def envelope(t, v, f0, start, stop):
    """Fundamental amplitude in each whole period from `start`, as (t_mid, amplitude)."""
    f0 = carrier(f0)
    start, stop = float(start), float(stop)
    span = (stop - start) * f0
    if not math.isfinite(span) or span < 1 - 1e-6:
        raise MeasurementError(f"no whole period between {start:.6g} and {stop:.6g} s")

    periods = math.floor(span + 1e-6)
    points_per_period = 64
    t_uniform, v_uniform = resample(t, v, f0, start, periods, points_per_period)
    rotation = np.exp(-2j * np.pi * f0 * t_uniform).reshape(periods, points_per_period)
    blocks = v_uniform.reshape(periods, points_per_period)
    amplitude = abs(2 * np.mean(blocks * rotation, axis=1))
    t_mid = start + (np.arange(periods) + 0.5) / f0
    return t_mid, amplitude


def wake_time(t, v_out, f0, t_enable, tolerance_db=1.0, settled_periods=20):
    """Time from t_enable until the output amplitude stays within tolerance_db of settled.

    The amplitude is taken in each whole period after t_enable, and its settled value is
    the mean over the last settled_periods periods. The entry is interpolated between
    period midpoints. A record whose last settled_periods periods are not all within
    tolerance has not settled and fails, and so does one that is within tolerance from
    its first period, because then it shows no wake-up at all.
    """
    t, v_out = as_record(t, v_out)
    f0 = carrier(f0)
    settled_periods = whole(settled_periods, "settled periods")
    t_enable = float(t_enable)
    if not math.isfinite(t_enable) or t_enable < t[0] or t_enable >= t[-1]:
        raise MeasurementError(f"no record after the enable edge at {t_enable!r} s")
    if not math.isfinite(tolerance_db) or tolerance_db <= 0:
        raise MeasurementError(f"bad tolerance {tolerance_db!r} dB")

    t_mid, amplitude = envelope(t, v_out, f0, t_enable, t[-1])
    if amplitude.size <= settled_periods:
        raise MeasurementError(
            f"{amplitude.size} periods after enable, need more than {settled_periods}"
        )
    settled = float(np.mean(amplitude[-settled_periods:]))
    if settled <= 0:
        raise MeasurementError("no output carrier at the end of the record")

    # entry into the band
    ratio = amplitude / settled
    upper = 10 ** (tolerance_db / 20)
    lower = 1 / upper
    outside = np.flatnonzero((ratio < lower) | (ratio > upper))
    if outside.size == 0:
        raise MeasurementError("output within tolerance from the enable edge, no wake-up seen")
    last = outside[-1]
    if last >= amplitude.size - settled_periods:
        raise MeasurementError(
            f"output amplitude has not settled within {tolerance_db} dB by the end of the record"
        )

    bound = lower if ratio[last] < lower else upper
    fraction = (bound - ratio[last]) / (ratio[last + 1] - ratio[last])
    entry = t_mid[last] + fraction * (t_mid[last + 1] - t_mid[last])
    return float(entry - t_enable)


def worst(values, larger_is_worse=True):
    """The (name, value) pair that is worst, the largest unless larger_is_worse is False."""
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    checked = {}
    for name, value in values.items():
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{name}: bad value {value!r}") from error
        if math.isnan(value):
            raise MeasurementError(f"{name}: NaN")
        checked[name] = value
    pick = max if larger_is_worse else min
    name = pick(checked, key=checked.get)
    return name, checked[name]
