import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.power import (
    available_power, dbm, dc_power, fundamental_power, pae, phasor, watts,
)
from sacpa.waves import read_wrdata

F0 = 60e9


@pytest.fixture
def carrier_record(uneven_time):
    t = uneven_time(30.37 / F0, 1 / (100 * F0))
    omega = 2 * np.pi * F0
    offset = 0.3 + 0.2 * np.cos(2 * omega * t + 1.1)
    return t, offset + 0.5 * np.cos(omega * t + 0.7), offset


def test_sine_of_known_power(carrier_record):
    t, v, offset = carrier_record
    assert dbm(fundamental_power(t, v, F0, 50, 20)) == pytest.approx(3.979, abs=0.01)

    # twice the amplitude is four times the power
    doubled = offset + 2 * (v - offset)
    assert dbm(fundamental_power(t, doubled, F0, 50, 20)) == pytest.approx(9.999, abs=0.01)
    assert fundamental_power(t, v, F0, 100, 20) == pytest.approx(1.25e-3, rel=0.003)


def test_phasor_phase_and_harmonic(carrier_record):
    t, v, _ = carrier_record
    start = t[-1] - 20 / F0
    assert phasor(t, v, F0, start, 20) == pytest.approx(0.5 * np.exp(0.7j), abs=1e-3)
    assert phasor(t, v, F0, start, 20, harmonic=2) == pytest.approx(0.2 * np.exp(1.1j), abs=1e-3)
    assert abs(phasor(t, v, F0, start, 20, harmonic=3)) < 1e-3


def test_phasor_matches_ngspice_ac(cases):
    tran = read_wrdata(cases / "wrdata_tran.txt")
    ac = read_wrdata(cases / "wrdata_ac.txt")
    t = tran["time"]
    gain = phasor(t, tran["v(out)"], 1e9, 1e-9, 1) / phasor(t, tran["v(in)"], 1e9, 1e-9, 1)
    assert gain == pytest.approx(ac["v(out)"][2], abs=2e-3)


def test_available_power_and_dbm():
    assert available_power(1.0, 50) == pytest.approx(2.5e-3)
    v_source = np.sqrt(8 * 50 * watts(4.0))
    assert dbm(available_power(v_source, 50)) == pytest.approx(4.0)
    assert watts(dbm(0.0126)) == pytest.approx(0.0126)
    for bad in (0.0, -1e-3, float("nan")):
        with pytest.raises(MeasurementError):
            dbm(bad)


def test_pae():
    assert pae(10e-3, 2.5e-3, 75e-3) == pytest.approx(10.0)
    assert pae(2.5e-3, 10e-3, 75e-3) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError):
        pae(10e-3, 2.5e-3, 0.0)


def test_dc_power_sign_and_ripple(uneven_time):
    t = uneven_time(25 / F0, 1 / (80 * F0))
    ripple = np.cos(2 * np.pi * F0 * t)

    # supplies delivering power show negative source currents
    vcc, i_vcc = 0.9 + 0.1 * ripple, -(14e-3 + 4e-3 * ripple)
    i_vdd12 = np.full_like(t, -2e-3)
    p = dc_power(t, [(vcc, i_vcc), (1.2, i_vdd12)], F0, 20)
    assert p == pytest.approx(0.9 * 14e-3 + 0.1 * 4e-3 / 2 + 1.2 * 2e-3, rel=1e-3)
    assert dc_power(t, [(vcc, -i_vcc)], F0, 20) == pytest.approx(-12.8e-3, rel=1e-3)


def test_bad_inputs_fail(carrier_record):
    t, v, _ = carrier_record
    with pytest.raises(MeasurementError):
        fundamental_power(t, v, F0, 50, 31)
    with pytest.raises(MeasurementError):
        fundamental_power(t, np.where(t > t[-1] / 2, np.nan, v), F0, 50, 20)
    with pytest.raises(MeasurementError):
        fundamental_power(t, v, F0, 0, 20)
    with pytest.raises(MeasurementError):
        phasor(t, v, F0, 0, 20.5)
    with pytest.raises(MeasurementError):
        dc_power(t, [(0.9, v[:-1])], F0, 20)
    with pytest.raises(MeasurementError):
        dc_power(t, [], F0, 20)
