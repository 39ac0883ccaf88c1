"""The model bench's own arithmetic: the cut of one cell, extracted capacitance, AC values,
source impedances."""

from pathlib import Path

import numpy as np
import pytest

from conftest import bench_module
from sacpa import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def bench():
    return bench_module("model")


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


def cut(bench, path, cell=1):
    """The cut cell as {element: words after the name}."""
    text = bench.core_cell(path, cell)
    lines = text.splitlines()
    assert lines[0] == ".subckt sacpa_core_cell B C REF VB VSS"
    assert lines[-1] == ".ends sacpa_core_cell"
    return {line.split()[0]: line.split()[1:] for line in lines[1:-1]}, text


def test_core_cell_takes_cell_1_only(bench):
    elements, _ = cut(bench, CASES / "core_two_cells.spice")
    assert elements["X0"] == ["B", "base_a", "VSS", "rppd", "l=2u", "w=0.5u", "b=0"]
    assert elements["X1"][:2] == ["B", "mid_a"]
    assert elements["X2"][:2] == ["base_a", "mid_a"]
    assert elements["X3"] == ["C", "base_a", "VSS", "VSS", "npn13g2", "nx=10"]

    # cell 2, the damping rppd between the bases and the mirror stay out
    for name in ("X4", "X5", "X6", "X7", "X8", "X9", "X10", "X11", "Cw7", "Cw8", "Cw9", "Cw11", "Rfloat0"):
        assert name not in elements


def test_core_cell_sorts_wiring_capacitance(bench):
    elements, _ = cut(bench, CASES / "core_two_cells.spice")
    assert elements["Cw0"] == ["B", "VSS", "1e-14"]
    assert elements["Cw1"] == ["base_a", "VSS", "2e-15"]
    assert elements["Cw2"] == ["base_a", "REF", "3e-16"]
    assert elements["Cw3"] == ["mid_a", "VB", "4e-16"]
    assert elements["Cw10"] == ["C", "VSS", "3e-15"]

    # to cell 2's base node it swings in phase; to cell 2's base from a collector it does not
    assert "Cw4" not in elements
    assert elements["Cw5"] == ["C", "VSS", "6e-16"]
    assert elements["Cw6"] == ["B", "VSS", "7e-16"]


def test_core_cell_keeps_the_port_capacitance(bench):
    _, text = cut(bench, CASES / "core_two_cells.spice")
    ports = bench.extracted_capacitance(CASES / "core_two_cells.spice")
    assert bench.port_capacitance(text, "B") == pytest.approx(ports["B1"])
    assert bench.port_capacitance(text, "C") == pytest.approx(ports["C1"])
    assert ports["B1"] == pytest.approx(10.7e-15)
    assert ports["C1"] == pytest.approx(3.6e-15)


def test_core_cell_of_cell_2(bench):
    elements, _ = cut(bench, CASES / "core_two_cells.spice", cell=2)
    assert {name for name in elements if name.startswith("X")} == {"X4", "X5", "X6", "X7"}
    assert elements["Cw7"] == ["B", "VSS", "8e-15"]
    assert "Cw4" not in elements and "Cw0" not in elements


def test_core_cell_refuses_a_bad_netlist(bench, tmp_path):
    text = (CASES / "core_two_cells.spice").read_text()

    # a resistor from cell 1's collector to cell 2's base would carry current
    path = tmp_path / "joined.spice"
    path.write_text(text.replace(".ends", "X12 C1 B2 VSS rppd l=1u w=1u b=0\n.ends"))
    with pytest.raises(MeasurementError, match="X12 joins cell 1 to B2"):
        bench.core_cell(path)
    path.write_text(text.replace(".ends", "X12 C1 base_b VSS rppd l=1u w=1u b=0\n.ends"))
    with pytest.raises(MeasurementError, match="shares nets with cell 2"):
        bench.core_cell(path)

    with pytest.raises(MeasurementError, match="no cell 3"):
        bench.core_cell(CASES / "core_two_cells.spice", cell=3)
    path = tmp_path / "renamed.spice"
    path.write_text(text.replace("sacpa_core", "other_core"))
    with pytest.raises(MeasurementError, match="no subcircuit sacpa_core"):
        bench.core_cell(path)


def test_sweep_deck(bench):
    # cell 1 on winding 1 with its bias node as the cold end, copies of its current in 2 to 4
    environment = {"header": "header.spice", "netlist": "cells.spice", "vdd": "0.9", "vdd12": "1.2"}
    cell = bench.core_cell(CASES / "core_two_cells.spice")
    body = bench.sweep_body(environment, 4, cell)
    assert cell in body
    top = [line.split() for line in body.replace(cell, "").splitlines()[1:] if line and line[0] not in ".+*"]
    names = [words[0].upper() for words in top]
    assert len(names) == len(set(names))

    elements = {words[0]: words[1:] for words in top}
    assert elements["XSPLIT"][:7] == ["cd", "vd", "b1", "b2", "b3", "b4", "vb"]
    assert elements["VSB"] == ["b1", "b", "0"]
    assert all(elements[f"FB{k}"] == [f"b{k}", "0", "VSB", "1"] for k in (2, 3, 4))
    assert elements["XCELL"] == ["b", "c", "ref", "vb", "0", "sacpa_core_cell"]
    assert elements["XBIAS"] == ["ref", "vb", "0", "sacpa_bias"]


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
