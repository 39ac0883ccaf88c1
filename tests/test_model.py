import json
import math
from pathlib import Path

import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.model import (
    Amplifier, Stage, acpr_of, amplifier_acpr, amplifier_from_fit, available_dbm, combining_loss_db,
    compression, emf_for_available_dbm, fit_residuals, fit_stage, imbalance, linear_stage, pi2_qpsk,
    read_fit, rrc_taps, write_fit,
)
from sacpa.power import watts

CASES = Path(__file__).parent / "cases"

# a p = 2 amplifier with 14 dB gain and 3 dB compression near 0.6 dBm available
DRIVER = Stage(1.4 * np.exp(-0.9j), 1.5, 2.0, 1.0, (-0.05, 0.02))
CELL = Stage(0.075 * np.exp(-1.2j), 0.055, 2.0, 0.6, (-0.3, 0.1))
TRANSIMPEDANCE = 24 * np.exp(0.4j)
TYPICAL = Amplifier(DRIVER, CELL, TRANSIMPEDANCE)

# one cell 1 dB low and 10 degrees late
LATE = 10 ** (-1 / 20) * np.exp(-1j * np.radians(10))


def cubic(c3):
    return lambda x: x * (1 + c3 * np.abs(x) ** 2)


def test_two_tone_third_order():
    c3, tone = -0.01, 0.3
    rate, count = 100e6, 2000
    t = np.arange(count) / rate
    x = tone * (np.exp(-2j * np.pi * 2.5e6 * t) + np.exp(2j * np.pi * 2.5e6 * t))
    lines = np.abs(np.fft.fft(cubic(c3)(x))) / count

    # 2.5 MHz is 50 periods of the record, so every product lands on a bin of 50 kHz
    def level(f):
        return lines[round(f / 50e3) % count]

    expected = 20 * np.log10(abs(c3) * tone**2)
    assert 20 * np.log10(level(-7.5e6) / level(-2.5e6)) == pytest.approx(expected, abs=0.1)
    assert 20 * np.log10(level(7.5e6) / level(2.5e6)) == pytest.approx(expected, abs=0.1)


def test_acpr_of_cubic_rises_2db_per_db():
    # in 0.5 ohm the mean |x|^2 is the power in W
    levels = np.array([-12.0, -10.0, -8.0, -6.0])
    acpr = [acpr_of(cubic(-0.1), 10 ** (level / 10), ohms=0.5)["acpr_dbc"] for level in levels]
    assert np.polyfit(levels, acpr, 1)[0] == pytest.approx(2.0, abs=0.1)


def test_available_power():
    assert emf_for_available_dbm(0.0) == pytest.approx(math.sqrt(0.4))
    levels = np.array([-10.0, 4.0])
    assert available_dbm(emf_for_available_dbm(levels, 25.0), 25.0) == pytest.approx(levels)


def test_limiter():
    saturation = 0.4
    limiter = Stage(1.0, saturation, 200.0, 1.0, (0.0,))
    amplifier = Amplifier(limiter, linear_stage(), 1.0)
    expected = 10 * np.log10(saturation**2 / (2 * 50) / 1e-3)
    assert amplifier.pout_dbm(30.0) == pytest.approx(expected, abs=0.05)

    carrier = pi2_qpsk(4096)
    assert np.mean(np.abs(carrier) ** 2) == pytest.approx(1.0)
    assert np.mean(np.abs(limiter(1000 * carrier)) ** 2) == pytest.approx(saturation**2, rel=1e-3)


@pytest.mark.parametrize("p", [1.0, 3.0])
def test_rapp_law(p):
    stage = Stage(4 * np.exp(0.3j), 0.5, p, 1.0, (0.0,))
    y = stage(0.125 * np.exp(0.2j))
    assert abs(y) == pytest.approx(0.5 * 2 ** (-1 / (2 * p)), rel=1e-9)
    assert np.angle(y) == pytest.approx(0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_am_pm_sign(sign):
    cell = Stage(0.075, 0.055, 2.0, 0.6, (sign * 0.3,))
    amplifier = Amplifier(linear_stage(1.4), cell, 24.0)
    change = amplifier.phase_deg(5.0) - amplifier.phase_deg(-30.0)
    assert np.sign(change) == sign and abs(change) > 1

    # against the AM-PM law at the cell's input amplitude
    result = compression(amplifier)
    drive = 1.4 * emf_for_available_dbm(np.array([-30.0, result["pin_3db_dbm"]]))
    expected = np.degrees(np.diff(cell.am_pm(drive)))[0]
    assert result["am_pm_3db_deg"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("which, index", [("input", 0), ("input", 3), ("output", 2)])
def test_one_cell_imbalance(which, index):
    weights = [1, 1, 1, 1]
    weights[index] = LATE
    field = {"input": "input_weights", "output": "output_weights"}[which]
    imbalanced = Amplifier(DRIVER, CELL, TRANSIMPEDANCE, **{field: tuple(weights)})
    fall = TYPICAL.pout_dbm(-40.0) - imbalanced.pout_dbm(-40.0)
    assert fall == pytest.approx(-20 * np.log10(abs(3 + LATE) / 4), abs=0.01)

    # the phase part alone, against the same cells in phase
    loss = combining_loss_db(weights)
    assert loss == pytest.approx(-20 * np.log10(abs(3 + LATE) / (3 + abs(LATE))))
    assert loss - 20 * np.log10(np.mean(np.abs(weights))) == pytest.approx(fall, abs=0.01)

    assert imbalance(weights) == pytest.approx((1.0, 10.0))
    assert imbalance(weights[::-1]) == pytest.approx((1.0, 10.0))


def test_fit_recovers_stage():
    known = Stage(0.3 + 0.1j, 0.02, 1.3, 0.1, (0.2, -0.1, 0.02))
    x = 0.02 / abs(known.gain) * 10 ** (np.linspace(-25, 8, 12) / 20)
    fitted = fit_stage(x, known(x))
    worst_db, worst_deg = fit_residuals(fitted, x, known(x))
    assert worst_db < 0.05 and worst_deg < 0.5

    # drive given as phasors, rotated together with the output
    turn = np.exp(0.7j)
    turned = fit_residuals(fitted, turn * x, turn * known(x))
    assert turned == pytest.approx((worst_db, worst_deg), abs=1e-9)

    original = compression(Amplifier(linear_stage(), known, 50.0))
    model = compression(Amplifier(linear_stage(), fitted, 50.0))
    assert model["pout_1db_dbm"] == pytest.approx(original["pout_1db_dbm"], abs=0.1)

    with pytest.raises(MeasurementError, match="never"):
        compression(Amplifier(linear_stage(), linear_stage(), 50.0))


def fit_case():
    """Fit data of TYPICAL with a small imbalance, to six significant digits."""

    def rounded(values):
        return [float(f"{value:.6g}") for value in np.asarray(values).ravel()]

    def points(stage, x):
        y = stage(x)
        return {"x": rounded(x), "y_re": rounded(y.real), "y_im": rounded(y.imag)}

    input_weights = np.array([1.0, 0.98 * np.exp(-0.03j), 1.01 * np.exp(0.02j), 0.99])
    output_weights = np.array([1.0, 1.0, 0.97 * np.exp(-0.05j), 1.02])
    amplifier = Amplifier(DRIVER, CELL, TRANSIMPEDANCE, tuple(input_weights), tuple(output_weights))
    return {
        "corner": "tt",
        "driver": points(DRIVER, emf_for_available_dbm(np.arange(-20.0, 9.0, 4.0))),
        "cell": points(CELL, np.geomspace(0.05, 2.0, 8)),
        "transimpedance": rounded([TRANSIMPEDANCE.real, TRANSIMPEDANCE.imag]),
        "input_weights": [rounded([w.real, w.imag]) for w in input_weights],
        "output_weights": [rounded([w.real, w.imag]) for w in output_weights],
        "transistor": {"pav_dbm": 4, "pout_dbm": round(float(amplifier.pout_dbm(4.0)), 3)},
    }


def test_fit_file(tmp_path):
    data = read_fit(CASES / "model_fit_good.json")
    assert next(iter(data)) == "generator"
    assert {key: value for key, value in data.items() if key != "generator"} == fit_case()

    amplifier = amplifier_from_fit(data)
    assert amplifier.pout_dbm(4.0) == pytest.approx(data["transistor"]["pout_dbm"], abs=0.02)
    assert amplifier.input_weights[2] == pytest.approx(1.01 * np.exp(0.02j), abs=1e-5)

    write_fit(tmp_path / "again.json", data)
    assert read_fit(tmp_path / "again.json") == data


def spoil(data, how):
    if how == "no cell":
        del data["cell"]
    elif how == "NaN":
        data["driver"]["y_re"][2] = math.nan
    elif how == "flat drive":
        data["cell"]["x"][3] = data["cell"]["x"][2]
    elif how == "four points":
        data["driver"] = {key: values[:4] for key, values in data["driver"].items()}
    elif how == "outlier":
        data["cell"]["y_re"][5] *= 1.3
        data["cell"]["y_im"][5] *= 1.3
    return data


@pytest.mark.parametrize(
    "how, message",
    [
        ("missing", "can't read"),
        ("not JSON", "not JSON"),
        ("no cell", "no cell"),
        ("NaN", "NaN"),
        ("flat drive", "tt cell: drive does not rise"),
        ("four points", "tt driver: 4 points"),
        ("outlier", "tt cell: the fit misses"),
    ],
)
def test_bad_fit_data_fails(tmp_path, how, message):
    if how == "missing":
        path = tmp_path / "absent.json"
    elif how == "not JSON":
        path = CASES / "model_fit_garbled.json"
    else:
        path = tmp_path / "spoilt.json"
        good = json.loads((CASES / "model_fit_good.json").read_text())
        path.write_text(json.dumps(spoil(good, how)))
    with pytest.raises(MeasurementError, match=message):
        amplifier_from_fit(read_fit(path))


def test_rrc_taps():
    taps = rrc_taps(0.25, 8, 32)
    assert np.sum(taps**2) == pytest.approx(1.0)
    assert np.array_equal(taps, taps[::-1])

    raised = np.convolve(taps, taps)
    centre = raised.size // 2
    others = raised[centre % 8 :: 8]
    others = np.delete(others, centre // 8)
    assert np.max(np.abs(others)) < 1e-3 * raised[centre]


def test_acpr_seeds_agree():
    first = amplifier_acpr(TYPICAL, seed=1)
    second = amplifier_acpr(TYPICAL, seed=2)
    assert first["acpr_dbc"] == pytest.approx(second["acpr_dbc"], abs=0.5)
    assert -40 < first["acpr_dbc"] < -25
    assert first["pin_avg_dbm"] == pytest.approx(compression(TYPICAL)["pin_3db_dbm"] - 6.0)

    # the carrier's peaks compress it more than a CW tone of its mean power, less than one 3 dB up
    pin = first["pin_avg_dbm"]
    assert TYPICAL.gain_db(pin + 3) < first["pout_avg_dbm"] - pin < TYPICAL.gain_db(pin)
    step = first["f_hz"][1] - first["f_hz"][0]
    total = np.sum(first["psd_w_per_hz"]) * step
    assert total == pytest.approx(watts(first["pout_avg_dbm"]), rel=1e-3)


if __name__ == "__main__":
    write_fit(
        CASES / "model_fit_good.json",
        fit_case(),
        "tests/test_model.py run as a script, from the known stages in fit_case",
    )
