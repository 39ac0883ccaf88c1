"""Impedances that the eight-way macro's drivers and cells see, against the four-way macro's."""

from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.passives import at_frequency, read_wrdata, vector

FREQUENCIES = (60e9, 120e9, 180e9)

DRIVERS_FILE = "impedance_drivers.dat"
BASES_FILE = "impedance_bases.dat"
COLLECTORS_FILE = "impedance_collectors.dat"


def deviation_pct(z, reference):
    """|z / reference - 1| in percent."""
    z, reference = complex(z), complex(reference)
    if not (np.isfinite(z) and np.isfinite(reference)) or reference == 0:
        raise MeasurementError(f"no deviation of {z!r} from {reference!r}")
    return float(100 * abs(z / reference - 1))


def worst_deviation(frequency, vectors, pairs):
    """Largest deviation over the pairs (eight-way vector, four-way vector) at every frequency
    of FREQUENCIES, with the frequency and pair where it is."""
    worst = None
    for eight, four in pairs:
        for f in FREQUENCIES:
            value = deviation_pct(at_frequency(frequency, vector(vectors, eight), f),
                                  at_frequency(frequency, vector(vectors, four), f))
            if worst is None or value > worst[0]:
                worst = (value, f, eight)
    if worst is None:
        raise MeasurementError("no impedances to compare")
    return worst


def cell_pairs(prefix):
    """Each of the eight cells with the four-way cell in its place: cells 1 to 4 and 5 to 8 of
    the eight-way macro take the places of cells 1 to 4."""
    return [(f"{prefix}8{k}", f"{prefix}4{(k - 1) % 4 + 1}") for k in range(1, 9)]


FILES = {"drivers": DRIVERS_FILE, "bases": BASES_FILE, "loads": COLLECTORS_FILE}


def read(directory="."):
    """The impedance8 deck's three AC records by kind, each (frequency, vectors)."""
    return {kind: read_wrdata(Path(directory) / path) for kind, path in FILES.items()}


def figures(records):
    """The worst deviation of each kind of impedance, in percent, and where it is."""
    result = {}
    for kind, pairs in (("drivers", [("zdrv8", "zdrv4")]), ("bases", cell_pairs("zb")), ("loads", cell_pairs("zc"))):
        value, f, where = worst_deviation(*records[kind], pairs)
        result[f"z8_{kind}_pct"] = value
        result[f"z8_{kind}_ghz"] = f / 1e9
        if kind != "drivers":
            result[f"z8_{kind}_cell"] = int(where[3:])
    result["z8_cells_pct"] = max(result["z8_bases_pct"], result["z8_loads_pct"])
    return result


def impedances(records):
    """The four-way and eight-way driver source impedances and those of cell 1 at each
    frequency, for the table."""
    table = {}
    for kind, names in (("drivers", ("zdrv4", "zdrv8")), ("bases", ("zb41", "zb81")), ("loads", ("zc41", "zc81"))):
        frequency, vectors = records[kind]
        for name in names:
            for f in FREQUENCIES:
                table[f"{name}_{f / 1e9:.0f}"] = complex(at_frequency(frequency, vector(vectors, name), f))
    return table
