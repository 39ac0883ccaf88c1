"""Whether a large-signal run has reached its thermal steady state."""

import numpy as np

from sacpa import MeasurementError
from sacpa.power import phasor
from sacpa.waves import as_record, periods_window


def amplitude_db(t, v, f0, end, periods=20):
    """20 log10 of the fundamental amplitude over the `periods` whole periods ending at `end`."""
    start, _ = periods_window(t, f0, periods, end)
    amplitude = abs(phasor(t, v, f0, start, periods))
    if amplitude == 0:
        raise MeasurementError("no fundamental in the window")
    return float(20 * np.log10(amplitude))


def settling(t, v, f0, periods=20, lag=5.5e-9, tolerance_db=0.02):
    """Compare the last `periods` periods with the same window `lag` earlier.

    Returns (settled, change_db), change_db being the last window minus the earlier one.
    The lag is one npn13G2 thermal time constant. Two adjacent 20-period windows would see
    only 6% of the remaining self-heating tail and pass with 0.3 dB still to come.
    """
    (t,) = as_record(t)
    if not np.isfinite(lag) or lag <= 0:
        raise MeasurementError(f"bad lag {lag!r} s")
    end = t[-1]
    change = amplitude_db(t, v, f0, end, periods) - amplitude_db(t, v, f0, end - lag, periods)
    return bool(abs(change) <= tolerance_db), float(change)


def require_settled(t, v, f0):
    """The settling change in dB of a run that passes the settling test; an unsettled run fails."""
    settled, change = settling(t, v, f0)
    if not settled:
        raise MeasurementError(f"output not settled: last window {change:+.3f} dB from 5.5 ns earlier")
    return change
