import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.settle import amplitude_db, require_settled, settling

F0 = 60e9
TAU = 5.5e-9
STOP = 8e-9


def thermal_record(time, tail_db):
    """Carrier whose amplitude approaches 1 as 1 - a exp(-t / TAU), tail_db short at STOP."""
    a = (1 - 10 ** (-tail_db / 20)) * np.exp(STOP / TAU)
    amplitude = 1 - a * np.exp(-time / TAU)
    return amplitude, amplitude * np.sin(2 * np.pi * F0 * time)


def test_thermal_tail_is_unsettled(uneven_time):
    t = uneven_time(STOP, 1 / (64 * F0))
    amplitude, v = thermal_record(t, 0.3)
    settled, change = settling(t, v, F0)
    assert not settled

    middle = t[-1] - 10 / F0
    earlier = np.interp(middle - TAU, t, amplitude)
    expected = 20 * np.log10(np.interp(middle, t, amplitude) / earlier)
    assert change == pytest.approx(expected, abs=0.005)
    assert change > 0.4

    # adjacent windows miss the same tail
    assert settling(t, v, F0, lag=20 / F0)[0]


def test_flat_record_is_settled(uneven_time):
    t = uneven_time(STOP, 1 / (64 * F0))
    settled, change = settling(t, 0.8 * np.sin(2 * np.pi * F0 * t + 0.3), F0)
    assert settled and abs(change) < 1e-3


def test_amplitude_db(uneven_time):
    t = uneven_time(1e-9, 1 / (64 * F0))
    v = 0.5 * np.cos(2 * np.pi * F0 * t) + 0.1
    assert amplitude_db(t, v, F0, t[-1]) == pytest.approx(-6.0206, abs=0.01)


def test_short_record_fails(uneven_time):
    t = uneven_time(5.7e-9, 1 / (64 * F0))
    with pytest.raises(MeasurementError):
        settling(t, np.sin(2 * np.pi * F0 * t), F0)
    with pytest.raises(MeasurementError):
        amplitude_db(t, np.zeros_like(t), F0, t[-1])


def test_require_settled(uneven_time):
    t = uneven_time(STOP, 1 / (64 * F0))
    _, tail = thermal_record(t, 0.3)
    with pytest.raises(MeasurementError, match="not settled"):
        require_settled(t, tail, F0)
    flat = np.sin(2 * np.pi * F0 * t)
    assert abs(require_settled(t, flat, F0)) < 0.02
