"""The table of transient settings, the lines written from it, and the check of a record."""

import re
from pathlib import Path

import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.runs import control
from sacpa.transient import SETTINGS, Setting, run_check, setting, written

BENCHES = Path(__file__).resolve().parents[1] / "benches"
FINE = Setting(method="trap", reltol=1e-7, step=0.1e-12, ceiling=0.1e-12)


def test_lines_of_a_setting():
    assert FINE.options() == ".options method=trap reltol=1e-7 trtol=7000"
    assert FINE.tran(12e-9) == "tran 0.1p 12n 0 0.1p"
    default = Setting(method="gear", reltol=1e-4, step=10e-12, ceiling=50e-12)
    assert default.options() == ".options method=gear reltol=1e-4"
    assert default.tran(40.3333e-9) == "tran 10p 40.3333n 0 50p"
    with pytest.raises(MeasurementError):
        FINE.tran(0)


def test_record_within_its_setting(uneven_time):
    t = uneven_time(2e-9, 0.06e-12)
    t = np.append(t[t < 2e-9], 2e-9)
    assert FINE.check(t, 2e-9) <= 0.1e-12


def test_record_read_back_at_ten_digits_fits():
    t = np.arange(0, 250001) * 0.2e-12 + 10e-9
    t = np.array([float(f"{value:.9e}") for value in t])
    assert setting("wake").check(t, t[-1]) == pytest.approx(0.2e-12, rel=1e-3)


def test_record_with_a_coarse_step_fails(uneven_time):
    t = uneven_time(2e-9, 0.1e-12)
    t = np.append(t[t < 2e-9], 2e-9)
    with pytest.raises(MeasurementError, match="largest step"):
        FINE.check(t, 2e-9)


def test_record_with_too_few_points_or_cut_short_fails():
    even = np.linspace(0, 2e-9, 20001)
    FINE.check(even, 2e-9)
    with pytest.raises(MeasurementError, match="ends at"):
        FINE.check(even[:15000], 2e-9)

    # 200 ps steps
    sparse = np.concatenate((np.linspace(0, 0.1e-12, 2), np.linspace(0.2e-12, 2e-9, 10)))
    with pytest.raises(MeasurementError):
        FINE.check(sparse, 2e-9)


def test_unknown_setting_fails():
    with pytest.raises(MeasurementError):
        setting("nothing")


def test_every_bench_deck_is_written_from_the_table():
    decks = [path for path in sorted(BENCHES.glob("*.sp")) if re.search(r"(?m)^\s*tran ", path.read_text())]
    assert {path.stem for path in decks} == {"wake", "dc", "pd", "odd", "wake8", "dc8", "pd8", "odd8"}
    for path in decks:
        text = path.read_text()
        assert written(text) == text, f"{path.name} differs from its setting; run python -m sacpa.transient"


def test_command_control_comes_from_the_table():
    block = control("pout", "large_signal", 8e-9, "v(rfout)")
    large = SETTINGS["large_signal"]
    assert large.options() in block
    assert large.tran(8e-9) in block
    assert "wrdata pout.dat v(rfout)" in block


def test_deck_with_a_tran_line_of_another_setting_is_rewritten():
    text = "* deck\n* transient setting: dc\n.options method=trap reltol=1e-3\n.control\ntran 1p 30n 0 1p\n.endc\n"
    new = written(text)
    assert ".options method=gear reltol=1e-4" in new
    assert "tran 10p 30n 0 50p" in new
    with pytest.raises(MeasurementError):
        written("* deck with no setting\n.control\ntran 1p 1n 0 1p\n.endc\n")


def test_run_check_reads_the_run_deck(tmp_path):
    t = np.linspace(0, 20e-9, 401)
    with pytest.raises(MeasurementError, match="can't read"):
        run_check(tmp_path, "pd", t)
    (tmp_path / "run.sp").write_text(f".control\n{setting('pd').tran(20e-9)}\n.endc\n")
    assert run_check(tmp_path, "pd", t) == pytest.approx(50e-12)
    with pytest.raises(MeasurementError, match="no tran line"):
        run_check(tmp_path, "pd", t, stop=30e-9)
    with pytest.raises(MeasurementError, match="largest step"):
        run_check(tmp_path, "pd", np.linspace(0, 20e-9, 201))
