"""Compression point of a power sweep."""

import csv
from pathlib import Path

import numpy as np

from sacpa import MeasurementError


def compression_point(p_in_dbm, p_out_dbm, compression_db=3.0, linear_points=2):
    """Input and output power where the gain has fallen by compression_db.

    The small-signal gain is the mean over the lowest linear_points inputs, and the
    point is found by linear interpolation of gain against input power.
    """
    p_in = np.asarray(p_in_dbm, dtype=float)
    p_out = np.asarray(p_out_dbm, dtype=float)
    if p_in.ndim != 1 or p_in.shape != p_out.shape:
        raise MeasurementError(f"sweep shapes {p_in.shape} and {p_out.shape} differ")
    if not (np.all(np.isfinite(p_in)) and np.all(np.isfinite(p_out))):
        raise MeasurementError("NaN or infinite power in the sweep")
    if linear_points < 1 or p_in.size < linear_points + 1:
        raise MeasurementError(f"{p_in.size} sweep points for {linear_points} linear ones")
    if np.any(np.diff(p_in) <= 0):
        raise MeasurementError("input power is not sorted and rising")
    if not np.isfinite(compression_db) or compression_db <= 0:
        raise MeasurementError(f"bad compression {compression_db!r} dB")

    gain = p_out - p_in
    gain_ss = float(np.mean(gain[:linear_points]))
    drop = gain_ss - gain
    if np.any(drop[:linear_points] >= compression_db):
        raise MeasurementError("the linear points are already compressed")
    beyond = np.flatnonzero(drop >= compression_db)
    if beyond.size == 0:
        raise MeasurementError(
            f"gain falls by at most {drop.max():.3g} dB, never {compression_db} dB"
        )

    k = beyond[0]
    fraction = (compression_db - drop[k - 1]) / (drop[k] - drop[k - 1])
    point_in = p_in[k - 1] + fraction * (p_in[k] - p_in[k - 1])
    return {
        "gain_ss_db": gain_ss,
        "p_in_dbm": float(point_in),
        "p_out_dbm": float(point_in + gain_ss - compression_db),
    }


def read_sweep(path):
    """Available input, output power and PAE columns of a table written by make sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing, run make sweep")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    try:
        columns = {name: np.array([float(row[name]) for row in table]) for name in ("pin_avail_dbm", "pout_dbm", "pae_pct")}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: garbled sweep table ({error})") from error
    if not table or not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise MeasurementError(f"{path}: no output power in some rows")
    return columns
