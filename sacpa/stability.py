"""Two-port S-parameters: reading, Rollett stability and |Sij|."""

import contextlib
import io
import math
from pathlib import Path

import numpy as np
import skrf

from sacpa import MeasurementError


def read_touchstone(path):
    """Read a two-port Touchstone file as an skrf.Network, refusing anything doubtful.

    The option line (# Hz S RI R 50) must be there. Without it the format's defaults
    (GHz, MA) apply, and skrf reads ngspice's Hz and RI columns as nonsense without error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't read ({error})") from error

    # data lines
    tokens = []
    option = None
    version_2 = False
    for line in text.splitlines():
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            version_2 = True
        elif line.startswith("#"):
            option = line
        elif not version_2:
            tokens.extend(line.split())
    if option is None:
        raise MeasurementError(f"{path}: no option line")

    try:
        with contextlib.redirect_stdout(io.StringIO()):
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, need 2")
    if len(network.f) < 2:
        raise MeasurementError(f"{path}: {len(network.f)} frequencies, need at least 2")
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(network.f))):
        raise MeasurementError(f"{path}: NaN or infinite values")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies do not increase")

    # skrf 2.3 drops a row whose frequency goes back without a word, so we count the
    # numbers ourselves as well.
    if not version_2:
        try:
            [float(token) for token in tokens]
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        if len(tokens) != 9 * len(network.f):
            raise MeasurementError(
                f"{path}: {len(tokens)} numbers for {len(network.f)} frequencies of a two-port"
            )
    return network


def rollett(s):
    """Rollett K and Delta over frequency from an (N, 2, 2) S array."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] < 1:
        raise MeasurementError(f"S array of shape {s.shape}, need (N, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("NaN or infinite S-parameters")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * abs(s12 * s21))
    if np.any(np.isnan(k)):
        raise MeasurementError("K undefined (zero transmission and zero numerator)")
    return k, delta


def stability(network, f_min=1e9, f_max=120e9):
    """Worst Rollett K and |Delta| over the points in [f_min, f_max]."""
    f = np.asarray(network.f, dtype=float)
    inside = (f >= f_min * (1 - 1e-9)) & (f <= f_max * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(
            f"no frequency points in {f_min:.4g} to {f_max:.4g} Hz "
            f"(data {f[0]:.4g} to {f[-1]:.4g} Hz)"
        )

    k, delta = rollett(network.s[inside])
    f = f[inside]
    low = int(np.argmin(k))
    high = int(np.argmax(abs(delta)))
    return {
        "k_min": float(k[low]),
        "f_k_min": float(f[low]),
        "delta_max": float(abs(delta[high])),
        "f_delta_max": float(f[high]),
    }


def s_db(network, i, j, f):
    """|Sij| in dB at f, ports numbered from 1 (s_db(network, 2, 1, 60e9) is S21).

    S is interpolated linearly in the complex plane between the nearest points.
    """
    ports = network.nports
    if i not in range(1, ports + 1) or j not in range(1, ports + 1):
        raise MeasurementError(f"S{i}{j} is not a port pair of a {ports}-port (ports count from 1)")
    frequencies = np.asarray(network.f, dtype=float)
    f = float(f)
    if not math.isfinite(f) or f < frequencies[0] or f > frequencies[-1]:
        raise MeasurementError(
            f"{f:.6g} Hz is outside the data {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz"
        )

    trace = network.s[:, i - 1, j - 1]
    value = np.interp(f, frequencies, trace.real) + 1j * np.interp(f, frequencies, trace.imag)
    if not np.isfinite(value) or value == 0:
        raise MeasurementError(f"S{i}{j} at {f:.6g} Hz has no dB value")
    return float(20 * np.log10(abs(value)))
