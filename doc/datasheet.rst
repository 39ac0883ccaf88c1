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
the behavioural model. The main table, the rows by corner and the 3 dB compression table come
from the CI run of commit ada4307. The plots and the other tables come from the CI run of
commit 52f4ed3 and the make targets before it, with the driver, its mirror and the enable as
schematics, the first input match and no driver clamp delay. They were not rerun for this
revision, so they show the earlier circuit (its S21 at ss_hot was 0.56 dB lower and its S11
up to 8 dB worse).

.. list-table:: Main figures at 60 GHz, 4 dBm available input (CI run of commit ada4307, every block extracted; compression from ``make sweep``; ACPR from the model)
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Limit
   * - Output power into 50 ohm
     - 12.65 dBm
     - 10.56 dBm (ss_hot)
     - at least 10 dBm
   * - PAE
     - 17.2 %
     - 9.7 % (ss_hot)
     - at least 8 %
   * - Small-signal gain (S21)
     - 14.25 dB
     - 10.01 dB (ss_hot)
     - at least 9 dB
   * - DC power
     - 92.6 mW
     -
     - at most 120 mW at tt
   * - Output at 1 dB / 3 dB compression
     - 9.74 / 12.13 dBm
     - 6.79 / 10.39 dBm (ss_cold)
     - 3 dB point at least 10 dBm
   * - Wake-up to within 1 dB
     - 7.06 ns
     - 10.11 ns (ss_cold), one rise at ss_hot not measured
     - at most 20 ns
   * - Power-down current, both supplies
     - 0.005 uA
     - 0.091 uA (ff_hot)
     - at most 10 uA
   * - S11
     - -20.8 dB
     - -14.4 dB (ss_hot)
     - -10 dB (stretch)
   * - ACPR at 6 dB back-off, from the model
     - -34.8 dBc
     - -33.9 dBc (ss_cold)
     - -30 dBc (stretch)

.. list-table:: Output into 50 ohm at 3 dB compression (model: ``model`` bench in the CI run of commit ada4307, the locked row p3db; transistors: ``make sweep`` and ``make sweep CORNER=ss_cold`` on the circuits of commit 3f03a94, every block extracted)
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
   * - tt
     - 12.11 dBm
     - 12.13 dBm
   * - ss_cold
     - 10.31 dBm
     - 10.39 dBm
   * - ss_hot
     - 10.47 dBm
     - not run
   * - ff_cold
     - 13.72 dBm
     - not run
   * - ff_hot
     - 13.19 dBm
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
pin from a source that can work with the pin near 0.9 V (0.913 V at ss_cold, measured once
with the dc deck). Every bench feeds it that way.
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
     - 1.585 V (ff_cold, primaries coupled at 0.7)
   * - Available input power
     - 7 dBm
     -
   * - VCC, VDD12
     - 0.945 V, 1.32 V
     -

The peak Vce is held below 1.6 V at 7 dBm available with both supplies at their high limits,
at every corner, through the enable's edges (the ``pout7`` bench). The crest is highest at
ff_cold, in the cells about 12 ns after EN rises (1.514 V at the nominal coupling, 1.585 V
with the primaries coupled at 0.7). The driver's bias is released about 2 ns after the
cells', so the driver no longer crests highest just after EN rises.
Nothing beyond these limits has been simulated.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows at each corner
from ``signoff run signoff/sacpa.toml`` in the CI run of commit ada4307 (``.ci/run`` in a
fresh clone). It is generated by ``benches/datasheet_rows.py`` from that run's
``spec/values.csv``. Each cell is the worst of that corner's runs (supply settings of the
row, and mismatch seeds where the row has them). "From" says what was simulated: the
amplifier with every block extracted, the lumped passives alone, or the behavioural model. An
empty cell is a corner where the row does not apply, and "no figure" one where a run gave
none. Every row with a figure is met. The wake-up row is missing, because its run at ss_hot
and VDD12 1.08 V could not measure its second enable rise (``doc/failures.rst``), and the
run then records no value for the row. Its other runs gave 5.0 to 10.1 ns (main table).
The enable's input was strengthened after that run, and ``signoff sim`` runs of ``wake``
outside CI give 5.00 to 10.18 ns at every corner and both VDD12 limits
(``doc/failures.rst``).

.. include:: datasheet_rows.rst

Large-signal performance
------------------------

.. figure:: pout_pae.png

   Output power, gain and PAE against available input at tt, ss_hot and ff_cold, extracted
   core (``make datasheet-figures`` for ss_hot and ff_cold, ``make sweep`` for tt).

At tt the output reaches 9.67 dBm at 1 dB compression and 12.03 dBm at 3 dB compression, at
-3.4 and 1.0 dBm available, with 14.1 dB of small-signal gain (``make sweep``). ss_hot has the
least gain and output, ff_cold the most. PAE peaks between -2 and 6 dBm available, latest at
ss_hot, and falls beyond as the output saturates while the DC current still rises. The input
is rated to 7 dBm available (see the absolute limits), and the 8 dBm points show only the shape
of the curves.

.. figure:: model_compression.png

   Compression and AM-PM at every corner from the behavioural model, with the tt transistor
   sweep laid over it (``make sweep-model``).

Harmonics at RFOUT, 4 dBm available (``pout4`` in the CI run of commit 52f4ed3, extracted core):

.. list-table::
   :header-rows: 1

   * - Harmonic
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - HD2 (dBc)
     - -41.0
     - -31.4
     - -43.4
     - -31.2
     - -32.4
   * - HD3 (dBc)
     - -20.5
     - -25.2
     - -25.8
     - -16.7
     - -18.2

The traps at the collectors are tuned to the second harmonic. The third is not trapped and is
highest at ff_cold, the corner of most gain.

Small signal and stability
--------------------------

.. figure:: sparams.png

   S21 and S11 from 1 to 120 GHz at every corner, enabled, extracted core
   (``make datasheet-figures``).

.. figure:: stability.png

   Rollett K and \|Delta\| from 1 to 120 GHz at every corner, enabled and powered down,
   extracted core (``make datasheet-figures``).

Rollett K stays above 1 and \|Delta\| below 1 from 1 to 120 GHz at every corner, enabled
and powered down. The least K is 1.77 at 46.5 GHz at ff_cold, enabled, where the gain is
highest. Below about 20 GHz K is far above the plotted range, because the windings shunt
both ports. S11 at 60 GHz misses the stretch target of -10 dB except at ff_cold. The match
was tuned for S21 with K above 1, and at ss_hot it reaches -6.0 dB.

The odd modes of the four cells, which the ports do not see, are checked by the ``odd``
bench: the cells are driven in anti-phase through internal ports from 1 to 200 GHz, and an
anti-phase kick must decay. The least real part of a collector's impedance is 1.34 ohm, above
zero at every corner.

Wake-up and power-down
----------------------

.. figure:: wake.png

   Wake-up with the carrier on at tt and ss_cold, extracted core (``make datasheet-figures``).

The wake bench runs the whole amplifier with the carrier on at 4 dBm available and steps EN
three times: from a cold start, after 0.4 ns off and after 2 ns off. Wake-up is the time from
the EN edge until RFOUT stays within 1 dB of its settled level, and the worst of the three is
taken, at both VDD12 limits. It is longest at ss_cold, 7.31 ns, against the limit of 20 ns.
In power-down the enable clamps every bias node and shunts the reference, and the two
supplies draw 0.082 uA at most, at ff_hot with VDD12 at 1.32 V, the bench reference
excluded.

DC budget
---------

.. list-table:: DC currents at tt with no RF (``dc`` bench, ``make datasheet-figures``)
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
     - 13.79 mA
     - 12.4 mW
   * - Power cells, four
     - VCC 0.9 V
     - 55.16 mA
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
     - 73.4 mW

The cells run class AB, so their current rises with drive, and at 4 dBm available the total
is 93.4 mW at tt. The bench reference is fed from VDD12 in every bench, so its 4.3 mA
(at 27 C) is counted in the DC power and PAE.

Lumped passives
---------------

The lumped passives are simulated alone by the ``passives`` bench at 60 GHz, with all four
primaries driven in phase and equal. They have no process, supply or temperature dependence,
so they are run at tt only. ``doc/passives.rst`` describes the windings.

.. list-table:: Lumped passives at 60 GHz (``passives`` bench at tt, CI run of commit 52f4ed3)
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

Every large-signal run lasts 2000 periods past its ramp and must pass the settling test of the
other large-signal benches. A fit must meet its points within 0.3 dB and 3 degrees, or the
bench fails.

.. list-table:: Model figures at each corner (``make sweep-model``, behavioural model)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Output at 4 dBm available (dBm)
     - 12.56
     - 10.71
     - 10.21
     - 13.95
     - 13.73
   * - Transistors at 4 dBm available (dBm)
     - 12.58
     - 
     - 
     - 
     - 
   * - Small-signal gain (dB)
     - 14.42
     - 11.21
     - 9.45
     - 18.74
     - 17.68
   * - Output at 1 dB compression (dBm)
     - 9.65
     - 6.13
     - 7.84
     - 12.07
     - 11.06
   * - Output at 3 dB compression (dBm)
     - 11.78
     - 9.68
     - 10.09
     - 13.44
     - 12.93
   * - Available input at 3 dB compression (dBm)
     - 0.36
     - 1.47
     - 3.64
     - -2.30
     - -1.76
   * - AM-PM at 3 dB compression (deg)
     - 9.1
     - 8.1
     - 5.1
     - 7.8
     - 6.8
   * - ACPR, seed 1 (dBc)
     - -34.0
     - -33.5
     - -34.7
     - -34.9
     - -34.8
   * - ACPR, seed 2 (dBc)
     - -34.0
     - -33.5
     - -34.8
     - -34.9
     - -34.8
   * - Amplitude spread of the cells (dB)
     - 0.008
     - 0.008
     - 0.009
     - 0.006
     - 0.007
   * - Phase spread of the cells (deg)
     - 0.013
     - 0.017
     - 0.014
     - 0.011
     - 0.009

At tt the model gives 12.56 dBm at 4 dBm available and the bench's own whole-amplifier run
12.58 dBm, so ``pout_err_db`` is 0.015 dB against the limit of 1 dB. At the other corners the
model lies 0.09 to 0.26 dB below the ``pout4`` figures of the sign-off run. Its small-signal
gain at tt is about 0.35 dB above the transistors' (14.42 against 14.06 dB from
``make sweep``), and the two meet again in compression, as the overlay shows. The AM-PM polynomial
holds only over the fitted range, so curves stop at 7 dBm available.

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
