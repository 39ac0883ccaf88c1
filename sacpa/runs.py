"""ngspice runs of a command bench: the sign-off environment, the kit's compiled models, and
large-signal transients that start from preset thermal nodes."""

import os
import re
import subprocess
from pathlib import Path

from sacpa import MeasurementError
from sacpa.thermal import initial_conditions, npn_instances, settled_rise, time_constant
from sacpa.waves import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
F0 = 60e9
PERIOD = 1 / F0

# The first run only warms the thermal nodes, so it takes a coarser step. It lasts 180 periods
# (3 ns), long enough for the bias nodes to follow the drive.
PRESET_PERIODS = 180

# A preset run settles electrically in about 5 ns. Its last 20 periods are compared with those
# 5.5 ns (one npn13G2 thermal time constant) earlier, within 0.02 dB, and a run that misses
# runs once more at twice the length.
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


def top_level():
    """The top level's own subcircuit, whose blocks come from the corner's netlist."""
    text = (ROOT / "spice" / "sacpa.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def bench_circuit(name):
    """A bench deck's circuit, without its title line, includes, control block and .end."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith((".include", ".end"))) + "\n"


def deck(bench, environment, parameters):
    """A bench's circuit on the corner's header and netlist, with the top level and passives,
    and the parameters that signoff sets for this run."""
    return (f"* Sacpa {bench} at {environment['corner']}\n"
            f".include {environment['header']}\n.include {environment['netlist']}\n"
            f".include {ROOT / 'spice' / 'sacpa_passives.spice'}\n"
            + top_level() + bench_circuit(bench) + overrides(parameters))


def overrides(names):
    """`.param` lines for the bench's own parameters that signoff sets for this run."""
    values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names if os.environ.get(f"SIGNOFF_{name.upper()}")}
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def windows(length):
    """The settling test's last window and the one a thermal time constant earlier, in s."""
    late = (length - WINDOW * PERIOD, length)
    early = (late[0] - LAG, late[1] - LAG)
    return late, early


def thermal_preset(environment, body, name="preset", periods=PRESET_PERIODS):
    """`.ic` lines for every npn13G2 under the bench's XDUT, from a short run of `body`."""
    netlist = Path(environment["netlist"]).read_text() + top_level()
    return preset_devices(environment["folder"], body, npn_instances(netlist, "xdut", "sacpa"), name, periods)


def settled_control(probe, save, periods=RUN_PERIODS):
    """Control block of a large-signal run and its one doubling."""
    length = periods * PERIOD
    late, early = windows(length)
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p {length:.6g} 0 0.4p
meas tran late rms {probe} from={late[0]:.6g} to={late[1]:.6g}
meas tran early rms {probe} from={early[0]:.6g} to={early[1]:.6g}
let change = abs(20*log10(late/early))
if change > {TOLERANCE_DB}
  tran 0.5p {2 * length:.6g} 0 0.4p
end
{save}
.endc
.end
"""


def preset_devices(folder, body, devices, name="preset", periods=PRESET_PERIODS):
    """Runs `body` briefly and returns the `.ic` lines that start each of the npn13G2 `devices`
    (as `deck_npns` gives them) at the thermal rise that it was heading for.

    The run only estimates where the nodes are heading, so it takes a relative tolerance of 1e-3
    and a coarse step, which cost a third of the run's time. The kit's MOS models can stop there
    with a time step too small, and then the run is repeated at the bench's own tolerance.
    """
    vectors = " ".join(f"v({node}.t)" for node, _ in devices)
    control = (f".save {vectors}\n{{options}}.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"tran 1p {periods * PERIOD:.6g} 0 1p\nwrdata {name}.dat {vectors}\n.endc\n.end\n")
    try:
        ngspice(folder, name, body + control.format(options=".options reltol=1e-3\n"))
    except MeasurementError:
        ngspice(folder, name, body + control.format(options=""))
    record = read_wrdata(folder / f"{name}.dat")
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
