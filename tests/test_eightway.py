"""Measurements of the eight-way variant: impedances against the four-way macro, eight cells in
the passives, DC and odd-mode posts, the eight-way model and the decks' top levels."""

import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import bench_module, write_wrdata
from sacpa import MeasurementError, impedance, passives
from sacpa.model import Amplifier, Stage, compression, eight_way_from_fit
from sacpa.runs import bench_top, passives as passives_includes, top_level

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.array([60e9, 120e9, 180e9])


def impedance_files(folder, driver8=None, base8=None, load8=None):
    """Files of the impedance8 deck with every eight-way impedance equal to the four-way one,
    unless given as {name: complex array over the three frequencies}."""
    driver = np.array([6 + 5j, 10 + 15j, 17 + 21j])
    base = np.array([3 - 8j, 5 - 2j, 7 + 1j])
    load = np.array([20 + 13j, 4 + 9j, 2 + 6j])
    write_wrdata(folder / impedance.DRIVERS_FILE, FREQUENCY, {"zdrv4": driver, "zdrv8": (driver8 or {}).get("zdrv8", driver)})
    for path, prefix, z, changed in ((impedance.BASES_FILE, "zb", base, base8 or {}),
                                     (impedance.COLLECTORS_FILE, "zc", load, load8 or {})):
        vectors = {f"{prefix}4{k}": z for k in range(1, 5)}
        vectors.update({f"{prefix}8{k}": changed.get(f"{prefix}8{k}", z) for k in range(1, 9)})
        write_wrdata(folder / path, FREQUENCY, vectors)


# impedances against the four-way macro

def test_deviation_known_answer():
    assert impedance.deviation_pct(10 + 10j, 10 + 10j) == pytest.approx(0.0)
    assert impedance.deviation_pct(1.05 * (3 - 4j), 3 - 4j) == pytest.approx(5.0)
    assert impedance.deviation_pct(1j * (3 - 4j), 3 - 4j) == pytest.approx(100 * math.sqrt(2))


def test_deviation_is_against_the_four_way():
    # swapping the two macros changes the figure: 10 % over is 9.09 % under the other way round
    assert impedance.deviation_pct(11.0, 10.0) == pytest.approx(10.0)
    assert impedance.deviation_pct(10.0, 11.0) == pytest.approx(100 / 11)


def test_deviation_refuses_a_zero_reference():
    with pytest.raises(MeasurementError):
        impedance.deviation_pct(1.0, 0.0)
    with pytest.raises(MeasurementError):
        impedance.deviation_pct(complex(np.nan), 1.0)


def test_equal_macros_give_zero(tmp_path):
    impedance_files(tmp_path)
    figures = impedance.figures(impedance.read(tmp_path))
    assert figures["z8_drivers_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["z8_cells_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("cell", [2, 7])
def test_worst_cell_and_frequency(tmp_path, cell):
    # one cell of either half 8 % off at 120 GHz and another 3 % off at 60 GHz, in both orders
    load = np.array([20 + 13j, 4 + 9j, 2 + 6j])
    other = 9 - cell
    changed = {f"zc8{cell}": load * np.array([1, 1.08, 1]), f"zc8{other}": load * np.array([1.03, 1, 1])}
    impedance_files(tmp_path, load8=changed)
    figures = impedance.figures(impedance.read(tmp_path))
    assert figures["z8_loads_pct"] == pytest.approx(8.0, abs=1e-4)
    assert figures["z8_loads_ghz"] == pytest.approx(120.0)
    assert figures["z8_loads_cell"] == cell
    assert figures["z8_bases_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["z8_cells_pct"] == pytest.approx(8.0, abs=1e-4)


def test_cells_of_half_b_compare_with_their_places(tmp_path):
    # cell 6 sits where cell 2 sits; cells 1 to 4 of the four-way macro differ from each other
    base = np.array([3 - 8j, 5 - 2j, 7 + 1j])
    impedance_files(tmp_path)
    vectors = {f"zb4{k}": base * k for k in range(1, 5)}
    vectors.update({f"zb8{k}": base * ((k - 1) % 4 + 1) for k in range(1, 9)})
    write_wrdata(tmp_path / impedance.BASES_FILE, FREQUENCY, vectors)
    assert impedance.figures(impedance.read(tmp_path))["z8_bases_pct"] == pytest.approx(0.0, abs=1e-6)


def test_driver_share(tmp_path):
    driver = np.array([6 + 5j, 10 + 15j, 17 + 21j])
    impedance_files(tmp_path, driver8={"zdrv8": driver * np.array([1, 1, 0.7])})
    figures = impedance.figures(impedance.read(tmp_path))
    assert figures["z8_drivers_pct"] == pytest.approx(30.0, abs=1e-4)
    assert figures["z8_drivers_ghz"] == pytest.approx(180.0)


def test_missing_or_garbled_impedance_file(tmp_path):
    with pytest.raises(MeasurementError):
        impedance.figures(impedance.read(tmp_path))
    impedance_files(tmp_path)
    (tmp_path / impedance.BASES_FILE).write_text(" frequency zb41 zb41\n 6.0e10 1.0 abc\n")
    with pytest.raises(MeasurementError):
        impedance.figures(impedance.read(tmp_path))


def test_missing_frequency(tmp_path):
    impedance_files(tmp_path)
    driver = np.array([6 + 5j, 10 + 15j, 17 + 21j])
    write_wrdata(tmp_path / impedance.DRIVERS_FILE, np.array([60e9, 120e9, 170e9]), {"zdrv4": driver, "zdrv8": driver})
    with pytest.raises(MeasurementError):
        impedance.figures(impedance.read(tmp_path))


# eight cells in the passives bench

def test_combiner_of_eight_cells_picks_the_worst():
    cells = [10 + 10j] * 8
    cells[6] = 10 + 20j
    vectors = {}
    for n, z in enumerate(cells, start=1):
        vectors[f"v(c{n})"] = np.full(3, z, complex)
        vectors[f"i(vc{n})"] = np.ones(3, complex)
    vectors["v(out)"] = np.full(3, 10.0, complex)
    vectors["i(vout)"] = np.full(3, 0.2, complex)
    figures = passives.combiner_figures(FREQUENCY, vectors)
    assert figures["r_cell"] == pytest.approx(50.0)
    assert figures["combiner_loss_db"] == pytest.approx(-10 * math.log10(1.0 / 40.0))


def test_combiner_with_a_cell_missing_fails():
    vectors = {f"v(c{n})": np.ones(3, complex) for n in (1, 2, 3, 5, 6, 7, 8)}
    with pytest.raises(MeasurementError):
        passives.combiner_figures(FREQUENCY, vectors)


def test_two_splitters_add_their_input_power():
    vectors = {}
    for name in ("a", "b"):
        vectors[f"v(drv{name})"] = np.full(3, 20 + 10j)
        vectors[f"i(vsrc{name})"] = np.full(3, 1.0 + 0j)
        vectors[f"v(split{name})"] = np.full(3, 20 + 10j)
        vectors[f"i(vdrv{name})"] = np.full(3, 1.0 + 0j)
    for n in range(1, 9):
        vectors[f"v(b{n})"] = np.full(3, 1.0 + 0j)
        vectors[f"i(vb{n})"] = np.full(3, 2.5 + 0j)
    figures = passives.splitter_figures(FREQUENCY, vectors)
    # 20 W in and 10 W out: half the input lost
    assert figures["splitter_loss_db"] == pytest.approx(10 * math.log10(2))
    assert figures["z_drv_re"] == pytest.approx(20.0)


# eight cells in the dc and odd posts

def run_post(name, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}_post.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_dc_post_two_drivers_and_eight_cells(tmp_path):
    t = np.arange(0, 30.0001e-9, 50e-12)
    cells = [10e-3] * 7 + [10.5e-3]
    columns = {"i_drv1": 30e-3, "i_drv2": 31.5e-3, **{f"i_cell{k}": value for k, value in enumerate(cells, 1)},
               "i(vcc)": -0.2, "i(vdd12)": -8e-3}
    lines = ["time " + " ".join(columns)]
    lines += [f"{x:.10e} " + " ".join(f"{v:.10e}" for v in columns.values()) for x in t]
    (tmp_path / "dc.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.sp").write_text("* dc\ntran 10p 30n 0 50p\n")
    run = run_post("dc", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["i_cell_spread_pct"]) == pytest.approx(100 * 0.5 / 10.0625, rel=1e-3)
    assert float(figures["i_drv_spread_pct"]) == pytest.approx(100 * 1.5 / 30.75, rel=1e-3)
    assert float(figures["drv_cell_ratio"]) == pytest.approx(30.75 / 10.0625, rel=1e-3)


def test_odd_patterns_of_eight_cells():
    post = bench_module("odd_post")
    table = post.patterns(8)
    assert table["pair"] == (1, -1, 1, -1, 1, -1, 1, -1)
    assert table["branch"] == (1, 1, -1, -1, 1, 1, -1, -1)
    assert table["half"] == (1, 1, 1, 1, -1, -1, -1, -1)
    assert set(post.patterns(4)) == {"pair", "branch"}
    with pytest.raises(MeasurementError):
        post.collectors({"v(xdut.c1)": 0, "v(xdut.c2)": 0, "v(xdut.c3)": 0})


# the eight-way model

def fit_data(input_gain=1.0, ratio=math.sqrt(2)):
    driver_x = np.array([0.1, 0.3, 0.6, 1.0, 1.5, 2.0, 2.5])
    cell_x = np.array([0.05, 0.15, 0.3, 0.5, 0.7, 0.9, 1.1])
    driver = Stage(1.4, 1.5, 2.0, 1.0, (0.0,))
    cell = Stage(0.075, 0.055, 2.0, 0.6, (0.0,))
    return {
        "corner": "tt",
        "driver": {"x": list(driver_x), "y_re": list(driver(driver_x).real), "y_im": list(driver(driver_x).imag)},
        "cell": {"x": list(cell_x), "y_re": list(cell(cell_x).real), "y_im": list(cell(cell_x).imag)},
        "transimpedance": [24.0, 0.0],
        "input_weights": [[1.0, 0.0]] * 4,
        "output_weights": [[1.0, 0.0]] * 4,
        "eight_way": {
            "input_gain": [complex(input_gain).real, complex(input_gain).imag],
            "transimpedance_ratio": [complex(ratio).real, complex(ratio).imag],
            "input_weights": [[1.0, 0.0]] * 8,
            "output_weights": [[1.0, 0.0]] * 8,
        },
    }


def test_eight_way_doubles_the_output_at_compression():
    data = fit_data(input_gain=1 / math.sqrt(2))
    four = compression(eight_way_from_fit({**data, "eight_way": fit_data(1.0, 1.0)["eight_way"]}))
    eight = compression(eight_way_from_fit(data))
    assert eight["pout_3db_dbm"] - four["pout_3db_dbm"] == pytest.approx(10 * math.log10(2), abs=0.02)
    # half the drive per driver and twice the output: the same gain
    assert eight["gain_ss_db"] == pytest.approx(four["gain_ss_db"], abs=1e-3)
    assert eight["pin_3db_dbm"] - four["pin_3db_dbm"] == pytest.approx(10 * math.log10(2), abs=0.02)


def test_input_gain_moves_the_input_only():
    data = fit_data()
    stronger = compression(eight_way_from_fit(fit_data(input_gain=2.0)))
    plain = compression(eight_way_from_fit(data))
    assert stronger["pout_3db_dbm"] == pytest.approx(plain["pout_3db_dbm"], abs=0.02)
    assert stronger["gain_ss_db"] - plain["gain_ss_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_input_gain_of_one_leaves_the_amplifier():
    amplifier = Amplifier(Stage(1.4, 1.5, 2.0, 1.0, (0.0,)), Stage(0.075, 0.055, 2.0, 0.6, (0.0,)), 24.0)
    assert replace(amplifier, input_gain=1.0).pout_dbm(3.0) == pytest.approx(amplifier.pout_dbm(3.0))


@pytest.mark.parametrize("change", ["missing", "four weights", "text"])
def test_eight_way_fit_must_be_whole(change):
    data = fit_data()
    if change == "missing":
        del data["eight_way"]
    elif change == "four weights":
        data["eight_way"]["input_weights"] = [[1.0, 0.0]] * 4
    else:
        data["eight_way"]["input_gain"] = "half"
    with pytest.raises(MeasurementError):
        eight_way_from_fit(data)


# decks and top levels

def test_decks_name_their_top_level():
    assert bench_top("pout4") == "sacpa"
    assert bench_top("pout8") == "sacpa8"
    assert bench_top("crest8") == "sacpa8"


def test_eight_way_deck_takes_both_passives_files():
    includes = passives_includes("sacpa8")
    assert "sacpa_passives.spice" in includes and "sacpa8_passives.spice" in includes
    assert "sacpa_core.spice" not in includes
    assert passives_includes("sacpa").count(".include") == 1
    assert ".include" not in top_level("sacpa8")
    assert ".subckt sacpa8 " in top_level("sacpa8")


def test_a_deck_with_two_top_levels_is_refused():
    # impedance8 holds both macros, so it can't be run as a one-macro command bench
    with pytest.raises(MeasurementError):
        bench_top("impedance8")


def test_bank_off_figures_take_their_own_nodes():
    # bank A's four primaries a1 to a4 into outlow, each 10 + 20j ohm, half the power lost
    vectors = {f"v(a{n})": np.full(3, 10 + 20j) for n in range(1, 5)}
    vectors.update({f"i(va{n})": np.ones(3, complex) for n in range(1, 5)})
    vectors["v(outlow)"] = np.full(3, 10.0, complex)
    vectors["i(voutlow)"] = np.full(3, 1.0, complex)
    figures = passives.combiner_figures(FREQUENCY, vectors, "a", "outlow")
    assert figures["r_cell"] == pytest.approx(50.0)
    assert figures["combiner_loss_db"] == pytest.approx(10 * math.log10(20 / 5))
    with pytest.raises(MeasurementError):
        passives.combiner_figures(FREQUENCY, vectors)


def test_bank_off_needs_its_files(tmp_path):
    vectors = {f"v(c{n})": np.full(3, 10 + 10j) for n in range(1, 5)}
    vectors.update({f"i(vc{n})": np.ones(3, complex) for n in range(1, 5)})
    vectors["v(out)"] = np.full(3, 10.0, complex)
    vectors["i(vout)"] = np.full(3, 0.2, complex)
    write_wrdata(tmp_path / passives.COMBINER_FILE, FREQUENCY, vectors)
    splitter = {"v(drv)": np.full(3, 20 + 10j), "i(vsrc)": np.ones(3, complex), "v(split)": np.full(3, 20 + 10j),
                "i(vdrv)": np.ones(3, complex)}
    splitter.update({f"v(b{n})": np.ones(3, complex) for n in range(1, 5)})
    splitter.update({f"i(vb{n})": np.full(3, 5.0 + 0j) for n in range(1, 5)})
    write_wrdata(tmp_path / passives.SPLITTER_FILE, FREQUENCY, splitter)
    write_wrdata(tmp_path / passives.MATCH_FILE, FREQUENCY, {"v(rfin)": np.full(3, 25 + 0j), "i(vrfin)": np.full(3, 0.5 + 0j)})
    assert "itr" in passives.figures(tmp_path)
    with pytest.raises(MeasurementError):
        passives.figures(tmp_path, bank_off=True)
