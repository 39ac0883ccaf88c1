#!/usr/bin/env python3
"""Prints how far the impedances that the eight-way macro's drivers and cells see lie from the
four-way macro's, at 60, 120 and 180 GHz."""

import os
import sys

from sacpa import MeasurementError
from sacpa.impedance import figures, impedances, read


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        records = read(directory)
        result = figures(records)
        table = impedances(records)
    except MeasurementError as error:
        sys.exit(f"impedance8: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    for name, z in table.items():
        print(f"{name}_re_ohm = {z.real:.4g}")
        print(f"{name}_im_ohm = {z.imag:.4g}")


if __name__ == "__main__":
    main()
