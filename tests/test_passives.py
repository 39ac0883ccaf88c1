import math

import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa import passives

from conftest import write_wrdata

FREQUENCY = np.array([60e9, 120e9, 180e9])
OMEGA = 2 * math.pi * 60e9


def combiner_vectors(z_cells, power_ratio=0.5):
    vectors = {}
    for n, z in enumerate(z_cells, start=1):
        vectors[f"v(c{n})"] = np.full(3, z, complex)
        vectors[f"i(vc{n})"] = np.ones(3, complex)
    power_in = 0.5 * sum(np.real(z) for z in z_cells)
    v_out = math.sqrt(2 * power_ratio * power_in * 50)
    vectors["v(out)"] = np.full(3, v_out, complex)
    vectors["i(vout)"] = np.full(3, v_out / 50, complex)
    return vectors


# single-port figures

def test_series_load_known_answer():
    z = 10 + 10j
    assert passives.itr(z) == pytest.approx(5.0)
    assert passives.r_cell(z) == pytest.approx(20.0)
    assert passives.c_tune(z) == pytest.approx(10 / (OMEGA * 200))


def test_tuning_leaves_r_cell():
    z = 10 + 10j
    c = passives.c_tune(z)
    assert passives.tuned_magnitude(z, 60e9, c) == pytest.approx(20.0)
    assert passives.tuned_magnitude(z, 120e9, c) != pytest.approx(20.0, rel=0.05)


def test_capacitive_load_needs_negative_tuning():
    assert passives.c_tune(10 - 10j) < 0


def test_loss_half_power():
    assert passives.loss_db(1.0, 2.0) == pytest.approx(10 * math.log10(2))
    assert passives.loss_db(2.0, 1.0) == pytest.approx(-10 * math.log10(2))


def test_reversed_current_fails():
    power_out = passives.power(1.0, -1.0)
    with pytest.raises(MeasurementError):
        passives.loss_db(power_out, 1.0)


# combiner model

def test_model_matches_bench():
    # 4.624, 28.55 ohm and 1.169 dB are the passives bench's figures at this point
    z, efficiency = passives.combiner_model(54e-12, 575e-12)
    assert passives.itr(z) == pytest.approx(4.624, abs=2e-3)
    assert passives.r_cell(z) == pytest.approx(28.55, abs=0.02)
    assert -10 * math.log10(efficiency) == pytest.approx(1.169, abs=2e-3)


def test_model_kpp_moves_only_reactance():
    z_low, efficiency_low = passives.combiner_model(54e-12, 575e-12, kpp=0.4)
    z_high, efficiency_high = passives.combiner_model(54e-12, 575e-12, kpp=0.7)
    assert z_low.real == pytest.approx(z_high.real)
    assert efficiency_low == pytest.approx(efficiency_high)
    assert passives.r_cell(z_high) > passives.r_cell(z_low) + 10


def test_model_lossless():
    _, efficiency = passives.combiner_model(54e-12, 575e-12, q=1e12)
    assert efficiency == pytest.approx(1.0, abs=1e-9)


# bench figures from synthetic files

def test_combiner_figures_known_answer():
    figures = passives.combiner_figures(FREQUENCY, combiner_vectors([10 + 10j] * 4))
    assert figures["itr"] == pytest.approx(5.0)
    assert figures["r_cell"] == pytest.approx(20.0)
    assert figures["c_tune"] == pytest.approx(10 / (OMEGA * 200) * 1e15)
    assert figures["combiner_loss_db"] == pytest.approx(10 * math.log10(2))


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_combiner_picks_highest_r_cell(order):
    cells = [10 + 10j, 12 + 10j, 10 + 20j, 10 + 5j]
    figures = passives.combiner_figures(FREQUENCY, combiner_vectors([cells[n] for n in order]))
    assert figures["r_cell"] == pytest.approx(50.0)
    assert figures["itr"] == pytest.approx(5.0)


def test_splitter_figures_known_answer():
    vectors = {
        "v(drv)": np.full(3, 20 + 10j),
        "i(vsrc)": np.full(3, 1.0 + 0j),
        "v(split)": np.full(3, 20 + 10j),
        "i(vdrv)": np.full(3, 1.0 + 0j),
    }
    for n in range(1, 5):
        vectors[f"v(b{n})"] = np.full(3, 1.0 + 0j)
        vectors[f"i(vb{n})"] = np.full(3, 5.0 + 0j)
    figures = passives.splitter_figures(FREQUENCY, vectors)
    assert figures["splitter_loss_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["z_drv_re"] == pytest.approx(20.0)
    assert figures["z_drv_im"] == pytest.approx(10.0)
    assert figures["r_drv"] == pytest.approx(25.0)


def test_matched_input():
    vectors = {"v(rfin)": np.full(3, 25 + 0j), "i(vrfin)": np.full(3, 0.5 + 0j)}
    assert passives.match_figures(FREQUENCY, vectors)["match_s11_db"] < -100
    vectors["v(rfin)"] = np.full(3, 37.5 + 0j)
    assert passives.match_figures(FREQUENCY, vectors)["match_s11_db"] == pytest.approx(20 * math.log10(0.2))


def test_read_back(tmp_path):
    vectors = combiner_vectors([10 + 10j] * 4)
    write_wrdata(tmp_path / "combiner.dat", FREQUENCY, vectors)
    frequency, read = passives.read_wrdata(tmp_path / "combiner.dat")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(read["v(c3)"], 10 + 10j)


# missing and garbled input

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        passives.read_wrdata(tmp_path / "absent.dat")
    with pytest.raises(MeasurementError):
        passives.figures(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(c1) v(c1)\n",
    " frequency v(c1) v(c1)\n 6.0e10 1.0\n",
    " frequency v(c1) v(c1)\n 6.0e10 1.0 abc\n",
    " frequency v(c1) v(c1)\n 6.0e10 nan 1.0\n",
    " frequency v(c1) v(c2)\n 6.0e10 1.0 1.0\n",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        passives.read_wrdata(path)


def test_missing_frequency():
    vectors = combiner_vectors([10 + 10j] * 4)
    with pytest.raises(MeasurementError):
        passives.combiner_figures(np.array([50e9, 100e9, 150e9]), vectors)


def test_missing_vector():
    vectors = combiner_vectors([10 + 10j] * 4)
    del vectors["i(vout)"]
    with pytest.raises(MeasurementError):
        passives.combiner_figures(FREQUENCY, vectors)
