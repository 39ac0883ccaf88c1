#!/usr/bin/env python3
"""Prints the damping of the two anti-phase modes of the cells: least real part of a collector's
impedance, and how far an anti-phase kick has died away by the end of the run."""

import os
import sys
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.transient import run_check
from sacpa.waves import read_wrdata

PATTERNS = {"pair": (1, -1, 1, -1), "branch": (1, 1, -1, -1)}
KICK_END = 35e-12
KICK_WINDOW = 0.3e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for name, signs in PATTERNS.items():
            record = read_wrdata(folder / f"odd_{name}.dat")
            f = np.real(record["frequency"])
            impedance = np.array([record[f"v(xdut.c{k})"] * sign for k, sign in enumerate(signs, 1)])
            if not np.iscomplexobj(impedance) or not np.all(np.isfinite(impedance)):
                raise MeasurementError(f"odd_{name}.dat holds no complex AC data")
            cell, point = np.unravel_index(np.argmin(impedance.real), impedance.shape)
            figures[f"odd_{name}_rmin_ohm"] = impedance.real[cell, point]
            figures[f"odd_{name}_rmin_ghz"] = f[point] / 1e9
            peak = np.argmax(abs(impedance[0]))
            figures[f"odd_{name}_zpeak_ohm"] = abs(impedance[0, peak])
            figures[f"odd_{name}_zpeak_ghz"] = f[peak] / 1e9

            # kick: the anti-phase voltage late in the run against just after the kick
            kick = read_wrdata(folder / f"kick_{name}.dat")
            run_check(folder, "odd", kick["time"])
            t = kick["time"]
            pattern = sum(kick[f"v(xdut.c{k})"] * sign for k, sign in enumerate(signs, 1)) / 4
            pattern = pattern - np.mean(pattern[t > t[-1] - KICK_WINDOW])
            early = np.max(abs(pattern[(t > KICK_END) & (t <= KICK_END + KICK_WINDOW)]))
            late = np.max(abs(pattern[t > t[-1] - KICK_WINDOW]))
            if not early > 0:
                raise MeasurementError(f"kick_{name}.dat shows no response to the kick")
            figures[f"odd_{name}_kick_ratio"] = late / early
    except (MeasurementError, KeyError) as error:
        sys.exit(f"odd: {error}")
    print(f"odd_rmin_ohm = {min(figures['odd_pair_rmin_ohm'], figures['odd_branch_rmin_ohm']):.4g}")
    print(f"odd_kick_ratio = {max(figures['odd_pair_kick_ratio'], figures['odd_branch_kick_ratio']):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
