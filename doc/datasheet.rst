Sacpa 60 GHz power amplifier
============================

Sacpa is a 60 GHz power amplifier hard macro on IHP SG13G2 for the transmitter of a
multi-gigabit indoor WPAN radio. An npn13G2 driver feeds a 1:4 transformer splitter, four
npn13G2 power cells drive a four-way parallel transformer combiner, and the combiner delivers
their sum into 50 ohm. Every stage is biased by a current mirror with rppd ballast from one
reference current at the IREF pin, and an sg13_lv enable network powers the macro down
between bursts and wakes it within about 10 ns. There is no logic and no trim.

Every figure in this datasheet is from ngspice. Every active block (the power core with its
four cells, mirrors, ballast and odd-mode damping, the driver, its mirror and the enable
network) is drawn in Magic and simulated from its extracted netlist (capacitance only), and
the match, splitter, combiner and second-harmonic traps are lumped models. Each table and
figure below says where its numbers come from: the extracted blocks, the lumped passives, or
the behavioural model. The main table, the harmonics, the DC budget and the wake-up section
come from the CI run of commit b8c4dfd, at the transient settings of ``sacpa/transient.py``,
on the kit's npn13G2 card as it is. The CI runs of commits 5b12f83 and b75294d gave every
four-way row the same figure, and the rows by corner are from the latter, which also holds the
eight-way rows. How far each large-signal figure sits from its converged figure is in
"Converged large-signal figures" (``make converge``). Every plot was made on today's circuits
(those of commit b75294d, which no later commit has changed) at the sign-off setting, with
every block extracted, by the make target that its caption names. The eight-way variant has a
section of its own at the end.

.. list-table:: Main figures at 60 GHz, 4 dBm available input (CI run of commit b8c4dfd, every block extracted, kit's card; converged figures from ``make converge`` on commit 1a8dfc8; compression and ACPR from the model)
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Converged, worst corner
     - Limit
   * - Output power into 50 ohm
     - 12.49 dBm
     - 10.38 dBm (ss_hot)
     - 10.45 dBm
     - at least 10 dBm
   * - PAE
     - 17.3 %
     - 9.6 % (ss_hot)
     - 9.4 %
     - at least 8 %
   * - Small-signal gain (S21)
     - 14.26 dB
     - 9.96 dB (ss_hot)
     - small signal, not a transient
     - at least 9 dB
   * - DC power
     - 88.1 mW
     -
     - 92.4 mW (tt)
     - at most 120 mW at tt
   * - Output at 1 dB / 3 dB compression, model
     - 10.11 / 11.93 dBm
     - 7.30 / 10.15 dBm (ss_cold)
     - 7.14 / 10.19 dBm
     - 3 dB point at least 10 dBm
   * - Peak Vce, 7 dBm, high supplies
     - 1.370 V
     - 1.516 V (ff_cold); 1.573 V with the primaries coupled at 0.7
     - 1.526 V; 1.581 V
     - below 1.6 V
   * - Wake-up to within 1 dB
     - 7.04 ns
     - 10.18 ns (ss_cold, VDD12 1.08 V)
     - 10.21 ns
     - at most 20 ns
   * - Power-down current, both supplies
     - 0.006 uA
     - 0.061 uA (ff_hot)
     - DC, not a transient
     - at most 10 uA
   * - S11
     - -20.8 dB
     - -14.4 dB (ss_hot)
     - small signal
     - -10 dB (stretch)
   * - ACPR at 6 dB back-off, from the model
     - -35.2 dBc
     - -34.3 dBc (ss_cold)
     - not run
     - -30 dBc (stretch)

.. list-table:: Output into 50 ohm at 3 dB compression (model: ``model`` bench in the CI run of commit b8c4dfd, the locked row p3db; converged: ``make converge`` on commit 1a8dfc8; transistors: ``make sweep`` on commit b75294d and ``make sweep CORNER=ss_cold`` on de16b20, today's circuits at the sign-off setting, every block extracted, kit's card)
   :header-rows: 1

   * - Corner
     - Model
     - Model, converged
     - Transistors
   * - tt
     - 11.93 dBm
     - not run
     - 11.93 dBm
   * - ss_cold
     - 10.15 dBm
     - 10.19 dBm
     - 10.27 dBm
   * - ss_hot
     - 10.16 dBm
     - not run
     - not run
   * - ff_cold
     - 13.48 dBm
     - not run
     - not run
   * - ff_hot
     - 12.95 dBm
     - not run
     - not run

.. figure:: block_diagram.png

   Block diagram (``make block-diagram``). The dashed outline is the drawn core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - RFIN
     - 50 ohm
     - RF input, DC-grounded through the match's pin winding
   * - RFOUT
     - 50 ohm
     - RF output, DC-grounded through the combiner secondaries
   * - VCC
     - 0.9 V
     - driver and cell collectors, through the windings
   * - VDD12
     - 1.2 V
     - enable network
   * - VSS
     - 0 V
     - the one ground, substrate included
   * - IREF
     - reference
     - reference current sunk by the macro
   * - EN
     - VDD12 CMOS
     - high is on, low is power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VCC
     - 0.855
     - 0.90
     - 0.945
     - V
   * - VDD12
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Carrier frequency
     -
     - 60
     -
     - GHz
   * - Available input power
     -
     - 4
     - 7
     - dBm
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - IREF at -20, 27 and 85 C
     - 3.05
     - 4.30
     - 6.12
     - mA

IREF must follow the square of absolute temperature, 4.3 mA x (T / 300.15 K)², sunk into the
pin from a source that can work with the pin at 0.942 V, 0.138 V below VDD12. That is the pin
at ss_hot, where IREF is largest (6.12 mA) and VDD12 lowest (1.08 V): one operating point of
the dc deck with the pin's voltage saved, on the extracted macro at commit 447b609, unchanged
when the time step is halved. The pin was not measured at the other corners for this figure.
Every bench feeds IREF that way.
The process corners simulated are tt, ss (with the resistor, capacitor and HBT corners at
their worst case) and ff (at their best case), each at both ends of the temperature range
with the supplies at their low (ss) or high (ff) limits.

Absolute limits
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst simulated
   * - Peak collector-emitter voltage of any npn13G2
     - below 1.6 V
     - 1.573 V (ff_cold, primaries coupled at 0.7; 1.581 V converged)
   * - Available input power
     - 7 dBm
     -
   * - VCC, VDD12
     - 0.945 V, 1.32 V
     -

The peak Vce is held below 1.6 V at 7 dBm available with both supplies at their high limits,
at every corner, through the enable's edges (the ``pout7`` bench: a cold wake-up, then a 7 dBm
burst ramped over 20 periods onto the biased, hot amplifier, EN falling with the carrier on,
2 ns off and a second rise). The crest is highest at ff_cold (CI run of commit b8c4dfd, kit's
card): 1.516 V at the nominal coupling, in the driver at the second rise (1.526 V converged),
and 1.573 V with the primaries coupled at 0.7, in the cells as the burst arrives (1.581 V
converged). The driver's bias is released about 2 ns after the cells', so the driver does not
crest highest just after EN rises from cold.
Nothing beyond these limits has been simulated.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows at each corner
from ``signoff run signoff/sacpa.toml`` in the CI run of commit b75294d (``.ci/run`` in a
fresh clone), the eight-way variant's rows last. It is generated by
``scripts/datasheet_rows.py`` from that run's ``spec/values.csv``. Each cell is the worst of
that corner's runs (supply settings of the row, and mismatch seeds where the row has them).
"From" says what was simulated: the amplifier with every block extracted, the lumped passives
alone, or the behavioural model. An empty cell is a corner where the row does not run in CI,
and "no figure" one where a run gave none. Every row is met. The large-signal rows are read on
the kit's card, and their converged figures are in "Converged large-signal figures" below. The
eight-way corners that CI does not run are in "Eight-way variant".

.. include:: datasheet_rows.rst

Large-signal performance
------------------------

.. figure:: pout_pae.png

   Output power, gain and PAE against available input at tt, ss_hot and ff_cold, every block
   extracted, kit's card at the sign-off setting (``make datasheet-figures`` in a fresh clone
   of commit de16b20 for ss_hot and ff_cold, ``make sweep`` for tt), on today's circuits.

In the sweep at tt the output reaches 9.68 dBm at 1 dB compression and 11.93 dBm at 3 dB
compression, at -3.56 and 0.69 dBm available, with 14.23 dB of small-signal gain (``make
sweep``). ss_hot has the least gain and output, ff_cold the most. PAE peaks at 22.1 % near
0 dBm available at ff_cold, at 17.4 % near 3 dBm at tt and at 9.6 % near 4 dBm at ss_hot, and
falls beyond as the output saturates while the DC current still rises. Each sweep's 4 dBm
point equals the CI run's ``pout4`` figure at its corner. The input is rated to 7 dBm
available (see the absolute limits), and the 8 dBm points show only the shape of the curves.

.. figure:: model_compression.png

   Compression and AM-PM at every corner from the behavioural model fitted by the ``model``
   runs of ``make evm`` in a fresh clone of commit de16b20 (``scripts/sweep_model.py
   --no-run`` on those run folders, whose figures equal the CI run of b75294d), with the tt
   transistor sweep of ``make sweep`` laid over it.

Harmonics at RFOUT, 4 dBm available (``pout4`` in the CI run of commit b8c4dfd, every block
extracted, kit's card; at ss_hot the converged figures are -39.7 and -22.8 dBc, ``make converge``):

.. list-table::
   :header-rows: 1

   * - Harmonic
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - HD2 (dBc)
     - -42.1
     - -35.0
     - -41.1
     - -30.4
     - -30.4
   * - HD3 (dBc)
     - -20.2
     - -23.3
     - -23.1
     - -17.0
     - -19.0

The traps at the collectors are tuned to the second harmonic. The third is not trapped and is
highest at ff_cold, the corner of most gain.

Converged large-signal figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice 45 integrates the kit's npn13G2 card with two faults (README, "Large-signal runs of
the npn13G2", and ``doc/failures.rst``), one of which makes every large-signal figure drift as
the time step shrinks. The benches run the kit's card as it is at trap, reltol 1e-7 and 0.1 ps
(``wake`` 0.2 ps), the setting at which a study copy of the card with the epi charge qco at
zero converges. ``make converge`` on commit 1a8dfc8 ran each binding row at its worst corner
as sign-off runs it, then again at twice and half the step on both cards. The study copy is
used for this study only.

.. list-table:: Binding rows, CI against converged (``make converge`` on commit 1a8dfc8)
   :header-rows: 1

   * - Row, corner
     - CI, kit's card
     - Converged
     - Limit
   * - Output power, ss_hot
     - 10.38 dBm
     - 10.45 dBm
     - at least 10 dBm
   * - Output power, ss_hot, 8 mismatch seeds
     - 10.30 to 10.36 dBm
     - 10.36 to 10.42 dBm
     - at least 10 dBm
   * - Output power, ss_hot, primaries coupled at 0.4 and 0.7
     - 10.24 and 10.25 dBm
     - 10.33 and 10.27 dBm
     - at least 10 dBm
   * - PAE, ss_hot
     - 9.55 %
     - 9.36 %
     - at least 8 %
   * - PAE, ss_hot, 8 mismatch seeds
     - 9.14 to 9.59 %
     - 8.95 to 9.44 %
     - at least 8 %
   * - DC power at 4 dBm, tt
     - 88.1 mW
     - 92.4 mW
     - at most 120 mW
   * - Output at 3 dB compression, ss_cold, model
     - 10.15 dBm
     - 10.19 dBm
     - at least 10 dBm
   * - Peak Vce, ff_cold
     - 1.516 V
     - 1.526 V
     - below 1.6 V
   * - Peak Vce, ff_cold, primaries coupled at 0.4 and 0.7
     - 1.535 and 1.573 V
     - 1.547 and 1.581 V
     - below 1.6 V
   * - Peak Vce, ff_cold, 8 mismatch seeds
     - 1.508 to 1.520 V
     - 1.513 to 1.527 V
     - below 1.6 V
   * - Wake-up, ss_cold, VDD12 1.08 and 1.32 V
     - 10.18 and 9.60 ns
     - 10.21 and 9.64 ns
     - at most 20 ns

Every converged figure is met. CI reads the output power up to 0.10 dB low and the DC power
about 4 mW low, and the PAE up to 0.42 points high and the crest up to 12 mV low, so the
margins of the PAE and crest rows are smaller than CI shows by those amounts.

Small signal and stability
--------------------------

.. figure:: sparams.png

   S21 and S11 from 1 to 120 GHz at every corner, enabled, every block extracted (``make
   datasheet-figures`` in a fresh clone of commit de16b20, today's circuits).

.. figure:: stability.png

   Rollett K and \|Delta\| from 1 to 120 GHz at every corner, enabled and powered down, every
   block extracted (``make datasheet-figures`` in a fresh clone of commit de16b20).

Rollett K stays above 1 and \|Delta\| below 1 at every corner, enabled and powered down. The
least K of the plotted runs is 2.65 at 48 GHz at ff_cold, enabled, where the gain is highest,
and the largest \|Delta\| is 0.762 (ff_cold and ff_hot, powered down). Below about 20 GHz K is far above
the plotted range, because the windings shunt both ports. S11 at 60 GHz is -14.4 dB or better
at every corner (-14.36 dB at ss_hot). The plotted runs print the figures of the CI run of
commit b75294d (rows by corner above).

The odd modes of the four cells, which the ports do not see, are checked by the ``odd``
bench: the cells are driven in anti-phase through internal ports from 1 to 200 GHz, and an
anti-phase kick must decay. The least real part of a collector's impedance is 1.34 ohm, above
zero at every corner.

Wake-up and power-down
----------------------

.. figure:: wake.png

   Wake-up with the carrier on at tt and ss_cold, every block extracted (``make
   datasheet-figures`` in a fresh clone of commit de16b20, today's circuits).

The wake bench runs the whole amplifier with the carrier on at 4 dBm available and raises EN
three times: from a cold start, 0.4 ns after EN falls (the pulse timer not yet reset), and 2 ns
after it falls. A rise's wake-up time runs from its EN edge to the last moment that the output
enters the 1 dB window of its settled level (a rise whose output never left the window takes
0 ns), and the worst rise is taken, at both VDD12 limits. The post fails a run whose output
fell by less than 20 dB in the 0.4 ns gap, because that rise would not start from power-down.
In the CI run of commit b8c4dfd the wake-up is longest at ss_cold with VDD12 at 1.08 V,
10.18 ns against the limit of 20 ns, and the output falls by 28.0 dB or more in
the 0.4 ns gap (least at ss_hot, 1.08 V).

The enable's timing at the slow corners, from ``make enable-timing`` (commit 335c515, on the circuits of
commit b91a02f, which are those of the CI run above, every block extracted, kit's card at the ``wake`` setting). Each case starts enabled and settled with
the 4 dBm carrier on, holds EN low for 3 ns, then for 0.1, 0.2, 0.3 and 0.4 ns, each followed by
12 ns to recover. "Fall" is the output's lowest per-period amplitude under its settled level,
and "back within 1 dB" is the wake-up time after that pulse.

.. list-table::
   :header-rows: 1

   * - Corner, VDD12
     - EN low to output 20 dB down (ns)
     - Wake-up after 3 ns low (ns)
     - Shortest EN low pulse that powers down (ns)
     - 0.1 ns pulse: fall, back within 1 dB
     - 0.2 ns pulse
     - 0.3 ns pulse
   * - ss_cold, 1.08 V
     - 0.26
     - 10.0
     - 0.3 (25.9 dB)
     - none, 0 ns
     - 5.9 dB, 3.7 ns
     - 25.9 dB, 8.1 ns
   * - ss_cold, 1.32 V
     - 0.17
     - 9.5
     - 0.2 (25.6 dB)
     - 0.6 dB, 2.3 ns
     - 25.6 dB, 7.8 ns
     - 32.9 dB, 9.0 ns
   * - ss_hot, 1.08 V
     - 0.33
     - 8.2
     - 0.4 (27.9 dB)
     - none, 0 ns
     - 2.8 dB, 1.9 ns
     - 13.3 dB, 6.5 ns
   * - ss_hot, 1.32 V
     - 0.22
     - 7.8
     - 0.3 (31.2 dB)
     - 0.2 dB, 0.8 ns
     - 12.4 dB, 5.9 ns
     - 31.2 dB, 7.3 ns

An EN low pulse of 0.4 ns or more powers the macro down at every corner and VDD12 (worst at ss_hot
and 1.08 V). A shorter pulse only dips the output, by as little as nothing at 0.1 ns, and the
output then comes back within 1 dB in up to 8.1 ns, sooner than from a full power-down.

In power-down the enable clamps every bias node and shunts the reference, and the two supplies
draw 0.061 uA at most, at ff_hot with VDD12 at 1.32 V, the bench reference excluded.

DC budget
---------

.. list-table:: DC currents at tt with no RF (``dc`` bench in the CI run of commit b8c4dfd)
   :header-rows: 1

   * - Block
     - Supply
     - Current
     - Power
   * - Driver
     - VCC 0.9 V
     - 20.64 mA
     - 18.6 mW
   * - Power cells, each
     - VCC 0.9 V
     - 13.77 mA
     - 12.4 mW
   * - Power cells, four
     - VCC 0.9 V
     - 55.08 mA
     - 49.6 mW
   * - Reference line and mirrors (IREF)
     - VDD12 1.2 V
     - 4.30 mA
     - 5.2 mW
   * - Enable network
     - VDD12 1.2 V
     - under 5 uA (lost in the rounding of the 4.30 mA)
     -
   * - Total
     -
     -
     - 73.3 mW

The cells run class AB, so their current rises with drive, and at 4 dBm available the total
is 88.1 mW at tt in the CI run (kit's card) and 92.4 mW converged (``make converge``). The bench reference is fed from VDD12 in every bench, so its 4.3 mA
(at 27 C) is counted in the DC power and PAE.

Lumped passives
---------------

The lumped passives are simulated alone by the ``passives`` bench at 60 GHz, with all four
primaries driven in phase and equal. They have no process, supply or temperature dependence,
so they are run at tt only. ``doc/passives.rst`` describes the windings.

.. list-table:: Lumped passives at 60 GHz (``passives`` bench at tt, CI runs of commits 52f4ed3 and b75294d, equal to the digits given)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Splitter loss, power into the four bases over power into the splitter
     - 0.56 dB
     - at most 1.2 dB
   * - Combiner loss
     - 1.17 dB
     - at most 1.5 dB
   * - Impedance transformation ratio, 50 ohm over Re(Z) at one primary
     - 4.62
     - 4 to 5
   * - Load at a collector once its capacitance tunes out Im(Z), \|Z\|² / Re(Z)
     - 28.6 ohm
     -
   * - Collector capacitance that does it
     - 119 fF
     -
   * - \|Z\| at a collector at 120 and 180 GHz, tuning capacitance included
     - 17.1 and 9.4 ohm
     -

The windings have Q of 15 and coupling of 0.75 at 60 GHz. The coupling between the two
primaries of a branch is an estimate (0.56), so the output power at ss_hot and the peak Vce
at ff_cold are also rows at 0.4 and 0.7.

Linearity and ACPR
------------------

The behavioural model in ``sacpa/model.py`` treats the driver and each cell as a memoryless
complex gain on the carrier's envelope. A stage's AM-AM is the Rapp law

    \|y\| = \|g\| x / (1 + (\|g\| x / A_sat)^(2p))^(1/(2p))

with small-signal gain g, saturated output A_sat and smoothness p, and its AM-PM is an even
polynomial c1 u² + c2 u⁴ + c3 u⁶, u being the drive over the largest fitted drive. The driver
maps the source EMF to the EMF that one splitter side winding presents to its cell, a cell
maps that EMF to its fundamental current into its combiner primary, and the combiner is the
transimpedance from the mean of the four currents to RFOUT. Each cell carries a complex weight
on its drive and one on its output, so the four can differ in amplitude and phase.

The ``model`` bench (``benches/model.py``) fits the model at each corner from that corner's
netlists, in four kinds of run:

- the driver with its match, mirror, feed and trap into the splitter, whose side windings end
  in the cell's small-signal input impedance, at eight levels from -20 to 7 dBm available;
- one cell (the schematic leaf with the mean of the four cells' extracted base and collector
  capacitance) driven through the splitter's in-phase source impedance at the EMFs that the
  driver gave. Its collector drives primary 1 of the real combiner, and three current-controlled
  sources copy its current into the other primaries, so it sees four cells in phase;
- a small-signal run of the whole amplifier with the extracted core, whose base voltages and
  primary currents give the weights;
- at tt, the whole amplifier at 4 dBm available, against which the model is held.

Every large-signal run starts from thermal nodes and bias preset by a 3 ns run at a cheap
setting, lasts 720 periods at the ``large_signal`` setting of ``sacpa/transient.py`` (trap,
reltol 1e-7, 0.1 ps) and must pass the settling test of the other large-signal benches; an
unsettled run continues once from the thermal nodes that it reached. A fit must meet its points within 0.3 dB and 3 degrees, or the
bench fails.

.. list-table:: Model figures at each corner (``model`` runs of ``make evm`` in a fresh clone of commit de16b20, ``scripts/sweep_model.py --no-run`` on them, behavioural model; the same figures as from the CI runs of commits b8c4dfd and b75294d)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Output at 4 dBm available (dBm)
     - 12.51
     - 10.80
     - 10.35
     - 14.01
     - 13.70
   * - Transistors at 4 dBm available (dBm)
     - 12.49
     -
     -
     -
     -
   * - Small-signal gain (dB)
     - 14.12
     - 11.15
     - 9.79
     - 17.65
     - 17.07
   * - Output at 1 dB compression (dBm)
     - 10.11
     - 7.30
     - 8.09
     - 12.01
     - 11.10
   * - Output at 3 dB compression (dBm)
     - 11.93
     - 10.15
     - 10.16
     - 13.48
     - 12.95
   * - Available input at 3 dB compression (dBm)
     - 0.81
     - 2.00
     - 3.38
     - -1.17
     - -1.11
   * - AM-PM at 3 dB compression (deg)
     - 3.9
     - 5.5
     - 3.2
     - 3.5
     - 2.6
   * - ACPR, seed 1 (dBc)
     - -35.2
     - -34.3
     - -35.1
     - -35.5
     - -35.3
   * - ACPR, seed 2 (dBc)
     - -35.2
     - -34.3
     - -35.2
     - -35.5
     - -35.3
   * - Amplitude spread of the cells (dB)
     - 0.007
     - 0.008
     - 0.009
     - 0.006
     - 0.006
   * - Phase spread of the cells (deg)
     - 0.013
     - 0.017
     - 0.014
     - 0.010
     - 0.009

At tt the model gives 12.51 dBm at 4 dBm available and the bench's own whole-amplifier run
12.49 dBm, so ``pout_err_db`` is 0.026 dB against the limit of 1 dB. At the other corners the
model lies 0.03 dB under to 0.08 dB above the ``pout4`` figures of the same CI run (10.80
against 10.88 dBm at ss_cold, 10.35 against 10.38 at ss_hot, 14.01 against 14.01 at ff_cold,
13.70 against 13.69 at ff_hot). At ss_cold the converged 3 dB point is 10.19 dBm, 0.04 dB
above the CI figure (``make converge``). The transistor sweep laid over the plot gives
11.93 dBm at 3 dB compression at tt, as the model does. The AM-PM polynomial holds only over
the fitted range, so the curves stop at 7 dBm available.

ACPR is computed for a pi/2-QPSK carrier at 1.76 Gsymbol/s, the single-carrier rate of the
directional multi-gigabit PHY of IEEE Std 802.11ad-2012 ("Amendment 3: Enhancements for Very
High Throughput in the 60 GHz Band", Clause 21), whose channels are 2.16 GHz apart (Annex E).
The symbols are shaped by a root-raised-cosine filter of roll-off 0.25 spanning 128 symbols,
at eight samples per symbol. The main channel and the two adjacent channels, centred 2.16 GHz
either side, are each integrated over 1.76 GHz, and ACPR is the higher of the two adjacent
channels over the main channel. The standard sets a transmit mask rather than an ACPR, so the
integration bandwidth is our choice. The carrier's mean available input power sits 6 dB below
the CW available input at the model's 3 dB compression point (input back-off). Each run uses
8192 symbols from a seeded generator. Seeds 1 and 2 are both printed, and the row takes the
worse.

.. figure:: model_acpr.png

   Output spectrum of the model at tt with the pi/2-QPSK carrier at 6 dB back-off, main and
   adjacent channels shaded (``make sweep-model``).

EVM
---

The EVM budget of pi/2-BPSK, pi/2-QPSK and pi/2-16QAM at 1.76 Gsymbol/s is in
``doc/evm.rst`` (``make evm`` on today's circuits, behavioural model with the band's response
from the ``sp`` bench and the output noise from a ``.noise`` run). Compression sets it.
pi/2-BPSK and pi/2-QPSK meet every single-carrier limit up to the highest drive at which the
model holds, and pi/2-16QAM meets the -21 dB of MCS 12 up to a mean output of 8.17 dBm at
ss_hot, 9.96 dBm at tt and 11.48 dBm at ff_cold. The limits were not checked against the
standard's text. The eight-way variant's budget is in its own section below.

Layout
------

.. figure:: sacpa_core_layout.png

   The drawn core (``make layout-png``).

The core is drawn by ``mag/sacpa_core.tcl`` from the kit's PCells and measures 472.0 um by
73.2 um (34,565 um²). It is clean in DRC and LVS (``signoff run signoff/core.toml``). Magic
extracts 554 fF of wiring capacitance in all, 18.9 fF on each collector and 21 to 23 fF on
each base. The splitter, combiner and match are not drawn.

Schematics
----------

The leaf schematics are exported by ``make schematics``.

.. figure:: schematic_sacpa_cell.png

   Power cell, ``xschem/sacpa_cell.sch``.

.. figure:: schematic_sacpa_drv.png

   Driver, ``xschem/sacpa_drv.sch``.

.. figure:: schematic_sacpa_bias.png

   Bias mirror leaf, ``xschem/sacpa_bias.sch``.

.. figure:: schematic_sacpa_en.png

   Enable network, ``xschem/sacpa_en.sch``.

Eight-way variant
-----------------

The eight-way variant (``spice/sacpa8.spice``) places the four-way chain twice behind one input
match and joins the four combiner branches in parallel at RFOUT, so it gives 3 dB more output
at the same compression. Each half is a driver with its two mirror leaves, a 1:4 splitter, a
drawn core with its traps and its own 1.55 ohm feed, and an enable. Every cell sees the drive
and load of the four-way macro, so 7 dBm available drives each cell as 4 dBm does there, and
10 dBm as 7 dBm. Its figures come from the CI run of commit b75294d, which holds its binding
rows (the rows by corner above, last), and from ``make sweep8`` at commit de16b20
(``doc/eightway.rst``), which runs every figure at every corner.

Pins and operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The variant has the four-way macro's pins, supplies, temperature range and corners. Both
enables hang on the one EN pin, and all twelve mirror references on the one IREF line.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Available input power
     -
     - 7
     - 10
     - dBm
   * - IREF at -20, 27 and 85 C, 8.6 mA x (T / 300.15 K)²
     - 6.12
     - 8.60
     - 12.24
     - mA
   * - Peak Vce of any npn13G2 at 10 dBm available, 0.945 V, VDD12 1.32 V
     -
     -
     - 1.6
     - V

Figures at five corners
~~~~~~~~~~~~~~~~~~~~~~~

The table is generated by ``make sweep8`` from its runs at commit de16b20 (``signoff sim``,
kit's card at the sign-off setting). "From" says what each figure comes from: the model
fitted by that corner's ``model`` bench, a run of the eight-way top level with every block
extracted, or the lumped passives. At the corners that CI runs, every figure equals the CI run
of commit b75294d to its last printed digit.

.. include:: eightway_rows.rst

.. list-table:: Eight-way figures with mismatch and at the k_pp crossings (``make sweep8`` at commit de16b20, every block extracted, kit's card)
   :header-rows: 1

   * - Figure
     - Nominal
     - 8 mismatch seeds, worst
     - k_pp 0.4 and 0.7
     - Target
   * - Output at 7 dBm available, ss_hot
     - 13.25 dBm
     - 13.15 dBm
     - 13.12 and 13.11 dBm
     - at least 13 dBm
   * - PAE at 7 dBm available, ss_hot
     - 9.10 %
     - 8.59 %
     - 8.57 and 8.87 %
     - at least 8 %
   * - Peak Vce at 10 dBm available, ff_cold, 0.945 V, VDD12 1.32 V
     - 1.498 V
     - 1.515 V
     - 1.522 and 1.568 V
     - below 1.6 V

The wake-up is longest at ss_cold with VDD12 at 1.08 V (10.38 ns), and the model lies 0.03 dB
above the transistors at 7 dBm available at tt (15.47 against 15.44 dBm).

Output and PAE against drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: compression8.png

   Output, gain and PAE of the eight-way variant against available input at tt, ``pout8``
   bench, every block extracted (``make sweep8`` at commit de16b20).

At tt the output reaches 12.69 dBm at 1 dB compression and 14.94 dBm at 3 dB compression, at
-0.03 and 4.22 dBm available, with 13.73 dB of small-signal gain, 0.5 dB less than the
four-way's because the eight-way match loses more. The model's 3 dB point at tt is also
14.94 dBm. PAE peaks at 17.1 % near 6 dBm available.

Converged eight-way figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/converge.py`` (the cases of ``make converge8``) reran the ``make sweep8`` runs of the
rows that CI runs, with their mismatch seeds and k_pp crossings, on the study copy of the card
(``doc/eightway.rst``). Every converged figure is met. CI reads the output 0.01 to 0.09 dB low
and the DC power at tt 7.7 mW low, the PAE up to 0.38 points high and the crest up to 11 mV
low. The least converged margins are the output at ss_hot with the primaries coupled at 0.7
(13.12 dBm against 13), the PAE with the worst seed (8.41 % against 8) and the crest at k_pp
0.7 (1.577 V against 1.6).

EVM
~~~

The eight-way budget (``doc/evm.rst``, ``make evm``, behavioural model with the band's response
from ``sp8`` and a ``.noise`` run of the eight-way top level) follows the four-way's 3 dB
higher in output. pi/2-16QAM meets the -21 dB of MCS 12 up to a mean output of 11.18 dBm at
ss_hot, 12.97 dBm at tt and 14.49 dBm at ff_cold, and pi/2-BPSK and pi/2-QPSK meet every
limit up to the highest drive at which the model holds.
