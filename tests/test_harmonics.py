import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.power import harmonic_levels
from sacpa.waves import read_wrdata

F0 = 60e9


def carrier(t, levels_dbc, amplitude=0.5, offset=0.9):
    """Offset plus a fundamental and harmonics at the given dBc, each with its own phase."""
    omega = 2 * np.pi * F0
    v = offset + amplitude * np.cos(omega * t + 0.4)
    for order, level in levels_dbc.items():
        v = v + amplitude * 10 ** (level / 20) * np.cos(order * omega * t + 0.3 * order - 1.0)
    return v


def test_known_levels(uneven_time):
    t = uneven_time(30.37 / F0, 1 / (100 * F0))
    levels = harmonic_levels(t, carrier(t, {2: -13.9, 3: -21.5}), F0, 20)
    assert levels[2] == pytest.approx(-13.9, abs=0.1)
    assert levels[3] == pytest.approx(-21.5, abs=0.1)


def test_amplitude_ratio_and_order(uneven_time):
    # an amplitude ratio of 0.1 is -20 dBc, not -10 (10 log) or -40 (power in 20 log)
    t = uneven_time(25 / F0, 1 / (100 * F0))
    levels = harmonic_levels(t, carrier(t, {2: -20.0, 3: -40.0}), F0, 20)
    assert levels[2] == pytest.approx(-20.0, abs=0.1)
    assert levels[3] == pytest.approx(-40.0, abs=0.1)

    swapped = harmonic_levels(t, carrier(t, {2: -40.0, 3: -20.0}), F0, 20)
    assert swapped[2] == pytest.approx(-40.0, abs=0.1)
    assert swapped[3] == pytest.approx(-20.0, abs=0.1)


def test_window_is_the_last_periods(uneven_time):
    # HD2 only in the last 20 periods
    t = uneven_time(40 / F0, 1 / (100 * F0))
    v = np.where(t > 20 / F0, carrier(t, {2: -15.0}), carrier(t, {2: -35.0}))
    assert harmonic_levels(t, v, F0, 20, orders=(2,))[2] == pytest.approx(-15.0, abs=0.1)


def test_short_or_bad_records_fail(uneven_time, tmp_path):
    t = uneven_time(25 / F0, 1 / (100 * F0))
    v = carrier(t, {2: -14.0, 3: -21.0})
    with pytest.raises(MeasurementError):
        harmonic_levels(t[t < 15 / F0], v[t < 15 / F0], F0, 20)
    with pytest.raises(MeasurementError):
        harmonic_levels(t, np.where(t > 22 / F0, np.nan, v), F0, 20)
    with pytest.raises(MeasurementError):
        harmonic_levels(t, v[:-3], F0, 20)
    with pytest.raises(MeasurementError):
        harmonic_levels(t, np.full_like(t, 0.9), F0, 20)
    with pytest.raises(MeasurementError):
        harmonic_levels(t, v, F0, 20, orders=(1,))

    garbled = tmp_path / "pout.dat"
    garbled.write_text("time v(rfout)\n0 0.9\n1e-12 0.91 0.3\n2e-12 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled)
