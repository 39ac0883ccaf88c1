#!/usr/bin/env python3
"""Peak collector-emitter voltage of every npn13G2 at 7 dBm available, through enable edges, and
the output and its harmonics at RFOUT before the enable falls.

Two runs cover the sequence. The wake-up run starts powered down and cold and enables at 1 ns.
The steady run has its thermal nodes preset from the end of the wake-up run, enables at 1 ns in
the same way, settles, disables and enables again after 2 ns, while the transistors are hot.
"""

import sys

import numpy as np

from sacpa import MeasurementError
from sacpa.power import dbm, fundamental_power, harmonic_levels
from sacpa.runs import (
    LAG, PERIOD, TOLERANCE_DB, WINDOW, deck, environment_from_signoff, ngspice, spiceinit,
    thermal_rises, thermal_vectors,
)
from sacpa.settle import require_settled
from sacpa.wake import crossing, worst
from sacpa.waves import read_wrdata

F0 = 60e9
PARAMETERS = ("vdd", "vdd12", "pav", "kpp", "iref")
AFTER_NS = 4
GAP_NS = 2

# The wake-up run lasts until the cells' crest has passed its peak at the fast cold corner, about
# 12 ns after the enable. The bias settles about 10 ns after an enable, so the steady run stays
# enabled for 960 periods (16 ns) before its settling test.
WAKE_NS = 14
STRETCH_PERIODS = 960

# Every npn13G2 has its emitter on VSS, the bench ground, so its Vce is its collector node.
COLLECTORS = {
    "driver": "v(xdut.cd)",
    "cell1": "v(xdut.c1)",
    "cell2": "v(xdut.c2)",
    "cell3": "v(xdut.c3)",
    "cell4": "v(xdut.c4)",
    "mirrors": "v(iref)",
}
VECTORS = "v(src) v(rfout) v(en) " + " ".join(COLLECTORS.values())

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
wrdata {name}.dat {vectors}
.endc
.end
"""


def steady_control(tfall, stretch):
    late = (tfall - WINDOW * PERIOD, tfall)
    early = (late[0] - LAG, late[1] - LAG)
    stop = lambda fall: fall + (GAP_NS + AFTER_NS) * 1e-9
    body = (f"tran 0.5p {stop(tfall):.6g} 0 0.4p\n"
            f"meas tran late rms v(rfout) from={late[0]:.6g} to={late[1]:.6g}\n"
            f"meas tran early rms v(rfout) from={early[0]:.6g} to={early[1]:.6g}\n"
            "let change = abs(20*log10(late/early))\n"
            f"if change > {TOLERANCE_DB}\n"
            f"  alterparam tfall={tfall + stretch:.6g}\n  reset\n"
            f"  tran 0.5p {stop(tfall + stretch):.6g} 0 0.4p\nend")
    return CONTROL.format(body=body, name="steady", vectors=VECTORS)


def run(environment):
    folder = environment["folder"]
    spiceinit(folder)
    body = deck("pout7", environment, PARAMETERS)

    # cold start, enabled at 1 ns
    thermal = thermal_vectors(environment)
    wake = body + f".save {thermal}\n"
    ngspice(folder, "wake", wake + CONTROL.format(body=f"tran 0.5p {WAKE_NS}n 0 0.4p", name="wake",
                                                  vectors=f"{VECTORS} {thermal}"))

    # hot start, enabled at 1 ns, settled, then the enable falls and rises
    stretch = STRETCH_PERIODS * PERIOD
    tfall = 1e-9 + stretch
    initial = thermal_rises(environment, folder / "wake.dat")
    ngspice(folder, "steady", body + f".param tfall={tfall:.6g}\n" + initial + steady_control(tfall, stretch))


def report(folder):
    peaks, times = {}, {}
    for name in ("wake", "steady"):
        record = read_wrdata(folder / f"{name}.dat")
        for where, node in COLLECTORS.items():
            value = float(np.max(record[node]))
            if value > peaks.get(where, -np.inf):
                peaks[where] = value
                times[where] = (name, float(record["time"][np.argmax(record[node])]))

    record = read_wrdata(folder / "steady.dat")
    t = record["time"]
    enable = record["v(en)"]
    falling = crossing(t, enable, float(np.max(enable)) / 2, rising=False)
    steady = t <= falling
    change = require_settled(t[steady], record["v(rfout)"][steady], F0)
    p_out = fundamental_power(t[steady], record["v(rfout)"][steady], F0, 50.0, WINDOW)
    harmonics = harmonic_levels(t[steady], record["v(rfout)"][steady], F0, WINDOW)
    where, vce_peak = worst(peaks)
    run, when = times[where]

    print(f"vce_peak_v = {vce_peak:.4g}")
    for name, value in peaks.items():
        print(f"vce_peak_{name}_v = {value:.4g}")
    print(f"vce_peak_in_wake_run = {int(run == 'wake')}")
    print(f"vce_peak_time_ns = {when * 1e9:.4g}")
    print(f"pout7_dbm = {dbm(p_out):.4g}")
    print(f"hd2_dbc = {harmonics[2]:.4g}")
    print(f"hd3_dbc = {harmonics[3]:.4g}")
    print(f"settling_db = {change:.3g}")
    print(f"steady_run_ns = {t[-1] * 1e9:.4g}")


def main():
    try:
        environment = environment_from_signoff()
        run(environment)
        report(environment["folder"])
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"pout7: {error}")


if __name__ == "__main__":
    main()
