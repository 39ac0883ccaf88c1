Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from the schematic
netlists in ngspice unless a note says otherwise.

Whole-amplifier gain peak near 43 GHz
-------------------------------------

The first whole-amplifier ``.sp`` run at tt had Rollett K down to -4.4 near 30 GHz, |Delta|
up to 8.4 and a gain peak of 40 dB at 43 GHz, with only 6.7 dB at 60 GHz. The input match
(150 pH shunt winding against about 600 fF of driver input) resonated at 17 to 35 GHz, and
each common-emitter stage alone has K of 0.45 at 60 GHz. We retuned the match and splitter
on a grid of ``.sp`` runs and added a series rsil of about 12 ohm in each instance's RF base
path. The tt run then gave S21 of 18 dB, K of 1.3 or more and |Delta| under 0.75 from 1 to
120 GHz, and K stayed above 1.19 at ss_cold, ss_hot and ff_hot.

Input match that cannot reach 50 ohm
------------------------------------

The planned match, a series cmim at the pin and a shunt winding at the driver base, gave S11
of -3 to -4 dB at best. The driver base is about 4 ohm plus 435 fF in series form, whose
parallel resistance is under 50 ohm, and a shunt element at the base can only lower it. We
added a second shunt winding (60 pH) at the pin, so the base winding first tunes the base
capacitance and the series cmim and pin winding then step the real part up to 50 ohm.

Mirror ratio low by a quarter
-----------------------------

With a 5 kohm reference-path resistor the macro drew 40 mA from VCC for 3 mA of IREF, against
the 55 mA that the area ratio gives. The cells' base current drops about 1.2 kohm of ballast
(per-instance and mirror) while the reference transistor's own base resistor was a quarter
of the matched value. We set it to about 23 kohm (the stage's base resistance times the area
ratio of 20), which brought the ratio to 18.

Match values overridden at the top level
----------------------------------------

The first sign-off runs gave S11 of -8.3 dB at tt where the tuning grid had shown -18 dB.
The match instance in ``spice/sacpa.spice`` still carried the first-guess values
(``lm=30p cw=20e-6``) and overrode the tuned defaults of ``sacpa_match``. We took the
overrides out, so the values live in one place.

Peak Vce at 7 dBm (row vce_peak)
--------------------------------

The first full run of ``pout7`` at 0.945 V and 1.32 V gave 1.95 V at ff_hot and 1.88 V at
tt, on the driver, with the cells at 1.75 V at tt. Both stages swing to their supply at
7 dBm, so the collector peaks near 2 VCC less the knee, and at ff_hot the harmonics add
about 0.2 V. At the same time ``pout4`` gave only 8.95 dBm at ss_hot, which we then took for a
chain out of gain. The note "Output power at ss_hot" below gives the cause found later. Both rows together need the cell's fundamental swing to stay between 0.43 V
(10 dBm at ss_hot through the 1.17 dB combiner at r_cell of 28.6 ohm) and about 0.5 V
(1.6 V less 0.945 V less the harmonics at ff_hot). That is a window of 1.6 dB across
process, temperature, supply and 3 dB of drive, for a chain whose small-signal gain moves
by 9 dB between ss_hot and ff_hot. A second-harmonic trap at the collector does not fit,
because at this ITR the combiner takes at most about 120 fF of collector capacitance and the
cell already brings 86 fF.

We tried three changes, each with 6 ns runs of the whole amplifier at ss_hot (4 dBm) and
ff_hot (7 dBm, 0.945 V and 1.32 V). The 6 ns runs are not thermally settled, so their figures
are for comparison only.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cells, ff_hot
     - Driver, ff_hot
     - Pout, ss_hot
     - Result
   * - none (first cut)
     - 1.87 V
     - 1.94 V
     - 8.96 dBm
     -
   * - 1: per-instance ballast five times larger (5.4 kohm), reference resistor matched
     - 1.66 V
     - 1.86 V
     - 7.70 dBm
     - Swing falls equally at both corners, so output power is traded one for one. Reverted.
   * - 2: driver cold end fed through 10 ohm of rsil from VCC, reference current
       proportional to absolute temperature (4.3 mA at 85 C)
     - 1.78 V
     - 1.29 V
     - 9.03 dBm
     - The driver now clips about 0.2 V below VCC and stays far below 1.6 V. Kept.
   * - 3: as 2 with 20 ohm
     - 1.64 V
     - 0.98 V
     - 7.78 dBm
     - The driver clips at ss_hot too, and lower there than at ff_hot, while the cells'
       gain still differs by 1.75 dB between the two corners. Not kept.

With attempt 2 and the corrected match, the full sign-off run gives 1.79 V at ff_hot and
8.86 dBm at ss_hot. Both rows stay open in ``signoff/pending``. A fix probably needs a limiter
whose level does not follow the process, or a cell whose gain does, and neither fits the
first cut.

Output power at ss_hot
----------------------

The first landing gave 8.86 dBm at ss_hot with 4 dBm available. The chain was not short of
gain. Runs of ``pout4`` at ss_hot showed a clipping driver and under-driven cells: a cell
collector had a DC level of 0.836 V, a fundamental of 0.380 V and a trough of 0.41 V, while
the driver collector sat at 0.536 V with its trough at 0.24 V. The driver drew 28.6 mA at
ss_hot against 18.3 mA at tt, while the cells stayed near 11.2 mA. Two things pushed it
there:

- The six mirror references share the IREF line, and the driver's base network per emitter
  unit (about 21.5 kohm) was smaller than the cells' (about 24.8 kohm). Where beta falls, the
  base current's drop then favours the driver, and the driver's quasi-saturation lowers its
  beta further.
- The 10 ohm feed of the driver was rsil, whose sheet resistance is 14 % higher at the wcs
  corner and rises by 0.31 %/K, so it was about 13 ohm at ss_hot and dropped 0.38 V. The
  driver's base-collector junction was forward-biased by 0.27 V.

We lengthened the driver's ballast from 2 to 2.6 um, so every stage has the same base network
per unit, and made the feed about 5 ohm of rppd, whose resistance hardly moves with
temperature. The ``dc`` bench now gives a driver current of 1.49 to 1.50 times the mean cell
current at every corner (row ``drv_cell_ratio``), and ``pout4`` at ss_hot gave 10.85 dBm with
the reference change below.

Rollett K at ff_cold
--------------------

At the new ff_cold corner the ``sp`` bench gave S21 of 25.7 dB and K of 0.06 at 46 GHz, with
abs(Delta) of 1.05. The series base resistors of the driver and the cells were rsil. Its sheet
resistance is lowest at the bcs corner (6.02 against 7.98 ohm per square at wcs) and it falls
at cold, so the damping was weakest exactly where the gain was highest. A longer rsil closes K
at ff_cold but costs as much gain at ss_hot (with 3 um instead of 1 um in the cells, K 0.63 at
ff_cold and S21 7.5 dB at ss_hot). We changed them to wide rppd, whose spread is smaller and
whose temperature coefficient is near zero: 20 um by 0.5 um in the cells and 11 um by 0.5 um
in the driver, about 10 and 15 ohm. On the schematic K is then 1.16 at ff_cold with S21 of
10.74 dB at ss_hot.

Reference current
-----------------

With the fixes above and a reference proportional to absolute temperature, ``pout4`` gave
10.1 dBm at ss_hot in 8 ns comparison runs. A reference that rises as the square of absolute
temperature gave 10.24 dBm at ss_hot but 9.99 dBm at ss_cold (settled ``signoff sim`` runs),
because the cells then idle at 0.71 of their tt current at -20 C. We kept the square law and
raised the reference from 3.6 to 4.3 mA at 27 C. That gave 10.85 dBm at ss_hot and 10.49 dBm
at ss_cold, a DC power of 105 mW at tt, and K of 1.16 at ff_cold, because the input match
moves less at the higher current.

Peak Vce at 7 dBm, second round
-------------------------------

After the changes above, ``pout7`` at ff_cold gave 2.09 V on the cells and 1.71 V on the
driver. The cells' swing then had to be bounded by something that does not follow the gain,
which spans 10 dB from ss_hot to ff_cold. Each attempt below was run as the project's
``pout4`` (ss_hot, 4 dBm) and ``pout7`` (ff_cold, 7 dBm, with its enable edges) decks on the
schematic netlists, each run settled by the project's rule, with the change applied to a
copy of the netlist.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pout, ss_hot
     - Cells, ff_cold
     - Driver, ff_cold
     - Result
   * - none (the design above)
     - 10.85 dBm
     - 2.09 V
     - 1.71 V
     -
   * - 1: about 2.5 ohm of rppd feeding the four primaries' cold ends together
     - 9.49 dBm
     - 1.65 V
     - 1.71 V
     - The cells' mean current rises only 1.5 times more at ff_cold and 7 dBm than at ss_hot
       and 4 dBm, so the drop that holds ff_cold down costs ss_hot its margin. Not kept alone.
   * - 2: ballast doubled in every stage (cells 4 um, driver 4.6 um, reference resistor 85 um)
     - 11.14 dBm
     - 2.05 V
     - 1.70 V
     - The bias falls under drive only as far as the ballast drop allows, and at 1.08 V on
       VDD12 the reference line has a few tens of millivolts to spare. Not kept.
   * - 3: a series cmim and winding from each cell collector to VSS, resonant near 120 GHz
       (30 fF, 59 pH), a 20 fF trap at the driver collector, and about 1 ohm of rppd feeding
       the primaries
     - 10.66 dBm
     - 1.61 V
     - 1.62 V
     - The crest at ff_cold had been 0.6 V above a sine with the same trough, from the second
       harmonic that in-phase cells add. The traps take most of it, and the feed takes the
       rest where the cells draw the most. The peaks left were transients: the cells 1.60 V
       about 3 ns after the enable rises, while the transistors are still cold, and the
       driver 1.62 V just after the enable falls. Kept.
   * - 3 with a driver clamp five times wider
     - 10.55 dBm
     - 1.60 V
     - 1.60 V
     - The driver spends less time half biased with its drive on. Kept.

The traps live in their own subcircuit, ``sacpa_trap``, outside the combiner, so the
``passives`` bench still measures the combiner alone.

Crest at the k_pp crossings
---------------------------

With the core drawn a second time, with half the wiring capacitance on its collectors and
bases, ``signoff run`` gave 1.609 V at ff_cold (driver, 3 ns after the enable rises), and the
crossing runs at k_pp = 0.4 and 0.7 gave 1.602 V (driver) and 1.617 V (cells). Less
capacitance left more gain at ff_cold, and k_pp = 0.7 raises r_cell to 36.6 ohm. We raised
the cell feed from about 1 to 1.3 ohm and the driver feed from about 5 to 6 ohm. Runs of the
``pout7`` deck on the extracted core then gave 1.593 V at k_pp = 0.7 and 1.554 V at 0.4, and
``pout4`` at ss_hot gave 10.30 dBm, so output power at ss_hot paid about 0.15 dB for it. The
sign-off figures after the change are in the README.

Model cell driven through the wrong source impedance
----------------------------------------------------

The first cut of the model bench drove the single cell through the splitter's impedance at
one side winding, found by a current into that base alone with the other three bases
terminated. At tt that gave 2.5 + j1.7 ohm. The four side windings are coupled (k_pp 0.56
within a branch, 0.75 to the middle winding), and in use all four bases draw in phase, so a
cell sees the splitter's in-phase impedance instead, 7.6 + j0.8 ohm with equal currents into
all four bases. The bench now finds it that way. The error was seen in the AC run's printout
before any fit was made, so no figure came from the single-port source.

Model phase law that could not turn back
----------------------------------------

The model's AM-PM was first the rational law of the modified Rapp model, A x^q1 / (1 +
(x/B)^q2), which rises and then falls back towards zero but never changes sign. In the first
``make sweep-model`` run (the ``model`` bench at five corners) the driver at ff_cold moved
+5 degrees and then -7 degrees over its eight drive levels, the fit missed by 3.04 degrees
against the bench's 3 degree bound, and the bench failed there. The phase is now an even
polynomial in the drive, c1 u² + c2 u⁴ + c3 u⁶, fitted by linear least squares. The same
run's data then fitted within 1.23 degrees at ff_cold and 0.27 degrees elsewhere. The
polynomial holds only over the fitted drive range, so the model's curves stop at 7 dBm.

Cell weights that hid the loss of a phase spread
------------------------------------------------

The model bench first divided each cell's base voltage and primary current by their complex
mean over the four cells. With the planted trap slip at ss_hot (``signoff sim`` of the
``model`` bench on a patched copy) the four cells spread by 50 degrees, yet the model's output
at 4 dBm stayed at 10.20 dBm, because dividing by the complex mean restores the combined sum
whatever the spread. The weights are now taken about the mean magnitude at the mean phase, so
a spread keeps its combining loss. The same run then gave 9.77 dBm, against 10.21 dBm without
the slip. Without the slip the weights differ from one by under 0.01 dB and 0.02 degrees, so
no figure of the correct circuit moved.

Driver crest at wake-up
-----------------------

With the driver drawn (33.7 fF of wiring on its collector and 21.7 fF on its input, against
the 10 and 8 fF that the schematic had estimated), a wake-up run of the ``pout7`` sequence at
ff_cold, 0.945 V and VDD12 1.32 V gave a driver crest of 1.584 V, 3 ns after the enable. The
waveforms showed why. The driver's bias node and the cells' bias nodes all charge from the
reference line through their ballasts, so they rise together (0.734 V and 0.742 V at the
crest, against 0.863 V settled). At that moment the cells drew 68 mA against the 113 mA that
they settle at, so the driver swung into a splitter whose bases were still light, from
0.11 V to 1.58 V, where its settled swing reaches 1.30 V.

We delayed the driver instead. A second RC in the enable network (0.5 by 20 um rppd and a
10 by 10 um cmim, reset by an NMOS in power-down) and an inverter make EDB, which falls about
2 ns after the cells' clamps open. The first cut moved the driver's clamp onto EDB. The wake-up
crest fell to 1.49 V, but the driver then crested at 1.625 V 0.4 ns after the enable fell,
because its clamp now closed through the reset and the inverter (the turn-off crest that a
slow clamp gives, noted under the second round above). The clamp on ENB therefore stays as it
was, and a second clamp of the same size on EDB holds the driver's bias down for the delay.
With that, the ``pout7`` deck at ff_cold gave 1.514 V (nominal), 1.522 V (k_pp = 0.4) and
1.584 V (k_pp = 0.7), against 1.55, 1.538 and 1.591 V with the drawn driver and the old
enable. Wake-up takes about 2 ns longer.

A carrier that arrives on an enabled amplifier
----------------------------------------------

One attempt to shorten ``pout7`` (below) started its second run enabled, so that the 20-period
ramp of the 7 dBm carrier arrived at an amplifier already biased and hot. At ff_cold and
k_pp = 0.7 the cells then crested at 1.604 V, 0.37 ns after the ramp (1.533 V at k_pp = 0.56),
because their bias had not yet dropped under the drive. The ``pout7`` sequence of the
specification turns the amplifier on with the carrier present and does not cover this case,
so the row is met as the bench defines it. The case stands open in ``signoff/pending`` with
its figure. A slower carrier ramp, or cells that take their drive-dependent bias drop faster,
would be the place to start.

Sign-off run time
-----------------

Every large-signal run lasted 2000 periods past the ramp from the idle thermal state, so
that self-heating settled. The architecture allows the thermal nodes to be preset, with the
settling test still deciding. ``pout4`` is now a command bench that runs the same circuit
for 180 periods at a relative tolerance of 1e-3, extrapolates each npn13G2 thermal node
(kelvin of rise) to where it was heading with the device's own rth times cth, starts a
720-period run from there, and doubles it once if the test fails. At tt that run took 2.8
CPU minutes against 6.7 for the 2000-period deck on the same netlists, and every figure
agreed to the printed digit (12.54 dBm, 16.51 %, 93.54 mW, HD2 -40.94 dBc, HD3 -20.83 dBc).

The same was tried on ``pout7``, as a cold wake-up run and a hot run preset from its end. It
saved nothing. The cold run must last until the cells' crest has passed its peak, which at
ff_cold and k_pp = 0.7 came 12 ns after the enable, and the hot run must wait about 10 ns
after its own enable for the bias to settle before its settling test, so the two came to
37 ns against the deck's 40 ns. ``pout7`` stays the one cold deck of before. The ``wake``
bench was not changed: its first rise starts cold by definition and needs its 30 ns to
settle.

The converged setting (trap, reltol 1e-7, 0.1 ps) then cost about 1.8 times the CPU per
simulated nanosecond, and the limit of no more sign-off CPU than commit 31d8587 was not
shown met in two attempts. First, with the enable's transistors one finger each, ``pout7`` split into a cold run
and a preset hot run that keeps the enable's fall, ``wake`` at 0.2 ps and the presets of
``pout4`` and the ``model`` bench, commit b8c4dfd took 254.8 CPU minutes against 252.1 on one
machine (+1.1 %). Second, with the cold run of ``pout7`` cut to 9 ns at the fast corners,
where its wake-up and crest are over by about 8 ns (every row's figure unchanged), commit
5b12f83 took 280.1 against 263.2 on another machine (+6.4 %), and a later run of the same
benches (commit 130723c) 264.0 (+0.3 %), so runs differ by more than the difference measured. There ``pout7`` cost what it
did before and ``wake`` 14 % less, while ``pout4`` and the ``model`` bench, which were preset
already, cost 1.5 and 2 times as much. Their runs last 720 periods because the bias nodes take
several nanoseconds to follow the drive. Presetting those nodes with the thermal ones would
let the runs be shorter, and is the next thing to try. The sign-off time stands in
``signoff/pending``.

Output at 3 dB compression at ss_cold (row p3db)
------------------------------------------------

The locked row ``p3db`` asks for 10 dBm at 3 dB compression at every corner from the model.
The model bench gave 9.68 dBm at ss_cold (``make sweep-model`` of commit 91d6f87), while
``pout4`` runs of the transistors at -15, -1, 0, 1, 2 and 3 dBm available put the point near
10.2 dBm. The model's small-signal gain was 0.42 dB above the amplifier's there (11.21 against
10.79 dB), and a 3 dB point read against too high a gain comes out too low.

Drawing the driver moved the transistor figure first. Its extracted wiring took the
small-signal gain at ss_cold to 10.42 dB, and ``pout4`` at -15, 1, 2 and 3 dBm then put the 3
dB point at about 10.5 dBm (7.47 dB of gain at 3 dBm available, 2.95 dB of compression).

The model's cell was the schematic with only its port capacitance from the extraction. The
extracted core's internal base nodes carry about 12.7 fF each to VSS and the bypass cmim
midpoints about 10 fF, which the cell lacked. An AC run of the model's chain against the
whole amplifier showed 0.45 dB (tt) and 0.41 dB (ss_cold) too much gain with the schematic
cell, and under 0.01 dB with cell 1 cut from the extracted core. The linear source that stood
for the splitter was exact at small signal but not at its harmonics (2.2 + j3.9 ohm at 120 GHz
against the 6.6 + j16.4 ohm of its series R and L), which put the ss_cold points 0.09 dB high
at 4 dBm. The bench now drives the cut cell through the real driver, match and splitter. The
model then gave 10.35 dBm at ss_cold against about 10.47 dBm from the transistors, and
12.15 dBm at tt against 12.15 dBm, and with the retuned input match the CI run gives the
figures in the README. The row is met at every corner.

We also tried more cell current at -20 C, because ss_cold idles its cells at 0.71 of their tt
current: a reference of 4.9 mA at 27 C in place of 4.3 mA, on the same square law (3.48 mA at
-20 C). ``pout4`` at ss_cold put the 3 dB point 0.35 dB higher, at about 10.85 dBm, but the
crest of ``pout7`` at ff_cold and k_pp = 0.7 rose from 1.583 to 1.591 V (enable as a
schematic), which leaves 9 mV. The reference was left at 4.3 mA because the row is met
without it.

The drawn enable in every whole-amplifier run
---------------------------------------------

Once the enable network was drawn, ``pout7`` at ff_cold no longer finished within signoff's
30 minutes on a loaded machine, and a run of its first 6 ns took 88 CPU seconds against 51 s
with the enable as a schematic, for the same number of time steps (17,700 and 18,000). The
extraction gives each MOS finger its own instance, 57 of them against the schematic's 21
devices, and each is a PSP model evaluated at every step. The 69 wiring capacitors add
about a fifth of the difference (73 s with them removed). Every whole-amplifier bench pays
this, and it outweighs what the thermal presets saved (see the README's run times). The
clamps and the pulse pair carry eight fingers each on 20 um of width, where two or four
would do for devices that switch only at the enable edges, so fewer fingers are the next
change to make.

Each of the enable's 17 transistors is now drawn as one finger, up to 20 um long, so the
extraction holds 17 MOS instances. The ``wake`` bench at ss_hot and VDD12 1.08 V, one
``signoff sim`` process each on a shared machine, took 410 CPU seconds with the 57 fingers and
276 with the 17 (the second with the wider input and clamps of the next section, which add no
instance). With the transient setting of commit 53ded5d (trap, 0.2 ps) the same deck took 661
and 426 CPU seconds, as two ngspice runs side by side. The first 6 ns of ``pout7`` at ff_cold, as in the paragraph above but on this
machine, took 31.0 CPU seconds with the 57 fingers, 19.5 with that enable as a schematic and
19.7 with the 17 fingers. The 20 um PMOS fingers of the pulse pair reach more than 20 um from the tie in the
VDD12 rail, which the kit's latch-up rule LU.a refuses, so a well tie runs down beside them.
The 20 um NMOS fingers of the two driver clamps reached 21.15 um from the tie in the VSS rail
(drawn layout of commit 3aa435b, the one-off KLayout measurement of the README's layout section),
past the 20 um of latch-up rule LU.b. The kit's DRC deck did not report it, because it passes
an N+ active area as soon as any part of it lies within 20 um of a substrate tie, so a
substrate tie now runs down between the two clamps.

Wake-up rise that the bench could not measure
---------------------------------------------

The ``wake`` bench enables three times, the second time after a gap of only 0.4 ns (half the
pulse timer's RC), so that the timer's reset is tested. In the CI run of commit ada4307, at
ss_hot and VDD12 1.08 V, the output fell by only 0.5 dB in that gap (1.01 V to 0.956 V peak),
so at the second rise it was already within 1 dB of settled. The post treats a rise that
starts within tolerance as no wake-up seen and fails the run, so the row has no figure there.
The other two rises at that point give 8.19 and 8.22 ns. Earlier runs, with the enable as a
schematic and the first input match, saw the output fall by more than 1 dB in the gap at
every corner. Both changed in this revision, and the run was not repeated without each of
them, so which one took the drop away is open. The bias clamps (4 um, two fingers) discharge
the 2 pF decoupling at each bias node with a time constant near the gap itself at 1.08 V, and
the retuned match delivers about 0.8 dB more of the available power at ss_hot, where the output is then
further into compression and less sensitive to bias. The row stood in ``signoff/pending`` for
this.

The cause was the enable's input inverter. Its 2 um PMOS drove ENB, which carries about 73 um
of clamp, shunt and pulse gate, and at ss_hot and 1.08 V ENB had reached only 0.77 V when EN
returned 0.4 ns after falling, so the clamps had hardly begun. A run of the same deck from the
enabled operating point, EN low for 0.4 ns, gave a fall of 0.22 dB (1.065 to 1.038 V), and so
did the ``wake`` bench itself there (1.067 to 1.040 V), both read in the envelope of whole
carrier periods, where the peaks above were read from the CI run's waveform. Such short runs
of 30 CPU seconds therefore served for the study:

.. list-table:: Fall of the output in the 0.4 ns gap at ss_hot and VDD12 1.08 V: the drawn enable of before, then schematics in one finger each with 20 fF on ENB and a 1 um input NMOS (2 um in the last two rows)
   :header-rows: 1

   * - Input PMOS, bias clamps
     - Fall (dB)
   * - 2 um, 4 um (as drawn, extracted)
     - 0.22
   * - 20 um, 4 um
     - 15.3
   * - 20 um, 4 um, driver clamp 40 um
     - 18.1
   * - 20 um, 4 um, shunt 20 um
     - 16.9
   * - 20 um, 4 um, delay reset 8 um and its inverter 8 um
     - 18.3
   * - 20 um, 8 um
     - 24.4
   * - 12 um, 8 um
     - 20.4
   * - 16 um, 8 um
     - 24.5

With ENB fast, the cells' bias nodes are what is left: each 4 um clamp emptied its 2 pF by
only 0.1 V within the gap. The enable now has a 16 um input PMOS, which keeps its finger
within 20 um of the rail's tie, and 8 um bias clamps. The input NMOS went from 1 to 2 um,
because with 1 um and the larger load ENB fell 0.58 ns after EN rose at ss_hot and 1.08 V,
against 0.30 ns before, which would have delayed the pulse. With 2 um and the drawn layout it
falls after 0.21 ns there (0.14 against 0.21 ns at tt). The pulse keeps its timing: from
ENB's fall until END turns MPB off takes 1 to 2.5 % less than before at tt, ss_cold, ss_hot
and ff_cold (3.15 against 3.22 ns at ss_hot and 1.08 V), and EDB, which releases the driver's
second clamp, falls within 0.02 ns of where it did at tt and ff_cold. The ``wake`` bench with
the drawn enable then gives, from ``signoff sim`` outside CI on commit b5217c0 (the post of
2d59bf9, the transient setting of 53ded5d and the 1.55 ohm cell feed of 557a51c):

.. list-table:: Fall of the output in the 0.4 ns gap (``wake_fall2_db``) and wake-up, drawn enable
   :header-rows: 1

   * - Corner
     - VDD12 (V)
     - Fall (dB)
     - Wake-up, worst rise (ns)
   * - tt
     - 1.08
     - 35.29
     - 7.04
   * - tt
     - 1.32
     - 37.26
     - 6.71
   * - ss_cold
     - 1.08
     - 32.21
     - 10.18
   * - ss_cold
     - 1.32
     - 33.30
     - 9.60
   * - ss_hot
     - 1.08
     - 28.01
     - 8.23
   * - ss_hot
     - 1.32
     - 31.46
     - 7.76
   * - ff_cold
     - 1.08
     - 40.78
     - 5.77
   * - ff_cold
     - 1.32
     - 41.18
     - 5.54
   * - ff_hot
     - 1.08
     - 38.16
     - 5.19
   * - ff_hot
     - 1.32
     - 41.91
     - 5.00

The deck of 53ded5d with the enable of before gave 0.25 dB at ss_hot and 1.08 V, and its post
then fails the run. With the transient setting and cell feed of before (gear, 0.4 ps, 1.3 ohm),
the new enable gave 28.0 dB and 8.28 ns there, and 5.03 to 10.25 ns over the ten runs. The
``pd`` bench at ff_hot and VDD12 1.32 V gives 0.061 uA. ``pout7`` at ff_cold, 0.945 V, VDD12
1.32 V and k_pp 0.7 gives a peak Vce of 1.573 V, 0.35 ns into its hot run as the carrier ramps
onto the enabled amplifier, the same to 0.1 mV as with the enable of before in the same hot run.
The enable's turn-off does move: the crest just after EN falls rose from 1.516 to 1.542 V in
the cells and from 1.471 to 1.508 V in the driver, because the bias now collapses faster under
the drive, and stays 31 mV under the crest of the burst. The row has left ``signoff/pending``.

Large-signal figures that moved with the time step
--------------------------------------------------

The large-signal figures of every CI run up to commit 31d8587 moved when the time step was
refined, and kept moving down to 0.00625 ps: at ff_cold the ``pout7`` output went from 14.38 to
13.68 dBm, and at ss_hot ``pout4`` went from 10.56 to 10.18 dBm and its DC power from 90.6 to
83.1 mW. Each halving moved them about as far as the last, where a second-order method would
move them a quarter as far.

One npn13G2 shows it alone. ``scripts/npn_drive.sp`` is an Nx = 10 device on a 1 nH feed into
20 ohm, its base fed through a 650 ohm ballast from 0.95 V and driven through 2 pF from a 0.5 V,
60 GHz source of 5 ohm, at ff_cold's HBT models and -20 C. ``make npn-study`` runs it for 10 ns
over a series of settings (``scripts/npn_study.py``) and averages over the tenth nanosecond.
The base current is read twice, as the current through a 0 V source in the base lead and as the
device's own report (``@q[ib]``, the sum of its intrinsic junction currents). Some of its rows,
gear with the step ceiling given (with reltol 1e-7 the truncation-error tolerance is kept where
it was by trtol 7000):

.. list-table::
   :header-rows: 1

   * - Setting, step ceiling (ps)
     - Base node (V)
     - Base lead (uA)
     - Device's report (uA)
     - Collector (mA)
     - Crest (V)
     - CPU (s)
   * - reltol 1e-4, 0.4
     - 0.9054
     - 105.8
     - 131.0
     - 33.36
     - 1.664
     - 0.8
   * - reltol 1e-4, 0.05
     - 0.8732
     - 118.0
     - 81.2
     - 29.74
     - 1.593
     - 2.5
   * - reltol 1e-4, 0.00625
     - 0.8120
     - 211.9
     - 53.6
     - 23.98
     - 1.482
     - 15.7
   * - reltol 1e-7, 0.4
     - 0.8907
     - 130.1
     - 124.4
     - 31.69
     - 1.632
     - 0.9
   * - reltol 1e-7, 0.05
     - 0.8896
     - 92.7
     - 90.1
     - 31.47
     - 1.626
     - 3.1
   * - reltol 1e-7, 0.00625
     - 0.8813
     - 105.7
     - 85.7
     - 30.58
     - 1.609
     - 22.0
   * - reltol 1e-7, qco = 0, 0.05
     - 0.8909
     - 90.9
     - 91.1
     - 31.62
     - 1.629
     - 3.5
   * - reltol 1e-7, qco = 0, 0.00625
     - 0.8916
     - 90.0
     - 91.4
     - 31.69
     - 1.630
     - 21.4
   * - reltol 1e-7, ten times qco, 0.00625
     - 0.8257
     - 189.3
     - 59.6
     - 25.14
     - 1.505
     - 22.2

The rest of the study's rows are in ``build/npn_study/npn_study.csv`` after the target runs.
Two faults of ngspice's VBIC, both in its load routine, add up to what the reviews saw.

- The transient Jacobian leaves out the transcapacitances, the derivative of the base-emitter
  charge with respect to the base-collector voltage above all. In saturation that charge
  depends strongly on the base-collector voltage (through qb and the xtf term), so Newton
  converges slowly there and stops, at reltol 1e-4, with an error whose charge current grows
  as the step shrinks. This is why tf and xtf set to zero closed most of the gap in the first
  search. At reltol 1e-7 the base node no longer moves by tens of millivolts: 0.8907 V at
  0.4 ps and 0.8896 V at 0.05 ps against 0.9054 and 0.8732 V at 1e-4. Without self-heating
  (``selft=0``) the device then converges by 0.1 ps (0.9062 V from 0.4 to 0.0125 ps).
- The epi charge Qbcx (qco times Kbcx, between the intrinsic base and the extrinsic collector)
  has its companion conductance put into the matrix but not the matching term on the right-hand
  side. At Newton's fixed point that leaves a conductance of a0/h times dQbcx/dVbcx across that
  junction, so a current flows from base to collector in saturation that no model term asks
  for, and it doubles with each halving of the step. It grows with temperature, through gamm
  and Kbcx, which is why the device converged without self-heating at -20 C and drifts with it
  (about 30 K of rise here). The base lead carries that current and the device's report does
  not: at 0.00625 ps the two differ by 20 uA on the kit's card, by 130 uA with ten times qco,
  and by under 2 uA with qco at zero, at any step. With qco at zero every figure converges
  (0.8909 V, 31.62 mA, 1.629 V from 0.1 to 0.025 ps), and trap does so by 0.1 ps as well. The
  charge itself is tiny: qco is 1e-18 C and Kbcx stays under 2, so it carries well under a
  microampere at 60 GHz.

A 60 GHz large-signal run of the npn13G2 therefore needs reltol 1e-7 (with trtol raised by the
same factor, so the step control stays where it was), and a step of about 0.1 ps with trap,
which is where the figures converge on the card with qco at zero. A finer step does not help on
the kit's card, because the epi-charge fault grows as the step shrinks, so the kit's card never
converges under step refinement in ngspice 45. The benches run the kit's card as it is; the
converged figures, and how far each CI figure sits from them, come from ``make converge``
(README), which also runs the study copy. Changing qco is for that study only.

The same held in the whole amplifier. These runs are the ``pout4`` deck at ss_hot (4 dBm, 12 ns
from preset thermal nodes) and the first 14 ns of the old ``pout7`` deck at ff_cold, copied out
of ``signoff sim`` run folders of commit 31d8587's netlists and rerun one at a time with the
setting changed (not a make target):

.. list-table::
   :header-rows: 1

   * - Run, setting, step (ps)
     - Card
     - Output (dBm)
     - PAE (%)
     - DC power (mW)
     - CPU (s)
   * - ``pout4`` ss_hot, gear 1e-4, 0.4 ceiling (as committed)
     - kit
     - 10.562
     - 9.74
     - 91.14
     - 120
   * - ``pout4`` ss_hot, gear 1e-7, 0.4 / 0.2 / 0.1 / 0.05
     - kit
     - 10.560 / 10.571 / 10.549 / 10.499
     - 9.74 / 9.80 / 9.84 / 9.87
     - 91.06 / 90.80 / 89.79 / 88.24
     - 141 / 181 / 305 / 554
   * - ``pout4`` ss_hot, gear 1e-7, 0.4 / 0.2 / 0.1 / 0.05
     - qco = 0
     - 10.577 / 10.599 / 10.605 / 10.606
     - 9.69 / 9.74 / 9.75 / 9.75
     - 92.04 / 92.11 / 92.13 / 92.14
     - 123 / 154 / 286 / 508
   * - ``pout4`` ss_hot, trap 1e-7, 0.2 / 0.1 / 0.05
     - qco = 0
     - 10.602 / 10.605 / 10.606
     - 9.743 / 9.751 / 9.753
     - 92.13 / 92.14 / 92.14
     - 164 / 285 / 520
   * - ``pout4`` ss_hot, trap 1e-7, 0.1
     - kit
     - 10.532
     - 9.86
     - 89.21
     - 285

At ss_hot the harmonics converge with trap 1e-7 too (HD2 -41.66, -41.78 and -41.81 dBc, HD3
-23.35, -23.27 and -23.26 dBc at 0.2, 0.1 and 0.05 ps). The first 14 ns of ``pout7`` at ff_cold
with gear 1e-7 and qco at zero gave the cells' crest 1.5251, 1.5250, 1.5288, 1.5304 and 1.5308 V
and the driver's 1.4791, 1.4887, 1.5004, 1.5031 and 1.5037 V at 0.4 to 0.025 ps, and with trap the
driver's crest over the first 7 ns was 1.5009, 1.5032 and 1.5037 V at 0.2, 0.1 and 0.05 ps. On
the kit's card the cells' crest at 14 ns came out 1.4950 V at 0.1 ps with gear, 34 mV under the
copy, because the hot cells saturate and the epi-charge fault loads them. The wake-up of the first
rise at ss_cold, VDD12 1.08 V (qco at zero, trap 1e-7) was 10.126, 10.119 and 10.116 ns at 0.4,
0.2 and 0.1 ps. The settings that the benches now take are in ``sacpa/transient.py``.

Crest at ff_cold and k_pp 0.7 on converged runs
-----------------------------------------------

With the converged setting (trap, reltol 1e-7, 0.1 ps) and the study copy of the card, the new
``pout7`` gave 1.615 V at ff_cold with the primaries coupled at 0.7, where the CI run of commit
ada4307 had shown 1.585 V. The worst moment is the carrier's arrival on the biased, hot amplifier
(0.35 ns into the hot run), 6 mV above the settled crest, and the collector waveform there holds
0.84 V of DC, 0.76 V of fundamental and 0.22 V of third harmonic, with only 0.03 V of second. At
the nominal k_pp the crest was 1.540 V. Every figure below is from runs at the converged setting on
the study copy, one run each.

.. list-table::
   :header-rows: 1

   * - Cell feed (rppd, w = 230 um)
     - Crest, ff_cold, k_pp 0.7 (V)
     - Output, ss_hot (dBm)
     - Output, ss_hot, k_pp 0.4 (dBm)
     - 3 dB point, ss_cold, model (dBm)
   * - l = 0.8 um (1.21 ohm typical), before
     - 1.615
     - 10.60
     - 10.46
     - 10.26
   * - attempt 1: l = 1.0 um
     - 1.592
     - not run
     - 10.38
     - not run
   * - attempt 2: l = 1.2 um
     - 1.570
     - 10.39
     - 10.28
     - 10.16
   * - attempt 3, kept: l = 1.1 um (1.55 ohm typical)
     - 1.581
     - 10.45
     - 10.33
     - 10.19

A feed of rhigh, whose negative temperature coefficient would put more resistance at -20 C than
at 85 C, was ruled out by its corners: the slow corner takes rhigh at wcs, 18 % above typical, so
at ss_hot it would drop more than rppd does. The trap holds the second harmonic down, and a third
harmonic network was not tried.

Eight-way input match
---------------------

The first eight-way match was the four-way's scaled for two drivers (a 30 pH pin winding, a
15.6 um cmim and a 28 pH base winding). In the ``impedance8`` bench at tt (``signoff sim`` on the
working tree before commit 26688b9) each driver's share of its impedance lay 34.4 % from the
four-way's at 180 GHz, and through the drivers' feedback the source impedance at the cells'
bases lay 10.2 % from the four-way's at 60 GHz, against 5 % for both rows. S21 was 13.5 dB at tt
(14.26 in the four-way macro) and S11 -7.9 dB. The drivers move in step, so each sees the
50 ohm source as 100 ohm, and it must be stepped down to look like the four-way's 50 ohm after
its match. A pin winding of half the inductance does that at one frequency only.

The next two attempts were fitted in numpy to the four-way match's impedance at 60, 120 and
180 GHz, with the windings' Q model and each cmim as 1.5 fF/um² plus 40 aF/um of perimeter and
55 mohm. The same three elements, refitted, came no closer than 10.7, 24.2 and 32.1 % at the
three frequencies, and ladders of five or six windings and cmims no closer than 11.5 %. A
transformer at the pin (k = 0.75, Q 15) came to 7.9, 6.5 and 23.8 % with four elements and to
2.8, 8.3 and 8.3 % with a cmim across the pin. With a second cmim across the secondary the six
values fit all three frequencies, and fitted again with every cmim also 10 % low and high (the
cap corners) they stay within 3.7 %. That match was kept (``doc/passives.rst``). In the whole
amplifier each driver's share lies 3.72 % from the four-way's at tt and 4.69 % at ss_cold and
ss_hot, and the cells' impedances within 1.12 %. Its windings lose more than the four-way's:
S21 is about 0.5 dB under the four-way's at every corner (9.44 against 9.96 dB at ss_hot), and
the model's input gain is 0.52 dB under a lossless match's.
