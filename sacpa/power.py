"""Carrier phasors, output and DC power, PAE."""

import math

import numpy as np

from sacpa import MeasurementError
from sacpa.waves import as_record, carrier, periods_window, resample, whole


def phasor(t, v, f0, start, periods, harmonic=1):
    """Peak-amplitude phasor of harmonic n of v over whole periods from `start`.

    The phase is referred to t = 0, so v = Re(V exp(j n 2 pi f0 t)).
    """
    harmonic = whole(harmonic, "harmonic")
    f0 = carrier(f0)
    points_per_period = max(64, 8 * harmonic)
    t_uniform, v_uniform = resample(t, v, f0, start, periods, points_per_period)
    rotation = np.exp(-2j * np.pi * harmonic * f0 * t_uniform)
    return complex(2 * np.mean(v_uniform * rotation))


def fundamental_power(t, v, f0, r_load, periods, end=None):
    """Fundamental power into r_load from the voltage across it, |V1|^2 / (2 r_load)."""
    r_load = _positive(r_load, "load resistance")
    start, _ = periods_window(t, f0, periods, end)
    return abs(phasor(t, v, f0, start, periods)) ** 2 / (2 * r_load)


def harmonic_levels(t, v, f0, periods, orders=(2, 3), end=None):
    """Amplitude of each harmonic in `orders` relative to the fundamental, in dBc.

    Taken over the last `periods` whole periods ending at `end`, the window that
    fundamental_power uses. Linear interpolation between ngspice's steps h lowers
    harmonic n by about (pi n f0 h)^2 / 3, so at a 0.4 ps step cap HD3 reads about
    0.13 dB low.
    """
    start, _ = periods_window(t, f0, periods, end)
    fundamental = abs(phasor(t, v, f0, start, periods))

    # rounding leaves a flat record a fundamental near 1e-17 of its level
    if not fundamental > 1e-9 * np.max(np.abs(v)):
        raise MeasurementError("no fundamental in the window")
    levels = {}
    for order in orders:
        order = whole(order, "harmonic")
        if order < 2:
            raise MeasurementError(f"harmonic {order} is not above the fundamental")
        amplitude = abs(phasor(t, v, f0, start, periods, order))
        if not amplitude > 0:
            raise MeasurementError(f"no harmonic {order} in the window")
        levels[order] = float(20 * np.log10(amplitude / fundamental))
    return levels


def available_power(v_source_peak, r_source):
    """Available power of a Thevenin source of open-circuit peak amplitude Vs, |Vs|^2 / (8 Rs)."""
    r_source = _positive(r_source, "source resistance")
    amplitude = abs(complex(v_source_peak))
    if not math.isfinite(amplitude):
        raise MeasurementError(f"bad source amplitude {v_source_peak!r}")
    return amplitude**2 / (8 * r_source)


def dbm(p_watts):
    p = np.asarray(p_watts, dtype=float)
    if not np.all(np.isfinite(p)) or np.any(p <= 0):
        raise MeasurementError(f"power {p_watts!r} has no dBm value")
    result = 10 * np.log10(p / 1e-3)
    return float(result) if result.ndim == 0 else result


def watts(p_dbm):
    p = np.asarray(p_dbm, dtype=float)
    if not np.all(np.isfinite(p)):
        raise MeasurementError(f"bad power {p_dbm!r} dBm")
    result = 1e-3 * 10 ** (p / 10)
    return float(result) if result.ndim == 0 else result


def dc_power(t, currents_and_voltages, f0, periods, end=None):
    """Power delivered by the supplies, averaged over whole periods.

    Takes (v, i) pairs, each an array on t or a constant. The current is the one
    ngspice reports for the supply's source (i(vcc)), which flows into its + node, so
    a supply delivering power has a negative i. We return -mean(sum v i), which is
    positive for supplies that deliver power.
    """
    pairs = list(currents_and_voltages)
    if not pairs:
        raise MeasurementError("no supplies given")
    (t,) = as_record(t)

    product = np.zeros_like(t)
    for pair in pairs:
        try:
            v, i = pair
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"expected a (v, i) pair, got {pair!r}") from error
        v, i = (np.full(t.shape, x) if np.ndim(x) == 0 else x for x in (v, i))
        _, v, i = as_record(t, v, i)
        product += v * i

    start, _ = periods_window(t, f0, periods, end)
    _, p_uniform = resample(t, product, f0, start, periods)
    return float(-np.mean(p_uniform))


def pae(p_out, p_in_available, p_dc):
    """Power-added efficiency in percent, counting the input as available source power."""
    p_dc = _positive(p_dc, "DC power")
    p_out, p_in_available = (float(x) for x in (p_out, p_in_available))
    if not (math.isfinite(p_out) and math.isfinite(p_in_available)):
        raise MeasurementError("NaN or infinite power in PAE")
    return 100 * (p_out - p_in_available) / p_dc


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"bad {what} {value!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} must be positive, got {value!r}")
    return value
