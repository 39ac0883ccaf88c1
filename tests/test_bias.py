import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.bias import gain_db, settled_mean, spread_pct, window_mean, phase_spread_deg

ROOT = Path(__file__).resolve().parent.parent


def test_window_mean(uneven_time):
    t = uneven_time(30e-9, 50e-12)
    assert window_mean(t, np.full_like(t, 11.65e-3), 2e-9) == pytest.approx(11.65e-3)

    # a ramp averages to its value at the window's middle
    ramp = 1e-3 * t / 1e-9
    stop = t[-1] - 5e-9
    assert window_mean(t, ramp, 2e-9, stop) == pytest.approx(1e-3 * (stop - 1e-9) / 1e-9, rel=1e-9)
    with pytest.raises(MeasurementError):
        window_mean(t, ramp, 40e-9)
    with pytest.raises(MeasurementError):
        window_mean(t, ramp, 0)


def test_settled_mean(uneven_time):
    t = uneven_time(30e-9, 50e-12)
    flat = 17.9e-3 + 1e-6 * np.sin(2 * np.pi * 1e9 * t)
    assert settled_mean(t, flat, 2e-9, 10e-9, 0.005) == pytest.approx(17.9e-3, rel=1e-3)

    # falling by about 1% over the lag, as after an operating point that did not converge
    drifting = 17.9e-3 * (1 + 0.1 * np.exp(-t / 10e-9))
    with pytest.raises(MeasurementError):
        settled_mean(t, drifting, 2e-9, 10e-9, 0.005)


def test_spread():
    assert spread_pct([10e-3, 11e-3, 12e-3, 11e-3]) == pytest.approx(100 * 2 / 11)
    assert spread_pct([5.0, 5.0, 5.0, 5.0]) == 0
    for bad in ([1.0], [0.0, 0.0], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(MeasurementError):
            spread_pct(bad)


def test_gain_db():
    assert gain_db(2.0 + 0j, 0.2j) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        gain_db(1.0, 0)


def test_phase_spread():
    # three cells in phase and one 10 degrees late, in both orders, and across +-180 degrees
    late = np.exp(-1j * np.radians(10))
    assert phase_spread_deg([1, 1, 1, late]) == pytest.approx(10.0)
    assert phase_spread_deg([late, 1, 1, 1]) == pytest.approx(10.0)
    assert phase_spread_deg([-1, -1, -1, -late]) == pytest.approx(10.0)
    assert phase_spread_deg([2, 0.5, 1, 3]) == pytest.approx(0.0, abs=1e-12)
    for bad in ([1.0], [1.0, 0.0], [1.0, np.nan], [1.0, -1.0]):
        with pytest.raises(MeasurementError):
            phase_spread_deg(bad)


@pytest.mark.parametrize("bench, text", [
    ("dc", None),
    ("dc", "time i_drv i_cell1\n0 0.01 0.01\n1e-9 0.01\n"),
    ("dc", "time i_drv\n0 0.018\n3e-8 0.018\n"),
    ("cellgain", None),
])
def test_posts_fail_on_missing_or_garbled_records(tmp_path, bench, text):
    if text is not None:
        name = "dc.dat" if bench == "dc" else "cellgain1.dat"
        (tmp_path / name).write_text(text)
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches" / f"{bench}_post.py")], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True,
    )
    assert run.returncode != 0
    assert " = " not in run.stdout
