# Sacpa

Sacpa is a 60 GHz power amplifier hard macro on IHP SG13G2 for the transmitter of a
multi-gigabit indoor WPAN radio. A common-emitter npn13G2 driver feeds a 1:4 transformer
splitter, four common-emitter npn13G2 power cells drive a four-way parallel transformer
combiner, and the combiner delivers the sum into 50 ohm. Each stage is biased by a current
mirror with rppd ballast from one bench reference current, and an sg13_lv enable network
powers the macro down between bursts and wakes it in a few nanoseconds. There is no logic
and no trim.

Every block is transistors in ngspice at five corners. The power core (four cells, their
mirrors, ballast and odd-mode damping) is drawn in Magic, clean in DRC and LVS, and every
row below is simulated with its extracted netlist. The driver, its mirror and the enable
network stay schematic. The splitter, the combiner and the second-harmonic traps are lumped
coupled-inductor models.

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

Every figure below is from `signoff run signoff/sacpa.toml` in the CI run of commit 52f4ed3
(`.ci/run` in a fresh clone), with the drawn core extracted (capacitance only) and the driver,
its mirror and the enable network as schematic, except the rows marked model, which come from
the behavioural model fitted in the same run. The corners and limits are those of
`signoff/sacpa.limits.toml`. Each cell is the worst of that corner's runs. Rows marked own
row are the project's, and the others are the specification's. The datasheet,
`doc/datasheet.rst`, gives the same rows with the curves behind them.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, 4 dBm available (dBm) | at least 10 | 12.58 | 10.81 | 10.30 | 14.21 | 13.91 |
| PAE at 4 dBm available (%) | at least 8 | 16.7 | 13.6 | 8.9 | 21.3 | 18.5 |
| DC power at 4 dBm available (mW) | at most 120 at tt | 93 | 70 | 92 | 112 | 120 |
| S21 at 60 GHz (dB) | at least 9 | 14.27 | 11.02 | 9.45 | 18.62 | 17.48 |
| Peak Vce, 7 dBm, 0.945 V, VDD12 1.32 V (V) | below 1.6 | 1.403 | 1.338 | 1.301 | 1.562 | 1.517 |
| Wake-up, worst of VDD12 1.08 and 1.32 V (ns) | at most 20 | 4.51 | 7.31 | 4.54 | 3.96 | 2.84 |
| Power-down current, VDD12 1.32 V (uA) | at most 10 | 0.004 | 0.001 | 0.002 | 0.009 | 0.082 |
| Rollett K, enabled, least | above 1 | 3.73 | 4.59 | 7.61 | 1.77 | 3.19 |
| abs(Delta), enabled, largest | below 1 | 0.705 | 0.707 | 0.704 | 0.705 | 0.704 |
| Rollett K, powered down, least | above 1 | 8.07 | 11.14 | 11.41 | 5.85 | 5.86 |
| abs(Delta), powered down, largest | below 1 | 0.804 | 0.796 | 0.792 | 0.816 | 0.813 |
| S11 at 60 GHz, stretch (dB) | at most -10 | -7.8 | -6.8 | -6.0 | -11.1 | -9.2 |
| Odd-mode least Re(Z) at a collector (ohm), own row | above 0 | 1.34 | 1.34 | 1.34 | 1.34 | 1.34 |
| Anti-phase kick, late over early, own row | at most 0.1 | 1.1e-06 | 8.9e-07 | 9.0e-07 | 1.2e-06 | 1.3e-06 |
| Spread of the cells' DC currents (%), own row | at most 10 | 6e-10 | 7e-10 | 0 | 2e-10 | 5e-10 |
| Driver over mean cell DC current, own row | 1.35 to 1.65 | 1.497 | 1.499 | 1.500 | 1.495 | 1.493 |
| Cell DC current at rest (mA) | reported | 13.8 | 9.8 | 18.6 | 10.2 | 19.9 |
| HD2 at RFOUT, 4 dBm (dBc) | reported | -41.0 | -31.4 | -43.4 | -31.2 | -32.4 |
| HD3 at RFOUT, 4 dBm (dBc) | reported | -20.5 | -25.2 | -25.8 | -16.7 | -18.2 |

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output power, 8 mismatch seeds | at least 10 dBm | 10.14 to 10.27 dBm | ss_hot |
| PAE, 8 mismatch seeds | at least 8 % | 8.43 to 8.92 % | ss_hot |
| Peak Vce, 8 mismatch seeds, own row | below 1.6 V | 1.542 to 1.572 V | ff_cold |
| Output power, primaries coupled at 0.4 and 0.7, own row | at least 10 dBm | 10.15 and 10.14 dBm | ss_hot |
| Peak Vce, primaries coupled at 0.4 and 0.7, own row | below 1.6 V | 1.554 and 1.593 V | ff_cold |
| Splitter loss, lumped model | at most 1.2 dB | 0.56 dB | tt |
| Combiner loss, lumped model | at most 1.5 dB | 1.17 dB | tt |
| Combiner ITR, lumped model | 4 to 5 | 4.62 | tt |
| Model against transistors, output power at 4 dBm available | at most 1 dB | 0.015 dB (12.56 against 12.58 dBm) | tt |
| ACPR from the model, stretch | at most -30 dBc | -34.0 dBc at tt, -33.5 dBc at worst | ss_cold |
| Spread of the cells' gains from base to RFOUT, own row | at most 1 dB | 0.00018 dB | every corner |
| Spread of the cells' phases from base to RFOUT, own row | at most 5 degrees | 0.0014 degrees | every corner |

Every binding row is met, and `signoff run signoff/sacpa.toml` ends in SIGNOFF PASS. The S11
stretch row misses at four corners (-6.0 dB at ss_hot). The peak
Vce margin is small: the worst crest is the driver's at ff_cold, about 3 ns after the enable
rises, while the transistors are still cold. `signoff run signoff/core.toml` shows the drawn
core clean in DRC and LVS, with its own rows met around the extracted core, but it ends in
SIGNOFF OPEN because signoff counts the undrawn driver against them (see `signoff/pending`).
`doc/failures.rst` records what was tried, and `doc/crossings.rst` the runs at the crossings
of the specification's ranges.

The output at 3 dB compression is 12.03 dBm at tt, at 1.0 dBm available, and at 1 dB
compression 9.67 dBm, with a small-signal gain of 14.1 dB. These come from `make sweep`
(`pout4` in 1 dB steps from -20 to 8 dBm available) on the extracted core at tt only. The
sweep was not run at the other corners, so the specification's 10 dBm at 3 dB compression is
shown at tt alone. The table and curve are in `doc/compression.csv` and
`doc/compression.png`.

![Output power against available input at tt, extracted core, from make sweep](doc/compression.png)

The behavioural model (`sacpa/model.py`) is fitted at every corner by the `model` bench from
a driver run and a single-cell run on that corner's netlists, and at tt it is held against
the bench's own whole-amplifier run at 4 dBm available. Its compression, AM-PM and ACPR at
every corner are in `doc/model.csv` (`make sweep-model`). At tt it gives 11.78 dBm at 3 dB
compression and 9.65 dBm at 1 dB, against 12.03 and 9.67 dBm from the transistor sweep.

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of
the tree, and the named row must then fail.

| Patch | Slip | Caught by |
|---|---|---|
| `winding_polarity.patch` | cell 1's combiner primary wound the other way | combiner_loss, `signoff/sacpa.toml` |
| `trap_on_wrong_collector.patch` | cell 3's second-harmonic trap hung on cell 2's collector | cell_phase_spread (own row), `signoff/sacpa.toml` |
| `ballast_bridged.patch` | every ballast rppd bridged by its Metal1 lead in the drawn core | LVS, `signoff/core.toml` |

The trap slip also moves the model. One run of the `model` bench at ss_hot on a patched copy,
outside CI (`signoff sim signoff/sacpa.toml model --corner ss_hot`), gave a spread of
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
| core: four cells, their mirrors, odd-mode damping | `spice/sacpa_core.spice`, drawn by `mag/sacpa_core.tcl` | B1..B4 C1..C4 VB1..VB4 REF VSS |
| input match, splitter, combiner, second-harmonic trap | `spice/sacpa_passives.spice` | see `doc/passives.rst` |
| top | `spice/sacpa.spice` | RFIN RFOUT VCC VDD12 VSS EN IREF |

The driver takes its bias through the match's base winding, so it has no bias port, and the
mirrors need no VDD12 because the reference line is fed by IREF alone. The mirrors share
one reference line (the IREF pin). Each has an Nx = 1 reference transistor, diode-connected
through a resistor that matches its stage's base resistance times the area ratio, and a
ballast of about 650 ohm to its stage's bias node. Every stage has the same base network per
emitter unit, so the driver keeps 1.5 times a cell's current at every corner even though the
lines are shared. The driver takes two mirror leaves. In power-down the enable network clamps
every bias node and the reference line to VSS. On wake-up it drives a short PMOS pulse, timed
by an RC of about 0.8 ns, into the reference line, where the reference transistors hold it
near one Vbe.

Each stage's series base resistors are wide rppd, whose value hardly moves with temperature,
so the damping that holds K above 1 at ff_cold costs little gain at ss_hot. A series cmim and
winding resonant near 120 GHz sits at each collector. The in-phase cells add their second
harmonics, and without the traps the collector crest at 7 dBm and ff_cold was 0.6 V above a
sine with the same trough. About 1.3 ohm of rppd feeds the four primaries and about 6 ohm the
driver, so the collectors sit lower where the stages draw the most current.

## Layout

The core is drawn by `mag/sacpa_core.tcl`, one Magic script that places kit PCells (made one
at a time by `mag/sacpa_pcell.py`) and draws every wire itself. Cells 1 and 2 sit side by
side and cells 3 and 4 are their mirror image, so both combiner branches see the same layout.
Each mirror's reference transistor sits beside its own cell. Collectors leave on the top
edge and bases on the bottom edge, where the windings attach, with a wide VSS between.

The core measures 472.0 um by 73.2 um (34,565 um2). Magic extracts 554 fF of wiring
capacitance in all, 18.9 fF on each collector and 21 to 23 fF on each base (`signoff run
signoff/core.toml`, capacitance only). The picture is made by `make layout-png`.

![The drawn core, from make layout-png](doc/sacpa_core_layout.png)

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

`make sweep` records the tt compression curve (19 minutes on 8 cores, beside other runs) and fails when the output at 3 dB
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

The CI run of commit 91d6f87 (`.ci/run` in a fresh clone, from an empty build folder, with
nothing else running) took 61 minutes on 8 cores and 412 CPU minutes, so a 2-core machine
should need about 3 hours 30 minutes, which was not measured and is longer than CI allows
there. The `model` bench added about 80 CPU minutes to the 331 of the previous CI run (commit
c21168a). `signoff run signoff/core.toml` takes about 4 minutes. The long runs are `model` at
tt (about 18 minutes, where it also runs the whole amplifier, and 10 to 12 at each other
corner), `wake` (63 ns of the whole amplifier, up to 15 CPU minutes at the fast corners) and
`pout7` (about 9 CPU minutes, eight more for the mismatch row at ff_cold). The figures in
this README and the datasheet are from the CI run of commit 52f4ed3, and the run of 91d6f87
gave the same values for every row.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `sacpa_cell`, `sacpa_drv`, `sacpa_bias`, `sacpa_en` |
| `spice/` | hand-written levels above: core, passives, top |
| `mag/` | the Magic script of the core, its PCell helper and its picture |
| `benches/` | ngspice decks and their Python posts |
| `sacpa/` | Python measurements (output power, PAE, harmonics, K and Delta, settling, wake-up, DC currents) and the behavioural model with ACPR |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | sign-off configurations, the locked limits copies, the pending list |
| `doc/` | the datasheet, review table, failure notes, passives, crossings, and the plots that the datasheet shows |
