"""ngspice runs of a command bench: the sign-off environment, the kit's compiled models, and
large-signal transients that start from preset thermal nodes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.settle import settling
from sacpa.thermal import initial_conditions, npn_instances, settled_rise, time_constant
from sacpa.transient import check, setting
from sacpa.waves import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
F0 = 60e9
PERIOD = 1 / F0

# The first run only warms the thermal nodes, so it takes a coarser step. It lasts 180 periods
# (3 ns), long enough for the bias nodes to follow the drive.
PRESET_PERIODS = 180

# A preset run still settles electrically for several nanoseconds, as the bias nodes follow the
# drive through their ballast (0.033 dB from settled at 4.5 ns and 0.005 dB at 7 ns at ss_cold
# and 2 dBm available). It lasts 720 periods (12 ns), its last 20 are compared with those 5.5 ns
# (one npn13G2 thermal time constant) earlier, within 0.02 dB, and a run that misses runs once
# more from the thermal nodes that it reached.
RUN_PERIODS = 720
WINDOW = 20
LAG = 5.5e-9
TOLERANCE_DB = 0.02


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


def top_level(name="sacpa"):
    """A top level's own subcircuits (sacpa, or sacpa8 for the eight-way macro), whose blocks
    come from the corner's netlist."""
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def passives(name="sacpa"):
    """Include lines, by absolute path, of the lumped passives that a top level includes. The
    drawn core comes from the corner's netlist instead."""
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    files = re.findall(r"(?im)^\.include\s+(\S+)", text)
    return "".join(f".include {ROOT / 'spice' / file}\n" for file in files if file != "sacpa_core.spice")


def bench_top(name, folder="benches"):
    """The top level that a bench deck includes (a deck under benches/, or under scripts/ for
    a make target's)."""
    found = re.findall(r"(?im)^\.include\s+\.\./spice/(\w+)\.spice\s*$", (ROOT / folder / f"{name}.sp").read_text())
    if len(found) != 1:
        raise MeasurementError(f"{folder}/{name}.sp includes {len(found)} top levels, not one")
    return found[0]


def bench_circuit(name, folder="benches"):
    """A bench deck's circuit, without its title line, includes, control block and .end."""
    text = (ROOT / folder / f"{name}.sp").read_text().split("\n", 1)[1]
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith((".include", ".end", ".options"))) + "\n"


# The eight-way macro's matrix fills in badly under ngspice's default sparse solver: the first
# nanosecond of pout8 at ss_hot took 44 CPU s with it and 14 s with KLU, and the two records
# agreed to the ten digits that wrdata keeps. Its decks take KLU.
SOLVER = {"sacpa": "", "sacpa8": ".options klu\n"}


def deck(bench, environment, parameters, folder="benches", solver=None):
    """A bench's circuit on the corner's header and netlist, with its top level, passives and
    solver (the top level's own unless `solver` gives the line), and the parameters that
    signoff sets for this run."""
    top = bench_top(bench, folder)
    solver = SOLVER[top] if solver is None else solver
    return (f"* Sacpa {bench} at {environment['corner']}\n"
            f".include {environment['header']}\n.include {environment['netlist']}\n"
            + passives(top) + top_level(top) + solver + bench_circuit(bench, folder) + overrides(parameters))


def overrides(names):
    """`.param` lines for the bench's own parameters that signoff sets for this run."""
    values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names if os.environ.get(f"SIGNOFF_{name.upper()}")}
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def windows(length):
    """The settling test's last window and the one a thermal time constant earlier, in s."""
    late = (length - WINDOW * PERIOD, length)
    early = (late[0] - LAG, late[1] - LAG)
    return late, early


def thermal_devices(environment, instance="xdut", subcircuit="sacpa"):
    """Every npn13G2 under the bench's top instance, an instance of the top level `subcircuit`,
    with its Nx."""
    netlist = Path(environment["netlist"]).read_text() + top_level(subcircuit)
    return npn_instances(netlist, instance, subcircuit)


def control(name, setting_name, stop, vectors, derived=""):
    """Control block of one transient of a setting from the table, writing `vectors` to name.dat."""
    chosen = setting(setting_name)
    return (f"{chosen.options()}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{chosen.tran(stop)}\n{derived}wrdata {name}.dat {vectors}\n.endc\n.end\n")


def transient(folder, name, body, setting_name, stop, vectors, derived=""):
    """Runs one transient of `body` and returns its record, whose time vector must fit the
    setting."""
    saved = " ".join(vector for vector in vectors.split() if "(" in vector)
    ngspice(folder, name, body + f".save {saved}\n" + control(name, setting_name, stop, vectors, derived))
    record = read_wrdata(Path(folder) / f"{name}.dat")
    check(setting_name, record["time"], stop)
    return record


def thermal_vectors(devices):
    return " ".join(f"v({node}.t)" for node, _ in devices)


def settled_transient(folder, name, body, devices, initial, probe, stop, vectors, settle_end=None,
                      setting_name="large_signal", derived=""):
    """A large-signal run from the thermal `.ic` lines `initial`, settled at `settle_end` (its
    end unless given): the probe's last 20 periods there and 5.5 ns earlier agree within
    0.02 dB. A run that has not settled runs once more from the thermal nodes that it reached
    at `settle_end`, and then it must have. Returns the record and the settling change."""
    settle_end = float(stop) if settle_end is None else float(settle_end)
    vectors = f"{vectors} {thermal_vectors(devices)}"
    for attempt in ("", "_again"):
        record = transient(folder, name + attempt, body + initial, setting_name, stop, vectors, derived)
        t = record["time"]
        keep = t <= settle_end * (1 + 1e-9)
        settled, change = settling(t[keep], record[probe][keep], F0, WINDOW, LAG, TOLERANCE_DB)
        if settled:
            return record, change
        reached = [float(np.interp(settle_end, t, record[f"v({node}.t)"])) for node, _ in devices]
        initial = initial_conditions([node for node, _ in devices], reached)
    raise MeasurementError(f"{name}: output not settled after a second run, {change:+.3f} dB "
                           f"from 5.5 ns earlier")


def preset_devices(folder, body, devices, name="preset", periods=PRESET_PERIODS):
    """Runs `body` briefly and returns the `.ic` lines that start each of the npn13G2 `devices`
    (as `deck_npns` gives them) at the thermal rise that it was heading for.

    The run only estimates where the nodes are heading, so it takes the table's coarse preset
    setting. The kit's MOS models can stop there with a time step too small, and then the run
    is repeated with the large-signal setting.
    """
    vectors = thermal_vectors(devices)
    try:
        record = transient(folder, name, body, "preset", periods * PERIOD, vectors)
    except MeasurementError:
        record = transient(folder, name, body, "large_signal", periods * PERIOD, vectors)
    rises = [settled_rise(record["time"], record[f"v({node}.t)"], time_constant(nx)) for node, nx in devices]
    return initial_conditions([node for node, _ in devices], rises)


def run_log(folder):
    """The log that holds a run folder's figures: post.log after a deck, command.log after a
    command bench."""
    for name in ("post.log", "command.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    return Path(folder) / "post.log"


def run_figures(folder):
    """The `name = value` lines of a run folder's log, as floats."""
    log = run_log(folder)
    text = log.read_text() if log.is_file() else ""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def signoff_calls(calls, cores, logs, tag):
    """Runs commands side by side, each given as (name, command, width), its width being the
    runs that it keeps going at once: at most `cores` runs go at once, a call wider than what
    is free waits and a narrower one behind it starts. Each call writes logs/NAME.log, and its
    CPU time, that of signoff with its ngspice and post processes from wait4, is printed."""
    logs = Path(logs)
    logs.mkdir(parents=True, exist_ok=True)
    waiting, running, total = list(calls), {}, 0.0
    while waiting or running:
        free = cores - sum(width for _, width in running.values())
        for call in list(waiting):
            name, command, width = call
            if width <= free or not running:
                waiting.remove(call)
                with open(logs / f"{name}.log", "w") as log:
                    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
                running[process.pid] = (name, width)
                free -= width
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, _ = running.pop(pid)
        seconds = usage.ru_utime + usage.ru_stime
        total += seconds
        print(f"{tag}: {name} exit {os.waitstatus_to_exitcode(status)}, {seconds / 60:.1f} CPU minutes", flush=True)
    print(f"{tag}: {total / 60:.1f} CPU minutes in all", flush=True)
