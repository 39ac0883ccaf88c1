#!/usr/bin/env python3
"""Prints the passives bench figures from the files that its deck wrote."""

import argparse
import os
import sys

from sacpa import MeasurementError
from sacpa.passives import figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bank-off", action="store_true",
                        help="also the eight-way bank A's load and loss with bank B off")
    bank_off = parser.parse_args().bank_off
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(directory, bank_off)
    except MeasurementError as error:
        sys.exit(f"passives: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
