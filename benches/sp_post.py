#!/usr/bin/env python3
"""Prints S21, S11 at 60 GHz and the worst Rollett K and |Delta| from 1 to 120 GHz."""

import os
import sys
from pathlib import Path

from sacpa import MeasurementError
from sacpa.stability import read_touchstone, s_db, stability


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        network = read_touchstone(folder / "sp.s2p")
        worst = stability(network, 1e9, 120e9)
        s21 = s_db(network, 2, 1, 60e9)
        s11 = s_db(network, 1, 1, 60e9)
    except MeasurementError as error:
        sys.exit(f"sp: {error}")
    print(f"s21_db = {s21:.4g}")
    print(f"s11_db = {s11:.4g}")
    print(f"k_min = {worst['k_min']:.4g}")
    print(f"f_k_min_ghz = {worst['f_k_min'] / 1e9:.4g}")
    print(f"delta_max = {worst['delta_max']:.4g}")
    print(f"f_delta_max_ghz = {worst['f_delta_max'] / 1e9:.4g}")


if __name__ == "__main__":
    main()
