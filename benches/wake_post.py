#!/usr/bin/env python3
"""Prints the worst wake-up time over the enable rises of the wake bench."""

import os
import sys
from pathlib import Path

from sacpa import MeasurementError
from sacpa.wake import enable_spans, wake_time, worst
from sacpa.waves import read_wrdata

F0 = 60e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "wake.dat")
        t, out, enable = record["time"], record["v(rfout)"], record["v(en)"]
        rises = enable_spans(t, enable)
        if len(rises) != 3:
            raise MeasurementError(f"expected three enable rises, found {len(rises)}")
        times = {}
        for number, (rise, fall) in enumerate(rises, 1):
            keep = t <= fall
            times[f"rise{number}"] = wake_time(t[keep], out[keep], F0, rise)
        where, slowest = worst(times)
    except (MeasurementError, KeyError) as error:
        sys.exit(f"wake: {error}")
    print(f"wake_ns = {slowest * 1e9:.4g}")
    for name, value in times.items():
        print(f"wake_{name}_ns = {value * 1e9:.4g}")


if __name__ == "__main__":
    main()
