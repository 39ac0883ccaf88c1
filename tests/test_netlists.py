"""xschem netlists of the leaf schematics against the circuits they were drawn from."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sacpa.netlist import check_cell

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "xschem" / "netlist.sh"

PORTS = {
    "sacpa_cell": ["B", "C", "VSS"],
    "sacpa_drv": ["IN", "OUT", "VSS"],
    "sacpa_bias": ["REF", "VB", "VSS"],
    "sacpa_en": ["EN", "IREF", "VBD", "VB1", "VB2", "VB3", "VB4", "VDD12", "VSS"],
}

DEVICES = {
    "sacpa_cell": """
        XQ1 C b1 VSS VSS npn13G2 Nx=10
        XQ2 C b2 VSS VSS npn13G2 Nx=10
        XR1 B b1 VSS rppd w=0.5e-6 l=2e-6 b=0
        XR2 B b2 VSS rppd w=0.5e-6 l=2e-6 b=0
        XC1 B m1 cap_cmim w=20e-6 l=20e-6
        XC2 B m2 cap_cmim w=20e-6 l=20e-6
        XRS1 m1 b1 VSS rppd w=20e-6 l=0.5e-6 b=0
        XRS2 m2 b2 VSS rppd w=20e-6 l=0.5e-6 b=0
    """,
    "sacpa_drv": """
        XQ1 OUT b1 VSS VSS npn13G2 Nx=10
        XQ2 OUT b2 VSS VSS npn13G2 Nx=10
        XQ3 OUT b3 VSS VSS npn13G2 Nx=10
        XR1 IN b1 VSS rppd w=0.5e-6 l=2.6e-6 b=0
        XR2 IN b2 VSS rppd w=0.5e-6 l=2.6e-6 b=0
        XR3 IN b3 VSS rppd w=0.5e-6 l=2.6e-6 b=0
        XC1 IN m1 cap_cmim w=20e-6 l=20e-6
        XC2 IN m2 cap_cmim w=20e-6 l=20e-6
        XC3 IN m3 cap_cmim w=20e-6 l=20e-6
        XRS1 m1 b1 VSS rppd w=11e-6 l=0.5e-6 b=0
        XRS2 m2 b2 VSS rppd w=11e-6 l=0.5e-6 b=0
        XRS3 m3 b3 VSS rppd w=11e-6 l=0.5e-6 b=0
    """,
    "sacpa_bias": """
        XQR REF nb VSS VSS npn13G2 Nx=1
        XRM REF nb VSS rppd w=0.5e-6 l=45e-6 b=0
        XRB REF VB VSS rppd w=0.5e-6 l=1e-6 b=0
        XCD VB VSS cap_cmim w=36e-6 l=36e-6
    """,
    "sacpa_en": """
        XMP1 ENB EN VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=1
        XMN1 ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
        XMP2 ENI ENB VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
        XMN2 ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
        XRT ENI END VSS rppd w=0.5e-6 l=10e-6 b=0
        XCT END VSS cap_cmim w=10e-6 l=10e-6
        XMT END ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
        XMPA chg ENB VDD12 VDD12 sg13_lv_pmos w=20u l=0.13u ng=1
        XMPB IREF END chg VDD12 sg13_lv_pmos w=20u l=0.13u ng=1
        XMS IREF ENB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
        XMC0 VBD ENB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1
        XMC1 VB1 ENB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
        XMC2 VB2 ENB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
        XMC3 VB3 ENB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
        XMC4 VB4 ENB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
        XRD END EDD VSS rppd w=0.5e-6 l=20e-6 b=0
        XCD EDD VSS cap_cmim w=10e-6 l=10e-6
        XMTD EDD ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
        XMP4 EDB EDD VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
        XMN4 EDB EDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
        XMC0D VBD EDB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1
    """,
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    assert match, f"not a plain number: {text!r}"
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parse_device(line):
    tokens = line.split()
    split = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    params = {}
    for token in tokens[split:]:
        key, value = token.split("=", 1)
        params[key.lower()] = spice_number(value)
    # The kit symbols add m=1 to every instance, and ngspice reads m=1 as a single device
    if params.get("m") == 1.0:
        del params["m"]
    return {"name": tokens[0].upper(), "nodes": tokens[1:split - 1],
            "model": tokens[split - 1], "params": params}


def parse_netlist(text):
    """Ports and devices of the single subcircuit in an xschem netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".subckt", "**.subckt"):
            assert ports is None, "more than one subcircuit"
            ports, inside = words[2:], True
        elif head in (".ends", "**.ends"):
            inside = False
        elif inside and not head.startswith("*"):
            devices.append(parse_device(line))
    assert ports is not None, "no .subckt line"
    return ports, devices


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    outdir = tmp_path_factory.mktemp("netlists")
    texts = {}
    for cell in PORTS:
        run = subprocess.run([str(NETLIST), cell, str(outdir)], cwd=ROOT,
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, f"{cell}: netlist.sh failed\n{run.stdout}{run.stderr}"
        texts[cell] = (outdir / f"{cell}.spice").read_text()
    return texts


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(netlists, cell):
    ports, _ = parse_netlist(netlists[cell])
    assert ports == PORTS[cell]


@pytest.mark.parametrize("cell", PORTS)
def test_devices(netlists, cell):
    _, devices = parse_netlist(netlists[cell])
    expected = [parse_device(line) for line in DEVICES[cell].strip().splitlines()]
    got = {device["name"]: device for device in devices}
    assert len(got) == len(devices), "duplicate instance names"
    assert sorted(got) == sorted(device["name"] for device in expected)

    ports = set(PORTS[cell])
    renamed = {}
    for want in expected:
        have = got[want["name"]]
        assert have["model"] == want["model"], want["name"]
        assert have["params"].keys() == want["params"].keys(), want["name"]
        for key, value in want["params"].items():
            assert math.isclose(have["params"][key], value, rel_tol=1e-9), (want["name"], key)
        assert len(have["nodes"]) == len(want["nodes"]), want["name"]
        for want_node, have_node in zip(want["nodes"], have["nodes"]):
            if want_node in ports:
                assert have_node == want_node, (want["name"], want_node)
            else:
                assert have_node not in ports, (want["name"], want_node)
                assert renamed.setdefault(want_node, have_node) == have_node, (want["name"], want_node)
    assert len(set(renamed.values())) == len(renamed), "internal nets merged"


@pytest.mark.parametrize("cell", PORTS)
def test_internal_net_names(netlists, cell):
    # Benches probe internal nodes by name (xdut.xc1.b1), so the labels must match
    _, devices = parse_netlist(netlists[cell])
    expected = [parse_device(line) for line in DEVICES[cell].strip().splitlines()]
    got = {device["name"]: device["nodes"] for device in devices}
    for want in expected:
        assert got.get(want["name"]) == want["nodes"], want["name"]


def test_unknown_cell_fails(tmp_path):
    run = subprocess.run([str(NETLIST), "sacpa_none", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert not (tmp_path / "sacpa_none.spice").exists()


@pytest.mark.parametrize("cell", ["sacpa_cell", "sacpa_drv"])
def test_npn_instances_in_model_range(netlists, cell, tmp_path):
    # DR7: two or more instances, each Nx 10 or less and never m
    path = tmp_path / f"{cell}.spice"
    path.write_text(netlists[cell])
    assert check_cell(path) == []
