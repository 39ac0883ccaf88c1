#!/usr/bin/env python3
"""Time-step study of one npn13G2 driven hard at 60 GHz (make npn-study).

Runs scripts/npn_drive.sp at ff_cold's HBT models and -20 C over a series of integration
settings, on the kit's card and on study copies with the epi charge at zero and at ten times
the kit's, and prints one table row for each run: the averages over the tenth nanosecond, the
CPU seconds and the points.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sacpa.card import epi_card, kit_models  # noqa: E402

STOP = "10n"
MEASURES = """meas tran vbase avg v(b) from=9n to=10n
meas tran ibase avg i(vib) from=9n to=10n
meas tran ireport avg @q.xq.qnpn13g2[ib] from=9n to=10n
meas tran icoll avg i(vic) from=9n to=10n
meas tran vout rms v(o) from=9n to=10n
meas tran crest max v(c) from=9n to=10n
meas tran rise avg v(xq.t) from=9n to=10n
"""
FIGURES = ("vbase", "ibase", "ireport", "icoll", "vout", "crest", "rise")

STEPS = (0.4, 0.2, 0.1, 0.05, 0.025, 0.0125, 0.00625)

# (name, method, reltol, trtol, card, self-heating)
SERIES = [
    ("gear_1e-4", "gear", 1e-4, None, "kit", 1),
    ("trap_1e-4", "trap", 1e-4, None, "kit", 1),
    ("gear_1e-7", "gear", 1e-7, 7000, "kit", 1),
    ("gear_1e-7_zero_qco", "gear", 1e-7, 7000, "zero_qco", 1),
    ("gear_1e-7_ten_qco", "gear", 1e-7, 7000, "ten_qco", 1),
    ("trap_1e-7_zero_qco", "trap", 1e-7, 7000, "zero_qco", 1),
    ("gear_1e-4_selft0", "gear", 1e-4, None, "kit", 0),
    ("gear_1e-7_selft0", "gear", 1e-7, 7000, "kit", 0),
]


def deck(card, method, reltol, trtol, step, selft, folder, name):
    models = kit_models() / "cornerHBT.lib"
    library = f".lib {models} hbt_bcs" if card == "kit" else f".include {folder.parent / card / 'hbt_bcs.inc'}"
    circuit = (ROOT / "scripts" / "npn_drive.sp").read_text().split("\n", 1)[1]
    circuit = circuit.replace("npn13G2 Nx=10", f"npn13G2 Nx=10 selft={selft}")
    options = f".options method={method} reltol={reltol:g}" + (f" trtol={trtol:g}" if trtol else "")
    return (f"* npn13G2 study {name}\n{library}\n.temp -20\n{circuit.replace('.end', '')}{options}\n"
            f".control\nset num_threads=1\ntran {step:g}p {STOP} 0 {step:g}p\n{MEASURES}"
            f"rusage tranpoints\n.endc\n.end\n")


def run(job):
    folder, name, text = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    timed = subprocess.run(["/usr/bin/time", "-f", "%U", "ngspice", "-b", "run.sp", "-o", "run.log"],
                           cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = (folder / "run.log").read_text(errors="replace")
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log))
    points = re.search(r"(?m)^Transient timepoints = (\d+)", log)
    row = {"run": name, "cpu_s": timed.stderr.strip().splitlines()[-1] if timed.stderr else "",
           "points": points.group(1) if points else ""}
    for figure in FIGURES:
        row[figure] = values.get(figure, "")
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/npn_study")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    epi_card(out / "zero_qco", 0.0)
    epi_card(out / "ten_qco", 1e-17)

    jobs = []
    for name, method, reltol, trtol, card, selft in SERIES:
        for step in STEPS:
            label = f"{name}_{step:g}ps"
            jobs.append((out / label, label, deck(card, method, reltol, trtol, step, selft, out / label, label)))
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(run, jobs))

    with open(out / "npn_study.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, ["run", *FIGURES, "cpu_s", "points"])
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    missing = [row["run"] for row in rows if not all(row[figure] for figure in FIGURES)]
    if missing:
        sys.exit(f"npn_study: no figures from {', '.join(missing)}")


if __name__ == "__main__":
    main()
