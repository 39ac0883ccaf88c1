"""Behavioural model of the amplifier on the complex envelope, and its ACPR."""

import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import welch

from sacpa import MeasurementError
from sacpa.compression import compression_point
from sacpa.power import dbm, watts

SYMBOL_RATE = 1.76e9
ROLLOFF = 0.25
CHANNEL_SPACING = 2.16e9
CHANNEL_BANDWIDTH = 1.76e9

# At 8192 symbols the ACPR of a p = 2 amplifier at 6 dB back-off moves about 0.05 dB rms
# from seed to seed. The filter spans 128 symbols to keep its own leakage near -90 dBc.
SYMBOLS = 8192
RRC_SPAN = 128

FIT_DB = 0.3
FIT_DEG = 3.0


@dataclass(frozen=True)
class Stage:
    """Memoryless stage: Rapp AM-AM, and AM-PM as an even polynomial in the drive amplitude."""

    gain: complex
    saturation: float
    smoothness: float
    phase_reference: float
    phase_coefficients: tuple

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        amplitude = np.abs(x)
        phase = np.angle(x) + np.angle(self.gain) + self.am_pm(amplitude)
        return self.am_am(amplitude) * np.exp(1j * phase)

    def am_am(self, amplitude):
        """Output amplitude, |g| x / (1 + (|g| x / saturation)^(2p))^(1 / (2p))."""
        x = np.asarray(amplitude, dtype=float)
        p = self.smoothness
        linear = abs(self.gain) * x

        # The denominator is taken in logs because a limiter with p in the hundreds
        # overflows (|g| x / saturation)^(2p) and would give zero instead of saturation.
        with np.errstate(divide="ignore"):
            log_power = 2 * p * np.log(linear / self.saturation)
        return linear * np.exp(-np.logaddexp(0.0, log_power) / (2 * p))

    def am_pm(self, amplitude):
        """Phase shift in rad, c1 u^2 + c2 u^4 + c3 u^6 with u = x / phase_reference."""
        u2 = (np.asarray(amplitude, dtype=float) / self.phase_reference) ** 2
        return sum(c * u2 ** (n + 1) for n, c in enumerate(self.phase_coefficients))


def linear_stage(gain=1.0):
    """A stage with no compression and no AM-PM."""
    return Stage(complex(gain), math.inf, 1.0, 1.0, (0.0,))


# fit of one stage

# An HBT stage's phase first rises with drive and can turn back as it saturates (the driver at
# ff_cold goes +5 then -7 degrees), which a single rational term can't follow, so the phase is a
# polynomial fitted by linear least squares. It holds only over the fitted drive range.
PHASE_TERMS = 3


def fit_stage(x, y, name="stage"):
    """Fit a Stage to input amplitudes (or phasors) x and output phasors y."""
    amplitude, output = _points(x, y, name, least=PHASE_TERMS + 2)
    reference = amplitude[-1]
    top = np.max(np.abs(output))

    # AM-AM: log|g|, log saturation and p, on the dB error
    small = abs(output[0]) / amplitude[0]
    level = 20 * np.log10(np.abs(output))

    def residuals(theta):
        log_gain, log_saturation, p = theta
        stage = Stage(np.exp(log_gain), np.exp(log_saturation), p, reference, (0.0,))
        return 20 * np.log10(stage.am_am(amplitude)) - level

    lower = [np.log(small) - 2, np.log(1e-3 * top), 0.3]
    upper = [np.log(small) + 2, np.log(1e3 * top), 20.0]

    # a few starts, because p can settle in a local minimum
    best = None
    for p in (1.0, 3.0, 8.0):
        try:
            result = least_squares(residuals, [np.log(small), np.log(top), p], bounds=(lower, upper), x_scale="jac")
        except (ValueError, FloatingPointError):
            continue
        if result.success and np.isfinite(result.cost) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError(f"{name}: the Rapp fit did not converge")
    log_gain, log_saturation, p = best.x

    # AM-PM: the small-signal phase and the polynomial, by linear least squares
    phase = np.unwrap(np.angle(output))
    u2 = (amplitude / reference) ** 2
    terms = np.column_stack([np.ones_like(u2)] + [u2 ** (n + 1) for n in range(PHASE_TERMS)])
    solution, *_ = np.linalg.lstsq(terms, phase, rcond=None)
    gain = np.exp(log_gain + 1j * solution[0])

    stage = Stage(complex(gain), float(np.exp(log_saturation)), float(p), float(reference),
                  tuple(float(c) for c in solution[1:]))
    worst_db, worst_deg = fit_residuals(stage, x, y)
    if not (worst_db <= FIT_DB and worst_deg <= FIT_DEG):
        raise MeasurementError(
            f"{name}: the fit misses by up to {worst_db:.3f} dB and {worst_deg:.2f} deg "
            f"(at most {FIT_DB} dB and {FIT_DEG} deg allowed)"
        )
    return stage


def fit_residuals(stage, x, y):
    """Worst amplitude error in dB and worst phase error in degrees of stage over the points."""
    amplitude, output = _points(x, y, "residuals", least=1)
    error = stage(amplitude) / output
    return (
        float(np.max(np.abs(20 * np.log10(np.abs(error))))),
        float(np.max(np.abs(np.degrees(np.angle(error))))),
    )


def _points(x, y, name, least):
    """Drive amplitudes and the outputs referred to the drive's own phase."""
    try:
        x = np.asarray(x)
        y = np.asarray(y, dtype=complex)
        if not np.iscomplexobj(x):
            x = x.astype(float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: points are not numbers ({error})") from error
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError(f"{name}: drive and output shapes {x.shape} and {y.shape} differ")
    if x.size < least:
        raise MeasurementError(f"{name}: {x.size} points, need at least {least}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name}: NaN or infinite points")
    if np.any(np.abs(x) == 0) or (not np.iscomplexobj(x) and np.any(x < 0)):
        raise MeasurementError(f"{name}: drive is zero or negative")
    if np.any(np.abs(y) == 0):
        raise MeasurementError(f"{name}: output is zero")

    amplitude = np.abs(x)
    if np.any(np.diff(amplitude) <= 0):
        raise MeasurementError(f"{name}: drive does not rise strictly")
    output = y * np.exp(-1j * np.angle(x)) if np.iscomplexobj(x) else y
    return amplitude, output


# amplifier

def emf_for_available_dbm(p_dbm, r=50.0):
    """Peak EMF of a source of resistance r whose available power is p_dbm, |E|^2 / (8 r)."""
    return np.sqrt(8 * r * watts(p_dbm))


def available_dbm(emf, r=50.0):
    return dbm(np.abs(np.asarray(emf)) ** 2 / (8 * r))


@dataclass(frozen=True)
class Amplifier:
    """Driver, cells and the combiner as complex gains on the source EMF envelope. input_gain
    scales the EMF that the driver stage was fitted on, for a match other than the fitted one."""

    driver: Stage
    cell: Stage
    transimpedance: complex
    input_weights: tuple = (1, 1, 1, 1)
    output_weights: tuple = (1, 1, 1, 1)
    source_ohms: float = 50.0
    load_ohms: float = 50.0
    input_gain: complex = 1.0

    def rfout(self, source_emf):
        """RFOUT phasor for source EMF phasors."""
        drive = self.driver(complex(self.input_gain) * np.asarray(source_emf))
        currents = [
            complex(weight_out) * self.cell(complex(weight_in) * drive)
            for weight_in, weight_out in zip(self.input_weights, self.output_weights, strict=True)
        ]
        return complex(self.transimpedance) * np.mean(currents, axis=0)

    def pout_dbm(self, pav_dbm):
        out = self.rfout(emf_for_available_dbm(pav_dbm, self.source_ohms))
        return dbm(np.abs(out) ** 2 / (2 * self.load_ohms))

    def phase_deg(self, pav_dbm):
        """Phase of RFOUT against the source EMF, unwrapped along a sweep."""
        phase = np.angle(self.rfout(emf_for_available_dbm(pav_dbm, self.source_ohms)))
        if phase.ndim:
            phase = np.unwrap(phase)
        result = np.degrees(phase)
        return float(result) if result.ndim == 0 else result

    def gain_db(self, pav_dbm):
        return self.pout_dbm(pav_dbm) - np.asarray(pav_dbm, dtype=float)


def compression(amplifier, pav_dbm=np.arange(-30, 15.01, 0.05)):
    """Small-signal gain, 1 dB and 3 dB compression points and AM-PM at 3 dB of a CW sweep."""
    pav = np.asarray(pav_dbm, dtype=float)
    pout = amplifier.pout_dbm(pav)
    one = compression_point(pav, pout, 1.0, linear_points=1)
    three = compression_point(pav, pout, 3.0, linear_points=1)

    # phase against the smallest drive, so that the carrier's own phase can't wrap
    out = amplifier.rfout(emf_for_available_dbm(pav, amplifier.source_ohms))
    shift = np.degrees(np.unwrap(np.angle(out / out[0])))
    return {
        "gain_ss_db": one["gain_ss_db"],
        "pin_1db_dbm": one["p_in_dbm"],
        "pout_1db_dbm": one["p_out_dbm"],
        "pin_3db_dbm": three["p_in_dbm"],
        "pout_3db_dbm": three["p_out_dbm"],
        "am_pm_3db_deg": float(np.interp(three["p_in_dbm"], pav, shift)),
    }


# imbalance of the four cells

def imbalance(weights):
    """Spread of the cells' weights, max less min of gain in dB and of phase in degrees."""
    w = np.asarray(weights, dtype=complex)
    level = 20 * np.log10(np.abs(w))
    phase = np.degrees(np.angle(w / w[0]))
    return float(level.max() - level.min()), float(phase.max() - phase.min())


def combining_loss_db(weights):
    # output of the set against the same cells all in phase, or four of the mean amplitude
    w = np.asarray(weights, dtype=complex)
    return float(-20 * np.log10(np.abs(np.mean(w)) / np.mean(np.abs(w))))


# pi/2-QPSK carrier and ACPR

def rrc_taps(rolloff, samples_per_symbol, span_symbols):
    """Root-raised-cosine taps of unit energy over span_symbols symbols."""
    beta = float(rolloff)
    count = int(span_symbols) * int(samples_per_symbol) + 1
    t = (np.arange(count) - (count - 1) / 2) / samples_per_symbol

    taps = np.empty(count)
    centre = np.isclose(t, 0.0)
    edge = np.isclose(np.abs(t), 1 / (4 * beta)) if beta > 0 else np.zeros(count, bool)
    other = ~(centre | edge)
    u = t[other]
    taps[other] = (
        np.sin(np.pi * u * (1 - beta)) + 4 * beta * u * np.cos(np.pi * u * (1 + beta))
    ) / (np.pi * u * (1 - (4 * beta * u) ** 2))
    taps[centre] = 1 - beta + 4 * beta / np.pi
    taps[edge] = beta / np.sqrt(2) * (
        (1 + 2 / np.pi) * np.sin(np.pi / (4 * beta)) + (1 - 2 / np.pi) * np.cos(np.pi / (4 * beta))
    )
    return taps / np.sqrt(np.sum(taps**2))


def pi2_qpsk(symbols, samples_per_symbol=8, rolloff=ROLLOFF, seed=1):
    """RRC-shaped pi/2-QPSK envelope with mean |x|^2 of 1."""
    rng = np.random.default_rng(seed)
    k = np.arange(symbols)
    points = np.exp(1j * np.pi * (rng.integers(0, 4, symbols) / 2 + 0.25)) * 1j ** (k % 4)
    impulses = np.zeros(symbols * samples_per_symbol, dtype=complex)
    impulses[::samples_per_symbol] = points

    # The filter is applied circularly, so the record repeats seamlessly and has no
    # start-up or tail transient to spread into the adjacent channels.
    taps = rrc_taps(rolloff, samples_per_symbol, RRC_SPAN)
    if taps.size > impulses.size:
        raise MeasurementError(f"{symbols} symbols is shorter than the {RRC_SPAN}-symbol filter")
    x = circular(impulses, taps)
    return x / np.sqrt(np.mean(np.abs(x) ** 2))


def circular(x, taps):
    """x filtered circularly by taps centred on sample 0, so the record repeats seamlessly."""
    x = np.asarray(x, dtype=complex)
    if taps.size > x.size:
        raise MeasurementError(f"a {x.size}-sample record is shorter than the {taps.size}-tap filter")
    kernel = np.zeros(x.size)
    kernel[: taps.size] = taps
    kernel = np.roll(kernel, -(taps.size // 2))
    return np.fft.ifft(np.fft.fft(x) * np.fft.fft(kernel))


def spectrum(x, sample_rate, segment=1024):
    """Two-sided power spectral density of an envelope by Welch, in order of frequency."""
    x = np.asarray(x, dtype=complex)
    f, psd = welch(
        x, fs=sample_rate, window="hann", nperseg=min(segment, x.size),
        detrend=False, return_onesided=False,
    )
    return np.fft.fftshift(f), np.fft.fftshift(psd)


def acpr_sides(x, sample_rate, spacing=CHANNEL_SPACING, bandwidth=CHANNEL_BANDWIDTH):
    """Lower and upper adjacent channel power against the main channel, in dB."""
    if spacing + bandwidth / 2 > sample_rate / 2:
        raise MeasurementError(
            f"adjacent channel reaches {spacing + bandwidth / 2:.3g} Hz, "
            f"past half the {sample_rate:.3g} Hz sample rate"
        )
    f, psd = spectrum(x, sample_rate)

    def power(centre):
        return np.sum(psd[np.abs(f - centre) <= bandwidth / 2])

    main = power(0.0)
    return float(10 * np.log10(power(-spacing) / main)), float(10 * np.log10(power(spacing) / main))


def acpr_dbc(x, sample_rate, spacing=CHANNEL_SPACING, bandwidth=CHANNEL_BANDWIDTH):
    """Worse of the two adjacent channels against the main channel, in dBc."""
    return max(acpr_sides(x, sample_rate, spacing, bandwidth))


def acpr_of(
    nonlinearity, mean_input_power_w, ohms=50.0, symbols=SYMBOLS, samples_per_symbol=8, seed=1
):
    """ACPR of any callable on envelopes, driven by the carrier at mean |x|^2 / (2 ohms) in W."""
    rate = SYMBOL_RATE * samples_per_symbol
    carrier = pi2_qpsk(symbols, samples_per_symbol, seed=seed)
    drive = np.sqrt(2 * ohms * mean_input_power_w) * carrier
    output = np.asarray(nonlinearity(drive), dtype=complex)
    lower, upper = acpr_sides(output, rate)
    return {
        "acpr_dbc": max(lower, upper),
        "lower_dbc": lower,
        "upper_dbc": upper,
        "input": drive,
        "output": output,
        "sample_rate": rate,
    }


def amplifier_acpr(amplifier, backoff_db=6.0, symbols=SYMBOLS, samples_per_symbol=8, seed=1):
    """ACPR of the amplifier with the carrier backoff_db below its 3 dB compression input."""
    # input back-off: the mean available power sits backoff_db below the CW available
    # power at 3 dB compression
    pin = compression(amplifier)["pin_3db_dbm"] - backoff_db

    # available power |E|^2 / (8 R) is that of the EMF phasor into 4 R
    run = acpr_of(
        amplifier.rfout, watts(pin), 4 * amplifier.source_ohms, symbols, samples_per_symbol, seed
    )
    f, psd = spectrum(run["output"], run["sample_rate"])
    return {
        "acpr_dbc": run["acpr_dbc"],
        "lower_dbc": run["lower_dbc"],
        "upper_dbc": run["upper_dbc"],
        "pin_avg_dbm": pin,
        "pout_avg_dbm": dbm(np.mean(np.abs(run["output"]) ** 2) / (2 * amplifier.load_ohms)),
        "f_hz": f,
        "psd_w_per_hz": psd / (2 * amplifier.load_ohms),
    }


# fit data file

def write_fit(path, data, generator=None):
    """Write fit data as JSON with "generator" first, by default the running script as invoked."""
    _check_fit(data, path)
    generator = generator or data.get("generator") or sys.argv[0]
    record = {"generator": generator}
    record.update((key, value) for key, value in data.items() if key != "generator")
    Path(path).write_text(json.dumps(record, indent=1, allow_nan=False, default=_plain) + "\n")


def read_fit(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't read ({error})") from error
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from error
    _check_fit(data, path)
    return data


def amplifier_from_fit(data):
    """Fit both stages of one corner's data and build the Amplifier."""
    _check_fit(data, "fit data")
    corner = data["corner"]
    stages = {}
    for name in ("driver", "cell"):
        points = data[name]
        y = np.asarray(points["y_re"], dtype=float) + 1j * np.asarray(points["y_im"], dtype=float)
        stages[name] = fit_stage(points["x"], y, f"{corner} {name}")
    return Amplifier(
        stages["driver"],
        stages["cell"],
        complex(*data["transimpedance"]),
        tuple(complex(*pair) for pair in data["input_weights"]),
        tuple(complex(*pair) for pair in data["output_weights"]),
    )


def eight_way_from_fit(data, amplifier=None):
    """The eight-way macro from one corner's fit. Each of its halves is the four-way chain, so
    every cell sees the drive and load that the stage laws were fitted under: only the match's
    gain from the source EMF to the driver bases, the combining from primary current to RFOUT
    and the eight cells' weights differ, each from a small-signal run of both top levels."""
    _check_fit(data, "fit data")
    if "eight_way" not in data:
        raise MeasurementError("fit data: no eight_way")
    amplifier = amplifier or amplifier_from_fit(data)
    eight = data["eight_way"]
    return replace(
        amplifier,
        input_gain=complex(*eight["input_gain"]),
        transimpedance=amplifier.transimpedance * complex(*eight["transimpedance_ratio"]),
        input_weights=tuple(complex(*pair) for pair in eight["input_weights"]),
        output_weights=tuple(complex(*pair) for pair in eight["output_weights"]),
    )


def _check_fit(data, where):
    if not isinstance(data, dict):
        raise MeasurementError(f"{where}: not a JSON object")

    def numbers(value, field, shape):
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{where}: {field} is not numbers") from None
        fits = array.ndim == len(shape) and all(
            want in (None, got) for want, got in zip(shape, array.shape)
        )
        if not fits:
            raise MeasurementError(f"{where}: {field} has shape {array.shape}, not {shape}")
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{where}: {field} has NaN or infinite values")
        return array

    for field in ("corner", "driver", "cell", "transimpedance", "input_weights", "output_weights"):
        if field not in data:
            raise MeasurementError(f"{where}: no {field}")
    if not isinstance(data["corner"], str):
        raise MeasurementError(f"{where}: corner is not a name")

    for stage in ("driver", "cell"):
        points = data[stage]
        if not isinstance(points, dict) or any(key not in points for key in ("x", "y_re", "y_im")):
            raise MeasurementError(f"{where}: {stage} needs x, y_re and y_im")
        size = numbers(points["x"], f"{stage} x", (None,)).shape
        numbers(points["y_re"], f"{stage} y_re", size)
        numbers(points["y_im"], f"{stage} y_im", size)

    numbers(data["transimpedance"], "transimpedance", (2,))
    numbers(data["input_weights"], "input_weights", (4, 2))
    numbers(data["output_weights"], "output_weights", (4, 2))

    if "eight_way" in data:
        eight = data["eight_way"]
        if not isinstance(eight, dict):
            raise MeasurementError(f"{where}: eight_way is not an object")
        for field, shape in (("input_gain", (2,)), ("transimpedance_ratio", (2,)),
                             ("input_weights", (8, 2)), ("output_weights", (8, 2))):
            if field not in eight:
                raise MeasurementError(f"{where}: eight_way has no {field}")
            numbers(eight[field], f"eight_way {field}", shape)

    if "transistor" in data:
        transistor = data["transistor"]
        if not (isinstance(transistor, dict) and {"pav_dbm", "pout_dbm"} <= transistor.keys()):
            raise MeasurementError(f"{where}: transistor needs pav_dbm and pout_dbm")
        numbers(transistor["pav_dbm"], "transistor pav_dbm", ())
        numbers(transistor["pout_dbm"], "transistor pout_dbm", ())


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")
