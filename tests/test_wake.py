import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.transient import setting
from sacpa.wake import (POWER_DOWN_DB, crossing, enable_spans, envelope, fall_depth, fall_time,
                        settled_level, wake_time, worst)

ROOT = Path(__file__).resolve().parent.parent
F0 = 60e9
T_ENABLE = 1e-9
TAU = 2e-9
BAND = 10 ** (-1 / 20)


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
    with pytest.raises(MeasurementError):
        wake_time(t, enabled_carrier(t), F0, T_ENABLE, stop=0.5e-9)
    with pytest.raises(MeasurementError):
        wake_time(t, enabled_carrier(t), F0, T_ENABLE, stop=t[-1] + 1e-9)


def test_wake_that_never_leaves_the_band_takes_no_time(uneven_time):
    t = uneven_time(41e-9, 1 / (40 * F0))
    steady = 0.4 * np.sin(2 * np.pi * F0 * t)
    assert wake_time(t, steady, F0, T_ENABLE) == 0.0

    # a 0.8 dB sag stays inside the band
    sag = np.where((t > 5e-9) & (t < 6e-9), 10 ** (-0.8 / 20), 1.0)
    assert wake_time(t, steady * sag, F0, T_ENABLE) == 0.0


def test_wake_counts_the_last_entry_after_a_dip(uneven_time):
    # the rise enters the band at 4.44 ns, then a dip at 20 ns recovers with 1 ns
    t = uneven_time(41e-9, 1 / (40 * F0))
    t_dip, depth, tau = 20e-9, 0.6, 1e-9
    dip = np.where(t > t_dip, depth * np.exp(-(t - t_dip) / tau), 0.0)
    expected = t_dip - T_ENABLE + tau * np.log(depth / (1 - BAND))
    assert wake_time(t, enabled_carrier(t) * (1 - dip), F0, T_ENABLE) == pytest.approx(expected, abs=5e-12)
    assert expected == pytest.approx(20.708e-9, abs=1e-12)


def test_wake_and_settled_level_end_at_the_span(uneven_time):
    t = uneven_time(50e-9, 1 / (40 * F0))
    t_off = 41e-9
    v = enabled_carrier(t) * powered_down(t, t_off, 0.1e-9)
    expected = -TAU * np.log(1 - BAND)
    assert wake_time(t, v, F0, T_ENABLE, stop=t_off) == pytest.approx(expected, abs=5e-12)
    assert settled_level(t, v, F0, T_ENABLE, t_off) == pytest.approx(0.4, rel=5e-3)
    assert settled_level(t, v, F0, T_ENABLE) < 1e-3
    with pytest.raises(MeasurementError, match="not settled"):
        wake_time(t, v, F0, T_ENABLE)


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


def powered_down(time, t_off, tau_off, floor=0.0):
    return floor + (1 - floor) * np.exp(-np.maximum(time - t_off, 0) / tau_off)


def test_fall_time_of_known_exponential(uneven_time):
    t = uneven_time(25e-9, 1 / (40 * F0))
    t_off, tau_off = 20e-9, 0.15e-9
    v = enabled_carrier(t) * powered_down(t, t_off, tau_off)
    expected = tau_off * np.log(10)
    assert fall_time(t, v, F0, T_ENABLE, t_off) == pytest.approx(expected, abs=2e-12)
    assert fall_time(t, v, F0, T_ENABLE, t_off, depth_db=10) == pytest.approx(expected / 2, abs=2e-12)
    assert expected == pytest.approx(0.3454e-9, abs=1e-13)
    assert POWER_DOWN_DB == 20

    # a fall inside the first period is placed between the edge and its midpoint
    abrupt = enabled_carrier(t) * powered_down(t, t_off, 2e-12)
    assert 0 < fall_time(t, abrupt, F0, T_ENABLE, t_off) < 0.5 / F0


def test_fall_time_fails_short_of_the_depth(uneven_time):
    t = uneven_time(25e-9, 1 / (40 * F0))
    t_off, tau_off = 20e-9, 0.15e-9
    shallow = enabled_carrier(t) * powered_down(t, t_off, tau_off, floor=0.2)
    with pytest.raises(MeasurementError, match="falls only 14"):
        fall_time(t, shallow, F0, T_ENABLE, t_off)

    deep = enabled_carrier(t) * powered_down(t, t_off, tau_off)
    with pytest.raises(MeasurementError, match="falls only"):
        fall_time(t, deep, F0, T_ENABLE, t_off, stop=t_off + 0.2e-9)
    with pytest.raises(MeasurementError):
        fall_time(t, deep, F0, t_off, T_ENABLE)
    with pytest.raises(MeasurementError):
        fall_time(t, deep, F0, T_ENABLE, t_off, stop=t[-1] + 1e-9)
    for depth in (0.0, float("inf"), "deep"):
        with pytest.raises(MeasurementError):
            fall_time(t, deep, F0, T_ENABLE, t_off, depth_db=depth)


def test_fall_depth_of_known_gap(uneven_time):
    # 24 whole periods in the gap, the lowest at the midpoint of the last
    t = uneven_time(21e-9, 1 / (40 * F0))
    t_off, tau_off, gap = 20e-9, 0.1e-9, 0.4e-9
    v = 0.4 * np.sin(2 * np.pi * F0 * t) * powered_down(t, t_off, tau_off)
    expected = 20 * np.log10(np.e) * 23.5 / F0 / tau_off
    assert fall_depth(t, v, F0, 0.4, t_off, t_off + gap) == pytest.approx(expected, abs=0.03)
    assert fall_depth(t, v, F0, 0.2, t_off, t_off + gap) == pytest.approx(expected - 6.02, abs=0.03)
    assert expected == pytest.approx(34.02, abs=0.01)

    for level in (0.0, -0.4, float("nan"), "high"):
        with pytest.raises(MeasurementError):
            fall_depth(t, v, F0, level, t_off, t_off + gap)
    with pytest.raises(MeasurementError):
        fall_depth(t, v, F0, 0.4, t_off, t_off + 0.5 / F0)
    with pytest.raises(MeasurementError):
        fall_depth(t, np.zeros_like(t), F0, 0.4, t_off, t_off + gap)


# wake post on a record shaped like the bench's

SPANS = ((1e-9, 12e-9), (12.4e-9, 23e-9), (25e-9, 36e-9))
TOPS = (0.9, 1.0, 0.8)
FEEDTHROUGH = 1e-3


def bench_record(folder, uneven_time, rise_taus, tau_off, step=0.13e-12):
    """Write wake.dat and the run's deck, and return each rise's expected wake-up time. Each
    span settles to its own level, so that a depth taken against the wrong span shows. The
    steps stay under the wake setting's ceiling unless `step` is larger."""
    stop = SPANS[-1][1]
    t = uneven_time(stop, step)
    t = np.append(t[t < stop], stop)
    (folder / "run.sp").write_text(f"* wake\n.control\n{setting('wake').tran(stop)}\n.endc\n.end\n")
    level = FEEDTHROUGH * np.minimum(t * F0 / 20, 1.0)
    start, expected = FEEDTHROUGH, []
    for number, ((rise, fall), top, tau) in enumerate(zip(SPANS, TOPS, rise_taus)):
        expected.append(tau * np.log((1 - start / top) / (1 - BAND)))
        on, off = (t > rise) & (t <= fall), t > fall
        level[on] = top - (top - start) * np.exp(-(t[on] - rise) / tau)
        end = top - (top - start) * np.exp(-(fall - rise) / tau)
        level[off] = FEEDTHROUGH + (end - FEEDTHROUGH) * np.exp(-(t[off] - fall) / tau_off)
        if number + 1 < len(SPANS):
            gap = SPANS[number + 1][0] - fall
            start = FEEDTHROUGH + (end - FEEDTHROUGH) * np.exp(-gap / tau_off)

    edge = 50e-12
    corners, values = [0.0], [0.0]
    for rise, fall in SPANS:
        corners += [rise - edge, rise + edge, fall - edge, fall + edge]
        values += [0.0, 1.2, 1.2, 0.0]
    enable = np.interp(t, corners[:-2], values[:-2])

    out = 0.5 * level * np.sin(2 * np.pi * F0 * t)
    with open(folder / "wake.dat", "w") as file:
        file.write(" time v(rfout) v(en)\n")
        np.savetxt(file, np.column_stack((t, out, enable)), fmt="%.10e")
    return expected


def run_post(folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "wake_post.py")], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True,
    )


def printed(run):
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def gap_depth(top, periods, tau_off):
    lowest = FEEDTHROUGH + (top - FEEDTHROUGH) * np.exp(-(periods - 0.5) / F0 / tau_off)
    return 20 * np.log10(top / lowest)


@pytest.mark.parametrize("rise_taus, tau_off, slowest", [
    ((1.0e-9, 0.5e-9, 0.7e-9), 0.15e-9, "wake_rise1_ns"),
    ((0.5e-9, 0.7e-9, 1.0e-9), 0.1e-9, "wake_rise3_ns"),
])
def test_post_prints_each_rise_and_the_worst(tmp_path, uneven_time, rise_taus, tau_off, slowest):
    expected = bench_record(tmp_path, uneven_time, rise_taus, tau_off)
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed(run)
    for number, value in enumerate(expected, 1):
        assert figures[f"wake_rise{number}_ns"] == pytest.approx(value * 1e9, abs=0.005)
    assert figures["wake_ns"] == figures[slowest] == pytest.approx(max(expected) * 1e9, abs=0.005)

    # depth against the powered-down floor, not the carrier's ramp at the start
    assert figures["wake_fall1_db"] == pytest.approx(20 * np.log10(TOPS[0] / FEEDTHROUGH), abs=0.05)
    assert figures["wake_fall2_db"] == pytest.approx(gap_depth(TOPS[0], 24, tau_off), abs=0.05)
    assert figures["wake_fall3_db"] == pytest.approx(gap_depth(TOPS[1], 120, tau_off), abs=0.05)
    assert POWER_DOWN_DB < figures["wake_fall2_db"] < 35


def test_post_fails_a_record_coarser_than_its_setting(tmp_path, uneven_time):
    bench_record(tmp_path, uneven_time, (1.0e-9, 0.5e-9, 0.7e-9), 0.15e-9, step=0.3e-12)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "largest step" in run.stderr
    assert " = " not in run.stdout


def test_post_fails_a_short_gap_that_does_not_power_down(tmp_path, uneven_time):
    bench_record(tmp_path, uneven_time, (1.0e-9, 0.5e-9, 0.7e-9), 0.2e-9)
    assert gap_depth(TOPS[0], 24, 0.2e-9) == pytest.approx(16.95, abs=0.01)
    run = run_post(tmp_path)
    assert run.returncode != 0
    depth = re.search(r"fell only ([0-9.]+) dB .* less than 20 dB", run.stderr)
    assert depth and float(depth.group(1)) == pytest.approx(16.95, abs=0.05)
    assert " = " not in run.stdout


@pytest.mark.parametrize("text", [
    None,
    "",
    " time v(rfout) v(en)\n0 0.0 0.0\n1e-12 garbled 0.0\n",
    " time v(rfout)\n0 0.0\n1e-12 0.001\n",
    " time v(rfout) v(en)\n0 0.0 0.0\n1e-12 0.001 0.0\n2e-12 0.002 0.0\n",
])
def test_post_fails_on_missing_or_garbled_record(tmp_path, text):
    if text is not None:
        (tmp_path / "wake.dat").write_text(text)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert run.stderr.startswith("wake: ")
    assert " = " not in run.stdout
