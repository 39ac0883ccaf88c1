#!/usr/bin/env python3
"""Converged figures of the binding rows at their worst corners (make converge).

Each case runs first as sign-off runs it, by `signoff sim`, on the kit's card at the bench's
setting. Each of its run folders then runs again at that setting and at steps twice and half as
long, on the kit's card and on a copy of it whose npn13G2 epi charge (qco) is zero. The copy is
for the study only: ngspice stamps that charge's companion conductance without its current term,
so on the kit's card every large-signal figure drifts as the step shrinks, while the charge
itself carries under a microampere. Nothing here signs off.
"""

import argparse
import csv
import importlib.util
import io
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from contextlib import redirect_stdout
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sacpa import MeasurementError  # noqa: E402
from sacpa import transient  # noqa: E402
from sacpa.card import on_card, zero_epi_card  # noqa: E402

CREST8 = ["vce_peak_v", "vce_peak_wake_v", "vce_peak_burst_v", "vce_peak_rewake_v", "pout10_dbm"]

# case: bench, corner, conditions and mismatch samples for signoff sim, and the figures kept.
# signoff sim runs every row of the bench at that corner, so the k_pp crossings and the mismatch
# samples come with the nominal run.
CASES = {
    "pout4_ss_hot": ("pout4", "ss_hot", [], 8, ["pout_dbm", "pae_pct", "pdc_mw", "hd2_dbc", "hd3_dbc"]),
    "pout4_tt": ("pout4", "tt", [], 0, ["pout_dbm", "pae_pct", "pdc_mw"]),
    "pout7_ff_cold": ("pout7", "ff_cold", ["vdd=0.945", "vdd12=1.32"], 8,
                      ["vce_peak_v", "vce_peak_wake_v", "vce_peak_burst_v", "vce_peak_rewake_v", "pout7_dbm",
                       "hd2_dbc", "hd3_dbc"]),
    "wake_ss_cold": ("wake", "ss_cold", [], 0, ["wake_ns", "wake_rise1_ns", "wake_rise2_ns", "wake_rise3_ns",
                                                "wake_fall2_db", "wake_fall3_db"]),
    "model_ss_cold": ("model", "ss_cold", [], 0, ["pout_3db_dbm", "pout_1db_dbm", "gain_ss_db"]),
    # The eight-way variant's large-signal rows where CI runs them, with the mismatch seeds and
    # k_pp crossings of make sweep8. These cases are make sweep8's calls of the same names, so
    # --runs-from build/sweep8 takes its run folders in place of running them again.
    "pout8_ss_hot": ("pout8", "ss_hot", [], 8, ["pout_dbm", "pae_pct", "pdc_mw", "hd2_dbc", "hd3_dbc"]),
    "pout8_kpp": ("pout8", "ss_hot", ["kpp=0.4,0.7"], 0, ["pout_dbm", "pae_pct", "pdc_mw"]),
    "pout8_tt": ("pout8", "tt", [], 0, ["pout_dbm", "pae_pct", "pdc_mw"]),
    "crest8_ff_cold": ("crest8", "ff_cold", ["vdd=0.945", "vdd12=1.32"], 8, CREST8),
    "crest8_kpp": ("crest8", "ff_cold", ["vdd=0.945", "vdd12=1.32", "kpp=0.4,0.7"], 0, CREST8),
}

# (card, step multiple) of the reruns of each run folder. The nominal run shows the halvings on
# both cards; a k_pp crossing shows the last halving on the study copy; a mismatch sample runs at
# the bench's own step on the study copy. The kit's card at the bench's own step is the signoff
# sim run itself.
NOMINAL = (("kit", 2), ("kit", 0.5), ("zero_qco", 2), ("zero_qco", 1), ("zero_qco", 0.5))
CROSSING = (("zero_qco", 1), ("zero_qco", 0.5))
SAMPLE = (("zero_qco", 1),)


def plan(run):
    """Reruns of one run folder, by its name."""
    if "_sample_" in run:
        return SAMPLE
    if "kpp" in run:
        return CROSSING
    return NOMINAL


# the setting that each bench's study scales
SCALED = {"pout4": "large_signal", "pout7": "large_signal", "model": "large_signal", "wake": "wake",
          "pout8": "large_signal", "crest8": "large_signal"}
POSTS = {"wake": "wake_post.py"}

# the eight-way benches are run by the four-way scripts, which take the bench's name
SCRIPTS = {"pout8": "pout4", "crest8": "pout7"}


def scaled(name, factor):
    base = transient.setting(name)
    return replace(base, step=base.step * factor, ceiling=base.ceiling * factor)


def load(bench):
    spec = importlib.util.spec_from_file_location(f"bench_{bench}", ROOT / "benches" / f"{bench}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def header_parameters(text):
    values = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))
    temperature = re.search(r"(?m)^\.temp (\S+)$", text)
    seed = re.search(r"(?m)^\.option seed=(\d+)", text)
    return values, temperature.group(1) if temperature else None, seed.group(1) if seed else None


def rerun(job):
    """One run folder again at a scaled step on one card; returns the printed figures."""
    bench, corner, source, target, factor, card = job
    source, target = Path(source), Path(target)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    transient.SETTINGS[SCALED[bench]] = scaled(SCALED[bench], factor)
    card = Path(card) if card else None
    output = io.StringIO()
    try:
        if bench in POSTS:
            deck = on_card((source / "run.sp").read_text(), card)
            deck = transient.written_with(deck, transient.SETTINGS[SCALED[bench]])
            (target / "run.sp").write_text(deck)
            shutil.copy(source / "cells.spice", target / "cells.spice")
            init = target / "spice"
            shutil.copytree(source.parents[2] / "spice", init)
            run = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=target,
                                 env={**os.environ, "SPICE_USERINIT_DIR": str(init)},
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True)
            if run.returncode:
                raise MeasurementError(f"ngspice failed in {target}")
            os.environ["SIGNOFF_DIR"] = str(target)
            with redirect_stdout(output):
                load(POSTS[bench].removesuffix(".py")).main()
        else:
            header = on_card((source / "header.spice").read_text(), card)
            (target / "header.spice").write_text(header)
            shutil.copy(source / "cells.spice", target / "cells.spice")
            values, temperature, seed = header_parameters(header)
            os.environ.update({f"SIGNOFF_{name.upper()}": value for name, value in values.items()})
            os.environ.update({"SIGNOFF_HEADER": str(target / "header.spice"),
                               "SIGNOFF_NETLIST": str(target / "cells.spice"),
                               "SIGNOFF_DIR": str(target), "SIGNOFF_CORNER": corner})
            if temperature:
                os.environ["SIGNOFF_TEMP"] = temperature
            if seed:
                os.environ["SIGNOFF_SEED"] = seed
            # the script reads its bench's name from the command line, and a rerun's process
            # holds converge's own
            script = SCRIPTS.get(bench, bench)
            sys.argv = [str(ROOT / "benches" / f"{script}.py")] + ([bench] if bench in SCRIPTS else [])
            with redirect_stdout(output):
                load(script).main()
    except SystemExit as stop:
        if stop.code:
            return kept(target, output, {"error": str(stop.code)})
    except MeasurementError as error:
        return kept(target, output, {"error": str(error)})
    return kept(target, output, {name: float(value)
                                 for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output.getvalue())})


def kept(target, output, figures):
    """The printed figures of one rerun, also left in its folder, so that an interrupted
    converge keeps what it finished."""
    (target / "figures.log").write_text(output.getvalue())
    (target / "figures.json").write_text(json.dumps(figures, indent=1))
    return figures


def table_row(case, run, card, factor, names, figures):
    step = scaled(SCALED[CASES[case][0]], factor).ceiling
    return {"case": case, "run": run, "card": card, "step_ps": f"{step * 1e12:g}",
            **{name: figures.get(name, "") for name in names}, "error": figures.get("error", "")}


def run_figures(folder):
    """Figures that signoff sim printed for one run folder, from its command or post log."""
    log = folder / ("command.log" if (folder / "command.log").is_file() else "post.log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    return figures or {"error": f"no figures in {log}"}


def signoff_runs(case, out, jobs, again=True):
    """The run folders of signoff sim for a case. signoff sim exits non-zero when a row of the
    bench has no figure at this corner (model_agreement is a tt row), so each folder's own log
    is what counts. again=False takes the folders already under `out` where there are any."""
    bench, corner, conditions, samples, _ = CASES[case]
    command = ["signoff", "sim", "signoff/sacpa.toml", bench, "--corner", corner, "--samples", str(samples),
               "--out", str(out), "-j", str(jobs)]
    for condition in conditions:
        command += ["--at", condition]
    if again or not (out / "spec" / bench).is_dir():
        subprocess.run(command, cwd=ROOT)
    folders = sorted(path.parent for path in (out / "spec" / bench).glob("*/command.log")) or \
        sorted(path.parent for path in (out / "spec" / bench).glob("*/run.sp"))
    if not folders:
        raise MeasurementError(f"{case}: signoff sim left no run folders under {out}")
    return folders


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--out", default="build/converge")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--keep-signoff", action="store_true",
                        help="take the signoff sim runs of an earlier converge where there are any")
    parser.add_argument("--runs-from", help="take each case's signoff sim runs from this folder's call of the "
                                            "same name (build/sweep8 for the eight-way cases)")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    card = out / "card"
    zero_epi_card(card)

    jobs, where, rows = [], [], []
    for case in args.cases:
        if case not in CASES:
            sys.exit(f"converge: no case {case}")
        bench, corner, _, _, names = CASES[case]
        where_from = Path(args.runs_from).resolve() / case if args.runs_from else out / "signoff" / case
        if args.runs_from and not (where_from / "spec" / bench).is_dir():
            sys.exit(f"converge: no {bench} runs under {where_from}")
        keep = args.keep_signoff or bool(args.runs_from)
        for folder in signoff_runs(case, where_from, args.jobs, not keep):
            figures = run_figures(folder)
            rows.append(table_row(case, folder.name, "kit", 1, names, figures))
            for label, factor in plan(folder.name):
                target = out / "study" / case / folder.name / f"{label}_x{factor:g}"
                jobs.append((bench, corner, str(folder), str(target), factor, str(card) if label != "kit" else ""))
                where.append((case, folder.name, label, factor))

    # one process a rerun: a rerun sets the bench's environment and scales the transient table,
    # and neither may carry over into the next (a k_pp or supply left set would change its deck,
    # and a table scaled twice its step)
    with ProcessPoolExecutor(args.jobs, max_tasks_per_child=1) as pool:
        results = list(pool.map(rerun, jobs))

    for (case, run, label, factor), figures in zip(where, results):
        rows.append(table_row(case, run, label, factor, CASES[case][4], figures))
    names = sorted({key for row in rows for key in row} - {"case", "run", "card", "step_ps", "error"})
    with open(out / "converge.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, ["case", "run", "card", "step_ps", *names, "error"])
        writer.writeheader()
        writer.writerows(rows)
    (out / "converge.json").write_text(json.dumps(rows, indent=1))
    failed = [row for row in rows if row["error"]]
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items() if value != ""))
    if failed:
        sys.exit(f"converge: {len(failed)} runs failed")


if __name__ == "__main__":
    main()
