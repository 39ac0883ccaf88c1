#!/usr/bin/env python3
"""Output power, PAE, DC power and the harmonics at RFOUT, 4 dBm available, from a run whose
thermal nodes are preset by a short run before it."""

import sys

from sacpa import MeasurementError
from sacpa.power import (
    available_power, dbm, dc_power, fundamental_power, harmonic_levels, pae, phasor,
)
from sacpa.runs import (
    PERIOD, RUN_PERIODS, deck, environment_from_signoff, settled_transient, spiceinit, thermal_devices,
    thermal_preset,
)
from sacpa.waves import periods_window

F0 = 60e9
WINDOW = 20
SOURCE_OHMS = LOAD_OHMS = 50.0
PARAMETERS = ("vdd", "vdd12", "pav", "kpp", "iref")


def run(environment):
    folder = environment["folder"]
    spiceinit(folder)
    body = deck("pout4", environment, PARAMETERS)
    initial = thermal_preset(environment, body)
    return settled_transient(folder, "pout", body, thermal_devices(environment), initial, "v(rfout)",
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
    try:
        environment = environment_from_signoff()
        record, change = run(environment)
        report(record, change, float(environment["vdd"]), float(environment["vdd12"]))
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"pout4: {error}")


if __name__ == "__main__":
    main()
