"""Transient settings of every bench: integration method, Newton tolerance, step and ceiling.

Every `tran` line and every `.options` line of a transient comes from SETTINGS, and every post
checks the time vector that it reads against the setting that its bench names.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sacpa import MeasurementError

# ngspice's truncation-error tolerance scales with reltol. trtol is raised by the same factor
# that reltol is lowered below 1e-4, so the step control stays where it was and the Newton
# tolerance alone is tightened.
TRTOL_AT_1E4 = 7.0


@dataclass(frozen=True)
class Setting:
    method: str
    reltol: float
    step: float
    ceiling: float

    @property
    def trtol(self):
        return TRTOL_AT_1E4 * max(1.0, 1e-4 / self.reltol)

    def options(self):
        line = f".options method={self.method} reltol={_number(self.reltol)}"
        if self.reltol < 1e-4:
            line += f" trtol={self.trtol:g}"
        return line

    def tran(self, stop):
        stop = float(stop)
        if not math.isfinite(stop) or stop <= 0:
            raise MeasurementError(f"bad transient length {stop!r} s")
        return f"tran {_ps(self.step)} {stop * 1e9:.6g}n 0 {_ps(self.ceiling)}"

    def check(self, t, stop=None):
        """Fails a record whose steps or point count do not fit this setting."""
        t = np.asarray(t, dtype=float)
        if t.ndim != 1 or t.size < 2:
            raise MeasurementError("no time vector")
        # ngspice's wrdata keeps ten digits, so a step read back at 50 ns can look a few parts
        # in 1e5 longer than it was
        largest = float(np.max(np.diff(t)))
        if largest > self.ceiling * (1 + 1e-3):
            raise MeasurementError(
                f"largest step {largest * 1e12:.4g} ps is over the setting's {self.ceiling * 1e12:.4g} ps"
            )
        span = (t[-1] - t[0]) if stop is None else float(stop) - t[0]
        if stop is not None and t[-1] < float(stop) * (1 - 1e-9):
            raise MeasurementError(f"record ends at {t[-1]:.6g} s, before {float(stop):.6g} s")
        least = math.floor(span / self.ceiling * (1 - 1e-9))
        if t.size < least:
            raise MeasurementError(f"{t.size} points, fewer than the {least} that the setting gives")
        return largest


def _number(value):
    mantissa, exponent = f"{value:.3e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def _ps(seconds):
    return f"{seconds * 1e12:g}p"


# Large-signal runs need a tight Newton tolerance, because ngspice's VBIC leaves the
# transcapacitances out of its transient Jacobian: at the default reltol, Newton stops early in
# saturation and the error enters the charge currents divided by the step (doc/failures.rst,
# "Large-signal figures that moved with the time step"). A finer step than this one adds the
# kit card's epi-charge fault, which grows as the step shrinks.
LARGE_SIGNAL = Setting(method="trap", reltol=1e-7, step=0.1e-12, ceiling=0.1e-12)

# DC currents and leakage, read from a transient because a failed .op becomes one silently
DC_CURRENT = Setting(method="gear", reltol=1e-4, step=10e-12, ceiling=50e-12)

SETTINGS = {
    "large_signal": LARGE_SIGNAL,
    # thermal warm-up that only estimates where the npn13G2 thermal nodes are heading
    "preset": Setting(method="gear", reltol=1e-3, step=1e-12, ceiling=1e-12),
    "wake": Setting(method="trap", reltol=1e-7, step=0.2e-12, ceiling=0.2e-12),
    "dc": DC_CURRENT,
    "pd": DC_CURRENT,
    # anti-phase kick, small-signal, at ngspice's default method and tolerance
    "odd": Setting(method="trap", reltol=1e-3, step=0.2e-12, ceiling=0.2e-12),
}


def setting(name):
    if name not in SETTINGS:
        raise MeasurementError(f"no transient setting {name!r}")
    return SETTINGS[name]


def check(name, t, stop=None):
    return setting(name).check(t, stop)


# A deck names its setting on a comment line, and its .options and tran lines are written
# from the table by `python -m sacpa.transient`.
MARK = re.compile(r"(?m)^\* transient setting: (\w+)\b")


def deck_setting(text):
    found = MARK.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"a deck names {len(found)} transient settings, not one")
    return setting(found[0])


def written(text):
    """The deck with the stop time of each tran line kept, and its .options line and the rest
    of those tran lines written from its named setting."""
    return written_with(text, deck_setting(text))


def written_with(text, chosen):
    """The deck's .options and tran lines written from the setting `chosen`."""
    text = re.sub(r"(?m)^\.options method=.*$", chosen.options(), text)

    def tran(match):
        indent, stop = match.group(1), _seconds(match.group(2))
        return indent + chosen.tran(stop)

    return re.sub(r"(?m)^(\s*)tran \S+ (\S+) 0 \S+$", tran, text)


_SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def _seconds(token):
    match = re.fullmatch(r"([0-9.eE+-]+)([pnu]?)", token)
    if not match:
        raise MeasurementError(f"not a time: {token!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def run_check(folder, name, t, stop=None):
    """Checks a record of a plain deck against the setting `name`, and against the stop time
    of the tran line in the run's deck (its only one, or `stop` when it runs several)."""
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: can't read ({error})") from error
    chosen = setting(name)
    stops = {_seconds(token) for token in re.findall(r"(?m)^\s*tran \S+ (\S+) 0 \S+$", text)}
    if stop is None:
        if len(stops) != 1:
            raise MeasurementError(f"{path}: {len(stops)} tran lengths, give the one of this record")
        stop = stops.pop()
    elif not any(math.isclose(stop, known, rel_tol=1e-9) for known in stops):
        raise MeasurementError(f"{path}: no tran line of {stop:.6g} s")
    return chosen.check(t, stop)


def main(paths):
    for path in paths:
        path = Path(path)
        text = path.read_text()
        new = written(text)
        if new != text:
            path.write_text(new)
            print(f"wrote {path}")


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
