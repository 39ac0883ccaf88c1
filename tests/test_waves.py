import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.waves import periods_window, read_wrdata, resample


def test_tran_record(cases):
    record = read_wrdata(cases / "wrdata_tran.txt")
    assert list(record) == ["time", "v(in)", "v(out)", "i(v1)"]
    t = record["time"]
    assert t.size == 208 and t[-1] == pytest.approx(2e-9)
    assert record["v(in)"] == pytest.approx(np.sin(2 * np.pi * 1e9 * t), abs=1e-6)

    # ngspice's source current flows into its + node
    expected = -(record["v(in)"] - record["v(out)"]) / 1e3
    assert record["i(v1)"] == pytest.approx(expected, abs=1e-9)


def test_ac_record_is_complex(cases):
    record = read_wrdata(cases / "wrdata_ac.txt")
    f = record["frequency"]
    assert f.size == 5 and not np.iscomplexobj(f)
    response = 1 / (1 + 1j * f / 1e9)
    assert record["v(out)"] == pytest.approx(response, abs=1e-6)
    assert record["i(v1)"] == pytest.approx(-(1 - response) / 1e3, abs=1e-9)


def test_complex_vectors_named_once(cases, tmp_path):
    lines = (cases / "wrdata_ac.txt").read_text().splitlines()
    lines[0] = " frequency v(out) i(v1)"
    path = tmp_path / "ac_once.txt"
    path.write_text("\n".join(lines) + "\n")
    once = read_wrdata(path)
    twice = read_wrdata(cases / "wrdata_ac.txt")
    assert once.keys() == twice.keys()
    for name in twice:
        assert np.array_equal(once[name], twice[name])


def with_token(line, index, token):
    tokens = line.split()
    tokens[index] = token
    return " ".join(tokens)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda lines: lines[:1], "0 data rows"),
        (lambda lines: lines[:2], "1 data rows"),
        (lambda lines: [], "empty"),
        (lambda lines: lines[1:], "no header"),
        (
            lambda lines: lines[:50] + [with_token(lines[50], 2, "0.1O9e-01")] + lines[51:],
            "could not convert",
        ),
        (lambda lines: lines[:50] + ["Warning: singular matrix"] + lines[50:], "columns"),
        (lambda lines: lines[:50] + [with_token(lines[50], 2, "nan")] + lines[51:], "NaN"),
        (lambda lines: lines[:50] + [lines[50].rsplit(None, 1)[0]] + lines[51:], "columns"),
        (lambda lines: [lines[0].replace("v(in)", "time")] + lines[1:], "wr_singlescale"),
        (lambda lines: [lines[0].replace(" i(v1)", "")] + lines[1:], "names for"),
        (lambda lines: [lines[0]] + lines[100:] + lines[1:100], "does not increase"),
    ],
    ids=[
        "header only", "one row", "empty", "no header", "letter O", "text line",
        "nan", "short row", "scale twice", "name missing", "time goes back",
    ],
)
def test_damaged_record_fails(cases, tmp_path, edit, message):
    lines = (cases / "wrdata_tran.txt").read_text().splitlines()
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")


def test_periods_window():
    t = np.linspace(0, 10e-9, 1001)
    start, stop = periods_window(t, 1e9, 3)
    assert (start, stop) == pytest.approx((7e-9, 10e-9))
    assert periods_window(t, 1e9, 3, end=5e-9) == pytest.approx((2e-9, 5e-9))
    with pytest.raises(MeasurementError):
        periods_window(t, 1e9, 11)
    with pytest.raises(MeasurementError):
        periods_window(t, 1e9, 3, end=11e-9)
    with pytest.raises(MeasurementError):
        periods_window(t, 1e9, 2.5)


def test_resample_grid():
    t = np.array([0.0, 0.3e-9, 1.1e-9, 2.7e-9, 4e-9])
    y = 2 * t / 1e-9
    t_uniform, y_uniform = resample(t, y, 1e9, 0.5e-9, 3, points_per_period=8)
    assert t_uniform.size == 24
    assert t_uniform[0] == pytest.approx(0.5e-9)
    assert np.diff(t_uniform) == pytest.approx(np.full(23, 0.125e-9))
    assert y_uniform == pytest.approx(2 * t_uniform / 1e-9)

    with pytest.raises(MeasurementError):
        resample(t, y, 1e9, 1.5e-9, 3)
    with pytest.raises(MeasurementError):
        resample(t, y[:-1], 1e9, 0, 3)
    with pytest.raises(MeasurementError):
        resample(t, np.where(t > 1e-9, np.nan, y), 1e9, 0, 3)
