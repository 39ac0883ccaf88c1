#!/usr/bin/env python3
"""Prints the passives bench figures from the files that its deck wrote."""

import os
import sys

from sacpa import MeasurementError
from sacpa.passives import figures


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(directory)
    except MeasurementError as error:
        sys.exit(f"passives: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
