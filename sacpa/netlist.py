"""npn13G2 instances of a cell netlist and the rules they must follow."""

import re
from pathlib import Path

from sacpa import MeasurementError

MODELS = {"npn13g2", "npn13g2_5t"}
NX_MAX = 10


def npn_instances(path):
    """Every npn13G2 instance of a SPICE netlist, as dicts with name, nx and m.

    nx is the kit's default of 1 when the line gives none, and m is None when absent.
    Read the simulation netlist. xschem's LVS netlist writes Nx as m=, which would
    show as a fault on every device.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't read ({error})") from error
    if not text.strip():
        raise MeasurementError(f"{path}: empty netlist")

    # join continuation lines
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not statements:
                raise MeasurementError(f"{path}: continuation line before any statement")
            statements[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            statements.append(stripped)

    instances = []
    for statement in statements:
        statement = re.split(r"\s[;$]", " " + statement, maxsplit=1)[0]
        tokens = re.sub(r"\s*=\s*", "=", statement).split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        if positional[-1].lower() not in MODELS:
            continue
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        name = tokens[0]
        instances.append({
            "name": name,
            "nx": _integer(path, name, "Nx", parameters.get("nx", "1")),
            "m": _integer(path, name, "m", parameters["m"]) if "m" in parameters else None,
        })
    return instances


def _integer(path, name, key, text):
    try:
        value = float(text.strip("'{}"))
    except ValueError as error:
        raise MeasurementError(f"{path}: {name} has {key}={text}, not a number") from error
    if value != round(value):
        raise MeasurementError(f"{path}: {name} has {key}={text}, not a whole number")
    return int(round(value))


def check_cell(path):
    """Faults of a power cell netlist: Nx outside 1 to 10, any m=, fewer than two instances."""
    instances = npn_instances(path)
    faults = []
    for instance in instances:
        name, nx, m = instance["name"], instance["nx"], instance["m"]
        if not 1 <= nx <= NX_MAX:
            faults.append(f"{name}: Nx={nx} is outside the model's range of 1 to {NX_MAX}")
        if m is not None:
            faults.append(f"{name}: m={m}, copies made with m share one mismatch draw")
    if len(instances) < 2:
        faults.append(f"{len(instances)} npn13G2 instance(s), a cell needs two or more")
    return faults
