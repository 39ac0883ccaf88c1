#!/usr/bin/env python3
"""Prints output power, PAE, DC power and the harmonics at RFOUT of a large-signal run, after its
settling test."""

import os
import sys
from pathlib import Path

from sacpa import MeasurementError
from sacpa.power import (
    available_power, dbm, dc_power, fundamental_power, harmonic_levels, pae, phasor,
)
from sacpa.settle import require_settled
from sacpa.waves import periods_window, read_wrdata

F0 = 60e9
WINDOW = 20
SOURCE_OHMS = LOAD_OHMS = 50.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vdd12 = float(os.environ.get("SIGNOFF_VDD12", "nan"))
    try:
        record = read_wrdata(folder / "pout.dat")
        t = record["time"]
        change = require_settled(t, record["v(rfout)"], F0)
        start, _ = periods_window(t, F0, WINDOW)
        source = abs(phasor(t, record["v(src)"], F0, start, WINDOW))
        p_in = available_power(source, SOURCE_OHMS)
        p_out = fundamental_power(t, record["v(rfout)"], F0, LOAD_OHMS, WINDOW)
        p_dc = dc_power(t, [(vdd, record["i(vcc)"]), (vdd12, record["i(vdd12)"])], F0, WINDOW)
        efficiency = pae(p_out, p_in, p_dc)
        harmonics = harmonic_levels(t, record["v(rfout)"], F0, WINDOW)
    except (MeasurementError, KeyError) as error:
        sys.exit(f"pout: {error}")
    print(f"pin_avail_dbm = {dbm(p_in):.4g}")
    print(f"pout_dbm = {dbm(p_out):.4g}")
    print(f"pae_pct = {efficiency:.4g}")
    print(f"pdc_mw = {p_dc * 1e3:.4g}")
    print(f"hd2_dbc = {harmonics[2]:.4g}")
    print(f"hd3_dbc = {harmonics[3]:.4g}")
    print(f"settling_db = {change:.3g}")


if __name__ == "__main__":
    main()
