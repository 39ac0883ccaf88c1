#!/usr/bin/env python3
"""Prints the DC collector currents of the drivers and the cells, and the supply currents."""

import os
import re
import sys
from pathlib import Path

from sacpa import MeasurementError
from sacpa.bias import settled_mean, spread_pct
from sacpa.transient import run_check
from sacpa.waves import read_wrdata

WINDOW = 2e-9
LAG = 10e-9
TOLERANCE = 0.005


def collectors(record):
    """The record's collector currents by name: drv, or drv1 and drv2, then cell1 onwards."""
    names = [key[2:] for key in record if re.fullmatch(r"i_(drv\d*|cell\d+)", key)]
    cells = [name for name in names if name.startswith("cell")]
    if not any(name.startswith("drv") for name in names) or len(cells) < 2:
        raise MeasurementError(f"no driver and cell currents in the record ({', '.join(record)})")
    return {name: f"i_{name}" for name in names}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "dc.dat")
        t = record["time"]
        run_check(folder, "dc", t)
        currents = {name: settled_mean(t, record[vector], WINDOW, LAG, TOLERANCE)
                    for name, vector in collectors(record).items()}
        drivers = [value for name, value in currents.items() if name.startswith("drv")]
        cells = [value for name, value in currents.items() if name.startswith("cell")]

        # source currents flow into the + node, so a supply delivering current reads negative
        supplies = {name: -settled_mean(t, record[f"i({name})"], WINDOW, LAG, TOLERANCE)
                    for name in ("vcc", "vdd12")}
        spread = spread_pct(cells)
        driver_spread = spread_pct(drivers) if len(drivers) > 1 else None
    except (MeasurementError, KeyError) as error:
        sys.exit(f"dc: {error}")
    for name, value in currents.items():
        print(f"i_{name}_ma = {value * 1e3:.4g}")
    print(f"i_cell_spread_pct = {spread:.4g}")
    if driver_spread is not None:
        print(f"i_drv_spread_pct = {driver_spread:.4g}")
    print(f"drv_cell_ratio = {(sum(drivers) / len(drivers)) / (sum(cells) / len(cells)):.4g}")
    for name, value in supplies.items():
        print(f"i_{name}_ma = {value * 1e3:.4g}")


if __name__ == "__main__":
    main()
