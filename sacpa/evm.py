"""EVM of a pi/2 single-carrier signal through the amplifier model, the band's linear response
and the output noise, after one best-fit complex gain and timing and no equaliser."""

import math
from dataclasses import replace

import numpy as np
from scipy.optimize import minimize_scalar

from sacpa import MeasurementError
from sacpa.model import RRC_SPAN, ROLLOFF, SYMBOL_RATE, circular, rrc_taps
from sacpa.power import dbm, watts

F0 = 60e9
SAMPLES_PER_SYMBOL = 8
SYMBOLS = 4096
BAND = (1 + ROLLOFF) * SYMBOL_RATE / 2

# Transmit EVM limits of the single-carrier modulation and coding schemes, by constellation
# (IEEE Std 802.11ad-2012, clause 21, DMG SC mode transmit EVM; written from the table as
# remembered, its text was not read here)
LIMITS_DB = {
    "pi/2-BPSK": {1: -6, 2: -7, 3: -9, 4: -10, 5: -12},
    "pi/2-QPSK": {6: -11, 7: -15, 8: -16, 9: -17},
    "pi/2-16QAM": {10: -19, 11: -20, 12: -21},
}

# unit-power constellations, rotated by pi/2 from one symbol to the next
CONSTELLATIONS = {
    "pi/2-BPSK": np.array([-1, 1], dtype=complex),
    "pi/2-QPSK": np.array([1 + 1j, -1 + 1j, -1 - 1j, 1 - 1j]) / math.sqrt(2),
    "pi/2-16QAM": np.array([complex(i, q) for i in (-3, -1, 1, 3) for q in (-3, -1, 1, 3)]) / math.sqrt(10),
}


def symbols(constellation, count=SYMBOLS, seed=1):
    """Seeded random symbols of a constellation, each rotated by j^k."""
    if constellation not in CONSTELLATIONS:
        raise MeasurementError(f"no constellation {constellation!r}")
    points = CONSTELLATIONS[constellation]
    rng = np.random.default_rng(seed)
    k = np.arange(count)
    return points[rng.integers(0, points.size, count)] * 1j ** (k % 4)


def peak_to_average_db(constellation, seed=1):
    """Highest |x|^2 of the seeded shaped record over its mean, in dB."""
    x = shaped(symbols(constellation, seed=seed))
    return float(10 * np.log10(np.max(np.abs(x) ** 2)))


def shaped(points, samples_per_symbol=SAMPLES_PER_SYMBOL):
    """RRC-shaped envelope of the symbols, scaled to a mean |x|^2 of 1."""
    impulses = np.zeros(points.size * samples_per_symbol, dtype=complex)
    impulses[::samples_per_symbol] = points
    x = circular(impulses, rrc_taps(ROLLOFF, samples_per_symbol, RRC_SPAN))
    return x / math.sqrt(np.mean(np.abs(x) ** 2))


def frequencies(size, samples_per_symbol=SAMPLES_PER_SYMBOL):
    """Offsets from the carrier of the FFT bins of an envelope record."""
    return np.fft.fftfreq(size, 1 / (SYMBOL_RATE * samples_per_symbol))


def delayed(x, samples):
    """x delayed by a fraction of samples, circularly."""
    ramp = np.exp(-2j * np.pi * np.fft.fftfreq(x.size) * samples)
    return np.fft.ifft(np.fft.fft(x) * ramp)


def received(y, samples_per_symbol=SAMPLES_PER_SYMBOL):
    """The envelope after the receiver's matched RRC filter."""
    return circular(y, rrc_taps(ROLLOFF, samples_per_symbol, RRC_SPAN))


def error_vectors(y, reference, samples_per_symbol=SAMPLES_PER_SYMBOL, fit_gain=True, fit_timing=True):
    """Symbols of the envelope y after the matched filter, one best-fit complex gain and one
    best-fit delay, less the reference symbols. Returns (errors, gain, delay in samples)."""
    reference = np.asarray(reference, dtype=complex)
    filtered = received(y, samples_per_symbol)
    if filtered.size != reference.size * samples_per_symbol:
        raise MeasurementError(f"{filtered.size} samples for {reference.size} symbols")

    def fitted(delay):
        sampled = delayed(filtered, -delay)[::samples_per_symbol]
        if not fit_gain:
            return sampled, 1.0
        power = np.vdot(sampled, sampled).real
        if power <= 0:
            raise MeasurementError("no signal at the symbol instants")
        gain = np.vdot(sampled, reference) / power
        return gain * sampled, gain

    def residual(delay):
        estimate, _ = fitted(delay)
        return float(np.mean(np.abs(estimate - reference) ** 2))

    delay = 0.0
    if fit_timing:
        # whole samples over two symbols either way first, then the fraction between them
        coarse = np.arange(-2 * samples_per_symbol, 2 * samples_per_symbol + 1)
        start = coarse[int(np.argmin([residual(d) for d in coarse]))]
        found = minimize_scalar(residual, bounds=(start - 1, start + 1), method="bounded",
                                options={"xatol": 1e-4})
        delay = float(found.x)
    estimate, gain = fitted(delay)
    return estimate - reference, complex(gain), delay


def evm_db(errors, reference):
    """RMS error over the RMS of the reference symbols, in dB."""
    power = float(np.mean(np.abs(reference) ** 2))
    if power <= 0:
        raise MeasurementError("reference symbols have no power")
    error = float(np.mean(np.abs(errors) ** 2))
    if error <= 0:
        return -math.inf
    return 10 * math.log10(error / power)


# the band's linear response

def band_response(f, s21, f0=F0):
    """A filter for the envelope from S21 over frequency, divided by S21 at f0, so that it
    holds the band's ripple and delay and none of the gain, which the model has."""
    f = np.asarray(f, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if f.ndim != 1 or f.shape != s21.shape or f.size < 2:
        raise MeasurementError("S21 needs matching frequency and value arrays of 2 or more points")
    if f[0] > f0 - BAND or f[-1] < f0 + BAND:
        raise MeasurementError(f"S21 covers {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz, "
                               f"not the band {(f0 - BAND) / 1e9:.4g} to {(f0 + BAND) / 1e9:.4g} GHz")
    magnitude = np.interp(f0, f, np.abs(s21))
    phase = np.unwrap(np.angle(s21))
    centre = magnitude * np.exp(1j * np.interp(f0, f, phase))
    if not np.isfinite(centre) or centre == 0:
        raise MeasurementError("S21 is zero at the carrier")

    def response(offsets):
        # outside the band the envelope carries nothing, so the edges' values are held there
        at = np.clip(f0 + np.asarray(offsets, dtype=float), f0 - BAND, f0 + BAND)
        value = np.interp(at, f, np.abs(s21)) * np.exp(1j * np.interp(at, f, phase))
        return value / centre

    return response


def filtered(x, response, samples_per_symbol=SAMPLES_PER_SYMBOL):
    return np.fft.ifft(np.fft.fft(x) * response(frequencies(x.size, samples_per_symbol)))


# output noise

def noise_envelope(size, f, volts_squared_per_hz, f0=F0, samples_per_symbol=SAMPLES_PER_SYMBOL, seed=7):
    """Complex envelope of the output noise whose one-sided spectral density at RFOUT is
    volts_squared_per_hz over f. A band-pass noise of one-sided density S has an envelope of
    two-sided density 2 S, so each of the size samples at the rate fs has E|n|^2 = 2 S fs."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(volts_squared_per_hz, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2 or np.any(density < 0):
        raise MeasurementError("noise needs matching frequency and density arrays, densities not negative")
    if f[0] > f0 - BAND or f[-1] < f0 + BAND:
        raise MeasurementError(f"the noise run covers {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz, not the band")
    rate = SYMBOL_RATE * samples_per_symbol
    at = np.clip(f0 + frequencies(size, samples_per_symbol), f0 - BAND, f0 + BAND)
    rng = np.random.default_rng(seed)
    white = (rng.standard_normal(size) + 1j * rng.standard_normal(size)) / math.sqrt(2)
    return np.fft.ifft(np.fft.fft(white) * np.sqrt(2 * np.interp(at, f, density) * rate))


def noise_evm_db(pout_w, f, volts_squared_per_hz, load_ohms=50.0, f0=F0):
    """Expected EVM of the noise alone: its one-sided density S weighted by the matched
    filter's |H|^2 (peak 1, so a flat S gives S times the symbol rate), over the output's
    mean power times the load, EVM^2 = integral(S |H|^2 df) / (R P)."""
    taps = rrc_taps(ROLLOFF, SAMPLES_PER_SYMBOL, RRC_SPAN)
    response = np.abs(np.fft.fft(taps, 1 << 16)) ** 2
    grid = np.fft.fftfreq(response.size, 1 / (SYMBOL_RATE * SAMPLES_PER_SYMBOL))
    order = np.argsort(grid)
    offsets = np.linspace(-BAND, BAND, 2001)
    weight = np.interp(offsets, grid[order], response[order]) / response[0]
    density = np.interp(f0 + offsets, np.asarray(f, dtype=float), np.asarray(volts_squared_per_hz, dtype=float))
    noise_v2 = float(np.trapezoid(density * weight, offsets))
    return 10 * math.log10(noise_v2 / (load_ohms * pout_w))


# the budget

CONTRIBUTORS = ("compression", "imbalance", "band", "noise")


def driven(amplifier, x, pav_dbm):
    """RFOUT envelope of the model driven by the envelope x (mean |x|^2 of 1) at a mean
    available power; the EMF phasor E has available power |E|^2 / (8 R)."""
    emf = math.sqrt(8 * amplifier.source_ohms * watts(pav_dbm)) * np.asarray(x, dtype=complex)
    return np.asarray(amplifier.rfout(emf), dtype=complex)


def detected(y, points):
    """The receiver's symbols: matched filter, best-fit gain and timing."""
    errors, _, _ = error_vectors(y, points)
    return points + errors


def budget(amplifier, response, noise, constellation, pav_dbm, seed=1):
    """EVM of each contributor alone and of all together at one mean available power.

    compression: the model with its cells (four or eight) equal; imbalance: the model's symbols with the
    cells' own weights less those with equal cells; band: the band's response alone; noise: the
    output noise on an undistorted output of the same power; all: the band's response, the
    model with its weights and the noise. Returns the mean output power in dBm and the EVMs in
    dB, with their power sum as "sum"."""
    points = symbols(constellation, seed=seed)
    x = shaped(points)
    equal = (1,) * len(amplifier.input_weights)
    even = replace(amplifier, input_weights=equal, output_weights=equal)

    y_even = driven(even, x, pav_dbm)
    y_cells = driven(amplifier, x, pav_dbm)
    pout_w = float(np.mean(np.abs(y_cells) ** 2) / (2 * amplifier.load_ohms))
    floor = noise_envelope(x.size, *noise)
    even_symbols = detected(y_even, points)
    evm = {
        "compression": evm_db(even_symbols - points, points),
        "imbalance": evm_db(detected(y_cells, points) - even_symbols, points),
        "band": evm_db(detected(filtered(x, response), points) - points, points),
        "noise": evm_db(detected(math.sqrt(2 * amplifier.load_ohms * pout_w) * x + floor, points) - points,
                        points),
        "all": evm_db(detected(driven(amplifier, filtered(x, response), pav_dbm) + floor, points) - points,
                      points),
    }
    evm["sum"] = 10 * math.log10(sum(10 ** (evm[name] / 10) for name in CONTRIBUTORS))
    return dbm(pout_w), evm


def sweep(amplifier, response, noise, constellation, levels_dbm, seed=1):
    """Budget rows over mean available input powers."""
    rows = []
    for level in levels_dbm:
        pout, evm = budget(amplifier, response, noise, constellation, level, seed)
        rows.append({"pav_dbm": float(level), "pout_dbm": pout, **evm})
    return rows


def highest_pout(rows, limit_db):
    """Highest mean output power at which the EVM of everything together meets limit_db,
    interpolated where it rises through the limit, with whether the sweep bounds it. None if
    it never meets it."""
    pout = np.array([row["pout_dbm"] for row in rows])
    evm = np.array([row["all"] for row in rows])
    if pout.size < 2 or np.any(np.diff(pout) <= 0):
        raise MeasurementError("the sweep's output power must rise over 2 or more levels")
    meets = np.flatnonzero(evm <= limit_db)
    if meets.size == 0:
        return None, True
    last = int(meets[-1])
    if last == pout.size - 1:
        return float(pout[last]), False
    fraction = (limit_db - evm[last]) / (evm[last + 1] - evm[last])
    return float(pout[last] + fraction * (pout[last + 1] - pout[last])), True
