#!/usr/bin/env python3
"""Fits the behavioural model at one corner from a driver run and a single-cell run, and prints
its figures. At tt it also runs the whole amplifier at 4 dBm available and compares the two."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.model import (
    amplifier_acpr, amplifier_from_fit, combining_loss_db, compression, emf_for_available_dbm, fit_residuals,
    imbalance, write_fit,
)
from sacpa.power import available_power, dbm, phasor
from sacpa.settle import require_settled
from sacpa.waves import periods_window, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
F0 = 60e9
WINDOW = 20
IREF = 4.3e-3

# available input power of the driver runs; the cell runs repeat the EMFs that these give
LEVELS_DBM = (-20, -10, -6, -3, 0, 2, 4, 7)
COMPARE_DBM = 4.0

# Run 2000 periods past the ramp, six npn13G2 thermal time constants, and once more at twice
# the length when the last 20 periods differ from those 5.5 ns earlier by more than 0.02 dB.
TRANSIENT = """
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 33.6667n 0 0.4p
meas tran late rms {probe} from=33.3333n to=33.6667n
meas tran early rms {probe} from=27.8333n to=28.1667n
let change = abs(20*log10(late/early))
if change > 0.02
  tran 0.5p 67.3333n 0 0.4p
end
{save}
.endc
.end
"""

SUPPLIES = """
.param vdd={vdd} vdd12={vdd12} iref={iref} kpp=0.56
.param tramp={{20/{f0}}}
VCC vcc 0 {{vdd}}
VDD12 vdd12 0 {{vdd12}}
"""

# The bench reference follows the square of absolute temperature, as in every deck. Each bias
# leaf takes a sixth of it: two for the driver and one for each cell.
REFERENCE = "BIREF vdd12 {node} i = {{iref}}*{share}*((temper+273.15)/300.15)**2\n"


def header(title, environment):
    return (f"* {title}\n.include {environment['header']}\n.include {environment['netlist']}\n"
            f".include {ROOT / 'spice' / 'sacpa_passives.spice'}\n"
            + SUPPLIES.format(vdd=environment["vdd"], vdd12=environment["vdd12"], iref=IREF, f0=F0))


def source_impedance(z):
    """Series R with L or C that has impedance z at F0."""
    omega = 2 * np.pi * F0
    resistance = max(z.real, 1e-3)
    if z.imag >= 0:
        return f"R{{name}} {{a}} {{m}} {resistance:.6g}\nL{{name}} {{m}} {{b}} {z.imag / omega:.6g}\n"
    return f"R{{name}} {{a}} {{m}} {resistance:.6g}\nC{{name}} {{m}} {{b}} {-1 / (omega * z.imag):.6g}\n"


def element(z, name, a, b):
    return source_impedance(z).format(name=name, a=a, b=b, m=f"m{name}")


# One cell as in the core, with the mean of the four cells' extracted base and collector
# capacitance. Its collector drives primary 1 of the real combiner through a sense source, and
# three current-controlled sources copy that current into the other primaries, so the cell sees
# the impedance of four cells driven in phase (supply feed, second harmonic and trap included).
CELL = """
{reference}XBIAS ref vb 0 sacpa_bias
{drive}
XCELL b c 0 sacpa_cell
CB b 0 {cb:.6g}
CC c 0 {cc:.6g}
XTRAP c 0 sacpa_trap
VSENSE c p1 0
F2 0 p2 VSENSE 1
F3 0 p3 VSENSE 1
F4 0 p4 VSENSE 1
XCOMB p1 p2 p3 p4 vc rfout 0 sacpa_combiner kpp={{kpp}}
XCFEED vcc vc 0 rppd w=230e-6 l=0.8e-6 b=0
RLOAD rfout 0 50
"""

# The driver as in the top level, its splitter ending in four copies of the cell's small-signal
# input impedance. The side windings' cold ends sit on VSS, which the bias nodes are at 60 GHz.
DRIVER = """
{reference}XBIASD1 iref vbd 0 sacpa_bias
XBIASD2 iref vbd 0 sacpa_bias
{drive}
XMATCH rfin bd vbd 0 sacpa_match
XDRV bd cd 0 sacpa_drv
XRFEED vcc vd 0 rppd w=33e-6 l=0.5e-6 b=0
XTRAPD cd 0 sacpa_trap cw=3.6u ltrap=88p
XSPLIT cd vd b1 b2 b3 b4 0 0 0 0 0 sacpa_splitter kpp={{kpp}}
{terminations}"""


# the whole amplifier, as in the top level
WHOLE = """
{reference}VEN en 0 {{vdd12}}
{drive}RLOAD rfout 0 50
XDUT rfin rfout vcc vdd12 0 en iref sacpa kpp={{kpp}}
"""


def top_level():
    """The top level's own subcircuit, whose cells come from the corner's netlist."""
    text = (ROOT / "spice" / "sacpa.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def typical(phasors):
    """Mean magnitude at the mean phase. Dividing by it keeps the spread's own loss: four cells
    at +-25 degrees combine to cos(25 deg) of what four in phase would give, and the plain
    complex mean would scale that loss away."""
    return np.mean(np.abs(phasors)) * np.exp(1j * np.angle(np.mean(phasors)))


def environment_from_signoff():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
             "corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "vdd12": "SIGNOFF_VDD12"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    environment = {key: os.environ[variable] for key, variable in names.items()}
    environment["folder"] = Path(environment["folder"])
    return environment


def spiceinit(folder):
    # The command runs ngspice itself, so it loads the kit's compiled models as signoff's own
    # runs do.
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError("no compiled models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log) or "simulation interrupted" in log.lower():
        raise MeasurementError(f"{name}: ngspice failed (exit {run.returncode}), see {name}.log")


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


def settled_phasors(folder, name, signal):
    """Fundamental phasors of every vector of a large-signal run, once `signal` has passed the
    settling test."""
    record = read_wrdata(folder / f"{name}.dat")
    t = record["time"]
    require_settled(t, record[signal], F0)
    start, _ = periods_window(t, F0, WINDOW)
    return {key: phasor(t, record[key], F0, start, WINDOW) for key in record if key != "time"}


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


def main():
    environment = environment_from_signoff()
    folder = environment["folder"]
    spiceinit(folder)
    tt = environment["corner"] == "tt"

    # extracted capacitance, mean over the four cells
    capacitance = extracted_capacitance(environment["netlist"])
    cb = np.mean([capacitance[f"B{k}"] for k in range(1, 5)])
    cc = np.mean([capacitance[f"C{k}"] for k in range(1, 5)])

    # cell input impedance, through a placeholder source of 3 ohm and 20 pH
    placeholder = complex(3, 2 * np.pi * F0 * 20e-12)
    drive = ("VEMF emf vb 0\n" + element(placeholder, "S", "emf", "b")
             + "IACB 0 b dc 0 ac 0\n")
    body = header("Sacpa model: cell input impedance", environment) + CELL.format(
        reference=REFERENCE.format(node="ref", share="1/6"), drive=drive, cb=cb, cc=cc)
    ngspice(folder, "cell_zin", ac_deck(body, {"iacb": ["iacb"]}, {"zb": "v(b)"}))
    z_node = ac_values(folder, "cell_zin")["zb_iacb"]
    z_in = 1 / (1 / z_node - 1 / placeholder)

    # The four side windings are coupled, so a cell sees the splitter's in-phase impedance: equal
    # currents into all four bases, driver biased and undriven.
    terminations = "".join(element(z_in, f"T{k}", f"b{k}", "0") for k in range(1, 5))
    body = header("Sacpa model: splitter source impedance", environment) + DRIVER.format(
        reference=REFERENCE.format(node="iref", share="2/6"),
        drive="VSRC src 0 dc 0 ac 0\nRSRC src rfin 50\n" + "".join(f"IAC{k} 0 b{k} dc 0 ac 0\n" for k in range(1, 5)),
        terminations=terminations)
    probes = {f"vb{k}": f"v(b{k})" for k in range(1, 5)}
    ngspice(folder, "driver_zs", ac_deck(body, {"vsrc": ["vsrc"], "iacb": [f"iac{k}" for k in range(1, 5)]}, probes))
    values = ac_values(folder, "driver_zs")
    z_s = 1 / (1 / values["vb1_iacb"] - 1 / z_in)
    split = np.array([values[f"vb{k}_vsrc"] for k in range(1, 5)])

    # driver sweep: the EMF that a side winding presents to its cell
    source = "BSRC src 0 v = {vs}*min(time/{{tramp}}, 1)*sin(6.283185307179586*{f0}*time)\nRSRC src rfin 50\n"
    driver_x, driver_y = [], []
    for level in LEVELS_DBM:
        vs = emf_for_available_dbm(level)
        body = header(f"Sacpa model: driver at {level} dBm available", environment) + DRIVER.format(
            reference=REFERENCE.format(node="iref", share="2/6"), drive=source.format(vs=vs, f0=F0),
            terminations=terminations)
        name = f"driver_{level:+d}"
        ngspice(folder, name, body + TRANSIENT.format(probe="v(b1)", save=f"wrdata {name}.dat v(src) v(b1)"))
        phasors = settled_phasors(folder, name, "v(b1)")
        e_source = phasors["v(src)"]
        emf = phasors["v(b1)"] * (z_s + z_in) / z_in
        driver_x.append(abs(e_source))
        driver_y.append(emf * np.conj(e_source) / abs(e_source))

    # cell sweep at the EMFs that the driver gave
    cell_x, cell_y, transimpedance = [], [], []
    drive = "BEMF emf vb v = {amplitude}*min(time/{{tramp}}, 1)*sin(6.283185307179586*{f0}*time)\n" + element(z_s, "S", "emf", "b")
    for level, emf in zip(LEVELS_DBM, driver_y):
        body = header(f"Sacpa model: one cell, driven as at {level} dBm available", environment) + CELL.format(
            reference=REFERENCE.format(node="ref", share="1/6"), drive=drive.format(amplitude=abs(emf), f0=F0),
            cb=cb, cc=cc)
        name = f"cell_{level:+d}"
        save = f"let emfv = v(emf)-v(vb)\nwrdata {name}.dat emfv i(vsense) v(rfout)"
        ngspice(folder, name, body + TRANSIENT.format(probe="v(rfout)", save=save))
        phasors = settled_phasors(folder, name, "v(rfout)")
        e_cell, current, out = phasors["emfv"], phasors["i(vsense)"], phasors["v(rfout)"]
        cell_x.append(abs(e_cell))
        cell_y.append(current * np.conj(e_cell) / abs(e_cell))
        transimpedance.append(out / current)

    # Each cell's share at 60 GHz from a small-signal run of the whole amplifier: base voltage
    # for the drive, current into its combiner primary for the rest.
    body = header("Sacpa model: imbalance of the four cells", environment) + top_level() + WHOLE.format(
        reference=REFERENCE.format(node="iref", share="1"), drive="VSRC src 0 dc 0 ac 1\nRSRC src rfin 50\n")
    probes = {f"vb{k}": f"v(xdut.b{k})" for k in range(1, 5)}
    probes.update({f"ip{k}": f"i(l.xdut.xcomb.lp{k})" for k in range(1, 5)})
    ngspice(folder, "imbalance", ac_deck(body, {"vsrc": ["vsrc"]}, probes))
    values = ac_values(folder, "imbalance")
    base = np.array([values[f"vb{k}_vsrc"] for k in range(1, 5)])
    primary = np.array([values[f"ip{k}_vsrc"] for k in range(1, 5)])
    input_weights = base / typical(base)
    output_weights = (primary / typical(primary)) / input_weights

    # whole amplifier at 4 dBm available, at tt only
    transistor = None
    if tt:
        vs = emf_for_available_dbm(COMPARE_DBM)
        body = header("Sacpa model: whole amplifier at 4 dBm available", environment) + top_level() + WHOLE.format(
            reference=REFERENCE.format(node="iref", share="1"), drive=source.format(vs=vs, f0=F0))
        ngspice(folder, "whole", body + TRANSIENT.format(probe="v(rfout)", save="wrdata whole.dat v(src) v(rfout)"))
        phasors = settled_phasors(folder, "whole", "v(rfout)")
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


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
