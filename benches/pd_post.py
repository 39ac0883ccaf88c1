#!/usr/bin/env python3
"""Prints the power-down current of VCC and VDD12 over the last 5 ns of the pd run."""

import os
import sys
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.transient import run_check
from sacpa.waves import read_wrdata

WINDOW = 5e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "pd.dat")
        t = record["time"]
        run_check(folder, "pd", t)
        if t[-1] - t[0] < 2 * WINDOW:
            raise MeasurementError("run too short for the averaging window")
        late = t >= t[-1] - WINDOW
        supply = {name: -float(np.trapezoid(record[f"i({name})"][late], t[late]) / WINDOW) for name in ("vcc", "vdd12")}
    except (MeasurementError, KeyError) as error:
        sys.exit(f"pd: {error}")
    print(f"ipd_ua = {(supply['vcc'] + supply['vdd12']) * 1e6:.4g}")
    for name, value in supply.items():
        print(f"ipd_{name}_ua = {value * 1e6:.4g}")


if __name__ == "__main__":
    main()
