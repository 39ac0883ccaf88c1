#!/usr/bin/env python3
"""Prints the DC collector currents of the driver and the four cells, and the supply currents."""

import os
import sys
from pathlib import Path

from sacpa import MeasurementError
from sacpa.bias import settled_mean, spread_pct
from sacpa.transient import run_check
from sacpa.waves import read_wrdata

WINDOW = 2e-9
LAG = 10e-9
TOLERANCE = 0.005

COLLECTORS = {
    "drv": "i_drv",
    "cell1": "i_cell1",
    "cell2": "i_cell2",
    "cell3": "i_cell3",
    "cell4": "i_cell4",
}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "dc.dat")
        t = record["time"]
        run_check(folder, "dc", t)
        currents = {name: settled_mean(t, record[vector], WINDOW, LAG, TOLERANCE)
                    for name, vector in COLLECTORS.items()}

        # source currents flow into the + node, so a supply delivering current reads negative
        supplies = {name: -settled_mean(t, record[f"i({name})"], WINDOW, LAG, TOLERANCE)
                    for name in ("vcc", "vdd12")}
        spread = spread_pct([currents[f"cell{k}"] for k in range(1, 5)])
    except (MeasurementError, KeyError) as error:
        sys.exit(f"dc: {error}")
    for name, value in currents.items():
        print(f"i_{name}_ma = {value * 1e3:.4g}")
    print(f"i_cell_spread_pct = {spread:.4g}")
    print(f"drv_cell_ratio = {currents['drv'] / (sum(currents[f'cell{k}'] for k in range(1, 5)) / 4):.4g}")
    for name, value in supplies.items():
        print(f"i_{name}_ma = {value * 1e3:.4g}")


if __name__ == "__main__":
    main()
