#!/usr/bin/env python3
"""EVM budget of the four-way macro and of the eight-way variant at every corner: the model
bench's fits, S21 across the band from the sp and sp8 benches and the output noise of a
.noise run of each top level. Writes doc/evm_tables.rst, doc/evm.png, doc/evm8_tables.rst and
doc/evm8.png (make evm)."""

import argparse
import math
import re
import subprocess
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.evm import (
    CONSTELLATIONS, CONTRIBUTORS, F0, LIMITS_DB, band_response, highest_pout, peak_to_average_db, sweep,
)
from sacpa.model import amplifier_from_fit, available_dbm, compression, eight_way_from_fit, read_fit
from sacpa.runs import deck, ngspice, spiceinit
from sacpa.stability import read_touchstone
from sacpa.waves import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUNS = Path("build/evm")
LOWEST_DBM = -24.0
STEP_DB = 0.5
BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Variant:
    """A top level's sp bench, its noise deck under scripts/, its model from a corner's fit
    and the names of its table and plot."""
    name: str
    sp: str
    noise: str
    model: Callable
    tables: str
    plot: str


VARIANTS = (Variant("four-way macro", "sp", "noise", amplifier_from_fit, "evm_tables.rst", "evm.png"),
            Variant("eight-way variant", "sp8", "noise8", eight_way_from_fit, "evm8_tables.rst", "evm8.png"))


def run_benches(corners):
    """The model, sp and sp8 benches at each corner, side by side, one core each.

    signoff sim exits non-zero away from tt, where the tt-only row model_agreement has no
    value, so each run is judged by its own files: read_inputs fails on a missing or garbled
    model.json or sp.s2p."""
    runs = [subprocess.Popen(["signoff", "sim", "signoff/sacpa.toml", "model", "sp", "sp8", "--corner", corner,
                              "--samples", "0", "--out", str(RUNS / corner), "-j", "1"])
            for corner in corners]
    for run in runs:
        run.wait()


def noise_run(folder, corner, name="noise"):
    """Output noise density at RFOUT (V^2/Hz, one-sided) from 56 to 64 GHz of the deck
    scripts/NAME.sp, on the model run's corner header and netlist."""
    target = RUNS / name / corner
    target.mkdir(parents=True, exist_ok=True)
    spiceinit(target)
    environment = {"header": str((folder / "header.spice").resolve()),
                   "netlist": str((folder / "cells.spice").resolve()), "corner": corner}
    # the corner's supplies after the bench's own defaults, as signoff writes its decks
    header = (folder / "header.spice").read_text()
    supplies = "".join(line + "\n" for line in header.splitlines() if line.startswith(".param "))
    # ngspice 45 runs no .noise analysis with KLU, which the eight-way top level takes
    text = deck(name, environment, (), "scripts", solver="") + supplies
    control = (Path(f"scripts/{name}.sp").read_text().split(".control", 1)[1]).split(".endc", 1)[0]
    ngspice(target, "noise", text + ".control" + control + ".endc\n.end\n")
    record = read_wrdata(target / "noise.dat")
    if "onoise_spectrum" not in record:
        raise MeasurementError(f"{target}: no onoise_spectrum in noise.dat")
    return record["frequency"], np.abs(record["onoise_spectrum"]) ** 2


def rppd_noise(folder):
    """Open-circuit noise of one rppd at 60 GHz against 4 k T R, at the model run's tt header."""
    target = RUNS / "noise" / "rppd"
    target.mkdir(parents=True, exist_ok=True)
    spiceinit(target)
    text = (f"* one rppd's noise\n.include {(folder / 'header.spice').resolve()}\n"
            + Path("scripts/rppd_noise.sp").read_text().split("\n", 1)[1])
    ngspice(target, "rppd", text)
    record = read_wrdata(target / "rppd.dat")
    found = re.search(r"(?m)^i\(vdc\) = (\S+)$", (target / "rppd.log").read_text())
    if not found:
        raise MeasurementError(f"{target}: no i(vdc) in rppd.log")
    resistance = 1 / abs(float(found[1]))
    density = float(np.interp(F0, record["frequency"], np.abs(record["onoise_spectrum"])))
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    if not density > thermal / 2:
        raise MeasurementError(f"one rppd of {resistance:.4g} ohm gives {density:.4g} V/sqrt(Hz) at 60 GHz, "
                               f"not the {thermal:.4g} of 4 k T R, so the budget would miss its noise")
    return resistance, density, thermal


def read_inputs(model_folder, sp_folder, model=amplifier_from_fit):
    """The fitted model (or the eight-way one built from the same fit), the highest available
    power at which its driver sees no more than the highest drive that it was fitted to, and
    the band's response of one corner from its run folders."""
    fit = read_fit(Path(model_folder) / "model.json")
    amplifier = model(fit)
    top = float(available_dbm(max(fit["driver"]["x"]) / abs(amplifier.input_gain)))
    network = read_touchstone(Path(sp_folder) / "sp.s2p")
    return amplifier, top, band_response(network.f, network.s[:, 1, 0])


def levels(top_dbm, constellation):
    """Mean available powers from LOWEST_DBM up to where the envelope's highest peak reaches
    the highest drive of the fit, past which the model's AM-PM is not known."""
    top = top_dbm - peak_to_average_db(constellation)
    return np.append(np.arange(LOWEST_DBM, top - 1e-9, STEP_DB), top)


def corner_inputs(corner, spec, variant=VARIANTS[0]):
    """Fit, band response and noise of one corner of a variant from its run folders under spec."""
    model_folder = spec / "model" / corner
    amplifier, top, response = read_inputs(model_folder, spec / variant.sp / corner, variant.model)
    return amplifier, top, response, noise_run(model_folder, corner, variant.noise), model_folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true", help="use the last run folders under build/evm")
    parser.add_argument("--spec", help="take every corner from this spec folder of a signoff run instead")
    parser.add_argument("--run", help="words that name the run, for the tables and the plot")
    parser.add_argument("--out", default="doc", help="folder for evm_tables.rst and evm.png")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()

    if not (arguments.no_run or arguments.spec):
        run_benches(CORNERS)
    named = arguments.run or f"make evm at commit {commit}"

    rppd = None
    for variant in VARIANTS:
        inputs, failed = {}, []
        for corner in CORNERS:
            try:
                inputs[corner] = corner_inputs(corner, Path(arguments.spec) if arguments.spec else RUNS / corner / "spec",
                                               variant)
            except (MeasurementError, OSError) as error:
                failed.append(f"{variant.name} at {corner}: {error}")
        if failed:
            raise SystemExit("evm: " + "; ".join(failed))
        rppd = rppd or rppd_noise(inputs["tt"][4])

        rows, best = {}, {}
        for corner, (amplifier, top, response, noise, _) in inputs.items():
            for constellation in CONSTELLATIONS:
                table = sweep(amplifier, response, noise, constellation, levels(top, constellation))
                rows[corner, constellation] = table
                for scheme, limit in LIMITS_DB[constellation].items():
                    best[corner, scheme] = highest_pout(table, limit)
            print(f"evm: {variant.name} at {corner} done", file=sys.stderr)

        write_tables(out / variant.tables, inputs, rows, best, named, rppd, variant)
        plot(out / variant.plot, inputs, rows, named, variant)


def source(named, variant=VARIANTS[0]):
    return (f"{named}: model bench fits and {variant.sp} runs at each corner, every block extracted, "
            f"and a .noise run of the whole {variant.name}")


def write_tables(path, inputs, rows, best, named, rppd, variant=VARIANTS[0]):
    resistance, density, thermal = rppd
    lines = [f".. Generated by scripts/evm.py from {source(named, variant)}; do not edit.", ""]

    lines += ["The kit's rppd in ngspice's .noise: one 2 x 4 um resistor of "
              f"{resistance:.1f} ohm gives {density * 1e9:.4f} nV/sqrt(Hz) at 60 GHz, "
              f"against {thermal * 1e9:.4f} from 4 k T R at 27 C.", ""]

    # budget at the 3 dB point less 6 dB, pi/2-16QAM
    lines += [f".. list-table:: EVM contributors of pi/2-16QAM at 6 dB below the CW input of 3 dB "
              f"compression, {variant.name} (model, every corner; dB)", "   :header-rows: 1", "",
              "   * - corner", "     - mean Pout (dBm)"]
    lines += [f"     - {name}" for name in CONTRIBUTORS] + ["     - power sum", "     - all on"]
    for corner, (amplifier, _, response, noise, _) in inputs.items():
        level = compression(amplifier)["pin_3db_dbm"] - 6.0
        table = sweep(amplifier, response, noise, "pi/2-16QAM", [level])[0]
        lines += [f"   * - {corner}", f"     - {table['pout_dbm']:.2f}"]
        lines += [f"     - {table[name]:.1f}" for name in CONTRIBUTORS]
        lines += [f"     - {table['sum']:.1f}", f"     - {table['all']:.1f}"]
    lines.append("")

    # highest output power for each scheme
    lines += [f".. list-table:: Highest mean output power (dBm) at which the EVM of everything together "
              f"meets the scheme's limit, {variant.name} (model)", "   :header-rows: 1", "",
              "   * - scheme", "     - constellation", "     - limit (dB)"]
    lines += [f"     - {corner}" for corner in inputs]
    for constellation, schemes in LIMITS_DB.items():
        for scheme, limit in schemes.items():
            lines += [f"   * - MCS {scheme}", f"     - {constellation}", f"     - {limit}"]
            for corner in inputs:
                value, bounded = best[corner, scheme]
                text = "never" if value is None else f"{value:.2f}" if bounded else f"{value:.2f} or more"
                lines.append(f"     - {text}")
    lines += ["", "\"or more\": the limit is still met where the envelope's highest peak reaches the highest "
              "drive that the model was fitted to, and the model is not driven past it.", ""]
    path.write_text("\n".join(lines) + "\n")


def plot(path, inputs, rows, named, variant=VARIANTS[0]):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gains = {corner: compression(amplifier)["gain_ss_db"] for corner, (amplifier, *_) in inputs.items()}
    shown = ["tt", min(gains, key=gains.get), max(gains, key=gains.get)]
    figure, panels = plt.subplots(1, len(CONSTELLATIONS), figsize=(9, 3.3), dpi=110, sharey=True)
    for axes, constellation in zip(panels, CONSTELLATIONS):
        for corner in shown:
            table = rows[corner, constellation]
            axes.plot([row["pout_dbm"] for row in table], [row["all"] for row in table], label=corner)
        for limit in LIMITS_DB[constellation].values():
            axes.axhline(limit, color="0.6", lw=0.6, ls="--")
        axes.set_title(constellation, fontsize=8)
        axes.set_xlabel("mean output power (dBm)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("EVM (dB)")
    panels[0].legend(fontsize=7)
    figure.suptitle(f"EVM of the {variant.name} with every contributor on, against output power; dashed: each "
                    f"scheme's limit\nbehavioural model, {named}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"evm: {error}")
