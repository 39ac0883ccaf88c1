import importlib.util
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def bench_module(name, folder="benches"):
    """A script under benches/ (or scripts/, for a make target's) loaded as a module, for its
    own arithmetic."""
    spec = importlib.util.spec_from_file_location(f"{name}_{folder}", ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_wrdata(path, frequency, vectors):
    """An AC record as ngspice's wrdata writes it: frequency, then each complex vector as a
    real and an imaginary column."""
    names = " ".join(f"{name} {name}" for name in vectors)
    lines = [f" frequency {names}"]
    for row, f in enumerate(frequency):
        values = " ".join(f"{v[row].real:.9e} {v[row].imag:.9e}" for v in vectors.values())
        lines.append(f" {f:.8e} {values}")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def uneven_time():
    """Time points with steps drawn between 0.5 and 1.5 times `step`, like ngspice's."""

    def make(stop, step, seed=1):
        rng = np.random.default_rng(seed)
        steps = step * (0.5 + rng.random(int(1.2 * stop / step) + 10))
        t = np.concatenate(([0.0], np.cumsum(steps)))
        return t[t <= stop]

    return make
