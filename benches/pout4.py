#!/usr/bin/env python3
"""Output power, PAE, DC power and the harmonics at RFOUT, 4 dBm available (7 dBm on the
eight-way macro's pout8 deck), from a run whose thermal nodes are preset by a short run before it."""

import argparse
import sys

from sacpa import MeasurementError
from sacpa.power import (
    available_power, dbm, dc_power, fundamental_power, harmonic_levels, pae, phasor,
)
from sacpa.runs import (
    PERIOD, RUN_PERIODS, bench_top, deck, environment_from_signoff, preset_devices, settled_transient, spiceinit,
    thermal_devices,
)
from sacpa.waves import periods_window

F0 = 60e9
WINDOW = 20
SOURCE_OHMS = LOAD_OHMS = 50.0
PARAMETERS = ("vdd", "vdd12", "pav", "kpp", "iref")


def run(environment, bench):
    folder = environment["folder"]
    spiceinit(folder)
    body = deck(bench, environment, PARAMETERS)
    devices = thermal_devices(environment, subcircuit=bench_top(bench))
    initial = preset_devices(folder, body, devices)
    return settled_transient(folder, "pout", body, devices, initial, "v(rfout)",
                             RUN_PERIODS * PERIOD, "v(src) v(rfout) i(vcc) i(vdd12)")


def report(record, change, vdd, vdd12):
    t = record["time"]
    start, _ = periods_window(t, F0, WINDOW)
    source = abs(phasor(t, record["v(src)"], F0, start, WINDOW))
    p_in = available_power(source, SOURCE_OHMS)
    p_out = fundamental_power(t, record["v(rfout)"], F0, LOAD_OHMS, WINDOW)
    p_dc = dc_power(t, [(vdd, record["i(vcc)"]), (vdd12, record["i(vdd12)"])], F0, WINDOW)
    efficiency = pae(p_out, p_in, p_dc)
    harmonics = harmonic_levels(t, record["v(rfout)"], F0, WINDOW)
    print(f"pin_avail_dbm = {dbm(p_in):.4g}")
    print(f"pout_dbm = {dbm(p_out):.4g}")
    print(f"pae_pct = {efficiency:.4g}")
    print(f"pdc_mw = {p_dc * 1e3:.4g}")
    print(f"hd2_dbc = {harmonics[2]:.4g}")
    print(f"hd3_dbc = {harmonics[3]:.4g}")
    print(f"settling_db = {change:.3g}")
    print(f"run_ns = {t[-1] * 1e9:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="pout4", help="the deck under benches/, pout4 or pout8")
    bench = parser.parse_args().bench
    try:
        environment = environment_from_signoff()
        record, change = run(environment, bench)
        report(record, change, float(environment["vdd"]), float(environment["vdd12"]))
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"{bench}: {error}")


if __name__ == "__main__":
    main()
