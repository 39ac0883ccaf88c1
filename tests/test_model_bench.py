"""The model bench's own arithmetic: extracted capacitance, AC values, source impedances."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sacpa import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_extracted_capacitance(bench):
    total = bench.extracted_capacitance(CASES / "core_extracted_caps.spice")
    assert total["B1"] == pytest.approx(12e-15)
    assert total["B2"] == 0
    assert total["C1"] == pytest.approx(3e-15)
    assert total["C2"] == pytest.approx(1e-15)


def test_extracted_capacitance_fails_without_caps(bench, tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt sacpa_core B1 C1 VSS\nX0 B1 C1 VSS rppd l=1u w=1u b=0\n.ends\n")
    with pytest.raises(MeasurementError):
        bench.extracted_capacitance(path)
    with pytest.raises(OSError):
        bench.extracted_capacitance(tmp_path / "missing.spice")


def test_element_inductive_and_capacitive(bench):
    omega = 2 * np.pi * 60e9
    lines = bench.element(complex(3, omega * 20e-12), "S", "a", "b").split("\n")
    assert lines[0].split() == ["RS", "a", "mS", "3"]
    assert lines[1].split()[:3] == ["LS", "mS", "b"]
    assert float(lines[1].split()[3]) == pytest.approx(20e-12)

    lines = bench.element(complex(2, -5), "T1", "b1", "0").split("\n")
    assert lines[1].split()[:3] == ["CT1", "mT1", "0"]
    assert float(lines[1].split()[3]) == pytest.approx(1 / (omega * 5))


def test_ac_values(bench, tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\nzb_iacb = 6.88e+00,-3.1e-01\nnoise = 1\n")
    values = bench.ac_values(tmp_path, "run")
    assert values == {"zb_iacb": complex(6.88, -0.31)}


def test_environment_must_be_set(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        bench.environment_from_signoff()


def test_typical_keeps_the_loss_of_a_spread(bench):
    # two cells 25 degrees early and two late: weights keep magnitude 1 and their mean falls
    spread = np.exp(1j * np.radians([25, -25, 25, -25])) * 3 * np.exp(0.4j)
    weights = spread / bench.typical(spread)
    assert np.abs(weights) == pytest.approx(np.ones(4))
    assert abs(np.mean(weights)) == pytest.approx(np.cos(np.radians(25)))
    equal = np.full(4, 2 - 1j)
    assert equal / bench.typical(equal) == pytest.approx(np.ones(4))


def test_bench_copies_the_top_level(bench):
    # The driver and cell runs rebuild the feeds and traps of the top level, so their sizes
    # must stay those of spice/sacpa.spice.
    def tails(text):
        result = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0].upper().startswith("X"):
                model = next(k for k, word in enumerate(words) if word.startswith(("rppd", "sacpa_")))
                result[words[0].upper()] = words[model:]
        return result

    top = tails((ROOT / "spice" / "sacpa.spice").read_text())
    copies = tails((bench.DRIVER + bench.CELL).replace("{{", "{").replace("}}", "}"))
    assert copies["XRFEED"] == top["XRFEED"]
    assert copies["XTRAPD"] == top["XTRAPD"]
    assert copies["XCFEED"] == top["XCFEED"]
    assert copies["XTRAP"] == top["XTRAP1"]
    assert copies["XSPLIT"] == top["XSPLIT"]
    assert copies["XCOMB"] == top["XCOMB"]
    assert copies["XMATCH"] == top["XMATCH"]
