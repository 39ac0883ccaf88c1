#!/usr/bin/env python3
"""Prints the gain from each cell's base to RFOUT at 60 GHz, its least value, and the spread of its
magnitude and phase over the four cells."""

import os
import sys
from pathlib import Path

from sacpa import MeasurementError
from sacpa.bias import gain_db, phase_spread_deg
from sacpa.passives import at_frequency, read_wrdata, vector

F0 = 60e9
CELLS = range(1, 5)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains, ratios = {}, []
    try:
        for cell in CELLS:
            frequency, vectors = read_wrdata(folder / f"cellgain{cell}.dat")
            output = at_frequency(frequency, vector(vectors, "v(rfout)"), F0)
            base = at_frequency(frequency, vector(vectors, f"v(xdut.b{cell})"), F0)
            gains[cell] = gain_db(output, base)
            ratios.append(output / base)
        phase_spread = phase_spread_deg(ratios)
    except MeasurementError as error:
        sys.exit(f"cellgain: {error}")
    for cell, value in gains.items():
        print(f"cell_gain{cell}_db = {value:.4g}")
    print(f"cell_gain_min_db = {min(gains.values()):.4g}")
    print(f"cell_gain_spread_db = {max(gains.values()) - min(gains.values()):.4g}")
    print(f"cell_phase_spread_deg = {phase_spread:.4g}")


if __name__ == "__main__":
    main()
