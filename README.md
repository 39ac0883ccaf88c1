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
                 VCC            vd (VCC less 6 ohm)        vc (VCC less 1.55 ohm)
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

The eight-way variant, `spice/sacpa8.spice`, has the same pins and two such chains behind one
input match. Each half is the four-way macro up to its collectors, with its own driver, mirrors,
feeds, traps, splitter, core and enable, and the four branches' secondaries join in parallel
at RFOUT. Every transistor is in a block that is already drawn.

```
                        +--[half A: driver, splitter 1:4, core, cells 1 to 4]--c1..c4--[combiner A, 2 branches]--+
RFIN --[match 8]--bd----+                                                                                          +-- RFOUT
       (transformer)    +--[half B: driver, splitter 1:4, core, cells 5 to 8]--c5..c8--[combiner B, 2 branches]--+
   IREF (8.6 mA at 27 C) --[twelve mirror references on one line]        EN --[enable A] [enable B]
```

The bench reference current rises as the square of absolute temperature: 4.3 mA at 27 C,
3.05 mA at -20 C and 6.12 mA at 85 C, sunk into IREF, whose source belongs to the bench.
Every bench follows it. The square law holds the output power at ss_hot, where the
transistors are slowest, without running the cold corners hotter than they need.

## Results

Every figure below is from `signoff run signoff/sacpa.toml` in the CI run of commit
b8c4dfd (`.ci/run` in a fresh clone; the CI run of 5b12f83, whose `pout7` cold runs are
shorter at the fast corners, gave every row the same figure), with every block extracted (capacitance only),
except the rows marked model, which come from the behavioural model fitted in the same run,
and the rows of the lumped passives. The corners and limits are those of
`signoff/sacpa.limits.toml`. Each cell is the worst of that corner's runs. Rows marked own row
are the project's, and the others are the specification's. The datasheet, `doc/datasheet.rst`,
gives the same rows. Every large-signal figure here is from the kit's card at the settings of
`sacpa/transient.py`; how far each sits from its converged figure is in the next section.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, 4 dBm available (dBm) | at least 10 | 12.49 | 10.88 | 10.38 | 14.01 | 13.69 |
| Output at 3 dB compression, model (dBm) | at least 10 | 11.93 | 10.15 | 10.16 | 13.48 | 12.95 |
| PAE at 4 dBm available (%) | at least 8 | 17.3 | 14.0 | 9.6 | 21.4 | 19.2 |
| DC power at 4 dBm available (mW) | at most 120 at tt | 88 | 70 | 88 | 106 | 109 |
| S21 at 60 GHz (dB) | at least 9 | 14.26 | 11.25 | 9.96 | 17.82 | 17.16 |
| Peak Vce, 7 dBm, 0.945 V, VDD12 1.32 V (V) | below 1.6 | 1.370 | 1.296 | 1.274 | 1.516 | 1.483 |
| Wake-up, worst of VDD12 1.08 and 1.32 V (ns) | at most 20 | 7.04 | 10.18 | 8.23 | 5.77 | 5.19 |
| Power-down current, VDD12 1.32 V (uA) | at most 10 | 0.006 | 0.001 | 0.003 | 0.018 | 0.061 |
| Rollett K, enabled, least | above 1 | 4.79 | 5.67 | 9.04 | 2.65 | 4.31 |
| abs(Delta), enabled, largest | below 1 | 0.708 | 0.712 | 0.706 | 0.709 | 0.704 |
| Rollett K, powered down, least | above 1 | 8.51 | 11.62 | 11.76 | 6.27 | 6.25 |
| abs(Delta), powered down, largest | below 1 | 0.756 | 0.751 | 0.750 | 0.762 | 0.762 |
| S11 at 60 GHz, stretch (dB) | at most -10 | -20.8 | -16.4 | -14.4 | -17.7 | -22.1 |
| Odd-mode least Re(Z) at a collector (ohm), own row | above 0 | 1.34 | 1.34 | 1.34 | 1.34 | 1.34 |
| Anti-phase kick, late over early, own row | at most 0.1 | 1.1e-06 | 8.4e-07 | 8.5e-07 | 1.1e-06 | 1.2e-06 |
| Spread of the cells' DC currents (%), own row | at most 10 | 4e-10 | 3e-10 | 6e-10 | 5e-10 | 6e-10 |
| Driver over mean cell DC current, own row | 1.35 to 1.65 | 1.499 | 1.500 | 1.501 | 1.497 | 1.496 |
| Cell DC current at rest (mA) | reported | 13.8 | 9.7 | 18.6 | 10.2 | 19.8 |
| HD2 at RFOUT, 4 dBm (dBc) | reported | -42.1 | -35.0 | -41.1 | -30.4 | -30.4 |
| HD3 at RFOUT, 4 dBm (dBc) | reported | -20.2 | -23.3 | -23.1 | -17.0 | -19.0 |

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output power, 8 mismatch seeds | at least 10 dBm | 10.30 to 10.36 dBm | ss_hot |
| PAE, 8 mismatch seeds | at least 8 % | 9.14 to 9.59 % | ss_hot |
| Peak Vce, 8 mismatch seeds, own row | below 1.6 V | 1.508 to 1.520 V | ff_cold |
| Output power, primaries coupled at 0.4 and 0.7, own row | at least 10 dBm | 10.24 and 10.25 dBm | ss_hot |
| Peak Vce, primaries coupled at 0.4 and 0.7, own row | below 1.6 V | 1.535 and 1.573 V | ff_cold |
| Splitter loss, lumped model | at most 1.2 dB | 0.56 dB | tt |
| Combiner loss, lumped model | at most 1.5 dB | 1.17 dB | tt |
| Combiner ITR, lumped model | 4 to 5 | 4.62 | tt |
| Model against transistors, output power at 4 dBm available | at most 1 dB | 0.026 dB | tt |
| ACPR from the model, stretch | at most -30 dBc | -35.2 dBc at tt, -34.3 dBc at worst | ss_cold |
| Spread of the cells' gains from base to RFOUT, own row | at most 1 dB | 0.00018 dB | every corner |
| Spread of the cells' phases from base to RFOUT, own row | at most 5 degrees | 0.0014 degrees | every corner |

Every row is met, and both configurations end in SIGNOFF PASS. In the CI run of commit
26688b9, `signoff run signoff/sacpa.toml` met 49 of 49 rows (the 28 above and the eight-way
variant's 21, section "Eight-way variant") and caught 3 of 3 planted faults, and `signoff run
signoff/core.toml` passed DRC, LVS and extraction of every drawn block, its 6 rows and its
fault. Each four-way row's figures in that run equal those of a CI run of 1b39c4a on the same
machine to the last printed digit, so the eight-way variant left the four-way macro as it was.
The wake-up row has a figure at every corner again. At ss_hot with VDD12 at 1.08 V the bench's
second rise, 0.4 ns after EN falls, used to find the output still within 1 dB of settled, so
the post measured nothing (`doc/failures.rst`). The enable's input inverter now has a 16 um
PMOS, and in this run the output falls by 28.0 dB or more in that gap at every corner and both
VDD12 limits (least at ss_hot, 1.08 V); the post fails a run whose short gap falls less than
20 dB. The longest wake-up is 10.18 ns at ss_cold, 1.08 V.

The figures are lower than in the CI run of ada4307 (10.56 dBm at ss_hot then), because every
large-signal bench now runs the setting at which the figures converge (next section) and the
cells are fed through about 1.55 ohm of rppd in place of 1.21, which brought the crest at
ff_cold with the primaries coupled at 0.7 under 1.6 V on converged runs. The smallest margins
are the output at ss_hot with the primaries coupled at 0.4 (10.24 dBm) and the crest at ff_cold
with the primaries coupled at 0.7 (1.573 V, 1.581 V converged). `signoff/pending` lists the
difference between each binding row's CI figure and its converged figure, and one finding of
our own outside the rows: the 3 dB point at ss_cold with the primaries coupled at 0.4 (9.68
dBm). `doc/failures.rst` records what was tried, and `doc/crossings.rst` the runs at the
crossings of the specification's ranges.

## Converged figures

`make converge` runs each binding row at its worst corner the way sign-off runs it, and then
reruns every one of those run folders at twice and half the step, on the kit's card and on the
study copy of it with the epi charge (qco) at zero (`scripts/converge.py`, results in
`build/converge/converge.csv`). The study copy shows what the model gives without ngspice's
epi-charge fault: there every figure converges at the sign-off step, and its figure at that step
is the converged figure. The kit's card at the same step is what CI reads. The table is from
`make converge` on commit 1a8dfc8, whose circuits and benches are those of the CI run above (about 30 minutes of `signoff sim` runs and 63 minutes of reruns on 8 cores).

| Row, worst corner | Limit | CI (kit's card, the bench's step) | Kit's card, half the step | Study copy at twice, once and half the step | Converged | CI minus converged |
|---|---|---|---|---|---|---|
| pout, ss_hot (dBm) | at least 10 | 10.38 | 10.32 | 10.44 / 10.45 / 10.45 | 10.45 | -0.07 |
| pae, ss_hot (%) | at least 8 | 9.55 | 9.60 | 9.36 / 9.36 / 9.37 | 9.36 | +0.19 |
| DC power, ss_hot (mW) | | 88.03 | 86.00 | 91.57 / 91.57 / 91.57 | 91.57 | -3.54 |
| HD2, ss_hot (dBc) | | -41.12 | -42.06 | -39.50 / -39.65 / -39.68 | -39.65 | -1.47 |
| HD3, ss_hot (dBc) | | -23.06 | -23.25 | -22.85 / -22.78 / -22.76 | -22.78 | -0.28 |
| pdc, tt (mW) | at most 120 | 88.12 | 85.57 | 92.49 / 92.43 / 92.43 | 92.43 | -4.31 |
| pout, tt (dBm) | at least 10 | 12.49 | 12.41 | 12.58 / 12.59 / 12.59 | 12.59 | -0.10 |
| pae, tt (%) | at least 8 | 17.27 | 17.40 | 16.86 / 16.91 / 16.92 | 16.91 | +0.36 |
| p3db, ss_cold, model (dBm) | at least 10 | 10.15 | 10.12 | 10.18 / 10.19 / 10.19 | 10.19 | -0.04 |
| Output at 1 dB compression, ss_cold, model (dBm) | | 7.30 | 7.39 | 7.13 / 7.14 / 7.15 | 7.14 | +0.16 |
| Small-signal gain, ss_cold, model (dB) | | 11.15 | 11.14 | 11.17 / 11.17 / 11.18 | 11.17 | -0.02 |
| vce_peak, ff_cold (V) | below 1.6 | 1.516 | 1.515 | 1.524 / 1.526 / 1.527 | 1.526 | -0.010 |
| crest at the cold wake-up, ff_cold (V) | | 1.511 | 1.512 | 1.508 / 1.510 / 1.511 | 1.510 | +0.001 |
| crest in the burst, ff_cold (V) | | 1.499 | 1.493 | 1.504 / 1.505 / 1.506 | 1.505 | -0.006 |
| output at 7 dBm, ff_cold (dBm) | | 14.14 | 14.04 | 14.22 / 14.23 / 14.23 | 14.23 | -0.09 |
| HD3 at 7 dBm, ff_cold (dBc) | | -16.31 | -17.66 | -15.04 / -15.00 / -14.98 | -15.00 | -1.31 |
| wake, ss_cold, VDD12 1.08 V (ns) | at most 20 | 10.18 | 10.15 | 10.22 / 10.21 / 10.21 | 10.21 | -0.03 |
| wake, ss_cold, VDD12 1.32 V (ns) | at most 20 | 9.60 | 9.57 | 9.64 / 9.64 / 9.63 | 9.64 | -0.04 |
| fall in the 0.4 ns gap, ss_cold, 1.08 V (dB) | at least 20, post | 32.21 | 32.19 | 32.18 / 32.25 / 32.27 | 32.25 | -0.04 |

| Row, runs | Limit | CI (kit's card) | Converged (study copy at the bench's step) | Study copy, half the step | CI minus converged |
|---|---|---|---|---|---|
| pout_kpp, ss_hot, k_pp 0.4 and 0.7 (dBm) | at least 10 | 10.24 and 10.25 | 10.33 and 10.27 | 10.33 and 10.27 | -0.09 and -0.02 |
| PAE at k_pp 0.4 and 0.7, ss_hot (%) | | 8.96 and 9.37 | 8.95 and 8.95 | 8.96 and 8.95 | +0.00 and +0.42 |
| pout_mismatch, ss_hot, 8 seeds (dBm) | at least 10 | 10.30 to 10.36 | 10.36 to 10.42 | not run | -0.05 to -0.07 |
| pae_mismatch, ss_hot, 8 seeds (%) | at least 8 | 9.14 to 9.59 | 8.95 to 9.44 | not run | +0.14 to +0.24 |
| pout at k_pp 0.4 and 0.7, tt (dBm) | | 12.38 and 12.36 | 12.47 and 12.44 | 12.48 and 12.44 | -0.09 and -0.08 |
| vce_peak_kpp, ff_cold, k_pp 0.4 and 0.7 (V) | below 1.6 | 1.535 and 1.573 | 1.547 and 1.581 | 1.547 and 1.582 | -0.012 and -0.008 |
| vce_peak_mismatch, ff_cold, 8 seeds (V) | below 1.6 | 1.508 to 1.520 | 1.513 to 1.527 | not run | -0.004 to -0.012 |

Every figure of the study copy converges at the bench's own step: halving it moves each one
less than the halving before and by less than a third of the issue's bounds (5 mV, 0.02 dB,
0.1 points of PAE, 0.1 ns, 0.2 dB of harmonic level). Two figures that are not rows move by
one digit of their printed resolution at the last halving, the model's small-signal gain at
ss_cold (0.01 dB) and the wake bench's fall in the short gap (0.02 dB, 12 dB clear of its 20 dB
threshold), and the bounds do not name them. Every converged figure meets its limit. The
lowest converged margins are the output at ss_hot with the primaries coupled at 0.7 (10.27
dBm), the 3 dB point at ss_cold (10.19 dBm) and the crest at ff_cold with the primaries
coupled at 0.7 (1.581 V at 0.1 ps, 1.582 V at 0.05 ps).

On the kit's card the figures keep moving as the step shrinks, in the direction of more base
current: at half the step the output at ss_hot falls another 0.06 dB and the DC power 2 mW.
The kit's card at the bench's step, which is what CI reads, sits 0.04 to 0.10 dB under the
converged output, 3.5 to 4.3 mW under the converged DC power, 0.14 to 0.42 points above the
converged PAE, 4 to 12 mV under the converged crest and 0.03 to 0.04 ns under the converged
wake-up. So CI is on the safe side for output power, DC power and the 3 dB point, and on the
unsafe side by up to 0.42 points of PAE and 12 mV of crest; both are met on the converged
figures. `signoff/pending` carries each difference as a row of our own until CI itself reads
converged figures.

The crest rows take the highest of a run's three parts, and the parts sit further off than the
rows. At ff_cold with the primaries coupled at 0.7, the cold wake-up crests at 1.512 V on the
kit's card and 1.563 V on the study copy (51 mV apart), the second rise at 1.542 and 1.577 V, and
the burst, which sets the row, at 1.573 and 1.581 V (one `signoff sim` run and one rerun of its
folder on the study copy at the bench's step, on the circuits of commit 26688b9). Every part
stays under the burst, whose converged crest is 19 mV under 1.6 V.

The mismatch samples ran once on the study copy at the bench's step, and the k_pp crossings
at that step and at half of it (second table).

The eight-way cases (`pout8` at ss_hot and tt, `crest8` at ff_cold, with the eight seeds and
the k_pp crossings of `make sweep8`, every block extracted) reran the `make sweep8` run folders
of commit de16b20 in the same way (`scripts/converge.py --runs-from build/sweep8`, 279 CPU minutes). Every
converged figure is met and moves by no more than 0.01 dB, 0.01 points or 1 mV at the last
halving. The full table is in `doc/eightway.rst`.

| Row, runs | Limit | CI (kit's card) | Converged | CI minus converged |
|---|---|---|---|---|
| pout8, ss_hot; 8 seeds; k_pp 0.4 and 0.7 (dBm) | at least 13 | 13.25; 13.15 to 13.21; 13.12 and 13.11 | 13.30; 13.19 to 13.25; 13.18 and 13.12 | -0.05; -0.03 to -0.06; -0.06 and -0.01 |
| pae8, ss_hot; 8 seeds; k_pp 0.4 and 0.7 (%) | at least 8 | 9.10; 8.59 to 9.06; 8.57 and 8.87 | 8.92; 8.41 to 8.88; 8.53 and 8.50 | +0.19; +0.13 to +0.25; +0.04 and +0.38 |
| pdc8, tt (mW) | at most 240 | 176.1 | 183.8 | -7.7 |
| vce_peak8, ff_cold; 8 seeds; k_pp 0.4 and 0.7 (V) | below 1.6 | 1.498; 1.504 to 1.515; 1.522 and 1.568 | 1.505; 1.506 to 1.526; 1.527 and 1.577 | -0.007; -0.002 to -0.011; -0.005 and -0.009 |

## Large-signal runs of the npn13G2

Until commit 31d8587 the large-signal figures moved when the time step was refined, and kept
moving down to 0.00625 ps. The cause is two faults in ngspice 45's VBIC load routine, which the
kit's npn13G2 uses, found on one transistor (`make npn-study`, `doc/failures.rst`):

- The transient Jacobian leaves out the transcapacitances, chiefly the derivative of the
  base-emitter diffusion charge with respect to the base-collector voltage. In saturation Newton
  then converges slowly, and at the default reltol of 1e-4 it stops with an error whose charge
  current grows as the step shrinks. At 60 GHz and full drive this moved the average base
  current through the ballast, and so the bias, by tens of millivolts.
- The epi charge (qco times Kbcx) has its companion conductance stamped without the matching
  current term, which leaves a conductance of a0/h times dQbcx/dVbcx from the intrinsic base to
  the extrinsic collector. It draws a base current that no model term asks for, doubles with
  each halving of the step, and grows with temperature.

A 60 GHz large-signal run of the npn13G2 therefore needs reltol 1e-7, with trtol raised by the
same factor so that the step control stays where it was, and a step of 0.1 ps with trap. There
the figures converge on a study copy of the card with qco at zero: halving the step moves every
figure less than the halving before, and by less than a third of 5 mV, 0.02 dB, 0.1 points of
PAE, 0.1 ns and 0.2 dB of harmonic level. A finer step does not help on the kit's card, whose
epi-charge fault grows as the step shrinks, so the kit's card does not converge under step
refinement in ngspice 45. Every bench runs the kit's card as it is, and `make converge` gives
the converged figures and how far each CI figure sits from them. The settings are one table,
`sacpa/transient.py`:

| Setting | Method | reltol | Step and ceiling | Used by |
|---|---|---|---|---|
| large_signal | trap | 1e-7 (trtol 7000) | 0.1 ps | `pout4`, `pout7`, the `model` bench's transients |
| wake | trap | 1e-7 (trtol 7000) | 0.2 ps | `wake` |
| preset | gear | 1e-3 | 1 ps | the 3 ns runs that preset the thermal nodes |
| dc, pd | gear | 1e-4 | 10 ps, 50 ps ceiling | `dc`, `pd` |
| odd | trap | 1e-3 | 0.2 ps | the anti-phase kick of `odd` |

The `wake` setting is the cheapest that converges for the wake-up time (10.126, 10.119, 10.116
and 10.115 ns for the first rise at ss_cold, VDD12 1.08 V, at 0.4, 0.2, 0.1 and 0.05 ps on the
study copy, before the changes of this revision). Every post checks the time vector that it
reads against its bench's setting, its largest step and its point count, and fails the run
otherwise.

## 3 dB compression point

The specification opens with at least 10 dBm into 50 ohm at 3 dB compression. The locked row
`p3db` holds it at every corner from the behavioural model, whose figures below are from the
`model` bench in the CI run of commit b8c4dfd. ss_cold, where the cells idle at 0.71 of
their tt current, has the lowest point, and its converged figure is in the section above.

| Corner | Model (dBm) |
|---|---|
| tt | 11.93 |
| ss_cold | 10.15 (10.19 converged) |
| ss_hot | 10.16 |
| ff_cold | 13.48 |
| ff_hot | 12.95 |

The transistor sweeps of `make sweep` and `make sweep CORNER=ss_cold` (`pout4` in 1 dB steps
from -20 to 8 dBm available, every block extracted, kit's card at the sign-off setting) were
made on today's circuits, at tt on commit b75294d and at ss_cold in a fresh clone of de16b20,
whose circuits are the same. They give 11.93 dBm at tt and 10.27 dBm at ss_cold at 3 dB
compression (1 dB points 9.68 and 6.64 dBm), with 14.23 and 11.23 dB of small-signal gain, and
their 4 dBm points equal the CI run's `pout4` figures (12.49 and 10.88 dBm). The model gives
11.93 and 10.15 dBm. They are in `doc/compression.csv` and `doc/compression_ss_cold.csv` with
their curves. At ss_cold with the primaries coupled at 0.4, the low end of their estimate,
`pout4` gives 9.68 dBm at 3 dB compression, which is listed in `signoff/pending`
(`doc/crossings.rst`).

![Output power against available input at tt, every block extracted, from make sweep](doc/compression.png)

![Output power against available input at ss_cold, every block extracted, from make sweep CORNER=ss_cold](doc/compression_ss_cold.png)

The behavioural model (`sacpa/model.py`) is fitted at every corner by the `model` bench. One
power cell is cut from the corner's extracted core with its own nets, and the real driver,
input match and splitter drive it at eight levels from -20 to 7 dBm available, while the
splitter's other three windings carry copies of its base current and the combiner's other
three primaries copies of its collector current. At tt the bench also runs the whole
amplifier at 4 dBm available and compares the two. `doc/model.csv` and its plots are from the
`model` runs of `make evm` in a fresh clone of commit de16b20 (`scripts/sweep_model.py
--no-run` on those run folders), whose printed figures equal those of the CI run of b75294d at
every corner, with the tt transistor sweep above laid over the compression curves.

## Eight-way variant

The eight-way variant doubles the cells with a second half, so that it gives 3 dB more output at
the same compression. Each half is the four-way chain up to its collectors (`sacpa_half` in
`spice/sacpa8.spice`): a driver with its two mirror leaves, its 6 ohm feed and its trap, the 1:4
splitter, the drawn core with a trap at each collector and its own 1.55 ohm cell feed, and an
enable that clamps its own bias nodes. The two drivers share the match's output and VBD, so both
enables clamp VBD and both act on the one IREF line, which carries 8.6 mA at 27 C with the same
square law, so that each of the twelve mirror references carries what it carries in the
four-way macro. The combiner has four branches, and four secondaries in parallel at RFOUT each
see 200 ohm, so each secondary is the four-way's with its inductance doubled to 1150 pH. Every
primary then sees the four-way's impedance at every frequency in the lumped model (ITR 4.62,
r_cell 28.5 ohm, 1.17 dB).

The drivers move in step, so each sees twice the match's impedance, and the 50 ohm source
must look to each like the four-way's source after its match. A pin winding scaled by half does
that at one frequency only (34 % off at 180 GHz), so the eight-way match steps the source down
in a transformer at the pin (90 pH to 27 pH, k 0.75 and Q 15 like every winding), with cmims
across the pin and the secondary, and keeps a series cmim and a base winding after it
(`spice/sacpa8_passives.spice`, `doc/failures.rst`). Its windings lose about 0.5 dB more than the
four-way's match, which shows in S21 and in the model's input gain.

Each cell therefore sees the four-way macro's drive and load, and the `model` bench's stage laws,
fitted at each corner on the four-way chain, give the eight-way amplifier as well: a small-signal
run of both top levels gives the eight-way match's gain to the driver bases over the four-way's
(-3.52 to -3.55 dB over the corners, against -3.01 dB for a lossless match), the eight-way combining from primary
current to RFOUT over the four-way's (+3.01 dB), and the weights of the eight cells. The
`impedance8` bench shows at every corner that the source impedance at each cell's base, the load
at each collector and each driver's share of the match's source impedance lie within 5 % of the
four-way macro's at 60, 120 and 180 GHz.

The variant's rows are the project's own and sit in `signoff/sacpa.toml` after the four-way rows.
The large-signal rows run where the four-way rows bind (output and PAE at ss_hot, DC power at tt,
the crest at ff_cold as a cold run and a preset hot run like `pout7`), and the short benches and
the model's 3 dB point at every corner. The figures below are from the CI run of commit 26688b9,
on the top level with every block extracted (capacitance only), except the 3 dB point, which is
the model's from the same run. The output and PAE at tt are the figures that the run's `pout8`
printed beside its DC power row. Single `signoff sim` runs of the same circuits, one bench and
corner at a time, gave the same figures to the last printed digit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output at 3 dB compression, model (dBm) | at least 13 | 14.94 | 13.16 | 13.17 | 16.49 | 15.96 |
| Output power, 7 dBm available (dBm) | at least 13 at ss_hot | 15.44 | | 13.25 | | |
| PAE at 7 dBm available (%) | at least 8 at ss_hot | 17.0 | | 9.1 | | |
| DC power at 7 dBm available (mW) | at most 240 at tt | 176 | | 177 | | |
| Peak Vce, 10 dBm, 0.945 V, VDD12 1.32 V (V) | below 1.6 at ff_cold | | | | 1.498 | |
| S21 at 60 GHz (dB) | at least 9 | 13.75 | 10.74 | 9.44 | 17.28 | 16.62 |
| S11 at 60 GHz, stretch (dB) | at most -10 | -14.5 | -14.7 | -14.9 | -10.6 | -12.3 |
| Rollett K, enabled, least | above 1 | 4.86 | 5.93 | 9.58 | 2.55 | 4.24 |
| abs(Delta), enabled, largest | below 1 | 0.701 | 0.709 | 0.696 | 0.706 | 0.690 |
| Rollett K, powered down, least | above 1 | 9.33 | 12.89 | 13.06 | 6.80 | 6.78 |
| abs(Delta), powered down, largest | below 1 | 0.782 | 0.775 | 0.775 | 0.789 | 0.789 |
| Odd modes, least Re(Z) at a collector (ohm) | above 0 | 1.34 | 1.35 | 1.34 | 1.34 | 1.34 |
| Anti-phase kick, late over early | at most 0.1 | 8.5e-05 | 7.2e-05 | 1.1e-04 | 6.8e-05 | 1.0e-04 |
| Spread of the eight cells' DC currents (%) | at most 10 | 5e-10 | 4e-10 | 0 | 2e-09 | 4e-10 |
| Spread of the two drivers' DC currents (%) | at most 10 | 1e-10 | 0 | 0 | 2e-10 | 0 |
| Power-down current, VDD12 1.32 V (uA) | at most 20 | 0.013 | 0.002 | 0.006 | 0.035 | 0.121 |
| Cells' source and load impedances, off the four-way's (%) | at most 5 | 0.89 | 1.12 | 0.95 | 0.60 | 0.53 |
| Drivers' source impedance, off the four-way's (%) | at most 5 | 3.72 | 4.69 | 4.69 | 3.73 | 3.72 |

The odd-mode rows take three patterns of the eight cells: a cell against its neighbour, a branch
against the other in each half, and one half against the other, whose secondaries then hold
RFOUT at 0 V. The lumped passives at tt (`passives8`) give an ITR of 4.624, r_cell 28.55 ohm,
1.169 dB of combiner loss and 0.560 dB of splitter loss, against 4 to 5, 25 to 30 ohm (the
project's window), 1.5 dB and 1.2 dB. For the bank-off mode that is to follow, the bench also
drives bank A alone with bank B's collectors at 80 or 120 fF: bank A's worst cell then sees 22.9
or 20.5 ohm and the combiner loses 2.03 or 2.21 dB (`signoff sim` at tt after commit 26688b9,
lumped model). The smallest margins are the model's 3 dB point at ss_cold
and ss_hot (13.16 and 13.17 dBm), which is the four-way's plus 3.01 dB, the output at ss_hot
(13.25 dBm) and the drivers' source impedance at the slow corners (4.69 %).

`make sweep8` runs the rest of the variant's table outside CI and records it in
`doc/eightway.rst` (at commit de16b20, 399 CPU minutes on machine C; `signoff sim` of the top
level with every block extracted on the kit's card at the sign-off setting, the 3 dB point from
the model and the passives lumped): every eight-way bench at
every corner, the output, PAE and crest with the four-way's eight mismatch seeds and at k_pp 0.4
and 0.7 where they bind, the wake-up at every corner and both VDD12 limits (`benches/wake8.sp`,
7 dBm available), the model against a transistor run at 7 dBm available at tt, and the
transistor compression sweep at tt from -17 to 11 dBm available. Every figure is met, and at the
corners that CI runs each equals CI's. The smallest margins on the kit's card are the output at
ss_hot with the primaries coupled at 0.7 (13.11 dBm) and with mismatch (13.15 dBm), the PAE at
k_pp 0.4 (8.57 %) and the crest at k_pp 0.7 (1.568 V). The wake-up is 10.38 ns at most (ss_cold,
1.08 V), the model lies 0.03 dB above the transistors at tt, and the transistors' 3 dB point at
tt is 14.94 dBm, as the model's. Their converged figures are in "Converged figures" above.

![Eight-way output, gain and PAE against available input at tt, every block extracted, from make sweep8](doc/compression8.png)

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of
the tree, and the named row must then fail.

| Patch | Slip | Caught by |
|---|---|---|
| `winding_polarity.patch` | cell 1's combiner primary wound the other way | combiner_loss, `signoff/sacpa.toml` |
| `trap_on_wrong_collector.patch` | cell 3's second-harmonic trap hung on cell 2's collector | cell_phase_spread (own row), `signoff/sacpa.toml` |
| `eight_way_secondary.patch` | half B of the eight-way combiner left with the four-way's secondary | itr8 (own row, ITR 3.65) and r_cell8, `signoff/sacpa.toml` |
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
| IREF | bench | reference current sunk by the macro, 4.3 mA at 27 C (8.6 mA in the eight-way variant), as the square of absolute temperature |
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
| eight-way half: driver with its mirror, feeds and traps, splitter, core, enable | `spice/sacpa8.spice` (`sacpa_half`) | BD VBD C1..C4 VC VCC VDD12 VSS EN IREF |
| eight-way input match and combiner | `spice/sacpa8_passives.spice` | see `doc/passives.rst` |
| eight-way top | `spice/sacpa8.spice` | RFIN RFOUT VCC VDD12 VSS EN IREF |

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
sine with the same trough. About 1.55 ohm of rppd feeds the four primaries and about 6 ohm the
driver, so the collectors sit lower where the stages draw the most current.

## Layout

Each active block is drawn by a short Magic script of its own under `mag/`, and the scripts
share one file of procedures, `mag/sacpa_lib.tcl` (boxes in tile coordinates, metal stacks,
via towers, pins, kit PCells made one at a time by `mag/sacpa_pcell.py`, and the power
transistor with its ballast, bypass and series damping that the core and the driver both
use). Every wire is drawn by the scripts. Each block is clean in the kit's DRC and matches its
schematic in LVS, and Magic extracts it with capacitance only (`signoff run
signoff/core.toml`). The kit's deck passes an N+ active area under latch-up rule LU.b as soon
as any part of it lies within 20 um of a substrate tie, so the distance from every part was
measured once, on the layouts of commit 6115bf6, with a KLayout script that is neither in the
project nor in CI: at most 7.95 um in the enable and 2.10 um in the other blocks.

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
instances. A well tie runs down beside the pulse pair, and a substrate tie between the two
driver clamps, whose far ends would otherwise lie more than 20 um from their rail's tie
(latch-up rules LU.a and LU.b).

| Block | Script | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| power core | `mag/sacpa_core.tcl` | 472.0 x 73.2 | 34,565 | 554 |
| driver | `mag/sacpa_drv.tcl` | 84.1 x 56.8 | 4,777 | 120 |
| bias mirror (placed twice) | `mag/sacpa_bias.tcl` | 41.0 x 47.0 | 1,927 | 28 |
| enable | `mag/sacpa_en.tcl` | 50.9 x 48.5 | 2,470 | 90 |

Sizes are from the scripts, areas and wiring capacitance from `signoff run signoff/core.toml`
in the CI run of commit b8c4dfd. The enable was 64.2 x 13.2 um, 854 um2 and 74 fF with its
fingers side by side. The extraction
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

and `make typical8` does the same for the eight-way variant's benches.

The tests:

    make test

`make signoff` runs the whole sign-off of `signoff/sacpa.toml`, and `signoff run
signoff/core.toml` that of the drawn core. These targets are not part of CI, and their results
are recorded here and in the datasheet:

| Target | Makes | Runs |
|---|---|---|
| `make converge` | `build/converge/converge.csv` | every binding row at its worst corner as sign-off runs it, then again at half and twice the step on the kit's card and the study copy (about 8 CPU hours for the four-way cases); its eight-way cases are `pout8` at ss_hot (with the eight seeds and k_pp 0.4 and 0.7) and tt and `crest8` at ff_cold (with the seeds and crossings) |
| `make converge8` | `build/converge8/converge.csv` | the eight-way cases alone, rerunning the run folders of the last `make sweep8` in place of their own `signoff sim` runs |
| `make npn-study` | `build/npn_study/npn_study.csv` | one npn13G2 at 60 GHz over 56 integration settings (about 10 CPU minutes) |
| `make enable-timing` | `build/enable_timing/enable_timing.csv` | EN pulses of 3 ns down to 0.1 ns at ss_cold and ss_hot, both VDD12 limits (about 40 CPU minutes) |
| `make sweep`, `make sweep CORNER=ss_cold` | `doc/compression.csv`, `doc/compression_ss_cold.csv` and their plots | `pout4` in 1 dB steps from -20 to 8 dBm available; fails when the output at 3 dB compression is below 10 dBm |
| `make sweep8` | `doc/eightway_rows.rst`, `doc/eightway_runs.rst`, `doc/compression8.csv` and `.png` | the eight-way figures that CI does not run (`doc/eightway.rst`) |
| `make sweep-model` | `doc/model.csv`, `doc/model_compression.png`, `doc/model_acpr.png` | the `model` bench at the five corners side by side |
| `make evm` | `doc/evm_tables.rst`, `doc/evm.png`, `doc/evm8_tables.rst`, `doc/evm8.png` | the `model`, `sp` and `sp8` benches at the five corners side by side, a `.noise` run of each top level at each, and the EVM budget of `sacpa/evm.py` for both variants |
| `make datasheet-figures` | `doc/sparams.png`, `doc/stability.png`, `doc/wake.png`, `doc/pout_pae.png`, `doc/datasheet_figures.csv` | `sp` and `sp_pd` at five corners, `wake` at tt and ss_cold, `pout4` sweeps at ss_hot and ff_cold, `dc` at tt, `pd` at ff_hot |
| `make schematics` | `doc/schematic_*.png` | xschem in batch, then ImageMagick's SVG renderer with the DejaVu Sans font |
| `make block-diagram` | `doc/block_diagram.png` | matplotlib only |
| `scripts/datasheet_rows.py VALUES` | `doc/datasheet_rows.rst` | none: it reads `spec/values.csv` of a `signoff run` |

## Run times

`.ci/run` was run in fresh clones, each with an empty HOME and a fresh build folder, one after
the other, on 8-core machines: machine A in an earlier session, machine B in the sessions of
commits 5b12f83 and 1b39c4a, and machine C in the session of the eight-way variant. Runs are
compared only on one machine, because B and C may differ.
CPU minutes are the user and system time of `.ci/run` and everything that it waited for
(`/usr/bin/time -v`). The review of 31d8587 measured it at 275 CPU minutes on its machine, and
the last CI run on the slowest machine that CI has run on took 621 CPU minutes and 92 of CI's
120 minutes, so that machine takes about 2.4 times machine A's CPU time and 2.3 times machine
B's and C's.

| Commit | Machine | Beside it | Wall time | CPU minutes | Sign-off |
|---|---|---|---|---|---|
| 31d8587, the last commit before this work | A | two single-threaded ngspice runs of a helper | 45 min 36 s | 250.2 | core PASS, sacpa OPEN on the wake row |
| 31d8587 again | A | nothing | 38 min 9 s | 252.1 | core PASS, sacpa OPEN on the wake row |
| b8c4dfd | A | nothing | 38 min 15 s | 254.8 | core PASS, sacpa PASS |
| 5b12f83 | B | a few runs of under a CPU minute in all (pytest of one file, two short ngspice runs) | 41 min 28 s | 280.1 | core PASS, sacpa PASS |
| 31d8587 | B | for 6 of its 39 minutes, one single-threaded Python run (5.2 CPU minutes) | 39 min 14 s | 263.2 | core PASS, sacpa OPEN on the wake row |
| 130723c (the benches of 5b12f83, the EVM budget added) | B | nothing | 39 min 38 s | 264.0 | core PASS, sacpa PASS |
| 635e9f2 (documents after 130723c) | B | nothing | 38 min 55 s | 259.7 | core PASS, sacpa PASS |
| 1b39c4a, the last commit before the eight-way variant | C | for 15 of its 39 minutes, numpy fits of the eight-way match on one core (about 7 CPU minutes) and a pip install at the lowest priority | 39 min 24 s | 256.7 | core PASS, sacpa PASS |
| 26688b9, the eight-way variant | C | nothing but text edits | 39 min 13 s | 265.8 | core PASS, sacpa PASS (49 rows, 3 faults) |

The eight-way variant may take at most 1.15 times the CPU of 1b39c4a, side by side on one
machine. On machine C it took 265.8 CPU minutes against 256.7, 1.035 times as much (9.1 CPU
minutes more), which meets the bound with room for the 6 % that two runs of the same benches
differ by. Its benches' folders took 1,008 s in that run (`crest8` 463, `pout8` 387 at ss_hot and
tt, `odd8` 107, the other six 51), and the four-way benches' folders about 960 s less than in
the run of 1b39c4a, which is that spread. On the slowest CI machine the run projects to 611 CPU
minutes (2.3 times) and, at the ratio of wall to CPU time of CI's last run there (92 over 621),
to 91 of CI's 120 minutes, under the bound of 110. Its longest runs there would be `wake` at
ff_hot, VDD12 1.08 V (640 s here, about 25 minutes, with `minutes = 45` on its bench), `pout7`
at ss_hot (485 s, about 19) and `crest8` (463 s, about 18), all under signoff's 30 minutes.

Before the eight-way rows were fixed, one eight-way run was timed alone on machine C: `pout8`
at ss_hot took 608 CPU s (10 min 7 s), 3.4 times the four-way `pout4` run at the same corner,
where twice was expected. ngspice's default sparse solver fills in badly on the eight-way
matrix. With KLU the same run took 188 CPU s and printed the same figures, and the first
nanosecond of it gave records equal to the ten digits that wrdata keeps, so every eight-way
deck takes KLU (`sacpa/runs.py`, `benches/odd8.sp`). KLU also cuts the first nanosecond of the
four-way `pout4` run from 11.7 to 7.5 CPU s. It was left out of the four-way benches, which the
eight-way variant leaves as they are, and it is the next lever for their sign-off time.

Side by side on machine A, b8c4dfd took 254.8 CPU minutes against 252.1 for 31d8587, 1.1 %
more. Side by side on machine B, 5b12f83 took 280.1 against 263.2, 6.4 % more, 16.9 CPU
minutes, and 130723c, whose benches are those of 5b12f83, took 264.0 right after them, 0.3 %
more than 31d8587. Two runs of the same benches on one machine thus differ by 6 %, more than
the difference to be measured, so the limit of no more CPU than 31d8587 is not shown to be
met: the runs put the new benches between 0.3 and 6.4 % above it. The aim of 0.7 of it is
missed by about 80 to 100 CPU minutes. The sign-off time stands in `signoff/pending` as a row of
our own with these figures. Every large-signal bench now runs the converged setting, which
costs about 1.8 times the CPU per simulated nanosecond, and the levers below paid for most of
it.

Where the time goes, from the run folders of the two runs on machine B (each folder's first
file creation to its last write, so with 8 runs on 8 cores about its CPU time):

| Bench | Runs | 31d8587, folder time (s) | 5b12f83, folder time (s) | Longest run of 5b12f83 (s) | Projected on the CI machine (min) |
|---|---|---|---|---|---|
| `pout7` | 15 | 6,979 | 7,039 | 540 (ss_cold) | 21 |
| `wake` | 10 | 6,054 | 5,202 | 716 (ff_hot, VDD12 1.08 V) | 28 |
| `pout4` | 15 | 1,851 | 2,756 | 212 (ff_cold) | 8 |
| `model` | 5 | 762 | 1,521 | 454 (tt) | 18 |
| the other seven | 31 | 131 | 87 | 13 | 1 |

`pout7`, split and preset, costs what it did at the old setting, and `wake` costs 14 % less,
while `pout4` and the `model` bench, already preset before, cost 1.5 and 2 times as much.
Every run stays under signoff's 30 minutes on the CI machine by this projection, but the
longest `wake` run comes to about 28, so the `wake` bench sets `minutes = 45` in
`signoff/sacpa.toml` with that reason. The whole of CI projects to about 660 CPU minutes and,
at the ratio of wall to CPU time of its last run there, 98 of its 120 minutes.

What each lever bought, from single runs:

| Lever | Run | Before | After |
|---|---|---|---|
| the enable's 17 transistors drawn as one finger each (17 extracted MOS instances in place of 57) | `wake` at ss_hot, VDD12 1.08 V, trap 0.2 ps, machine A | 661 CPU s | 426 |
| the same | the first 6 ns of `pout7` at ff_cold, machine A | 31.0 CPU s (19.5 with the enable as schematic) | 19.7 |
| `pout7` as a cold run of 12 ns, a 3 ns preset of the thermal nodes at gear, reltol 1e-3 and 1 ps, and a hot run of 720 periods with the enable's fall, the 2 ns gap and the second rise | `pout7` at ff_cold, at the converged setting, machine A | one run of 2000 periods past the wake-up, about 1.8 times the CPU per simulated nanosecond of the old setting (not run whole) | 405 CPU s (139 cold, 15 preset, 250 hot) |
| the cold run of `pout7` 9 ns in place of 12 at the fast corners, where the wake-up and its crest are over by about 8 ns (12 of the bench's 15 runs) | the cold runs at ff_cold and ff_hot, machine B | 159 and 172 s at 12 ns (three runs side by side) | 108 to 131 s in the CI run of 5b12f83, about 540 CPU s over the bench; every row's figure unchanged |
| the `wake` bench at 0.2 ps, the cheapest step at which the wake-up converges | the first rise of `wake` at ss_cold, VDD12 1.08 V, study copy, with the enable of before, machine A | 550 CPU s at 0.1 ps | 308 at 0.2 ps (the whole `wake` run there now takes 363) |
| `pout4` and the `model` bench preset from a 3 ns run and run 720 periods, a second settling try continuing from the thermal nodes that the first reached | `pout4` at ss_hot, machine A | 2000 periods from cold | about 150 CPU s |
| KLU in place of ngspice's default sparse solver, eight-way decks only | `pout8` at ss_hot, machine C | 608 CPU s | 188 CPU s, every figure the same |
| the same | `odd8` at tt, machine C | 61 s | 27 s, the same impedances and a kick ratio of 8.48e-05 against 8.50e-05 (its setting is reltol 1e-3) |

The converged setting (trap, reltol 1e-7, 0.1 ps, against gear, reltol 1e-4 and a 0.4 ps
ceiling before) costs about 1.8 times the CPU per simulated nanosecond of a whole-amplifier
run. Every row, corner, mismatch seed, planted fault and settling threshold is as before.
The next lever would preset the bias nodes of `pout4` and the `model` bench with their thermal
nodes, so that their runs settle electrically sooner and can be shorter. It was not tried.

`make typical` took 12 min 36 s of wall time and 57.5 CPU minutes in a fresh clone of 5b12f83
with an empty HOME on machine B, its build included, with nothing else running, and every
row that it printed was met.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `sacpa_cell`, `sacpa_drv`, `sacpa_bias`, `sacpa_en` |
| `spice/` | hand-written levels above: core, passives, top |
| `mag/` | one Magic script for each drawn block, their shared procedures, the PCell helper and the picture script |
| `benches/` | the decks, posts and scripts that signoff runs (`wake8` only under `make sweep8`) |
| `scripts/` | the scripts of the make targets in "Using it" and the decks that only they run (`.noise` runs, the npn13G2 step study), and `sweep8.toml`, the configuration of `make sweep8` |
| `sacpa/` | Python measurements (output power, PAE, harmonics, K and Delta, settling, wake-up, DC currents, the eight-way impedances against the four-way's), the behavioural model with ACPR and its eight-way form, and the EVM budget |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | sign-off configurations, the locked limits copies, the pending list |
| `doc/` | the datasheet, review table, failure notes, passives, crossings, the EVM budget, and the plots that the datasheet shows |
