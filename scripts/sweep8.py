#!/usr/bin/env python3
"""The eight-way variant's figures that CI does not run (make sweep8).

Runs, by `signoff sim` on every block extracted at the sign-off setting: every eight-way bench
at every corner; the output and PAE at 7 dBm available and the crest at 10 dBm available with
high supplies at every corner, with the four-way's eight mismatch seeds where they bind (output
and PAE at ss_hot, the crest at ff_cold) and with the primaries coupled at 0.4 and 0.7 there;
the wake-up at every corner and both VDD12 limits; and the output against available input at
tt from -17 to 11 dBm in 1 dB steps. Writes doc/eightway_rows.rst (every figure of the
variant's table at each corner), doc/eightway_runs.rst (mismatch, k_pp, wake-up and the model's
agreement), doc/compression8.csv and doc/compression8.png. Exits non-zero when a run gives no
figure or a figure misses its target; the files are written first.
"""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.compression import compression_point
from sacpa.runs import run_figures, run_log, signoff_calls

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LEVELS = range(-17, 12)
SEEDS = 8
KPPS = (0.4, 0.7)
HIGH = ("vdd=0.945", "vdd12=1.32")
WAKE_SUPPLIES = "vdd12=1.08,1.32"
SHORT = ("model", "sp8", "sp_pd8", "impedance8", "odd8", "dc8", "pd8", "passives8")
CONFIG = "scripts/sweep8.toml"
RUNS = Path("build/sweep8")
COMPARED_DBM = 7.0
MODEL_LIMIT_DB = 1.0
SOURCES = {"model": "model", "passives8": "lumped passives"}


@dataclass(frozen=True)
class Job:
    """One signoff sim call: its benches at one corner, its --at conditions and mismatch
    samples; width is its -j, the runs that it keeps going at once."""
    name: str
    benches: tuple
    corner: str
    at: tuple = ()
    samples: int = 0
    width: int = 1


def jobs():
    """Every call, the longest first so that the short ones fill in around them."""
    levels = ",".join(str(level) for level in LEVELS)
    found = [Job("compression", ("pout8",), "tt", (f"pav={levels}",), width=6),
             Job("crest8_ff_cold", ("crest8",), "ff_cold", HIGH, SEEDS, width=3)]
    found += [Job(f"wake8_{corner}", ("wake8",), corner, (WAKE_SUPPLIES,), width=2) for corner in CORNERS]
    found += [Job("pout8_ss_hot", ("pout8",), "ss_hot", (), SEEDS, width=3)]
    kpps = f"kpp={','.join(str(k) for k in KPPS)}"
    found += [Job("crest8_kpp", ("crest8",), "ff_cold", HIGH + (kpps,), width=2),
              Job("pout8_kpp", ("pout8",), "ss_hot", (kpps,), width=2)]
    found += [Job(f"crest8_{corner}", ("crest8",), corner, HIGH) for corner in CORNERS if corner != "ff_cold"]
    found += [Job(f"pout8_{corner}", ("pout8",), corner) for corner in CORNERS if corner != "ss_hot"]
    found += [Job(f"short_{corner}", SHORT, corner) for corner in CORNERS]
    return found


def command(job):
    line = ["signoff", "sim", CONFIG, *job.benches, "--corner", job.corner, "--samples", str(job.samples),
            "--out", str(RUNS / job.name), "-j", str(job.width)]
    for condition in job.at:
        line += ["--at", condition]
    return line


# reading the run folders

def folders(job, bench):
    """A call's run folders of one bench, by name: the corner, then its conditions and sample."""
    spec = RUNS / job / "spec" / bench
    found = {path.name: path for path in sorted(spec.iterdir())} if spec.is_dir() else {}
    if not found:
        raise MeasurementError(f"{spec}: no run folders")
    return found


def figure(folder, name):
    value = run_figures(folder).get(name, math.nan)
    if not math.isfinite(value):
        raise MeasurementError(f"{folder}: no {name} in {run_log(folder).name}")
    return value


@dataclass(frozen=True)
class Row:
    """A figure of the variant's table: where it is read, its target, and the corners at which
    the table judges it (the others are recorded beside it)."""
    about: str
    job: str
    bench: str
    name: str
    low: float = -math.inf
    high: float = math.inf
    unit: str = ""
    judged: tuple = CORNERS

    def met(self, value):
        return self.low <= value <= self.high

    def margin(self, value):
        return min(value - self.low, self.high - value)

    def target(self):
        unit = f" {self.unit}" if self.unit else ""
        if math.isfinite(self.low) and math.isfinite(self.high):
            return f"{self.low:g} to {self.high:g}{unit}"
        if math.isfinite(self.low):
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


def rows():
    return (
        Row("Output at 3 dB compression", "short", "model", "pout_3db8_dbm", low=13, unit="dBm"),
        Row("Output at 7 dBm available", "pout8", "pout8", "pout_dbm", low=13, unit="dBm"),
        Row("PAE at 7 dBm available", "pout8", "pout8", "pae_pct", low=8, unit="%"),
        Row("DC power at 7 dBm available", "pout8", "pout8", "pdc_mw", high=240, unit="mW", judged=("tt",)),
        Row("Peak Vce of every npn13G2, 10 dBm available, 0.945 V, VDD12 1.32 V", "crest8", "crest8",
            "vce_peak_v", high=1.6, unit="V"),
        Row("Combiner loss", "short", "passives8", "combiner_loss_db", high=1.5, unit="dB", judged=("tt",)),
        Row("Splitter loss", "short", "passives8", "splitter_loss_db", high=1.2, unit="dB", judged=("tt",)),
        Row("ITR, 50 ohm over one cell's real load", "short", "passives8", "itr", low=4, high=5, judged=("tt",)),
        Row("S21 at 60 GHz", "short", "sp8", "s21_db", low=9, unit="dB"),
        Row("Least K, 1 to 120 GHz, enabled", "short", "sp8", "k_min", low=1),
        Row("Largest \\|Delta\\|, 1 to 120 GHz, enabled", "short", "sp8", "delta_max", high=1),
        Row("Least K, 1 to 120 GHz, powered down", "short", "sp_pd8", "k_min", low=1),
        Row("Largest \\|Delta\\|, 1 to 120 GHz, powered down", "short", "sp_pd8", "delta_max", high=1),
        Row("Odd modes: least real part at a collector, 1 to 200 GHz", "short", "odd8", "odd_rmin_ohm", low=0,
            unit="ohm"),
        Row("Odd modes: kick left at 1.5 ns over its peak", "short", "odd8", "odd_kick_ratio", high=0.1),
        Row("Wake-up to within 1 dB, VDD12 1.08 and 1.32 V", "wake8", "wake8", "wake_ns", high=20, unit="ns"),
        # the table names ff_hot, and the own row pd_current8 holds every corner
        Row("Power-down current, both supplies, VDD12 1.32 V", "short", "pd8", "ipd_ua", high=20, unit="uA"),
        Row("S11 at 60 GHz (stretch)", "short", "sp8", "s11_db", high=-10, unit="dB"),
        Row("Spread of the eight cells' DC currents (own row)", "short", "dc8", "i_cell_spread_pct", high=10,
            unit="%"),
        Row("Spread of the two drivers' DC currents (own row)", "short", "dc8", "i_drv_spread_pct", high=10,
            unit="%"),
        Row("Cells' impedances against the four-way's, 60 to 180 GHz (own row)", "short", "impedance8",
            "z8_cells_pct", high=5, unit="%"),
        Row("Drivers' impedances against the four-way's, 60 to 180 GHz (own row)", "short", "impedance8",
            "z8_drivers_pct", high=5, unit="%"),
    )


def nominal(row, corner):
    """A row's run folders at a corner: every condition of the call, no mismatch sample."""
    job = f"{row.job}_{corner}"
    return [path for name, path in folders(job, row.bench).items() if "_sample_" not in name]


def source(row):
    return SOURCES.get(row.bench, "top level, every block extracted")


def table_rows(misses):
    """doc/eightway_rows.rst: each row's worst figure at each corner over its conditions."""
    lines = ["   * - Figure", "     - Target", "     - From"] + [f"     - {corner}" for corner in CORNERS]
    for row in rows():
        cells = []
        for corner in CORNERS:
            if row.bench == "passives8" and corner != "tt":
                cells.append("")
                continue
            try:
                values = [figure(path, row.name) for path in nominal(row, corner)]
            except MeasurementError as error:
                misses.append(f"{row.about} at {corner}: {error}")
                cells.append("no figure")
                continue
            value = min(values, key=row.margin)
            mark = ""
            if corner not in row.judged:
                mark = " (not judged)"
            elif not row.met(value) and "stretch" in row.about:
                mark = " (not met)"
            elif not row.met(value):
                mark = " (missed)"
                misses.append(f"{row.about} at {corner}: {value:.4g} against {row.target()}")
            cells.append(f"{value:.4g}{mark}")
        lines += [f"   * - {row.about}", f"     - {row.target()}", f"     - {source(row)}"]
        lines += [f"     - {cell}" for cell in cells]
    return lines


def samples(job, bench, names, low=-math.inf, high=math.inf):
    """The nominal run and each mismatch sample of a call: rows of (run, figures...), and the
    misses of the first named figure against its target."""
    table, misses = [], []
    for name, path in folders(job, bench).items():
        values = [figure(path, figure_name) for figure_name in names]
        table.append((name, *values))
        if not low <= values[0] <= high:
            misses.append(f"{bench} {name}: {names[0]} {values[0]:.4g}")
    return table, misses


def list_table(caption, header, body):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def formatted(values):
    return [value if isinstance(value, str) else f"{value:.4g}" for value in values]


def run_tables(misses):
    """doc/eightway_runs.rst: mismatch, k_pp, wake-up and the model's agreement."""
    lines = []
    names = ("pout_dbm", "pae_pct", "pdc_mw")
    for caption, job in (("Output, PAE and DC power at 7 dBm available, ss_hot, nominal and eight mismatch seeds",
                          "pout8_ss_hot"),
                         ("Output, PAE and DC power at 7 dBm available, ss_hot, primaries coupled at 0.4 and 0.7",
                          "pout8_kpp")):
        table, missed = samples(job, "pout8", names, low=13)
        missed += [f"pout8 {name}: pae_pct {pae:.4g}" for name, _, pae, _ in table if pae < 8]
        misses += missed
        lines += list_table(caption, ["run", "output (dBm)", "PAE (%)", "DC power (mW)"],
                            [formatted(row) for row in table])
    names = ("vce_peak_v", "vce_peak_wake_v", "vce_peak_rewake_v", "vce_peak_burst_v", "pout10_dbm")
    for caption, job in (("Peak Vce at 10 dBm available, ff_cold, 0.945 V, VDD12 1.32 V, nominal and eight mismatch "
                          "seeds", "crest8_ff_cold"),
                         ("Peak Vce at 10 dBm available, ff_cold, 0.945 V, VDD12 1.32 V, primaries coupled at 0.4 "
                          "and 0.7", "crest8_kpp")):
        table, missed = samples(job, "crest8", names, high=1.6)
        misses += missed
        lines += list_table(caption, ["run", "peak Vce (V)", "wake-up part (V)", "second rise part (V)",
                                      "burst part (V)", "output (dBm)"], [formatted(row) for row in table])

    body = []
    for corner in CORNERS:
        for name, path in folders(f"wake8_{corner}", "wake8").items():
            values = [figure(path, figure_name) for figure_name in
                      ("wake_ns", "wake_rise1_ns", "wake_rise2_ns", "wake_rise3_ns", "wake_fall2_db")]
            if values[0] > 20:
                misses.append(f"wake8 {name}: {values[0]:.4g} ns")
            body.append(formatted([name, *values]))
    lines += list_table("Wake-up to within 1 dB at 7 dBm available, each corner and VDD12 limit",
                        ["run", "worst (ns)", "cold start (ns)", "after 0.4 ns off (ns)", "after 2 ns off (ns)",
                         "fall before the second rise (dB)"], body)

    model = figure(folders("short_tt", "model")["tt"], "pout8_model_7dbm_dbm")
    transistors = figure(folders("pout8_tt", "pout8")["tt"], "pout_dbm")
    error = model - transistors
    if abs(error) > MODEL_LIMIT_DB:
        misses.append(f"model against transistors at tt: {error:+.3f} dB")
    lines += list_table("Model against transistors at 7 dBm available, tt (at most 1 dB)",
                        ["model (dBm)", "transistors (dBm)", "model less transistors (dB)"],
                        [[f"{model:.4g}", f"{transistors:.4g}", f"{error:+.3f}"]])
    return lines


def compression_sweep(misses):
    """doc/compression8.csv and .png from the sweep at tt, with the transistors' 1 dB and 3 dB
    points."""
    runs = folders("compression", "pout8")
    table = []
    for level in LEVELS:
        path = runs.get(f"tt_pav_{float(level)}")
        try:
            if path is None:
                raise MeasurementError(f"no run at {level} dBm available")
            table.append([level] + [figure(path, name) for name in ("pin_avail_dbm", "pout_dbm", "pae_pct", "pdc_mw")])
        except MeasurementError as error:
            misses.append(f"compression sweep: {error}")
            table.append([level] + [math.nan] * 4)
    data = np.array(table, dtype=float)
    points = {}
    if np.all(np.isfinite(data)):
        try:
            points = {db: compression_point(data[:, 1], data[:, 2], compression_db=db) for db in (1.0, 3.0)}
        except MeasurementError as error:
            misses.append(f"compression sweep: {error}")
    lines = ["# Generated by scripts/sweep8.py (make sweep8) from the pout8 bench at tt, every block extracted.",
             "pav_dbm,pin_avail_dbm,pout_dbm,gain_db,pae_pct,pdc_mw"]
    lines += [f"{level:g},{pin:.3f},{pout:.3f},{pout - pin:.3f},{pae:.3f},{pdc:.2f}"
              for level, pin, pout, pae, pdc in table]
    for db, point in points.items():
        lines.append(f"# output at {db:g} dB compression: {point['p_out_dbm']:.2f} dBm at {point['p_in_dbm']:.2f} "
                     f"dBm available, small-signal gain {point['gain_ss_db']:.2f} dB")
    Path("doc/compression8.csv").write_text("\n".join(lines) + "\n")
    plot_compression(data, points)
    return points


def plot_compression(data, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=110)
    left.plot(data[:, 1], data[:, 2], "o-", ms=2.5, lw=1, label="Pout")
    left.plot(data[:, 1], data[:, 2] - data[:, 1], "--", lw=1, label="gain")
    for db, point in points.items():
        left.plot(point["p_in_dbm"], point["p_out_dbm"], "s", ms=4,
                  label=f"{db:g} dB compression, {point['p_out_dbm']:.1f} dBm")
    right.plot(data[:, 1], data[:, 3], "o-", ms=2.5, lw=1, color="tab:red")
    left.set_ylabel("Pout (dBm), gain (dB)", fontsize=8)
    right.set_ylabel("PAE (%)", fontsize=8)
    for axes in (left, right):
        axes.axvline(COMPARED_DBM, color="gray", lw=0.6, ls=":")
        axes.set_xlabel("available input (dBm)", fontsize=8)
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=7)
    left.legend(fontsize=6, loc="lower right")
    figure_.suptitle("Sacpa eight-way at 60 GHz, tt, pout8 bench (make sweep8), every block extracted", fontsize=8)
    figure_.tight_layout()
    figure_.savefig("doc/compression8.png")
    plt.close(figure_)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-run", action="store_true", help="write the records from the last run folders")
    parser.add_argument("--only", nargs="*", help="run only these calls (by name), for a repair")
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True).stdout.strip()
    if not arguments.no_run:
        todo = [job for job in jobs() if not arguments.only or job.name in arguments.only]
        signoff_calls([(job.name, command(job), job.width) for job in todo], arguments.cores, RUNS / "logs",
                      "sweep8")
        (RUNS / "commit").write_text(commit + (" with changes" if changed else "") + "\n")
    made = (RUNS / "commit").read_text().strip() if (RUNS / "commit").is_file() else "an unknown commit"
    header = f".. Generated by scripts/sweep8.py (make sweep8) from its runs at commit {made}; do not edit."

    misses = []
    rows_lines = table_rows(misses)
    Path("doc/eightway_rows.rst").write_text("\n".join(
        [header, "", ".. list-table::", "   :header-rows: 1", ""] + rows_lines) + "\n")
    try:
        runs_lines = run_tables(misses)
    except MeasurementError as error:
        misses.append(str(error))
        runs_lines = [f"A run gave no figure: {error}", ""]
    points = compression_sweep(misses)
    if points:
        runs_lines += ["The transistors' compression at tt (doc/compression8.csv): "
                       + "; ".join(f"{point['p_out_dbm']:.2f} dBm at {db:g} dB compression, "
                                   f"{point['p_in_dbm']:.2f} dBm available" for db, point in points.items())
                       + f", small-signal gain {points[1.0]['gain_ss_db']:.2f} dB.", ""]
    Path("doc/eightway_runs.rst").write_text("\n".join([header, ""] + runs_lines))
    print(Path("doc/eightway_rows.rst").read_text())
    print(Path("doc/eightway_runs.rst").read_text())
    if misses:
        print("\n".join(f"sweep8: missed or no figure: {miss}" for miss in misses), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
