#!/usr/bin/env python3
"""Datasheet plots and their table from signoff sim runs of the extracted core.

This script alone writes doc/sparams.png, doc/stability.png, doc/wake.png, doc/pout_pae.png and
doc/datasheet_figures.csv, from the run folders under build/datasheet and from doc/compression.csv.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from sacpa import MeasurementError
from sacpa.compression import read_sweep
from sacpa.runs import run_figures, run_log, signoff_calls
from sacpa.stability import read_touchstone, rollett
from sacpa.wake import enable_spans, envelope
from sacpa.waves import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
WAKE_CORNERS = ("tt", "ss_cold")
POUT_CORNERS = ("ss_hot", "ff_cold")
LEVELS = (-10, -6, -2, 0, 2, 4, 6, 8)

# Nominal coupling of a branch's two primaries. The pout4 runs set it, because --corner puts
# the kpp row (0.4 and 0.7) at every corner asked for, and signoff would cross it with the pav
# sweep for three times the runs.
KPP = 0.56

QUOTED_DBM = 4.0
ROOT = Path("build/datasheet")
COMPRESSION = Path("doc/compression.csv")
PARALLEL = 4
SETUP = "every block extracted"
GENERATOR = "scripts/datasheet.py (make datasheet-figures)"

F0 = 60e9
SETTLED_PERIODS = 20
LEAD = 1e-9
TT_VCC = 0.9
TT_VDD12 = 1.2

# The dc bench draws its reference (4.3 mA at 27 C) from VDD12, so the VDD12 current it
# prints is the reference plus what the enable cell takes.
TT_REFERENCE_MA = 4.3

COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:cyan", "tab:orange")))

# long runs first, so that the short ones fill in around them
RUNS = (
    [("pout4", corner, (f"kpp={KPP}", f"pav={','.join(str(level) for level in LEVELS)}")) for corner in POUT_CORNERS]
    + [("wake", corner, ()) for corner in WAKE_CORNERS]
    + [(bench, corner, ()) for bench in ("sp", "sp_pd") for corner in CORNERS]
    + [("dc", "tt", ()), ("pd", "ff_hot", ())]
)


def out_folder(bench, corner):
    return ROOT / f"{bench}_{corner}"


def simulate():
    """Runs every bench in RUNS, PARALLEL at a time, and prints each one's CPU time."""
    calls = []
    for bench, corner, at in RUNS:
        command = ["signoff", "sim", "signoff/sacpa.toml", bench, "--corner", corner, "--samples", "0",
                   "--out", str(out_folder(bench, corner)), "-j", "1"]
        for value in at:
            command += ["--at", value]
        calls.append((f"{bench}_{corner}", command, 1))
    signoff_calls(calls, PARALLEL, ROOT / "logs", "datasheet")


def points(bench, corner):
    """Run folders of a bench at a corner, one for each --at point or spec row's sweep."""
    spec = out_folder(bench, corner) / "spec" / bench
    found = sorted(path for path in spec.glob(f"{corner}*") if path.name == corner or path.name.startswith(f"{corner}_"))
    if not found:
        raise MeasurementError(f"{spec}: no run folder at {corner}")
    return found


def need(folder, names):
    values = run_figures(folder)
    missing = [name for name in names if not np.isfinite(values.get(name, np.nan))]
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(missing)} in {run_log(folder).name}")
    return values


def setting(folder, corner):
    """The --at or row setting a folder was run at, as in `VDD12 1.08`."""
    rest = folder.name[len(corner):].lstrip("_")
    return rest.replace("_", " ", 1).upper()


def caption(axes, text):
    axes.set_title(f"{text}\n{SETUP}", fontsize=8)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(figure)


# S-parameters and stability

def networks(bench):
    result = {}
    for corner in CORNERS:
        folder = points(bench, corner)[0]
        values = need(folder, ("s21_db", "s11_db", "k_min", "f_k_min_ghz", "delta_max", "f_delta_max_ghz"))
        result[corner] = (read_touchstone(folder / "sp.s2p"), values)
    return result


def plot_sparams(plt, enabled, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner, (network, _) in enabled.items():
        f = network.f / 1e9
        axes.plot(f, 20 * np.log10(abs(network.s[:, 1, 0])), color=COLOURS[corner], lw=1, label=corner)
        axes.plot(f, 20 * np.log10(abs(network.s[:, 0, 0])), color=COLOURS[corner], lw=1, ls="--")
    axes.axvline(60, color="gray", lw=0.6, ls=":")
    axes.plot([], [], color="gray", lw=1, label="|S21|")
    axes.plot([], [], color="gray", lw=1, ls="--", label="|S11|")
    axes.set_xlim(0, 120)
    axes.set_ylim(bottom=-40)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    caption(axes, "Sacpa S-parameters, enabled, sp bench at five corners")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "sparams.png")


def plot_stability(plt, enabled, powered_down, out):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.4), dpi=110)
    for state, style in ((enabled, "-"), (powered_down, "--")):
        for corner, (network, _) in state.items():
            k, delta = rollett(network.s)
            f = network.f / 1e9
            label = corner if state is enabled else None
            upper.plot(f, k, color=COLOURS[corner], lw=1, ls=style, label=label)
            lower.plot(f, abs(delta), color=COLOURS[corner], lw=1, ls=style)
    upper.axhline(1, color="gray", lw=0.8)
    lower.axhline(1, color="gray", lw=0.8)
    upper.set_yscale("log")
    upper.set_ylim(0.3, 1e4)
    upper.set_ylabel("Rollett K", fontsize=8)
    lower.set_ylabel("|Delta|", fontsize=8)
    lower.set_ylim(0, 1.1)
    lower.set_xlim(0, 120)
    lower.set_xlabel("frequency (GHz); K above 1e4 is off the scale", fontsize=8)
    lower.plot([], [], color="gray", lw=1, label="enabled (sp)")
    lower.plot([], [], color="gray", lw=1, ls="--", label="powered down (sp_pd)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=7)
    upper.legend(fontsize=6, ncol=5, loc="upper left")
    lower.legend(fontsize=6, ncol=2, loc="lower left")
    caption(upper, "Sacpa stability, sp and sp_pd benches at five corners")
    save(figure, out / "stability.png")


# wake-up

def wake_records(corner):
    """Each rise's envelope from a nanosecond before its edge, in dB of its settled level."""
    result = []
    for folder in points("wake", corner):
        values = need(folder, ("wake_ns",))
        record = read_wrdata(folder / "wake.dat")
        t, rfout, enable = record["time"], record["v(rfout)"], record["v(en)"]
        spans = enable_spans(t, enable)
        if not spans:
            raise MeasurementError(f"{folder}: no enable rise in wake.dat")

        rises = []
        for rise, fall in spans:
            keep = t <= fall
            _, amplitude = envelope(t[keep], rfout[keep], F0, rise, t[keep][-1])
            settled = float(np.mean(amplitude[-SETTLED_PERIODS:]))
            t_mid, amplitude = envelope(t[keep], rfout[keep], F0, max(t[0], rise - LEAD), t[keep][-1])
            rises.append((t_mid - rise, 20 * np.log10(np.maximum(amplitude, 1e-12) / settled)))
        result.append((setting(folder, corner), values, rises))
    return result


def plot_wake(plt, wakes, out):
    figure, panels = plt.subplots(len(wakes), 1, sharex=True, figsize=(5, 3.4), dpi=110)
    # the deck's three enable rises
    colours = ("tab:blue", "tab:orange", "tab:green")
    names = ("cold start", "after 0.4 ns off", "after 2 ns off")
    styles = ("-", "--")
    slowest = max(values["wake_ns"] for records in wakes.values() for _, values, _ in records)
    for axes, (corner, records) in zip(panels, wakes.items()):
        axes.axhspan(-1, 1, color="gray", alpha=0.2, lw=0)
        axes.axvline(0, color="black", lw=0.8, ls=":")
        for style, (where, values, rises) in zip(styles, records):
            for colour, (time, level) in zip(colours, rises):
                axes.plot(time * 1e9, level, color=colour, ls=style, lw=1)
        summary = ", ".join(f"{values['wake_ns']:.2f} ns ({where.split()[-1]} V)" for where, values, _ in records)
        axes.text(0.98, 0.08, f"{corner}: wake {summary}", transform=axes.transAxes, ha="right", fontsize=7,
                  bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))
        axes.set_ylim(-15, 4)
        axes.set_ylabel("RFOUT (dB)", fontsize=8)
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=7)
    for colour, name in zip(colours, names):
        panels[-1].plot([], [], color=colour, lw=1, label=name)
    for style, (where, _, _) in zip(styles, next(iter(wakes.values()))):
        panels[-1].plot([], [], color="gray", ls=style, lw=1, label=f"{where} V")
    panels[-1].legend(fontsize=6, loc="lower left", framealpha=0.9)
    panels[-1].set_xlim(-LEAD * 1e9, np.ceil(slowest + 3))
    panels[-1].set_xlabel("time from the enable edge (ns); band: 1 dB of settled", fontsize=8)
    figure.suptitle(f"Sacpa wake-up, 4 dBm available, wake bench at tt and ss_cold\n{SETUP}", fontsize=8)
    save(figure, out / "wake.png")


# output power and PAE

def power_sweep(corner):
    rows = {}
    for level in LEVELS:
        # a run made without --at kpp has no kpp in its folder name
        spec = out_folder("pout4", corner) / "spec" / "pout4"
        names = (f"{corner}_kpp_{KPP}_pav_{float(level)}", f"{corner}_pav_{float(level)}")
        folder = next((spec / name for name in names if run_log(spec / name).is_file()), spec / names[0])
        rows[level] = need(folder, ("pin_avail_dbm", "pout_dbm", "pae_pct", "pdc_mw", "hd2_dbc", "hd3_dbc"))
    columns = {name: np.array([row[name] for row in rows.values()]) for name in ("pin_avail_dbm", "pout_dbm", "pae_pct")}
    return columns, rows[QUOTED_DBM]


def plot_pout(plt, sweeps, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(5, 3.4), dpi=110)
    for corner, table in sweeps.items():
        colour = COLOURS[corner]
        left.plot(table["pin_avail_dbm"], table["pout_dbm"], "o-", color=colour, ms=2.5, lw=1, label=corner)
        left.plot(table["pin_avail_dbm"], table["pout_dbm"] - table["pin_avail_dbm"], "--", color=colour, lw=1)
        right.plot(table["pin_avail_dbm"], table["pae_pct"], "o-", color=colour, ms=2.5, lw=1, label=corner)
    right.plot([], [], "k-", lw=1, label="Pout, PAE")
    right.plot([], [], "k--", lw=1, label="gain")
    left.set_ylabel("Pout (dBm), gain (dB)", fontsize=8)
    right.set_ylabel("PAE (%)", fontsize=8)
    for axes in (left, right):
        axes.axvline(QUOTED_DBM, color="gray", lw=0.6, ls=":")
        axes.set_xlabel("available input (dBm)", fontsize=8)
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=7)
    right.legend(fontsize=6, loc="upper left")
    figure.suptitle(f"Sacpa at 60 GHz, pout4 bench at tt (make sweep), ss_hot and ff_cold\n{SETUP}", fontsize=8)
    save(figure, out / "pout_pae.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc", help="folder of the plots and the table")
    parser.add_argument("--no-run", action="store_true", help="redraw from the existing run folders")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    # signoff sim exits 1 when a figure misses its limit, so each run's files and post log
    # decide whether it gave data.
    if not arguments.no_run:
        simulate()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows, failures = [], []

    def row(bench, corner, condition, name, value, unit):
        rows.append(f"{bench},{corner},{condition},{name},{value:.4g},{unit}")

    # S-parameters and stability
    try:
        enabled, powered_down = networks("sp"), networks("sp_pd")
    except MeasurementError as error:
        failures.append(f"sparams.png, stability.png: {error}")
    else:
        for bench, state, condition in (("sp", enabled, "enabled"), ("sp_pd", powered_down, "powered down")):
            for corner, (_, values) in state.items():
                row(bench, corner, condition, "s21_db", values["s21_db"], "dB")
                row(bench, corner, condition, "s11_db", values["s11_db"], "dB")
                row(bench, corner, condition, "k_min", values["k_min"], "")
                row(bench, corner, condition, "f_k_min_ghz", values["f_k_min_ghz"], "GHz")
                row(bench, corner, condition, "delta_max", values["delta_max"], "")
                row(bench, corner, condition, "f_delta_max_ghz", values["f_delta_max_ghz"], "GHz")
                if values["k_min"] < 1 or values["delta_max"] > 1:
                    print(f"datasheet: {bench} at {corner} is not unconditionally stable, "
                          f"K {values['k_min']:.4g}, |Delta| {values['delta_max']:.4g}", file=sys.stderr)
        plot_sparams(plt, enabled, out)
        plot_stability(plt, enabled, powered_down, out)

    # wake-up
    try:
        wakes = {corner: wake_records(corner) for corner in WAKE_CORNERS}
    except (MeasurementError, KeyError) as error:
        failures.append(f"wake.png: {error}")
    else:
        for corner, records in wakes.items():
            for where, values, _ in records:
                for name in sorted(values):
                    row("wake", corner, f"{where} V", name, values[name], "ns")
        plot_wake(plt, wakes, out)

    # output power and PAE
    try:
        sweeps = {"tt": read_sweep(COMPRESSION)}
        quoted = {}
        for corner in POUT_CORNERS:
            sweeps[corner], quoted[corner] = power_sweep(corner)
    except MeasurementError as error:
        failures.append(f"pout_pae.png: {error}")
    else:
        for corner, values in quoted.items():
            for name, unit in (("pin_avail_dbm", "dBm"), ("pout_dbm", "dBm"), ("pae_pct", "%"), ("pdc_mw", "mW"),
                               ("hd2_dbc", "dBc"), ("hd3_dbc", "dBc")):
                row("pout4", corner, f"pav {QUOTED_DBM:g} dBm", name, values[name], unit)
        plot_pout(plt, sweeps, out)

    # DC budget at tt
    try:
        values = need(points("dc", "tt")[0], ("i_drv_ma", "i_cell1_ma", "i_cell2_ma", "i_cell3_ma", "i_cell4_ma",
                                               "i_vcc_ma", "i_vdd12_ma"))
    except MeasurementError as error:
        failures.append(f"DC budget: {error}")
    else:
        collectors = values["i_drv_ma"] + sum(values[f"i_cell{k}_ma"] for k in range(1, 5))
        condition = f"VCC {TT_VCC:g} V VDD12 {TT_VDD12:g} V no RF"
        for name in ("i_drv_ma", "i_cell1_ma", "i_cell2_ma", "i_cell3_ma", "i_cell4_ma"):
            row("dc", "tt", condition, name, values[name], "mA")
        row("dc", "tt", condition, "i_vcc_rest_ma", values["i_vcc_ma"] - collectors, "mA")
        row("dc", "tt", condition, "i_vcc_ma", values["i_vcc_ma"], "mA")
        row("dc", "tt", condition, "i_vdd12_ma", values["i_vdd12_ma"], "mA")
        row("dc", "tt", condition, "i_vdd12_reference_ma", TT_REFERENCE_MA, "mA")
        row("dc", "tt", condition, "i_vdd12_rest_ma", values["i_vdd12_ma"] - TT_REFERENCE_MA, "mA")
        row("dc", "tt", condition, "p_vcc_mw", TT_VCC * values["i_vcc_ma"], "mW")
        row("dc", "tt", condition, "p_vdd12_mw", TT_VDD12 * values["i_vdd12_ma"], "mW")
        row("dc", "tt", condition, "p_total_mw", TT_VCC * values["i_vcc_ma"] + TT_VDD12 * values["i_vdd12_ma"], "mW")

    # power-down current
    try:
        folder = points("pd", "ff_hot")[0]
        values = need(folder, ("ipd_ua", "ipd_vcc_ua", "ipd_vdd12_ua"))
    except MeasurementError as error:
        failures.append(f"power-down current: {error}")
    else:
        for name in ("ipd_ua", "ipd_vcc_ua", "ipd_vdd12_ua"):
            row("pd", "ff_hot", f"{setting(folder, 'ff_hot')} V without the reference", name, values[name], "uA")

    lines = [f"# Generated by {GENERATOR} from signoff sim runs, {SETUP}.",
             "bench,corner,condition,figure,value,unit"] + rows
    lines += [f"# failed: {failure}" for failure in failures]
    (out / "datasheet_figures.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        sys.exit("datasheet: " + "; ".join(failures))


if __name__ == "__main__":
    main()
