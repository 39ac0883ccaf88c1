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
about 0.2 V. At the same time ``pout4`` gave only 8.95 dBm at ss_hot, where the chain runs
out of gain. Both rows together need the cell's fundamental swing to stay between 0.43 V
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
