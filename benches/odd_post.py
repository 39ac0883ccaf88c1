#!/usr/bin/env python3
"""Prints the damping of the anti-phase modes of the cells: least real part of a collector's
impedance, and how far an anti-phase kick has died away by the end of the run."""

import os
import sys
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.passives import numbered
from sacpa.transient import run_check
from sacpa.waves import read_wrdata

# Each pattern flips the sign of every other block of cells: a cell against its neighbour in
# the branch, a branch against the other, and in the eight-way macro a half against the other.
BLOCKS = {"pair": 1, "branch": 2, "half": 4}
KICK_END = 35e-12
KICK_WINDOW = 0.3e-9


def collectors(record):
    """Number of cells whose collector voltage the record holds, v(xdut.c1) onwards, four or
    eight."""
    return len(numbered(record, "v(xdut.c{n})"))


def patterns(count):
    """Signs of the cells in each odd pattern that `count` cells have."""
    return {name: tuple((-1) ** ((k - 1) // block) for k in range(1, count + 1))
            for name, block in BLOCKS.items() if block < count}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        record = read_wrdata(folder / "odd_pair.dat")
        count = collectors(record)
        for name, signs in patterns(count).items():
            if name != "pair":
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
            pattern = sum(kick[f"v(xdut.c{k})"] * sign for k, sign in enumerate(signs, 1)) / count
            pattern = pattern - np.mean(pattern[t > t[-1] - KICK_WINDOW])
            early = np.max(abs(pattern[(t > KICK_END) & (t <= KICK_END + KICK_WINDOW)]))
            late = np.max(abs(pattern[t > t[-1] - KICK_WINDOW]))
            if not early > 0:
                raise MeasurementError(f"kick_{name}.dat shows no response to the kick")
            figures[f"odd_{name}_kick_ratio"] = late / early
    except (MeasurementError, KeyError) as error:
        sys.exit(f"odd: {error}")
    print(f"odd_rmin_ohm = {min(value for name, value in figures.items() if name.endswith('_rmin_ohm')):.4g}")
    print(f"odd_kick_ratio = {max(value for name, value in figures.items() if name.endswith('_kick_ratio')):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
