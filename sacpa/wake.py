"""Edges, per-period envelopes, wake-up and power-down times."""

import math

import numpy as np

from sacpa import MeasurementError
from sacpa.waves import as_record, carrier, resample, whole

SETTLED_PERIODS = 20

# an output this far below its settled level counts as powered down
POWER_DOWN_DB = 20.0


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


def settled_level(t, v_out, f0, start, stop=None, periods=SETTLED_PERIODS):
    """Mean amplitude over the last `periods` of the whole periods from start to stop."""
    return _settled_envelope(t, v_out, f0, start, stop, periods)[2]


def wake_time(t, v_out, f0, t_enable, stop=None, tolerance_db=1.0, settled_periods=SETTLED_PERIODS):
    """Time from t_enable until the output amplitude last enters tolerance_db of settled.

    The amplitude is taken in each whole period from t_enable to stop (the end of the
    record by default), and its settled value is the mean over the last settled_periods
    periods. The entry is interpolated between period midpoints. An output that never
    leaves the band takes no time, and one whose last settled_periods periods are not all
    within it has not settled and fails.
    """
    t_mid, amplitude, settled = _settled_envelope(t, v_out, f0, t_enable, stop, settled_periods)
    if not math.isfinite(tolerance_db) or tolerance_db <= 0:
        raise MeasurementError(f"bad tolerance {tolerance_db!r} dB")

    # last entry into the band
    ratio = amplitude / settled
    upper = 10 ** (tolerance_db / 20)
    lower = 1 / upper
    outside = np.flatnonzero((ratio < lower) | (ratio > upper))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= amplitude.size - settled_periods:
        raise MeasurementError(
            f"output amplitude has not settled within {tolerance_db} dB by {t_mid[-1]:.6g} s"
        )

    bound = lower if ratio[last] < lower else upper
    fraction = (bound - ratio[last]) / (ratio[last + 1] - ratio[last])
    entry = t_mid[last] + fraction * (t_mid[last + 1] - t_mid[last])
    return float(entry - t_enable)


def fall_depth(t, v_out, f0, level, start, stop):
    """How far in dB the output falls below `level`, from the lowest amplitude of the whole
    periods between start and stop."""
    level = _positive(level, "level")
    _, amplitude = envelope(t, v_out, f0, start, stop)
    lowest = float(np.min(amplitude))
    if lowest <= 0:
        raise MeasurementError(f"no output carrier at all between {start:.6g} and {stop:.6g} s")
    return 20 * math.log10(level / lowest)


def fall_time(t, v_out, f0, t_enable, t_disable, stop=None, depth_db=POWER_DOWN_DB,
              settled_periods=SETTLED_PERIODS):
    """Time from t_disable until the output amplitude first falls depth_db below the level
    that it settled to after t_enable, in whole periods from t_disable to stop."""
    settled = settled_level(t, v_out, f0, t_enable, t_disable, settled_periods)
    depth_db = _positive(depth_db, "depth in dB")
    t, v_out = as_record(t, v_out)
    stop = t[-1] if stop is None else float(stop)
    t_mid, amplitude = envelope(t, v_out, f0, t_disable, stop)

    ratio = amplitude / settled
    floor = 10 ** (-depth_db / 20)
    below = np.flatnonzero(ratio <= floor)
    if below.size == 0:
        raise MeasurementError(
            f"output falls only {20 * math.log10(1 / np.min(ratio)):.3g} dB of {depth_db:g} dB "
            f"between {t_disable:.6g} and {stop:.6g} s"
        )

    # A fall within the first period is interpolated from the settled level at the edge.
    first = below[0]
    if first == 0:
        t_before, before = float(t_disable), 1.0
    else:
        t_before, before = t_mid[first - 1], ratio[first - 1]
    fraction = (before - floor) / (before - ratio[first])
    return float(t_before + fraction * (t_mid[first] - t_before) - t_disable)


def _settled_envelope(t, v_out, f0, start, stop, periods):
    t, v_out = as_record(t, v_out)
    f0 = carrier(f0)
    periods = whole(periods, "settled periods")
    start = float(start)
    if not math.isfinite(start) or start < t[0] or start >= t[-1]:
        raise MeasurementError(f"no record after the enable edge at {start!r} s")
    stop = t[-1] if stop is None else float(stop)
    if not math.isfinite(stop) or stop <= start or stop > t[-1]:
        raise MeasurementError(f"bad end {stop!r} s for a span from {start:.6g} s")

    t_mid, amplitude = envelope(t, v_out, f0, start, stop)
    if amplitude.size < periods:
        raise MeasurementError(f"{amplitude.size} periods after enable, need {periods}")
    settled = float(np.mean(amplitude[-periods:]))
    if settled <= 0:
        raise MeasurementError(f"no output carrier before {stop:.6g} s")
    return t_mid, amplitude, settled


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"bad {what} {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise MeasurementError(f"bad {what} {value!r}")
    return number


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
