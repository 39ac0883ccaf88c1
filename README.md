# Sacpa

Sacpa is a 60 GHz power amplifier hard macro on IHP SG13G2 for the transmitter of a
multi-gigabit indoor WPAN radio. A common-emitter npn13G2 driver feeds a 1:4 transformer
splitter, four common-emitter npn13G2 power cells drive a four-way parallel transformer
combiner, and the combiner delivers the sum into 50 ohm. Each stage is biased by a current
mirror with rppd ballast from one bench reference current, and an sg13_lv enable network
powers the macro down between bursts and wakes it in a few nanoseconds. There is no logic
and no trim.

This is the first cut: every block is transistors in ngspice at every corner, the
splitter and combiner are the lumped coupled-inductor models, and nothing is drawn yet.

```
                 VCC                 vd (VCC less 10 ohm)           VCC (primary cold ends)
                  |                     |                             |
RFIN --[match]--[driver]--cd--[splitter 1:4]--b1--[cell 1]--c1--[combiner 4:1]-- RFOUT
                  |                     |      --b2--[cell 2]--c2--|  (two secondaries
                 vbd               vb1 to vb4  --b3--[cell 3]--c3--|   in parallel, no
                  |                     |      --b4--[cell 4]--c4--|   tuning capacitor)
         [driver mirror x2]     [core: four mirrors, ballast, odd-mode damping]
                  |_____________________|____ IREF (bench reference, sunk by the macro)
         [enable: clamps vbd and vb1 to vb4, shunts IREF, fast-charges IREF on wake]  <-- EN
```

## Results

Every figure below is from `signoff run signoff/sacpa.toml` on the schematic netlists (no
layout exists yet), the worst over the corners tt, ss_cold, ss_hot and ff_hot unless the row
names fewer. The corners and limits are those of `signoff/sacpa.limits.toml`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Output power, 4 dBm available, tt | at least 10 dBm | 12.14 dBm | tt | met |
| Output power, 4 dBm available | at least 10 dBm | 8.86 dBm | ss_hot | open |
| PAE at 4 dBm available | at least 8 % | 7.21 % | ss_hot | open |
| DC power at 4 dBm available, tt | at most 120 mW | 94.0 mW | tt | met |
| S21 at 60 GHz | at least 9 dB | 10.54 dB | ss_hot | met |
| Peak Vce of every npn13G2, 7 dBm, 0.945 V and 1.32 V | below 1.6 V | 1.79 V | ff_hot | open |
| Wake-up to within 1 dB, both VDD12 limits | at most 20 ns | 6.61 ns | ss_cold, 1.32 V | met |
| Power-down current, 1.32 V | at most 10 uA | 0.080 uA | ff_hot | met |
| Rollett K, 1 to 120 GHz, enabled | above 1 | 1.46 | ss_cold | met |
| abs(Delta), 1 to 120 GHz, enabled | below 1 | 0.710 | ss_cold | met |
| Rollett K, 1 to 120 GHz, powered down | above 1 | 2.70 | ff_hot | met |
| abs(Delta), 1 to 120 GHz, powered down | below 1 | 0.836 | ff_hot | met |
| Splitter loss, lumped model | at most 1.2 dB | 0.56 dB | tt | met |
| Combiner loss, lumped model | at most 1.5 dB | 1.17 dB | tt | met |
| Combiner ITR | 4 to 5 | 4.62 | tt | met |
| Output power, 8 mismatch seeds | at least 10 dBm | 8.51 dBm | ss_hot | open |
| PAE, 8 mismatch seeds | at least 8 % | 6.55 % | ss_hot | open |
| Model against transistors, tt | at most 1 dB | not built | | open |
| S11 at 60 GHz (stretch) | at most -10 dB | -8.86 dB | ss_hot | missed |
| ACPR from the model (stretch) | at most -30 dBc | not built | | open |
| Odd-mode damping, least Re(Z) at a collector (project row) | above 0 ohm | 1.34 ohm | ff_hot | met |
| Anti-phase kick, late over early response (project row) | at most 0.1 | 1.4e-6 | ff_hot | met |

The open rows and parts are listed with their reasons in `signoff/pending`, and
`doc/failures.rst` records what was tried.

The output at 3 dB compression is 10.66 dBm at tt, at -4.1 dBm available, and at 1 dB
compression 7.81 dBm, with a small-signal gain of 17.7 dB. These come from `make sweep` on
the schematic netlists at tt only. The sweep was not run at the other corners, so the
specification's 10 dBm at 3 dB compression is shown at tt alone. The table and curve are in
`doc/compression.csv` and `doc/compression.png`.

![Output power against available input at tt, schematic, from make sweep](doc/compression.png)

The bench reference current is proportional to absolute temperature: 3.6 mA at 27 C,
sunk into IREF, whose source belongs to the bench. Every bench follows it.

## Pins

| Pin | Domain | Function |
|---|---|---|
| RFIN | 50 ohm | RF input, DC-grounded through the match's pin winding |
| RFOUT | 50 ohm | RF output, DC-grounded through the combiner secondaries |
| VCC | 0.9 V +-5% | driver and cell collectors, through the windings |
| VDD12 | 1.2 V +-10% | enable network |
| VSS | 0 V | the one ground, substrate included |
| IREF | bench | reference current sunk by the macro, 3.6 mA at 27 C, proportional to absolute temperature |
| EN | VDD12 CMOS | high is on, low is power-down |

## Blocks

| Block | File | Ports |
|---|---|---|
| driver, three Nx = 10 instances | `xschem/sacpa_drv.sch` | IN OUT VSS |
| power cell, two Nx = 10 instances | `xschem/sacpa_cell.sch` | B C VSS |
| bias mirror with ballast | `xschem/sacpa_bias.sch` | REF VB VSS |
| enable | `xschem/sacpa_en.sch` | EN IREF VBD VB1 VB2 VB3 VB4 VDD12 VSS |
| core: four cells, their mirrors, odd-mode damping | `spice/sacpa_core.spice` | B1..B4 C1..C4 VB1..VB4 REF VSS |
| input match, splitter, combiner | `spice/sacpa_passives.spice` | see `doc/passives.rst` |
| top | `spice/sacpa.spice` | RFIN RFOUT VCC VDD12 VSS EN IREF |

The driver takes its bias through the match's base winding, so it has no bias port, and the
mirrors need no VDD12 because the reference line is fed by IREF alone. The mirrors share
one reference line (the IREF pin). Each has an Nx = 1 reference transistor, diode-connected
through a resistor that matches its stage's base resistance times the area ratio, and a
ballast of about 650 ohm to its stage's bias node. The driver takes two mirror leaves. In
power-down the enable network clamps every bias node and the reference line to VSS. On
wake-up it drives a short PMOS pulse, timed by an RC of about 0.8 ns, into the reference
line, where the reference transistors hold it near one Vbe.

## Using it

The tools needed are ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with `venv`, and `signoff`, the project's sign-off command. `signoff run` ends in one line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

The main job runs every bench once at the typical corner and prints the table of figures.
It exits non-zero while a row misses at tt, as vce_peak does now (1.68 V):

    make typical

The tests:

    make test

`make sweep` records the tt compression curve (about 6 minutes on 8 cores) and fails when
the output at 3 dB compression is below 10 dBm. `make signoff` runs the whole sign-off.

## Run times

One tt `pout4` run (2020 carrier periods of the whole amplifier, one thread) took 136 s on
this machine, with seven other runs beside it. The whole CI run (`.ci/run` in a fresh clone,
from an empty build folder) took 9 minutes 23 seconds on 8 cores, of which `signoff run`
took 8.6 minutes. It used 62 CPU minutes in all, so a 2-core machine should need about 35
minutes, which was not measured.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `sacpa_cell`, `sacpa_drv`, `sacpa_bias`, `sacpa_en` |
| `spice/` | hand-written levels above: core, passives, top |
| `benches/` | ngspice decks and their Python posts |
| `sacpa/` | Python measurements (output power, PAE, K and Delta, settling, wake-up) |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `doc/` | review table, failure notes, passives, compression curve |
