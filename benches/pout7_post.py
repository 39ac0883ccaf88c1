#!/usr/bin/env python3
"""Prints the peak collector-emitter voltage of every npn13G2 over a 7 dBm run with enable edges,
and the output and its harmonics at RFOUT before the enable falls."""

import os
import sys
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.power import dbm, fundamental_power, harmonic_levels
from sacpa.settle import require_settled
from sacpa.wake import crossing, worst
from sacpa.waves import read_wrdata

F0 = 60e9
WINDOW = 20

# Every npn13G2 has its emitter on VSS, the bench ground, so its Vce is its collector node.
COLLECTORS = {
    "driver": "v(xdut.cd)",
    "cell1": "v(xdut.c1)",
    "cell2": "v(xdut.c2)",
    "cell3": "v(xdut.c3)",
    "cell4": "v(xdut.c4)",
    "mirrors": "v(iref)",
}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "pout7.dat")
        t = record["time"]
        enable = record["v(en)"]
        high = float(np.max(enable))
        falling = crossing(t, enable, high / 2, rising=False)
        steady = t <= falling
        change = require_settled(t[steady], record["v(rfout)"][steady], F0)
        p_out = fundamental_power(t[steady], record["v(rfout)"][steady], F0, 50.0, WINDOW)
        harmonics = harmonic_levels(t[steady], record["v(rfout)"][steady], F0, WINDOW)
        peaks = {name: float(np.max(record[node])) for name, node in COLLECTORS.items()}
        where, vce_peak = worst(peaks)
        when = float(t[np.argmax(record[COLLECTORS[where]])])
    except (MeasurementError, KeyError) as error:
        sys.exit(f"pout7: {error}")
    print(f"vce_peak_v = {vce_peak:.4g}")
    for name, value in peaks.items():
        print(f"vce_peak_{name}_v = {value:.4g}")
    print(f"vce_peak_time_ns = {when * 1e9:.4g}")
    print(f"pout7_dbm = {dbm(p_out):.4g}")
    print(f"hd2_dbc = {harmonics[2]:.4g}")
    print(f"hd3_dbc = {harmonics[3]:.4g}")
    print(f"settling_db = {change:.3g}")


if __name__ == "__main__":
    main()
