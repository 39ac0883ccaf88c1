"""EVM of the pi/2 carriers: the floor, noise, the fit of gain and timing, a gain slope, the
budget's contributors and the search for the highest output power."""

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import bench_module
from sacpa import MeasurementError, evm
from sacpa.model import Amplifier, Stage, eight_way_from_fit, linear_stage

CASES = Path(__file__).resolve().parent / "cases"
FLAT = (np.array([55e9, 65e9]), np.array([0.0, 0.0]))


@pytest.fixture(scope="module")
def bench():
    return bench_module("evm", "scripts")


def detected_evm(y, points, **fit):
    errors, _, _ = evm.error_vectors(y, points, **fit)
    return evm.evm_db(errors, points)


def flat(offsets):
    return np.ones_like(np.asarray(offsets, dtype=float), dtype=complex)


# floor and noise

@pytest.mark.parametrize("constellation", list(evm.CONSTELLATIONS))
def test_flat_linear_channel_sits_at_the_floor(constellation):
    points = evm.symbols(constellation)
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1, rel=0.05)
    x = evm.filtered(evm.shaped(points), flat)
    assert detected_evm(3.7 * x, points) < -80


def test_constellations_rotate_by_a_quarter_turn():
    points = evm.symbols("pi/2-BPSK", count=64)
    assert np.allclose(np.abs(points.real[::2]), 1) and np.allclose(points.imag[::2], 0)
    assert np.allclose(points.real[1::2], 0) and np.allclose(np.abs(points.imag[1::2]), 1)


def test_known_noise_gives_its_known_evm():
    # 10 mW of output into 50 ohm with a flat density that puts the noise in the symbol rate
    # 20 dB under it: S Rs / (R P) = 0.01
    power, load = 0.01, 50.0
    density = 0.01 * load * power / evm.SYMBOL_RATE
    noise = (np.array([55e9, 65e9]), np.array([density, density]))
    assert evm.noise_evm_db(power, *noise) == pytest.approx(-20, abs=0.05)

    points = evm.symbols("pi/2-QPSK")
    x = math.sqrt(2 * load * power) * evm.shaped(points)
    y = x + evm.noise_envelope(x.size, *noise)
    assert detected_evm(y, points) == pytest.approx(-20, abs=0.3)

    # four times the density is 6 dB more
    y = x + evm.noise_envelope(x.size, noise[0], 4 * noise[1])
    assert detected_evm(y, points) == pytest.approx(-20 + 6.02, abs=0.3)


# the fit

def test_pure_delay_and_phase_vanish_after_the_fit():
    points = evm.symbols("pi/2-16QAM")
    x = evm.shaped(points)
    y = 0.5 * np.exp(1j * 2.1) * evm.delayed(x, 3.37)
    assert detected_evm(y, points) < -60


def test_each_part_of_the_fit_acts():
    points = evm.symbols("pi/2-QPSK")
    x = evm.shaped(points)

    # a phase that only the gain fit removes
    turned = np.exp(1j * 0.6) * x / math.sqrt(evm.SAMPLES_PER_SYMBOL)
    assert detected_evm(turned, points, fit_gain=False, fit_timing=False) > -10
    assert detected_evm(turned, points, fit_timing=False) < -60

    # a delay of half a symbol that only the timing fit removes
    late = evm.delayed(x, evm.SAMPLES_PER_SYMBOL / 2)
    assert detected_evm(late, points, fit_timing=False) > -10
    assert detected_evm(late, points) < -60


def test_known_gain_slope_gives_its_computed_evm():
    # |H| rising linearly by +-12 % across the band. With the matched filter the pulse at
    # symbol m is p_m = integral of RC(f) H(f) exp(j 2 pi f m T) df, and after the best gain
    # EVM^2 = 1 - |p_0|^2 / sum |p_m|^2.
    slope = 0.12

    def response(offsets):
        return 1 + slope * np.asarray(offsets, dtype=float) / evm.BAND + 0j

    rate, beta = evm.SYMBOL_RATE, evm.ROLLOFF
    f = np.linspace(-evm.BAND, evm.BAND, 40001)
    edge = np.abs(f) > (1 - beta) * rate / 2
    raised = np.where(edge, 0.5 * (1 + np.cos(np.pi / (beta * rate) * (np.abs(f) - (1 - beta) * rate / 2))), 1.0)
    m = np.arange(-60, 61)
    pulse = np.trapezoid(raised * response(f) * np.exp(2j * np.pi * np.outer(m, f) / rate), f, axis=1)
    expected = 10 * math.log10(1 - abs(pulse[60]) ** 2 / np.sum(np.abs(pulse) ** 2))

    points = evm.symbols("pi/2-16QAM")
    y = evm.filtered(evm.shaped(points), response)
    assert detected_evm(y, points) == pytest.approx(expected, abs=0.3)
    assert -40 < expected < -20


def test_band_response_is_relative_to_the_carrier():
    f = np.linspace(57e9, 63e9, 13)
    s21 = 5 * np.exp(-2j * np.pi * f * 40e-12) * (1 + (f - 60e9) / 30e9)
    response = evm.band_response(f, s21)
    assert response(0.0) == pytest.approx(1)
    assert abs(response(1e9)) == pytest.approx(1 + 1 / 30, rel=1e-3)
    assert np.angle(response(0.5e9)) == pytest.approx(-2 * np.pi * 0.5e9 * 40e-12, abs=1e-3)


def test_band_response_must_cover_the_band():
    f = np.linspace(59.5e9, 63e9, 8)
    with pytest.raises(MeasurementError, match="not the band"):
        evm.band_response(f, np.ones(8))


# the budget

def compressing_amplifier(weights=(1, 1, 1, 1)):
    stage = Stage(complex(4.0), 1.0, 2.0, 1.0, (0.2,))
    return Amplifier(linear_stage(), stage, complex(1.0), tuple(weights), (1, 1, 1, 1))


def test_budget_contributors_add_as_powers():
    # every contributor within about 20 dB of the others
    amplifier = compressing_amplifier((1.5, 0.5, 1.2j, 0.8))
    noise = (np.array([55e9, 65e9]), np.array([1.6e-13, 1.6e-13]))

    def response(offsets):
        return 1 + 0.12 * np.asarray(offsets, dtype=float) / evm.BAND + 0j

    _, rows = evm.budget(amplifier, response, noise, "pi/2-QPSK", -8.0)
    assert all(-45 < rows[name] < -20 for name in evm.CONTRIBUTORS)
    assert rows["all"] == pytest.approx(rows["sum"], abs=0.5)


def test_equal_cells_have_no_imbalance():
    _, rows = evm.budget(compressing_amplifier(), flat, FLAT, "pi/2-QPSK", -8.0)
    assert rows["imbalance"] < -100


def test_eight_cells_equal_and_unequal():
    stage = Stage(complex(4.0), 1.0, 2.0, 1.0, (0.2,))
    equal = Amplifier(linear_stage(), stage, complex(1.0), (1,) * 8, (1,) * 8)
    _, rows = evm.budget(equal, flat, FLAT, "pi/2-QPSK", -8.0)
    assert rows["imbalance"] < -100
    unequal = Amplifier(linear_stage(), stage, complex(1.0), (1.5, 0.5, 1.2j, 0.8, 1, 1, 1, 1), (1,) * 8)
    _, rows = evm.budget(unequal, flat, FLAT, "pi/2-QPSK", -8.0)
    assert -60 < rows["imbalance"] < -20


def test_compression_grows_with_drive():
    amplifier = compressing_amplifier()
    low = evm.budget(amplifier, flat, FLAT, "pi/2-16QAM", -20.0)[1]["compression"]
    high = evm.budget(amplifier, flat, FLAT, "pi/2-16QAM", -5.0)[1]["compression"]
    assert high > low + 10


# highest output power

def rows(pout, evms):
    return [{"pout_dbm": p, "all": e} for p, e in zip(pout, evms)]


def test_highest_pout_takes_the_upper_crossing():
    # noise above the limit at low power, then met, then compression
    table = rows([0, 2, 4, 6, 8], [-15, -22, -25, -20, -10])
    value, bounded = evm.highest_pout(table, -21)
    assert bounded and value == pytest.approx(4 + 2 * 4 / 5)


def test_highest_pout_never_met_and_unbounded():
    assert evm.highest_pout(rows([0, 1, 2], [-5, -6, -4]), -21) == (None, True)
    assert evm.highest_pout(rows([0, 1, 2], [-30, -29, -28]), -21) == (2.0, False)


def test_highest_pout_needs_a_rising_sweep():
    with pytest.raises(MeasurementError):
        evm.highest_pout(rows([0, 2, 1], [-30, -29, -28]), -21)


# inputs

def test_inputs_from_good_files(bench, tmp_path):
    (tmp_path / "model.json").write_text((CASES / "model_fit_good.json").read_text())
    (tmp_path / "sp.s2p").write_text((CASES / "amp.s2p").read_text())
    amplifier, top, response = bench.read_inputs(tmp_path, tmp_path)
    assert top == pytest.approx(8.0, abs=0.01)
    assert response(0.3e9) == pytest.approx(1)
    assert abs(amplifier.rfout(0.01)) > 0


def test_eight_way_inputs_take_the_match_gain(bench, tmp_path):
    # a match of half the four-way's gain to the driver bases lets 6.02 dB more in before the
    # driver reaches the highest drive of the fit
    fit = json.loads((CASES / "model_fit_good.json").read_text())
    fit["eight_way"] = {"input_gain": [0.5, 0.0], "transimpedance_ratio": [1.0, 0.0],
                        "input_weights": [[1.0, 0.0]] * 8, "output_weights": [[1.0, 0.0]] * 8}
    (tmp_path / "model.json").write_text(json.dumps(fit))
    (tmp_path / "sp.s2p").write_text((CASES / "amp.s2p").read_text())
    four, top4, _ = bench.read_inputs(tmp_path, tmp_path)
    eight, top8, _ = bench.read_inputs(tmp_path, tmp_path, eight_way_from_fit)
    assert top8 - top4 == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert len(eight.input_weights) == 8
    # with equal cells in both, twice the EMF gives the eight-way the four-way's output
    even = replace(four, input_weights=(1,) * 4, output_weights=(1,) * 4)
    assert abs(eight.rfout(0.02)) == pytest.approx(abs(even.rfout(0.01)), rel=1e-9)


@pytest.mark.parametrize("broken, match", [
    ("no_fit", "model.json"),
    ("garbled_fit", "model.json"),
    ("no_s2p", "no such file"),
    ("garbled_s2p", "sp.s2p"),
    ("narrow_s2p", "not the band"),
])
def test_missing_or_garbled_inputs_fail(bench, tmp_path, broken, match):
    fit = {"garbled_fit": CASES / "model_fit_garbled.json"}.get(broken, CASES / "model_fit_good.json")
    s2p = {"garbled_s2p": CASES / "garbled.s2p"}.get(broken, CASES / "amp.s2p")
    if broken != "no_fit":
        (tmp_path / "model.json").write_text(fit.read_text())
    if broken != "no_s2p":
        text = s2p.read_text()
        if broken == "narrow_s2p":
            text = "\n".join(line for line in text.splitlines() if not line.startswith("70e9"))
        (tmp_path / "sp.s2p").write_text(text)
    with pytest.raises(MeasurementError, match=match):
        bench.read_inputs(tmp_path, tmp_path)
