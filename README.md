# Sacpa

Sacpa is a 60 GHz power amplifier hard macro on IHP SG13G2 for the transmitter of a
multi-gigabit indoor WPAN radio. A common-emitter npn13G2 driver feeds a 1:4 transformer
splitter, four common-emitter npn13G2 power cells drive a four-way parallel transformer
combiner, and the combiner delivers the sum into 50 ohm. Each stage is biased by a current
mirror with rppd ballast from one bench reference current, and an sg13_lv enable network
powers the macro down between bursts and wakes it in a few nanoseconds. There is no logic
and no trim.

Every block is transistors in ngspice at five corners. Every active block (the power core
with its four cells, mirrors, ballast and odd-mode damping, the driver, the driver's mirror
and the enable network) is drawn in Magic, clean in DRC and LVS, and every row below is
simulated with the extracted netlists. The input match, the splitter, the combiner, the
second-harmonic traps and the supply feeds are lumped models.

```
                 VCC            vd (VCC less 6 ohm)        vc (VCC less 1.3 ohm)
                  |                     |                             |
RFIN --[match]--[driver]--cd--[splitter 1:4]--b1--[cell 1]--c1--[combiner 4:1]-- RFOUT
                  |       |             |      --b2--[cell 2]--c2--|  (two secondaries
                 vbd   [trap]      vb1 to vb4  --b3--[cell 3]--c3--|   in parallel, no
                  |                     |      --b4--[cell 4]--c4--|   tuning capacitor)
         [driver mirror x2]     [core: four mirrors, ballast,   [trap] at each of c1 to c4
                  |              odd-mode damping]
                  |_____________________|____ IREF (bench reference, sunk by the macro)
         [enable: clamps vbd and vb1 to vb4, shunts IREF, fast-charges IREF on wake]  <-- EN
```

The bench reference current rises as the square of absolute temperature: 4.3 mA at 27 C,
3.05 mA at -20 C and 6.12 mA at 85 C, sunk into IREF, whose source belongs to the bench.
Every bench follows it. The square law holds the output power at ss_hot, where the
transistors are slowest, without running the cold corners hotter than they need.

## Results

Every figure below is from `signoff run signoff/sacpa.toml` in the CI run of commit
ada4307 (`.ci/run` in a fresh clone), with every block extracted (capacitance only),
except the rows marked model, which come from the behavioural model fitted in the same run.
The corners and limits are those of `signoff/sacpa.limits.toml`. Each cell is the worst of
that corner's runs. Rows marked own row are the project's, and the others are the
specification's. The datasheet, `doc/datasheet.rst`, gives the same rows.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, 4 dBm available (dBm) | at least 10 | 12.65 | 10.99 | 10.56 | 14.23 | 13.95 |
| Output at 3 dB compression, model (dBm) | at least 10 | 12.11 | 10.31 | 10.47 | 13.72 | 13.19 |
| PAE at 4 dBm available (%) | at least 8 | 17.2 | 14.2 | 9.7 | 21.7 | 18.9 |
| DC power at 4 dBm available (mW) | at most 120 at tt | 93 | 71 | 91 | 111 | 118 |
| S21 at 60 GHz (dB) | at least 9 | 14.25 | 11.24 | 10.01 | 17.79 | 17.16 |
| Peak Vce, 7 dBm, 0.945 V, VDD12 1.32 V (V) | below 1.6 | 1.370 | 1.335 | 1.317 | 1.514 | 1.469 |
| Wake-up, worst of VDD12 1.08 and 1.32 V (ns) | at most 20 | 7.06 | 10.11 | 8.22, one rise not measured | 5.73 | 5.20 |
| Power-down current, VDD12 1.32 V (uA) | at most 10 | 0.005 | 0.001 | 0.003 | 0.013 | 0.091 |
| Rollett K, enabled, least | above 1 | 4.86 | 5.74 | 9.07 | 2.70 | 4.37 |
| abs(Delta), enabled, largest | below 1 | 0.708 | 0.712 | 0.706 | 0.708 | 0.704 |
| Rollett K, powered down, least | above 1 | 8.56 | 11.68 | 11.92 | 6.30 | 6.29 |
| abs(Delta), powered down, largest | below 1 | 0.756 | 0.751 | 0.751 | 0.762 | 0.762 |
| S11 at 60 GHz, stretch (dB) | at most -10 | -20.8 | -16.4 | -14.4 | -17.6 | -22.1 |
| Odd-mode least Re(Z) at a collector (ohm), own row | above 0 | 1.34 | 1.35 | 1.34 | 1.34 | 1.34 |
| Anti-phase kick, late over early, own row | at most 0.1 | 1.1e-06 | 8.8e-07 | 9.0e-07 | 1.1e-06 | 1.3e-06 |
| Spread of the cells' DC currents (%), own row | at most 10 | 1e-09 | 2e-09 | 3e-09 | 3e-09 | 7e-10 |
| Driver over mean cell DC current, own row | 1.35 to 1.65 | 1.497 | 1.499 | 1.500 | 1.495 | 1.493 |
| Cell DC current at rest (mA) | reported | 13.8 | 9.8 | 18.6 | 10.3 | 19.9 |
| HD2 at RFOUT, 4 dBm (dBc) | reported | -42.0 | -32.6 | -41.2 | -32.3 | -33.2 |
| HD3 at RFOUT, 4 dBm (dBc) | reported | -20.0 | -24.3 | -24.6 | -16.5 | -17.9 |

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output power, 8 mismatch seeds | at least 10 dBm | 10.46 to 10.53 dBm | ss_hot |
| PAE, 8 mismatch seeds | at least 8 % | 9.28 to 9.79 % | ss_hot |
| Peak Vce, 8 mismatch seeds, own row | below 1.6 V | 1.515 to 1.522 V | ff_cold |
| Output power, primaries coupled at 0.4 and 0.7, own row | at least 10 dBm | 10.41 and 10.41 dBm | ss_hot |
| Peak Vce, primaries coupled at 0.4 and 0.7, own row | below 1.6 V | 1.517 and 1.585 V | ff_cold |
| Splitter loss, lumped model | at most 1.2 dB | 0.56 dB | tt |
| Combiner loss, lumped model | at most 1.5 dB | 1.17 dB | tt |
| Combiner ITR, lumped model | 4 to 5 | 4.62 | tt |
| Model against transistors, output power at 4 dBm available | at most 1 dB | 0.047 dB (12.70 against 12.65 dBm) | tt |
| ACPR from the model, stretch | at most -30 dBc | -34.8 dBc at tt, -33.9 dBc at worst | ss_cold |
| Spread of the cells' gains from base to RFOUT, own row | at most 1 dB | 0.00018 dB | every corner |
| Spread of the cells' phases from base to RFOUT, own row | at most 5 degrees | 0.0014 degrees | every corner |

Every binding row has its figure inside its limit wherever it was measured. In the CI run of
ada4307 `signoff run signoff/sacpa.toml` ended in SIGNOFF OPEN: at ss_hot with VDD12 at 1.08 V
the `wake` bench's second enable rise, 0.4 ns after the first falls, found the output still
within 1 dB of settled, so its post could not measure a wake-up and the run gave no figure
(the other rises there gave 8.2 ns). The enable's input inverter was too weak: its 2 um PMOS
took more than 1 ns to raise the 73 um of gate on ENB at 1.08 V, so the clamps had hardly
begun when EN returned. The enable now has a 16 um input PMOS and 8 um bias clamps
(`doc/failures.rst`), and `signoff sim` runs of `wake` outside CI, at every corner and both
VDD12 limits, see the output fall by 28.0 dB or more in that gap and give wake-up times of
5.00 to 10.18 ns, so the row has left `signoff/pending`. The table's wake-up figures are still
those of the CI run of ada4307. The 3 dB compression point, now a locked row at
every corner, is met from the model. The input match was retuned for the drawn driver, which
raised S21 at ss_hot from 9.25 to 10.01 dB and met the S11 stretch row at every corner. The
driver's bias is now released about 2 ns after the cells', which took the worst crest at
ff_cold from the driver at wake-up (1.562 V) to the cells in steady drive (1.514 V). The smallest margin is at ff_cold with the primaries coupled at 0.7, 1.585 V in
the cells about 12 ns after the enable.
`signoff run signoff/core.toml` ends in SIGNOFF PASS: every block is drawn, clean in DRC and
LVS, and the core's rows are judged on extracted netlists alone. `signoff/pending` also lists
two findings of our own outside the rows, a 7 dBm carrier ramped onto an already enabled
amplifier at ff_cold and k_pp = 0.7 (1.604 V), and the 3 dB point at ss_cold with the
primaries coupled at 0.4 (9.81 dBm). `doc/failures.rst` records what was tried, and
`doc/crossings.rst` the runs at the crossings of the specification's ranges.

## 3 dB compression point

The specification opens with at least 10 dBm into 50 ohm at 3 dB compression. The locked row
`p3db` holds it at every corner from the behavioural model, and two transistor sweeps hold the
model against the amplifier at tt and at ss_cold, the corner where the point is lowest.

| Corner | Model (dBm) | Transistor sweep (dBm) |
|---|---|---|
| tt | 12.11 | 12.13 (at 1.06 dBm available) |
| ss_cold | 10.31 | 10.39 (at 2.33 dBm available) |
| ss_hot | 10.47 | not run |
| ff_cold | 13.72 | not run |
| ff_hot | 13.19 | not run |

The model column is from the `model` bench in the CI run of commit ada4307. The sweeps
come from `make sweep` and `make sweep CORNER=ss_cold` (`pout4` in 1 dB steps from -20 to
8 dBm available, every block extracted), run outside CI on the circuits of commit 3f03a94, and are in
`doc/compression.csv` and `doc/compression_ss_cold.csv` with their curves.At 1 dB compression they give 9.74 dBm at tt and 6.79 dBm at
ss_cold, with small-signal gains of 14.07 and 11.06 dB. At ss_cold with the primaries coupled
at 0.4, the low end of their estimate, the transistors give 9.81 dBm at 3 dB compression,
which is listed in `signoff/pending` (`doc/crossings.rst`).

![Output power against available input at tt, every block extracted, from make sweep](doc/compression.png)

![Output power against available input at ss_cold, every block extracted, from make sweep CORNER=ss_cold](doc/compression_ss_cold.png)

The behavioural model (`sacpa/model.py`) is fitted at every corner by the `model` bench. One
power cell is cut from the corner's extracted core with its own nets, and the real driver,
input match and splitter drive it at eight levels from -20 to 7 dBm available, while the
splitter's other three windings carry copies of its base current and the combiner's other
three primaries copies of its collector current. At tt the bench also runs the whole
amplifier at 4 dBm available and compares the two. Until this revision the cell was the
schematic with only its port capacitance from the extraction, which left the model's
small-signal gain 0.35 to 0.42 dB above the amplifier's and its 3 dB point that much low
(9.68 dBm at ss_cold). `doc/model.csv` and its plots (`make sweep-model`) are from that
earlier bench and were not rerun.

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of
the tree, and the named row must then fail.

| Patch | Slip | Caught by |
|---|---|---|
| `winding_polarity.patch` | cell 1's combiner primary wound the other way | combiner_loss, `signoff/sacpa.toml` |
| `trap_on_wrong_collector.patch` | cell 3's second-harmonic trap hung on cell 2's collector | cell_phase_spread (own row), `signoff/sacpa.toml` |
| `ballast_bridged.patch` | every ballast rppd bridged by its Metal1 lead, in the instance procedure that the core and the driver share (the fault rebuilds the core) | LVS, `signoff/core.toml` |

The trap slip also moves the model. One run of the earlier `model` bench (before its cell
carried the extracted nets) at ss_hot on a patched copy, outside CI (`signoff sim
signoff/sacpa.toml model --corner ss_hot`), gave a spread of
2.02 dB and 50.1 degrees across the four cells, against 0.009 dB and 0.014 degrees without
it, and the model's output at 4 dBm available fell from 10.21 to 9.77 dBm. The cellgain bench
at tt gives 16.2 degrees of phase spread with the slip, against 0.001 degrees without.

## Pins

| Pin | Domain | Function |
|---|---|---|
| RFIN | 50 ohm | RF input, DC-grounded through the match's pin winding |
| RFOUT | 50 ohm | RF output, DC-grounded through the combiner secondaries |
| VCC | 0.9 V +-5% | driver and cell collectors, through the windings |
| VDD12 | 1.2 V +-10% | enable network |
| VSS | 0 V | the one ground, substrate included |
| IREF | bench | reference current sunk by the macro, 4.3 mA at 27 C, as the square of absolute temperature |
| EN | VDD12 CMOS | high is on, low is power-down |

## Blocks

| Block | File | Ports |
|---|---|---|
| driver, three Nx = 10 instances | `xschem/sacpa_drv.sch` | IN OUT VSS |
| power cell, two Nx = 10 instances | `xschem/sacpa_cell.sch` | B C VSS |
| bias mirror with ballast | `xschem/sacpa_bias.sch` | REF VB VSS |
| enable | `xschem/sacpa_en.sch` | EN IREF VBD VB1 VB2 VB3 VB4 VDD12 VSS |
| core: four cells, their mirrors, odd-mode damping | `spice/sacpa_core.spice` | B1..B4 C1..C4 VB1..VB4 REF VSS |
| input match, splitter, combiner, second-harmonic trap | `spice/sacpa_passives.spice` | see `doc/passives.rst` |
| top | `spice/sacpa.spice` | RFIN RFOUT VCC VDD12 VSS EN IREF |

The driver takes its bias through the match's base winding, so it has no bias port, and the
mirrors need no VDD12 because the reference line is fed by IREF alone. The mirrors share
one reference line (the IREF pin). Each has an Nx = 1 reference transistor, diode-connected
through a resistor that matches its stage's base resistance times the area ratio, and a
ballast of about 650 ohm to its stage's bias node. Every stage has the same base network per
emitter unit, so the driver keeps 1.5 times a cell's current at every corner even though the
lines are shared. The driver takes two mirror leaves. In power-down the enable network clamps
every bias node and the reference line to VSS. Its input inverter has a 16 um PMOS, so that
ENB, which carries about 90 um of clamp, shunt and pulse gate, rises within 0.1 ns of EN
falling even at VDD12 1.08 V and ss_hot, and a power-down of 0.4 ns takes the output down by
28 dB or more. On wake-up it drives a short PMOS pulse, timed
by an RC of about 0.8 ns, into the reference line, where the reference transistors hold it
near one Vbe. The driver's bias is held clamped about 2 ns longer than the cells', by a second
clamp on a slower RC, so the cells are biased before the drive arrives. Without it the driver
swung into a lightly loaded splitter and crested 1.58 V at wake-up at ff_cold. The first
clamp alone still closes the driver's bias at power-down, as fast as before.

Each stage's series base resistors are wide rppd, whose value hardly moves with temperature,
so the damping that holds K above 1 at ff_cold costs little gain at ss_hot. A series cmim and
winding resonant near 120 GHz sits at each collector. The in-phase cells add their second
harmonics, and without the traps the collector crest at 7 dBm and ff_cold was 0.6 V above a
sine with the same trough. About 1.3 ohm of rppd feeds the four primaries and about 6 ohm the
driver, so the collectors sit lower where the stages draw the most current.

## Layout

Each active block is drawn by a short Magic script of its own under `mag/`, and the scripts
share one file of procedures, `mag/sacpa_lib.tcl` (boxes in tile coordinates, metal stacks,
via towers, pins, kit PCells made one at a time by `mag/sacpa_pcell.py`, and the power
transistor with its ballast, bypass and series damping that the core and the driver both
use). Every wire is drawn by the scripts. Each block is clean in the kit's DRC and matches its
schematic in LVS, and Magic extracts it with capacitance only (`signoff run
signoff/core.toml`).

In the core, cells 1 and 2 sit side by side and cells 3 and 4 are their mirror image, so both
combiner branches see the same layout. Each mirror's reference transistor sits beside its own
cell. Collectors leave on the top edge and bases on the bottom edge, where the windings
attach, with a wide VSS between. The driver's three instances sit side by side in the same
way, drawn by the same procedure, with the input strap on the bottom edge, the collector strap
on the top edge where the splitter attaches, and an 8 um VSS bus with vias along its whole
length between them. The driver's mirror is drawn once and placed twice. The enable network
puts its NMOS row, the VSS rail and its PMOS row in an n-well under the VDD12 rail, with both
RC timers together at one end. Each of its 17 transistors is one finger that hangs from the
top of its row, the 20 um clamps and pulse pair the longest, so its extraction holds 17 MOS
instances. A well tie runs down beside the pulse pair, whose far ends would otherwise lie
more than 20 um from the rail's tie (latch-up rule LU.a).

| Block | Script | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| power core | `mag/sacpa_core.tcl` | 472.0 x 73.2 | 34,565 | 554 |
| driver | `mag/sacpa_drv.tcl` | 84.1 x 56.8 | 4,777 | 120 |
| bias mirror (placed twice) | `mag/sacpa_bias.tcl` | 41.0 x 47.0 | 1,927 | 28 |
| enable | `mag/sacpa_en.tcl` | 50.9 x 48.5 | 2,470 | 90 |

Sizes are from the scripts, areas and wiring capacitance from the CI run's `signoff run
signoff/core.toml`, the enable's from this revision's `signoff run signoff/core.toml` outside
CI (it was 64.2 x 13.2 um, 854 um2 and 74 fF with its fingers side by side). The extraction
puts 33.7 fF of wiring on the driver's collector and 21.7 fF on its input, where the schematic
had estimated 10 and 8 fF. That cost about 0.2 dB of S21 at ss_hot and moved the input match,
which was then retuned (`doc/passives.rst`). The pictures are made by `make layout-png`.

![The drawn core, from make layout-png](doc/sacpa_core_layout.png)

![The driver, from make layout-png](doc/sacpa_drv_layout.png)

![The enable network, from make layout-png](doc/sacpa_en_layout.png)

![The driver's bias mirror, from make layout-png](doc/sacpa_bias_layout.png)

## Using it

The tools needed are ngspice 45, xschem, Magic, KLayout, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off command. The
schematic pictures also need ImageMagick.
`signoff run` ends in one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The main job runs every bench once at the typical corner and prints the table of figures:

    make typical

The tests:

    make test

`make sweep` records the tt compression curve, and `make sweep CORNER=ss_cold` that of another
corner (29 runs of `pout4`, about 70 CPU minutes), and each fails when the output at 3 dB
compression is below 10 dBm. `make signoff` runs the whole sign-off of `signoff/sacpa.toml`,
and `signoff run signoff/core.toml` that of the drawn core.

The datasheet, `doc/datasheet.rst`, is built from these records, each made by a target that
is not part of CI:

| Target | Makes | Runs |
|---|---|---|
| `make sweep-model` | `doc/model.csv`, `doc/model_compression.png`, `doc/model_acpr.png` | the `model` bench at the five corners side by side (about 20 minutes on 5 cores) |
| `make datasheet-figures` | `doc/sparams.png`, `doc/stability.png`, `doc/wake.png`, `doc/pout_pae.png`, `doc/datasheet_figures.csv` | `sp` and `sp_pd` at five corners, `wake` at tt and ss_cold, `pout4` sweeps at ss_hot and ff_cold, `dc` at tt, `pd` at ff_hot (about 2.6 CPU hours) |
| `make schematics` | `doc/schematic_*.png` | xschem in batch, then ImageMagick's SVG renderer with the DejaVu Sans font |
| `make block-diagram` | `doc/block_diagram.png` | matplotlib only |
| `benches/datasheet_rows.py VALUES` | `doc/datasheet_rows.rst` | none: it reads `spec/values.csv` of a `signoff run` |

## Run times

`.ci/run` of commit ada4307 was run once in a fresh clone on this machine (8 cores), with
an empty HOME, a fresh build folder and nothing else running. CPU minutes are the user and
system time of `.ci/run` and everything that it waited for. The run of the last commit before
this revision, ed844e0, was not repeated beside it, because the session had no time left for
a second hour-long run. Its row below is the recorded CI run of commit 654ed3d on a machine of
the same kind, nothing else running, and ed844e0 differs from 654ed3d only in two notes of
`doc/failures.rst`. The review of this revision measured the same commit at 31 minutes and 210
CPU minutes on another machine, so times do not carry from one machine to the next.

| Commit | Wall time | CPU minutes | Sign-off |
|---|---|---|---|
| 654ed3d (as ed844e0) | 56 minutes | 380 | sacpa PASS, core OPEN |
| ada4307 | 92 minutes | 621 | core PASS, sacpa FAIL on the wake row at ss_hot (listed in `signoff/pending` after the run, so OPEN) |

The run of ada4307 took 92 minutes and 621 CPU minutes, 63 % more CPU than the recorded run,
so the cut of a third that was aimed at was missed, and so were the specification's 30
minutes. The commits after it add the pending row and documents only.

What each change bought, from `signoff sim` runs and single ngspice runs on one set of
netlists:

| Change | Run | Before | After |
|---|---|---|---|
| `pout4` presets its thermal nodes from a 180-period run, then runs 720 periods (2000 before), with the same settling test and one doubling | `pout4` at tt, one ngspice process each | 6.7 CPU minutes | 2.8, and the preset run takes 13 s in place of 40 s at a relative tolerance of 1e-3 |
| the `model` bench presets every transient, and one sweep of the real driver and a cut cell replaces 8 driver runs and 8 cell runs | `model` at tt, with other runs beside it | 22 minutes wall | 7.5 |
| `pout7` as a cold wake-up run and a preset hot run | `pout7` at ff_cold | 40 ns of simulated time | 37 ns, so it was not kept |
| the enable network drawn: its extracted netlist has 57 MOS fingers (21 devices in the schematic) and 69 wiring capacitors | the first 6 ns of `pout7` at ff_cold | 51 CPU seconds with the enable as schematic | 88 with it extracted |
| the enable's 17 transistors drawn as one finger each, so 17 MOS instances in place of 57 | `wake` at ss_hot, VDD12 1.08 V, with the transient setting of before (gear, 0.4 ps), one `signoff sim` process on a shared machine | 410 CPU seconds | 276 |
| the same | `wake` at ss_hot, VDD12 1.08 V, with the setting of 53ded5d (trap, 0.2 ps), two single ngspice runs side by side on a shared machine | 661 CPU seconds | 426 |
| the same | the first 6 ns of `pout7` at ff_cold, single ngspice runs on this machine | 31.0 CPU seconds with the 57 fingers, 19.5 with that enable as schematic | 19.7 |
| benches listed longest first (`model`, `wake`, `pout7`, `pout4`) | the whole run | | wall time only |

`pout7` and `wake` were not shortened. Both start cold and powered down by definition, so
their transistors must heat up within the run, and the first rise of `wake` and the enabled
stretch of `pout7` keep their 30 ns and 2000 periods. Every row, corner, mismatch seed,
planted fault and settling threshold is as before. The drawn enable cost more in every
whole-amplifier run than the presets saved, because each MOS finger is its own PSP instance in
the extracted netlist. Its transistors are now one finger each, which took a third off a
`wake` run and brought the drawn enable to the cost of its schematic; the whole sign-off has
not been timed since. `signoff run signoff/core.toml` takes about 3 minutes of it.
`make typical` was not timed after this revision. At ed844e0 the review measured 10 minutes
12 seconds (50 CPU minutes) in a fresh clone with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `sacpa_cell`, `sacpa_drv`, `sacpa_bias`, `sacpa_en` |
| `spice/` | hand-written levels above: core, passives, top |
| `mag/` | one Magic script for each drawn block, their shared procedures, the PCell helper and the picture script |
| `benches/` | ngspice decks and their Python posts |
| `sacpa/` | Python measurements (output power, PAE, harmonics, K and Delta, settling, wake-up, DC currents) and the behavioural model with ACPR |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | sign-off configurations, the locked limits copies, the pending list |
| `doc/` | the datasheet, review table, failure notes, passives, crossings, and the plots that the datasheet shows |
