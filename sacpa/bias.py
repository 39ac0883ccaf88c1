"""DC currents from a transient, and the spread of the four cells."""

import math

import numpy as np

from sacpa import MeasurementError
from sacpa.waves import as_record


def window_mean(t, y, window, end=None):
    """Time average of y over the `window` seconds ending at `end` (the record's end)."""
    t, y = as_record(t, y)
    window = float(window)
    stop = t[-1] if end is None else float(end)
    start = stop - window
    if not (math.isfinite(window) and window > 0):
        raise MeasurementError(f"bad window {window!r} s")
    if not math.isfinite(stop) or start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s"
        )
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, t, y), grid) / window)


def settled_mean(t, y, window, lag, tolerance):
    """Mean over the last `window`, which must agree with the same window `lag` earlier.

    The tolerance is relative to the larger of the two means. A record that still drifts
    fails, because a failed operating point leaves the run starting far from its DC state.
    """
    late = window_mean(t, y, window)
    early = window_mean(t, y, window, as_record(t)[0][-1] - lag)
    scale = max(abs(late), abs(early))
    if abs(late - early) > tolerance * scale:
        raise MeasurementError(f"not settled: {early:.6g} then {late:.6g} {lag:.3g} s later")
    return late


def spread_pct(values):
    """(max - min) / mean of the values, in percent."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"bad values {values!r}") from error
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need two or more finite values, got {values!r}")
    mean = float(np.mean(values))
    if not mean > 0:
        raise MeasurementError(f"mean {mean:.6g} is not positive")
    return float(100 * (np.max(values) - np.min(values)) / mean)


def gain_db(output, node):
    """20 log10 |output / node| of two AC phasors."""
    output, node = complex(output), complex(node)
    if not (np.isfinite(output) and np.isfinite(node)) or output == 0 or node == 0:
        raise MeasurementError(f"no gain from {output!r} over {node!r}")
    return float(20 * np.log10(abs(output / node)))


def phase_spread_deg(phasors):
    """Largest minus least phase of the phasors, in degrees, each taken from their mean
    direction so that a set straddling +-180 degrees is not read as 360 degrees apart."""
    try:
        phasors = np.asarray(phasors, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"bad phasors {phasors!r}") from error
    if phasors.ndim != 1 or phasors.size < 2 or not np.all(np.isfinite(phasors)) or np.any(phasors == 0):
        raise MeasurementError(f"need two or more finite, nonzero phasors, got {phasors!r}")
    unit = phasors / np.abs(phasors)
    mean = unit.mean()
    if abs(mean) < 1e-6:
        raise MeasurementError("phasors with no mean direction")
    offsets = np.angle(unit / mean, deg=True)
    return float(offsets.max() - offsets.min())
