#!/usr/bin/env python3
"""Peak collector-emitter voltage of every npn13G2 at 7 dBm available (10 dBm on the eight-way
macro's crest8 deck): a cold wake-up from power-down, then a burst onto the biased, hot amplifier
with the enable's fall, gap and second rise. Also the output and its harmonics before the fall."""

import argparse
import sys

import numpy as np

from sacpa import MeasurementError
from sacpa.power import dbm, fundamental_power, harmonic_levels
from sacpa.runs import (
    PERIOD, RUN_PERIODS, bench_top, deck, environment_from_signoff, preset_devices, settled_transient,
    spiceinit, thermal_devices, transient,
)
from sacpa.settle import amplitude_db
from sacpa.wake import worst

F0 = 60e9
WINDOW = 20
PARAMETERS = ("vdd", "vdd12", "pav", "kpp", "iref")

# Every npn13G2 has its emitter on VSS, the bench ground, so its Vce is its collector node. The
# mirrors' reference transistors all sit on the IREF line.
COLLECTORS = {
    "sacpa": {"driver": "v(xdut.cd)", **{f"cell{k}": f"v(xdut.c{k})" for k in range(1, 5)},
              "mirrors": "v(iref)"},
    "sacpa8": {"driver_a": "v(xdut.xa.cd)", "driver_b": "v(xdut.xb.cd)",
               **{f"cell{k}": f"v(xdut.c{k})" for k in range(1, 9)}, "mirrors": "v(iref)"},
}

# the output before the fall, named by the bench's available power
OUTPUT = {"pout7": "pout7_dbm", "crest8": "pout10_dbm"}

# The cold run enables at 1 ns and lasts until the wake-up is over and its crest has passed;
# the heating after it is the hot run's. At the fast corners the output is within 1 dB of its
# settled level about 5 ns after the enable and the wake-up's crest comes 5 to 7 ns after it
# (pout7 runs at ff_cold and ff_hot, k_pp 0.4, 0.56 and 0.7, commit e02c2cc), so the cold run
# lasts 9 ns there. Past 9 ns only the warm-up towards the hot run's state is left: at ff_cold
# and k_pp 0.7 the crest climbs from 1.512 V at 9 ns to 1.516 V at 12 ns, while the hot run
# crests at 1.573 V; in every other of those runs the crest past 9 ns is at most 1 mV above
# the highest before it.
# At tt the crest creeps up by a few mV until 12 ns, and the slow corners wake in up to about
# 10 ns, so both keep 12 ns. The hot run starts enabled from preset thermal nodes, settles,
# and then the enable falls, stays low for 2 ns and rises again. The slow corners wake in up
# to about 10 ns after the second rise, the fast ones in about 5.
COLD_LENGTH = {"fast": 9e-9, "other": 12e-9}
SETTLE = RUN_PERIODS * PERIOD
GAP = 2e-9
AFTER_RISE = {"slow": 12e-9, "other": 8e-9}
HOT = f".param on=1 tfall={SETTLE:.6g} gap={GAP:.6g}\n"

# the wake-up counts as over once the output is within the wake row's 1 dB of its settled level
WAKE_BAND_DB = 1.0


def vectors(collectors):
    return "v(src) v(rfout) v(en) " + " ".join(collectors.values())


def peaks(record, collectors, start=None, stop=None):
    t = record["time"]
    keep = np.ones(t.size, bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    return {name: (float(np.max(record[node][keep])), float(t[keep][np.argmax(record[node][keep])]))
            for name, node in collectors.items()}


def after_rise(corner):
    return AFTER_RISE["slow" if corner.startswith("ss") else "other"]


def cold_length(corner):
    return COLD_LENGTH["fast" if corner.startswith("ff") else "other"]


def require_woken(record, settled_db, what):
    t = record["time"]
    reached = amplitude_db(t, record["v(rfout)"], F0, t[-1], WINDOW)
    if abs(reached - settled_db) > WAKE_BAND_DB:
        raise MeasurementError(f"{what} ends {reached - settled_db:+.2f} dB from the settled output, "
                               f"so its wake-up is not over")


def run(environment, bench, collectors):
    folder = environment["folder"]
    spiceinit(folder)
    body = deck(bench, environment, PARAMETERS)
    devices = thermal_devices(environment, subcircuit=bench_top(bench))

    cold = transient(folder, "cold", body, "large_signal", cold_length(environment["corner"]), vectors(collectors))
    hot_body = body + HOT
    initial = preset_devices(folder, hot_body, devices)
    hot, change = settled_transient(folder, "hot", hot_body, devices, initial, "v(rfout)",
                                    SETTLE + GAP + after_rise(environment["corner"]), vectors(collectors),
                                    settle_end=SETTLE)
    return cold, hot, change


def report(cold, hot, change, collectors, output="pout7_dbm"):
    t = hot["time"]
    steady = t <= SETTLE * (1 + 1e-9)
    out = hot["v(rfout)"][steady]
    settled_db = amplitude_db(t[steady], out, F0, SETTLE, WINDOW)
    require_woken(cold, settled_db, "the cold run")
    require_woken(hot, settled_db, "the second rise")

    parts = {"wake": peaks(cold, collectors), "burst": peaks(hot, collectors, stop=SETTLE),
             "rewake": peaks(hot, collectors, start=SETTLE)}
    devices = {name: max(part[name][0] for part in parts.values()) for name in collectors}
    where, vce_peak = worst(devices)
    part, (_, when) = max(((name, part[where]) for name, part in parts.items()), key=lambda item: item[1][0])
    p_out = fundamental_power(t[steady], out, F0, 50.0, WINDOW)
    harmonics = harmonic_levels(t[steady], out, F0, WINDOW)

    print(f"vce_peak_v = {vce_peak:.4g}")
    for name, value in devices.items():
        print(f"vce_peak_{name}_v = {value:.4g}")
    for name, part_peaks in parts.items():
        print(f"vce_peak_{name}_v = {max(value for value, _ in part_peaks.values()):.4g}")
    print(f"vce_peak_time_ns = {when * 1e9:.4g}")
    print(f"vce_peak_in_hot_run = {int(part != 'wake')}")
    print(f"{output} = {dbm(p_out):.4g}")
    print(f"hd2_dbc = {harmonics[2]:.4g}")
    print(f"hd3_dbc = {harmonics[3]:.4g}")
    print(f"settling_db = {change:.3g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="pout7", choices=sorted(OUTPUT), help="the deck under benches/")
    bench = parser.parse_args().bench
    try:
        collectors = COLLECTORS[bench_top(bench)]
        report(*run(environment_from_signoff(), bench, collectors), collectors, OUTPUT[bench])
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"{bench}: {error}")


if __name__ == "__main__":
    main()
