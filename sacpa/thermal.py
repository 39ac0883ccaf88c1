"""Thermal nodes of the npn13G2 instances in a netlist, and their settled temperature rise
extrapolated from a short run.

Each npn13G2 is the kit's VBIC inside a subcircuit, with the thermal node `t` whose voltage is
the device's temperature rise in kelvin. A large-signal run presets these nodes with `.ic` from
a short first run, so that it starts near its settled state. The settling test still decides.
"""

import re

import numpy as np

from sacpa import MeasurementError

DEVICE = "npn13g2"


def _logical_lines(text):
    """Netlist lines with continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def _instances(text):
    """Map from subcircuit name (None outside every subcircuit) to its instances, each
    (instance name, subcircuit or device, parameters)."""
    table = {None: []}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            table[current] = []
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise MeasurementError(f"instance with no subcircuit: {line}")
            parameters = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line))
            table[current].append((words[0], plain[-1], parameters))
    return table


def subcircuits(text):
    """Map from subcircuit name to its instances, each (instance name, subcircuit, parameters)."""
    table = _instances(text)
    del table[None]
    return table


def npn_instances(text, top_instance, top_subckt):
    """Hierarchical names of every npn13G2 under `top_instance` (an instance of `top_subckt`),
    each with its Nx, as [("xdut.xcore.x39", 10), ...]."""
    table = subcircuits(text)
    found = []

    def walk(path, name):
        if name not in table:
            raise MeasurementError(f"subcircuit {name} is not in the netlist")
        for instance, child, parameters in table[name]:
            if child == DEVICE:
                found.append((f"{path}.{instance}", int(float(parameters.get("nx", "1")))))
            elif child in table:
                walk(f"{path}.{instance}", child)

    walk(top_instance.lower(), top_subckt.lower())
    if not found:
        raise MeasurementError(f"no {DEVICE} under {top_instance}")
    return found


def time_constant(nx):
    """rth times cth of an npn13G2 of Nx emitters, from the kit's model card."""
    rth = 3.26e3 * (4 / nx) ** 0.9
    cth = 1.60e-12 * (nx * 0.25) ** 0.95
    return rth * cth


def settled_rise(t, rise, tau, span=1e-9):
    """Temperature rise that a first-order node heading as `rise` does over the last `span` of
    the run will settle at: its value at the end plus tau times its slope there."""
    t = np.asarray(t, dtype=float)
    rise = np.asarray(rise, dtype=float)
    if t.size < 3 or t[-1] - t[0] < span:
        raise MeasurementError("thermal record shorter than the fitting span")
    keep = t >= t[-1] - span
    if np.count_nonzero(keep) < 3:
        raise MeasurementError("too few points in the fitting span")
    slope, intercept = np.polyfit(t[keep] - t[-1], rise[keep], 1)
    return float(intercept + tau * slope)


def initial_conditions(nodes, values):
    """`.ic` lines that start each thermal node at its value."""
    return "".join(f".ic v({node}.t)={value:.6g}\n" for node, value in zip(nodes, values))


def top_instances(text):
    """Map from each instance outside every subcircuit to its subcircuit (or device)."""
    return {instance: child for instance, child, _ in _instances(text)[None]}


def deck_npns(text, instances):
    """Every npn13G2 under the named top-level instances of a deck, each with its Nx."""
    tops = top_instances(text)
    found = []
    for instance in instances:
        if instance.lower() not in tops:
            raise MeasurementError(f"no instance {instance} in the deck")
        found += npn_instances(text, instance, tops[instance.lower()])
    return found
