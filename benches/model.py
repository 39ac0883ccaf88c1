#!/usr/bin/env python3
"""Fits the behavioural model at one corner from runs of the driver driving one cell of the
extracted core, and prints its figures. At tt it also runs the whole amplifier at 4 dBm
available and compares the two."""

import re
import sys
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.model import (
    amplifier_acpr, amplifier_from_fit, combining_loss_db, compression, eight_way_from_fit, emf_for_available_dbm,
    fit_residuals, imbalance, write_fit,
)
from sacpa.power import available_power, dbm, phasor
from sacpa.runs import (
    PERIOD, RUN_PERIODS, environment_from_signoff, ngspice, passives, preset_devices, settled_transient, spiceinit,
    top_level,
)
from sacpa.thermal import deck_npns
from sacpa.waves import periods_window

ROOT = Path(__file__).resolve().parents[1]
F0 = 60e9
WINDOW = 20
IREF = 4.3e-3

# available input power of the sweep
LEVELS_DBM = (-20, -10, -6, -3, 0, 2, 4, 7)
COMPARE_DBM = 4.0
COMPARE8_DBM = 7.0

# Every large-signal run starts its npn13G2 thermal nodes at the rise that a short coarse run
# was heading for, then runs 720 periods, and once more from where its thermal nodes got to if
# it has not settled.

SUPPLIES = """
.param vdd={vdd} vdd12={vdd12} iref={iref} kpp=0.56
.param tramp={{20/{f0}}}
VCC vcc 0 {{vdd}}
VDD12 vdd12 0 {{vdd12}}
"""

# The bench reference follows the square of absolute temperature, as in every deck. Each bias
# leaf takes a sixth of it: two for the driver and one for each cell.
REFERENCE = "BI{node} vdd12 {node} i = {{iref}}*{share}*((temper+273.15)/300.15)**2\n"


def header(title, environment, top="sacpa"):
    return (f"* {title}\n.include {environment['header']}\n.include {environment['netlist']}\n"
            + passives(top) + SUPPLIES.format(vdd=environment["vdd"], vdd12=environment["vdd12"], iref=IREF, f0=F0))


def source_impedance(z):
    """Series R with L or C that has impedance z at F0."""
    omega = 2 * np.pi * F0
    resistance = max(z.real, 1e-3)
    if z.imag >= 0:
        return f"R{{name}} {{a}} {{m}} {resistance:.6g}\nL{{name}} {{m}} {{b}} {z.imag / omega:.6g}\n"
    return f"R{{name}} {{a}} {{m}} {resistance:.6g}\nC{{name}} {{m}} {{b}} {-1 / (omega * z.imag):.6g}\n"


def element(z, name, a, b):
    return source_impedance(z).format(name=name, a=a, b=b, m=f"m{name}")


# Cell 1 as cut from the extracted core, its internal nets and wiring capacitance included. Its
# collector drives primary 1 of the real combiner through a sense source, and three
# current-controlled sources copy that current into the other primaries, so the cell sees the
# impedance of four cells driven in phase (supply feed, second harmonic and trap included).
CELL = """
{reference}XBIAS ref vb 0 sacpa_bias
{drive}
{cell}XCELL b c ref vb 0 sacpa_core_cell
XTRAP c 0 sacpa_trap
VSENSE c p1 0
F2 0 p2 VSENSE 1
F3 0 p3 VSENSE 1
F4 0 p4 VSENSE 1
XCOMB p1 p2 p3 p4 vc rfout 0 sacpa_combiner kpp={{kpp}}
XCFEED vcc vc 0 rppd w=230e-6 l=1.1e-6 b=0
RLOAD rfout 0 50
"""

# The driver as in the top level. For the splitter's source impedance its windings end in four
# copies of the impedance that a cell and its bias node present, so their cold ends sit on VSS.
DRIVER = """
{reference}XBIASD1 iref vbd 0 sacpa_bias
XBIASD2 iref vbd 0 sacpa_bias
{drive}
XMATCH rfin bd vbd 0 sacpa_match
XDRV bd cd 0 sacpa_drv
XRFEED vcc vd 0 rppd w=33e-6 l=0.5e-6 b=0
XTRAPD cd 0 sacpa_trap cw=3.6u ltrap=88p
XSPLIT cd vd b1 b2 b3 b4 {cold} 0 0 0 0 sacpa_splitter kpp={{kpp}}
{terminations}"""

# In the sweep, cell 1 hangs on winding 1, whose cold end is its bias node as in the top level,
# and windings 2 to 4 carry copies of its current. A winding driven by a current source takes
# that current whatever its cold end sits on, so those cold ends stay on VSS.
COPIES = """VSB b1 b 0
FB2 b2 0 VSB 1
FB3 b3 0 VSB 1
FB4 b4 0 VSB 1
"""


SWEEP_NPNS = ("XDRV", "XBIASD1", "XBIASD2", "XCELL", "XBIAS")
SOURCE = "BSRC src 0 v = {vs}*min(time/{{tramp}}, 1)*sin(6.283185307179586*{f0}*time)\nRSRC src rfin 50\n"

# the whole amplifier, as in the top level
WHOLE = """
{reference}VEN en 0 {{vdd12}}
{drive}RLOAD rfout 0 50
XDUT rfin rfout vcc vdd12 0 en iref {top} kpp={{kpp}}
"""

# Each top level's share of the bench reference for its small-signal run, and each cell's base
# and combiner primary in cell order. The eight-way macro's IREF feeds twice the references.
CELLS = {
    "sacpa": {"share": "1", "bases": [f"v(xdut.b{k})" for k in range(1, 5)],
              "primaries": [f"i(l.xdut.xcomb.lp{k})" for k in range(1, 5)]},
    "sacpa8": {"share": "2", "bases": [f"v(xdut.x{half}.b{k})" for half in "ab" for k in range(1, 5)],
               "primaries": [f"i(l.xdut.xcomb.x{half}.lp{k})" for half in "ab" for k in range(1, 5)]},
}


def typical(phasors):
    """Mean magnitude at the mean phase. Dividing by it keeps the spread's own loss: four cells
    at +-25 degrees combine to cos(25 deg) of what four in phase would give, and the plain
    complex mean would scale that loss away."""
    return np.mean(np.abs(phasors)) * np.exp(1j * np.angle(np.mean(phasors)))


def ac_values(folder, name):
    """Complex values printed by an AC run as 'name = re,im' lines."""
    values = {}
    for line in (folder / f"{name}.log").read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+.\deE]+)\s*,\s*([-+.\deE]+)\s*$", line)
        if match:
            values[match[1].lower()] = complex(float(match[2]), float(match[3]))
    return values


def ac_deck(body, groups, probes):
    """op, then one 60 GHz AC run for each group of AC sources on its own, printing the probes."""
    lines = [".options method=gear reltol=1e-4", ".control", "set num_threads=1", "op"]
    for group, sources in groups.items():
        for other in (source for members in groups.values() for source in members):
            lines.append(f"alter {other} acmag = {1 if other in sources else 0}")
        lines.append("ac lin 1 60g 60g")
        for probe, expression in probes.items():
            lines.append(f"let {probe}_{group} = {expression}")
            lines.append(f"print {probe}_{group}")
    lines += [".endc", ".end"]
    return body + "\n".join(lines) + "\n"


def settled_phasors(record):
    """Fundamental phasors of every vector of a settled large-signal record over its last 20
    periods."""
    t = record["time"]
    start, _ = periods_window(t, F0, WINDOW)
    return {key: phasor(t, record[key], F0, start, WINDOW) for key in record if key != "time"}


def sweep_body(environment, level, cell):
    """The driver at `level` dBm available driving `cell` on winding 1, as a deck without its
    analysis."""
    drive = SOURCE.format(vs=emf_for_available_dbm(level), f0=F0)
    return (header(f"Sacpa model: driver and one cell at {level} dBm available", environment)
            + DRIVER.format(reference=REFERENCE.format(node="iref", share="2/6"), drive=drive, cold="vb",
                            terminations=COPIES)
            + CELL.format(reference=REFERENCE.format(node="ref", share="1/6"), drive="", cell=cell))


def large_signal(environment, name, body, instances, probe, vectors, derived=""):
    """Preset the thermal nodes of every npn13G2 under `instances`, then run to settling and
    return the record of `vectors` (with any `derived` vectors made by let lines)."""
    folder = environment["folder"]
    devices = deck_npns(Path(environment["netlist"]).read_text() + body, instances)
    initial = preset_devices(folder, body, devices, f"{name}_preset")
    record, _ = settled_transient(folder, name, body, devices, initial, probe, RUN_PERIODS * PERIOD, vectors,
                                  derived=derived)
    return record


def extracted_capacitance(netlist):
    """Capacitance from each core port B1..B4 and C1..C4 to everything but the other cells'
    ports, which swing in phase with it, summed from the extracted netlist."""
    text = Path(netlist).read_text()
    ports = {f"{kind}{k}" for kind in "BC" for k in range(1, 5)}
    total = dict.fromkeys(ports, 0.0)
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "sacpa_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc" and len(words) >= 4:
            a, b, value = words[1], words[2], float(words[3])
            if a in ports and b not in ports:
                total[a] += value
            elif b in ports and a not in ports:
                total[b] += value
    if not any(total.values()):
        raise MeasurementError("no extracted capacitance at the core's ports")
    return total


def subcircuit_lines(text, name):
    """Lines of one subcircuit with continuations joined, its .subckt line first."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                lines.append(line)
        elif words[0].lower() == ".ends":
            if inside:
                break
        elif inside:
            lines.append(line)
    if not lines:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return lines


def terminals(words):
    """Nets of an instance line: an X's words before its subcircuit, two nets of anything else."""
    if words[0][0] in "Xx":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1], " ".join(plain[-1:] + [word for word in words[1:] if "=" in word])
    return words[1:3], " ".join(words[3:])


def cell_nets(devices, start, stops):
    """Nets reachable from `start` through devices without entering a net of `stops`."""
    reached, frontier = set(start), list(start)
    while frontier:
        net = frontier.pop()
        for nets, _ in devices.values():
            if net in nets:
                for other in nets:
                    if other not in reached and other not in stops:
                        reached.add(other)
                        frontier.append(other)
    return reached


def roles(devices, fixed):
    """A label for every net that is the same for nets in the same place of different cells:
    refined a few times from what devices, on which terminal, each net has."""
    label = {net: fixed.get(net, "inner") for nets, _ in devices.values() for net in nets}
    for _ in range(4):
        signature = {net: [label[net]] for net in label}
        for nets, model in devices.values():
            for position, net in enumerate(nets):
                signature[net].append((model, position, tuple(label[other] for other in nets)))
        label = {net: fixed.get(net) or repr(sorted(map(repr, signature[net]))) for net in label}
    return label


def port_capacitance(subcircuit, node):
    """Wiring capacitance on one node of a subcircuit, to anything."""
    return sum(float(words[3]) for words in (line.split() for line in subcircuit.splitlines())
               if words and words[0][0] in "Cc" and len(words) >= 4 and node in words[1:3])


def core_cell(netlist, cell=1, name="sacpa_core_cell"):
    """One cell of the flat extracted core as a subcircuit with ports B C REF VB VSS: the
    devices on the nets reachable from its base and collector without crossing VSS, REF,
    VB1..VB4 or another cell's ports, and the wiring capacitance on those nets. The other cells
    swing in phase with it, so a capacitor to another cell's net in the same place is dropped
    and one to anything else outside the cell, floating metal included, goes to VSS."""
    lines = subcircuit_lines(Path(netlist).read_text(), "sacpa_core")
    ports = lines[0].split()[2:]
    count = sum(1 for port in ports if re.fullmatch(r"B\d+", port))
    if not 1 <= cell <= count:
        raise MeasurementError(f"the core has no cell {cell}")
    own = {f"B{cell}": "B", f"C{cell}": "C", "REF": "REF", "VSS": "VSS", "0": "VSS"}
    own.update({f"VB{k}": "VB" for k in range(1, count + 1)})
    fixed = {"VSS": "VSS", "0": "VSS", "REF": "REF"}
    fixed.update({f"VB{k}": "VB" for k in range(1, count + 1)})
    fixed.update({f"{kind}{k}": kind for kind in "BC" for k in range(1, count + 1)})

    # devices and wiring capacitors
    devices, wiring = {}, []
    for line in lines[1:]:
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            wiring.append(words)
        else:
            devices[words[0]] = terminals(words)

    # each cell's nets
    nets = {}
    for k in range(1, count + 1):
        stops = set(fixed) - {f"B{k}", f"C{k}"}
        nets[k] = cell_nets(devices, {f"B{k}", f"C{k}"}, stops)
    overlap = [k for k in nets if k != cell and nets[k] & nets[cell]]
    if overlap:
        raise MeasurementError(f"cell {cell} shares nets with cell {overlap[0]}")
    mine = nets[cell]
    others = set().union(*(nets[k] for k in nets if k != cell))
    label = roles(devices, fixed)

    def rename(net):
        return own.get(net, net)

    def outside(net):
        return net not in mine and net not in own

    # devices inside the cell, and those from it to another cell's equivalent net
    kept = []
    for device, (terminal_nets, tail) in devices.items():
        if not any(net in mine for net in terminal_nets):
            continue
        foreign = [net for net in terminal_nets if outside(net)]
        if not foreign:
            kept.append(f"{device} {' '.join(map(rename, terminal_nets))} {tail}")
            continue
        inner = [net for net in terminal_nets if net in mine]
        if not all(net in others and any(label[net] == label[i] for i in inner) for net in foreign):
            raise MeasurementError(f"{device} joins cell {cell} to {', '.join(foreign)}")

    # wiring capacitance
    boundary = set(own) - mine
    for words in wiring:
        a, b = words[1:3]
        if a not in mine and b not in mine:
            continue
        if (a in mine or a in boundary) and (b in mine or b in boundary):
            kept.append(f"{words[0]} {rename(a)} {rename(b)} {words[3]}")
            continue
        inner, other = (a, b) if a in mine else (b, a)
        if other in others and label[other] == label[inner]:
            continue
        kept.append(f"{words[0]} {rename(inner)} VSS {words[3]}")
    if not any(line.split()[0][0] in "Xx" for line in kept):
        raise MeasurementError(f"no devices in cell {cell}")
    return f".subckt {name} B C REF VB VSS\n" + "\n".join(kept) + f"\n.ends {name}\n"


def pair(z):
    return [complex(z).real, complex(z).imag]


def small_signal(environment, top, name):
    """A 60 GHz small-signal run of a whole top level from a 50 ohm source of unit EMF: the driver
    base voltage, RFOUT over the cells' typical primary current, and each cell's weights."""
    cells = CELLS[top]
    body = header(f"Sacpa model: small-signal run of {top}", environment, top) + top_level(top) + WHOLE.format(
        reference=REFERENCE.format(node="iref", share=cells["share"]), top=top,
        drive="VSRC src 0 dc 0 ac 1\nRSRC src rfin 50\n")
    probes = {f"vb{k}": node for k, node in enumerate(cells["bases"], 1)}
    probes.update({f"ip{k}": node for k, node in enumerate(cells["primaries"], 1)})
    probes.update({"vbd": "v(xdut.bd)", "out": "v(rfout)"})
    ngspice(environment["folder"], name, ac_deck(body, {"vsrc": ["vsrc"]}, probes))
    values = ac_values(environment["folder"], name)
    base = np.array([values[f"vb{k}_vsrc"] for k in range(1, len(cells["bases"]) + 1)])
    primary = np.array([values[f"ip{k}_vsrc"] for k in range(1, len(cells["primaries"]) + 1)])
    input_weights = base / typical(base)
    return {
        "input_weights": input_weights,
        "output_weights": (primary / typical(primary)) / input_weights,
        "driver_base": values["vbd_vsrc"],
        "transimpedance": values["out_vsrc"] / typical(primary),
    }


def main():
    environment = environment_from_signoff()
    folder = environment["folder"]
    spiceinit(folder)
    tt = environment["corner"] == "tt"

    # cell 1 of the extracted core, checked against the capacitance at the core's ports
    cell = core_cell(environment["netlist"])
    ports = extracted_capacitance(environment["netlist"])
    for port, node in (("B1", "B"), ("C1", "C")):
        if not np.isclose(port_capacitance(cell, node), ports[port], rtol=1e-6):
            raise MeasurementError(f"the cut cell has {port_capacitance(cell, node):.4g} F at {node}, "
                                   f"the core {ports[port]:.4g} F at {port}")

    # A cell's winding closes through the cell's bias node, so the splitter's source impedance is
    # found with each winding ended in the loop that a cell and its bias node make: the
    # impedance that a source in that loop sees, less its own 3 ohm and 20 pH.
    placeholder = complex(3, 2 * np.pi * F0 * 20e-12)
    drive = "VEMF emf vb 0 dc 0 ac 1\n" + element(placeholder, "S", "emf", "b")
    body = header("Sacpa model: cell input impedance", environment) + CELL.format(
        reference=REFERENCE.format(node="ref", share="1/6"), drive=drive, cell=cell)
    ngspice(folder, "cell_zin", ac_deck(body, {"vemf": ["vemf"]}, {"ie": "i(vemf)"}))
    z_in = -1 / ac_values(folder, "cell_zin")["ie_vemf"] - placeholder

    # The four side windings are coupled, so a cell sees the splitter's in-phase impedance: equal
    # currents into all four bases, driver biased and undriven.
    terminations = "".join(element(z_in, f"T{k}", f"b{k}", "0") for k in range(1, 5))
    body = header("Sacpa model: splitter source impedance", environment) + DRIVER.format(
        reference=REFERENCE.format(node="iref", share="2/6"),
        drive="VSRC src 0 dc 0 ac 0\nRSRC src rfin 50\n" + "".join(f"IAC{k} 0 b{k} dc 0 ac 0\n" for k in range(1, 5)),
        cold="0", terminations=terminations)
    probes = {f"vb{k}": f"v(b{k})" for k in range(1, 5)}
    ngspice(folder, "driver_zs", ac_deck(body, {"vsrc": ["vsrc"], "iacb": [f"iac{k}" for k in range(1, 5)]}, probes))
    values = ac_values(folder, "driver_zs")
    z_s = 1 / (1 / values["vb1_iacb"] - 1 / z_in)
    split = np.array([values[f"vb{k}_vsrc"] for k in range(1, 5)])

    # One sweep gives both stages. The driver's stage ends in the wave that a winding sends to
    # its cell, the winding's voltage plus z_s times its current, which is the Thevenin EMF of
    # the splitter wherever the splitter is linear, and the cell's stage starts from it.
    driver_x, driver_y, cell_x, cell_y, transimpedance = [], [], [], [], []
    for level in LEVELS_DBM:
        name = f"sweep_{level:+d}"
        record = large_signal(environment, name, sweep_body(environment, level, cell), SWEEP_NPNS, "v(rfout)",
                              "v(src) winding i(vsb) i(vsense) v(rfout) v(b1) v(vb)",
                              derived="let winding = v(b1)-v(vb)\n")
        phasors = settled_phasors(record)
        e_source, current, out = phasors["v(src)"], phasors["i(vsense)"], phasors["v(rfout)"]
        wave = phasors["winding"] + z_s * phasors["i(vsb)"]
        driver_x.append(abs(e_source))
        driver_y.append(wave * np.conj(e_source) / abs(e_source))
        cell_x.append(abs(wave))
        cell_y.append(current * np.conj(wave) / abs(wave))
        transimpedance.append(out / current)

    # Each cell's share at 60 GHz from a small-signal run of the whole amplifier: base voltage
    # for the drive, current into its combiner primary for the rest.
    four = small_signal(environment, "sacpa", "imbalance")
    input_weights, output_weights = four["input_weights"], four["output_weights"]

    # The eight-way macro's halves are this chain, so its cells see this drive and load. It takes
    # the same stage laws behind its own match's gain to the driver bases and its own combining.
    eight = small_signal(environment, "sacpa8", "imbalance8")

    # whole amplifier at 4 dBm available, at tt only
    transistor = None
    if tt:
        vs = emf_for_available_dbm(COMPARE_DBM)
        body = header("Sacpa model: whole amplifier at 4 dBm available", environment) + top_level() + WHOLE.format(
            reference=REFERENCE.format(node="iref", share="1"), drive=SOURCE.format(vs=vs, f0=F0), top="sacpa")
        record = large_signal(environment, "whole", body, ("XDUT",), "v(rfout)", "v(src) v(rfout)")
        phasors = settled_phasors(record)
        p_in = available_power(abs(phasors["v(src)"]), 50.0)
        p_out = abs(phasors["v(rfout)"]) ** 2 / (2 * 50.0)
        transistor = {"pav_dbm": dbm(p_in), "pout_dbm": dbm(p_out)}

    fit = {
        "corner": environment["corner"],
        "driver": {"x": driver_x, "y_re": [y.real for y in driver_y], "y_im": [y.imag for y in driver_y]},
        "cell": {"x": cell_x, "y_re": [y.real for y in cell_y], "y_im": [y.imag for y in cell_y]},
        "transimpedance": [transimpedance[0].real, transimpedance[0].imag],
        "input_weights": [[w.real, w.imag] for w in input_weights],
        "output_weights": [[w.real, w.imag] for w in output_weights],
        "splitter_paths": [[w.real, w.imag] for w in split / split.mean()],
        "levels_dbm": list(LEVELS_DBM),
        "z_source_ohm": [z_s.real, z_s.imag],
        "z_cell_in_ohm": [z_in.real, z_in.imag],
        "eight_way": {
            "input_gain": pair(eight["driver_base"] / four["driver_base"]),
            "transimpedance_ratio": pair(eight["transimpedance"] / four["transimpedance"]),
            "input_weights": [pair(w) for w in eight["input_weights"]],
            "output_weights": [pair(w) for w in eight["output_weights"]],
        },
    }
    if transistor:
        fit["transistor"] = transistor
    write_fit(folder / "model.json", fit)
    report(fit)


def report(fit):
    """Fits the model and prints its figures."""
    amplifier = amplifier_from_fit(fit)
    points = compression(amplifier)
    weights = [a * b for a, b in zip(amplifier.input_weights, amplifier.output_weights)]
    spread_db, spread_deg = imbalance(weights)
    seeds = [amplifier_acpr(amplifier, seed=seed) for seed in (1, 2)]

    if "transistor" in fit:
        model = float(amplifier.pout_dbm(fit["transistor"]["pav_dbm"]))
        print(f"pout_transistor_dbm = {fit['transistor']['pout_dbm']:.4g}")
        print(f"pout_model_dbm = {model:.4g}")
        print(f"pout_err_db = {abs(model - fit['transistor']['pout_dbm']):.4g}")
    print(f"acpr_dbc = {max(seed['acpr_dbc'] for seed in seeds):.4g}")
    for number, seed in enumerate(seeds, 1):
        print(f"acpr_seed{number}_dbc = {seed['acpr_dbc']:.4g}")
    print(f"pout_model_4dbm_dbm = {float(amplifier.pout_dbm(COMPARE_DBM)):.4g}")
    print(f"gain_ss_db = {points['gain_ss_db']:.4g}")
    print(f"pout_1db_dbm = {points['pout_1db_dbm']:.4g}")
    print(f"pout_3db_dbm = {points['pout_3db_dbm']:.4g}")
    print(f"pin_3db_dbm = {points['pin_3db_dbm']:.4g}")
    print(f"am_pm_3db_deg = {points['am_pm_3db_deg']:.4g}")
    print(f"imbalance_db = {spread_db:.4g}")
    print(f"imbalance_deg = {spread_deg:.4g}")
    print(f"combining_loss_db = {combining_loss_db(weights):.4g}")
    for stage in ("driver", "cell"):
        points = fit[stage]
        worst_db, worst_deg = fit_residuals(getattr(amplifier, stage), np.array(points["x"]),
                                            np.array(points["y_re"]) + 1j * np.array(points["y_im"]))
        print(f"fit_{stage}_db = {worst_db:.3g}")
        print(f"fit_{stage}_deg = {worst_deg:.3g}")

    if "eight_way" in fit:
        eight = eight_way_from_fit(fit, amplifier)
        points = compression(eight)
        print(f"pout_3db8_dbm = {points['pout_3db_dbm']:.4g}")
        print(f"pout_1db8_dbm = {points['pout_1db_dbm']:.4g}")
        print(f"gain_ss8_db = {points['gain_ss_db']:.4g}")
        print(f"pout8_model_7dbm_dbm = {float(eight.pout_dbm(COMPARE8_DBM)):.4g}")
        print(f"input_gain8_db = {20 * np.log10(abs(eight.input_gain)):.4g}")
        print(f"transimpedance_ratio8_db = {20 * np.log10(abs(eight.transimpedance / amplifier.transimpedance)):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
