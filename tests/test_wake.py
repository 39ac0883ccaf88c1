import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.wake import crossing, enable_spans, envelope, wake_time, worst

F0 = 60e9
T_ENABLE = 1e-9
TAU = 2e-9


def test_crossing_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(t, y, 0.25) == pytest.approx(0.25)
    assert crossing(t, y, 0.25, rising=False) == pytest.approx(1.75)
    assert crossing(t, y, 0.25, after=0.5) == pytest.approx(2.25)
    assert crossing(t, y, 0.25, after=2.1) == pytest.approx(2.25)
    assert crossing(t, y, 0.25, rising=False, after=2.0) == pytest.approx(3.75)
    with pytest.raises(MeasurementError):
        crossing(t, y, 1.5)
    with pytest.raises(MeasurementError):
        crossing(t, y, 0.25, rising=False, after=3.9)


def test_envelope(uneven_time):
    t = uneven_time(1e-9, 1 / (64 * F0))
    t_mid, amplitude = envelope(t, 0.3 * np.sin(2 * np.pi * F0 * t) + 0.2, F0, 0.1e-9, 0.9e-9)
    assert t_mid.size == 48
    assert t_mid[0] == pytest.approx(0.1e-9 + 0.5 / F0)
    assert amplitude == pytest.approx(np.full(48, 0.3), abs=1e-3)


def enabled_carrier(time, extra=0.0):
    rise = np.where(time > T_ENABLE, 1 - np.exp(-(time - T_ENABLE) / TAU), 0.0)
    return 0.4 * (rise + extra) * np.sin(2 * np.pi * F0 * time)


def test_wake_time_of_known_rise(uneven_time):
    t = uneven_time(41e-9, 1 / (40 * F0))
    expected = -TAU * np.log(1 - 10 ** (-1 / 20))
    assert wake_time(t, enabled_carrier(t), F0, T_ENABLE) == pytest.approx(expected, abs=5e-12)
    assert expected == pytest.approx(4.438e-9, abs=1e-12)


def test_wake_never_settled_fails(uneven_time):
    t = uneven_time(41e-9, 1 / (40 * F0))
    wobble = 0.3 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasurementError, match="not settled"):
        wake_time(t, enabled_carrier(t, wobble), F0, T_ENABLE)


def test_wake_without_record_fails(uneven_time):
    t = uneven_time(41e-9, 1 / (40 * F0))
    with pytest.raises(MeasurementError):
        wake_time(t, enabled_carrier(t), F0, 41e-9)
    with pytest.raises(MeasurementError):
        wake_time(t, enabled_carrier(t), F0, t[-1] - 10 / F0)
    with pytest.raises(MeasurementError, match="no wake-up"):
        wake_time(t, 0.4 * np.sin(2 * np.pi * F0 * t), F0, T_ENABLE)


def test_worst_in_both_orders():
    assert worst({"a": 1.2, "b": 1.5}) == ("b", 1.5)
    assert worst({"b": 1.5, "a": 1.2}) == ("b", 1.5)
    assert worst({"a": 1.2, "b": 1.5}, larger_is_worse=False) == ("a", 1.2)
    assert worst({"b": 1.5, "a": 1.2}, larger_is_worse=False) == ("a", 1.2)
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"a": 1.2, "b": float("nan")})


def test_enable_spans():
    # on from 1 to 3 ns and from 5 ns to the end of the record
    t = np.linspace(0, 8e-9, 801)
    enable = np.where(((t > 1e-9) & (t < 3e-9)) | (t > 5e-9), 1.2, 0.0)
    spans = enable_spans(t, enable)
    assert len(spans) == 2
    assert spans[0] == pytest.approx((1.0e-9, 3.0e-9), abs=2e-11)
    assert spans[1] == pytest.approx((5.0e-9, 8.0e-9), abs=2e-11)
    assert enable_spans(t, np.zeros_like(t) + np.where(t > 0, 0, 1)) == []
