#!/usr/bin/env python3
"""Enable timing at the slow corners and both VDD12 limits (make enable-timing).

Each case starts enabled, from preset thermal nodes, with the 4 dBm carrier of the wake bench,
and lowers EN once for 3 ns and then for shorter pulses, each followed by 12 ns to recover. It
prints, for each pulse, how far the output fell and how long it took to come back within 1 dB,
and for the long pulse the time from EN low to the output 20 dB down.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sacpa import MeasurementError  # noqa: E402
from sacpa.runs import deck, preset_devices, spiceinit, thermal_devices, transient  # noqa: E402
from sacpa.transient import check  # noqa: E402
from sacpa.waves import read_wrdata  # noqa: E402
from sacpa.wake import POWER_DOWN_DB, enable_spans, fall_depth, fall_time, settled_level, wake_time  # noqa: E402

F0 = 60e9
CASES = [("ss_cold", "1.08"), ("ss_cold", "1.32"), ("ss_hot", "1.08"), ("ss_hot", "1.32")]
PARAMETERS = ("vdd", "vdd12", "pav", "iref")

SETTLE = 8e-9
EDGE = 100e-12
RECOVER = 12e-9
LONG = 3e-9
PULSES = (LONG, 0.1e-9, 0.2e-9, 0.3e-9, 0.4e-9)


def enable_plan():
    """EN high from the start, then low for each pulse: the (fall, rise) times at half swing,
    the source line and the run's length."""
    points, edges, t = ["0 {vdd12}"], [], SETTLE
    for width in PULSES:
        points += [f"{t - EDGE / 2:.6g} {{vdd12}}", f"{t + EDGE / 2:.6g} 0",
                   f"{t + width - EDGE / 2:.6g} 0", f"{t + width + EDGE / 2:.6g} {{vdd12}}"]
        edges.append((t, t + width))
        t += width + RECOVER
    return edges, f"VEN enx 0 PWL({' '.join(points)})\n", t


def header_from(run_deck):
    text = Path(run_deck).read_text()
    head = text.split(".include cells.spice", 1)[0]
    if head == text:
        raise MeasurementError(f"{run_deck} has no cells include")
    return head


def measure(case, simulate=True):
    corner, vdd12 = case
    out = ROOT / "build" / "enable_timing"
    folder = out / f"{corner}_{vdd12}"
    source = out / "signoff" / f"{corner}_{vdd12}"
    edges, line, stop = enable_plan()
    if simulate:
        simulate_case(corner, vdd12, source, folder, line, stop)
    return analyse(corner, vdd12, read_wrdata(folder / "timing.dat"), edges, stop)


def simulate_case(corner, vdd12, source, folder, line, stop):
    subprocess.run(["signoff", "sim", "signoff/sacpa.toml", "pd", "--corner", corner, "--at", f"vdd12={vdd12}",
                    "--samples", "0", "-j", "1", "--out", str(source)], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    runs = sorted((source / "spec" / "pd").glob("*/run.sp"))
    if len(runs) != 1:
        raise MeasurementError(f"{len(runs)} pd runs under {source}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_from(runs[0]))
    (folder / "cells.spice").write_text((runs[0].parent / "cells.spice").read_text())
    values = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", (folder / "header.spice").read_text()))
    os.environ.update({f"SIGNOFF_{name.upper()}": value for name, value in values.items()})
    environment = {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
                   "folder": folder, "corner": corner}
    spiceinit(folder)

    body = deck("wake", environment, PARAMETERS)
    body, count = re.subn(r"(?m)^VEN enx 0 PWL\(.*\n(\+.*\n)*", line, body)
    if count != 1:
        raise MeasurementError("no enable source in the wake circuit")
    initial = preset_devices(folder, body, thermal_devices(environment))
    transient(folder, "timing", body + initial, "wake", stop, "v(rfout) v(en)")


def analyse(corner, vdd12, record, edges, stop):
    check("wake", record["time"], stop)
    t, out_v = record["time"], record["v(rfout)"]
    if len(enable_spans(t, record["v(en)"])) != len(PULSES):
        raise MeasurementError("the enable record does not hold the planned pulses")

    rows, settled_from = [], SETTLE / 2
    for number, (width, (fall, rise)) in enumerate(zip(PULSES, edges)):
        end = edges[number + 1][0] if number + 1 < len(edges) else t[-1]
        level = settled_level(t, out_v, F0, settled_from, fall)
        rows.append({
            "corner": corner, "vdd12": vdd12, "pulse_ns": f"{width * 1e9:g}",
            "fall_db": f"{fall_depth(t, out_v, F0, level, fall, rise):.4g}",
            "back_in_1db_ns": f"{wake_time(t, out_v, F0, rise, stop=end) * 1e9:.4g}",
            "to_20db_down_ns": (f"{fall_time(t, out_v, F0, settled_from, fall, stop=rise) * 1e9:.4g}"
                                if width == LONG else ""),
        })
        settled_from = rise + RECOVER / 2
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=len(CASES))
    parser.add_argument("--records", action="store_true", help="measure the records of an earlier run again")
    args = parser.parse_args()
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = [row for case in pool.map(measure, CASES, [not args.records] * len(CASES)) for row in case]
    out = ROOT / "build" / "enable_timing" / "enable_timing.csv"
    with open(out, "w", newline="") as file:
        writer = csv.DictWriter(file, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items() if value != ""))
    print(f"powered down: a pulse whose output falls {POWER_DOWN_DB:g} dB or more")


if __name__ == "__main__":
    main()
