"""Reading ngspice records and cutting them into whole carrier periods."""

import io
import math
import warnings
from pathlib import Path

import numpy as np

from sacpa import MeasurementError


def read_wrdata(path):
    """Read a file written by ngspice `wrdata` with `wr_singlescale` and `wr_vecnames` set.

    Returns a dict from lower-case vector name (`time`, `v(out)`, `i(vcc)`) to array.
    A vector that ngspice wrote as a real and an imaginary column comes back complex.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't read ({error})") from error

    header, _, body = text.lstrip().partition("\n")
    names = [name.lower() for name in header.split()]
    if not names:
        raise MeasurementError(f"{path}: empty file")
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header line, set wr_vecnames before wrdata")

    # numeric block
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[0]} data rows, need at least 2")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    width = data.shape[1]

    columns = _columns(path, names, width)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise MeasurementError(f"{path}: {names[0]} does not increase")

    vectors = {names[0]: scale}
    for name, first, is_complex in columns:
        if is_complex:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first]
    return vectors


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(path, names, width):
    scale = names[0]
    if scale in names[1:]:
        raise MeasurementError(f"{path}: {scale} repeats, set wr_singlescale before wrdata")

    # ngspice 45 repeats a complex vector's name over its two columns. A header
    # that names each complex vector once is read as all complex.
    columns = []
    if len(names) == width:
        index = 1
        while index < width:
            if index + 1 < width and names[index + 1] == names[index]:
                columns.append((names[index], index, True))
                index += 2
            else:
                columns.append((names[index], index, False))
                index += 1
    elif width == 2 * len(names) - 1:
        columns = [(name, 2 * k - 1, True) for k, name in enumerate(names[1:], start=1)]
    else:
        raise MeasurementError(f"{path}: {len(names)} names for {width} columns")

    seen = [name for name, _, _ in columns]
    if len(set(seen)) != len(seen):
        raise MeasurementError(f"{path}: a vector name appears twice")
    if not columns:
        raise MeasurementError(f"{path}: no vectors besides {scale}")
    return columns


def as_record(t, *signals):
    """Check a time base and signals on it, and return them as float arrays."""
    try:
        t = np.asarray(t, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"bad time base ({error})") from error
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError(f"record of {t.size} points, need at least 2")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("NaN or infinite time")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasurementError("time does not increase")

    arrays = []
    for signal in signals:
        signal = np.asarray(signal)
        if np.iscomplexobj(signal):
            raise MeasurementError("complex signal in a time record")
        try:
            signal = signal.astype(float)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"bad signal ({error})") from error
        if signal.shape != t.shape:
            raise MeasurementError(f"signal of shape {signal.shape} on a time base of {t.size}")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("NaN or infinite value in the signal")
        arrays.append(signal)
    return (t, *arrays)


def whole(count, what="periods"):
    """Return count as a positive int, refusing fractions."""
    try:
        value = float(count)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} must be a whole number, got {count!r}") from error
    if not math.isfinite(value) or value != round(value) or value < 1:
        raise MeasurementError(f"{what} must be a whole number of at least 1, got {count!r}")
    return int(round(value))


def carrier(f0):
    """Return f0 as a positive float."""
    try:
        f0 = float(f0)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"bad carrier frequency {f0!r}") from error
    if not math.isfinite(f0) or f0 <= 0:
        raise MeasurementError(f"bad carrier frequency {f0!r}")
    return f0


def _slack(f0):
    # float rounding of tstop and of periods / f0 must not cost a whole window
    return 1e-6 / f0


def periods_window(t, f0, periods, end=None):
    """Return (start, stop) of the last `periods` whole periods ending at `end`."""
    (t,) = as_record(t)
    f0 = carrier(f0)
    periods = whole(periods)
    stop = t[-1] if end is None else float(end)
    if not math.isfinite(stop) or stop > t[-1] + _slack(f0):
        raise MeasurementError(f"window end {stop:.6g} s is after the record ends at {t[-1]:.6g} s")
    start = stop - periods / f0
    if start < t[0] - _slack(f0):
        raise MeasurementError(
            f"{periods} periods ending at {stop:.6g} s start before the record at {t[0]:.6g} s"
        )
    return start, stop


def resample(t, y, f0, start, periods, points_per_period=64):
    """Interpolate y linearly onto `periods` whole periods from `start`, evenly spaced.

    The grid is half open (the point at start + periods / f0 is left out), so a plain
    mean over it is a Fourier integral. Linear interpolation between ngspice's own steps
    h shrinks the fundamental by about (pi f0 h)^2 / 3, which is 0.003 dB at 100 steps a
    period and 0.02 dB at 37, so benches should cap the step.
    """
    t, y = as_record(t, y)
    f0 = carrier(f0)
    periods = whole(periods)
    points_per_period = whole(points_per_period, "points per period")
    start = float(start)
    stop = start + periods / f0
    if not math.isfinite(start) or start < t[0] - _slack(f0) or stop > t[-1] + _slack(f0):
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s"
        )

    count = periods * points_per_period
    t_uniform = start + np.arange(count) / (points_per_period * f0)
    return t_uniform, np.interp(t_uniform, t, y)
