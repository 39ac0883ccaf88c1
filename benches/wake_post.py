#!/usr/bin/env python3
"""Prints the worst wake-up time over the enable rises of the wake bench, and how far the
output had fallen before each rise."""

import os
import sys
from pathlib import Path

from sacpa import MeasurementError
from sacpa.transient import run_check
from sacpa.wake import (POWER_DOWN_DB, SETTLED_PERIODS, enable_spans, fall_depth, settled_level,
                        wake_time, worst)
from sacpa.waves import read_wrdata

F0 = 60e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "wake.dat")
        t, out, enable = record["time"], record["v(rfout)"], record["v(en)"]
        run_check(folder, "wake", t)
        spans = enable_spans(t, enable)
        if len(spans) != 3:
            raise MeasurementError(f"expected three enable rises, found {len(spans)}")
        levels = [settled_level(t, out, F0, rise, fall) for rise, fall in spans[:2]]

        # The carrier ramps up from zero at the start of the record, so the cold rise is
        # compared with the powered-down output just before its edge.
        cold = spans[0][0]
        depths = {"fall1": fall_depth(t, out, F0, levels[0], cold - SETTLED_PERIODS / F0, cold)}
        for number in (2, 3):
            _, fall = spans[number - 2]
            rise, _ = spans[number - 1]
            depths[f"fall{number}"] = fall_depth(t, out, F0, levels[number - 2], fall, rise)
        if depths["fall2"] < POWER_DOWN_DB:
            raise MeasurementError(
                f"the output fell only {depths['fall2']:.4g} dB in the short gap before the second "
                f"rise, less than {POWER_DOWN_DB:g} dB, so that rise did not start from power-down"
            )

        times = {}
        for number, (rise, fall) in enumerate(spans, 1):
            times[f"rise{number}"] = wake_time(t, out, F0, rise, stop=fall)
        _, slowest = worst(times)
    except (MeasurementError, KeyError) as error:
        sys.exit(f"wake: {error}")
    print(f"wake_ns = {slowest * 1e9:.4g}")
    for name, value in times.items():
        print(f"wake_{name}_ns = {value * 1e9:.4g}")
    for name, value in depths.items():
        print(f"wake_{name}_db = {value:.4g}")


if __name__ == "__main__":
    main()
