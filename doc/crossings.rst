Crossings
=========

The five corners put process, supply and temperature together in one way each. The
specification's ranges also allow the other crossings, so each block's shortest bench was
run once at those, outside CI, with every block extracted (the one-finger enable and the
1.1 um cell feed included: the circuits of commit b91a02f, which no later commit has
changed). Every figure below comes from
the command above its table. The benches are ``sp`` and ``sp_pd`` (driver,
cells and passives, on and off), ``dc`` (the mirrors), ``pd`` (the enable) and ``odd`` (the
core's anti-phase modes). The ``wake`` bench was not run at the crossings, because ``pd`` is
the enable's shortest bench and the locked wake row already runs at both VDD12 limits at
every corner.

No block stopped working at a crossing. The first pass of the k_pp runs missed the peak Vce
row (1.602 V at k_pp = 0.4 and 1.617 V at 0.7, both just after wake-up at ff_cold), so the
supply feeds were raised (see ``doc/failures.rst``, "Crest at the k_pp crossings") and those
runs were repeated. The table gives the repeated runs. Each k_pp case is kept as a row of our
own in ``signoff/sacpa.toml`` (``vce_peak_kpp`` and ``pout_kpp``), so CI runs it at ff_cold and
ss_hot respectively.

Slow and cold at high VDD12
---------------------------

ss process with res, cap and hbt at wcs, 0.855 V, VDD12 1.32 V, -20 C:
``signoff sim signoff/sacpa.toml BENCH --corner ss_cold --at vdd12=1.32 --samples 0``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - ``sp``
     - S21 11.25 dB, S11 -16.4 dB, K 5.68 (least, at 48.5 GHz), abs(Delta) 0.712
   * - ``sp_pd``
     - K 11.6, abs(Delta) 0.750
   * - ``dc``
     - driver 14.62 mA, each cell 9.74 mA, driver over cell 1.500
   * - ``pd``
     - 0.0012 uA in all
   * - ``odd``
     - least Re(Z) at a collector 1.35 ohm, kick ratio 8.4e-7

Fast and hot at low supply
--------------------------

ff process with res, cap and hbt at bcs, 0.855 V, VDD12 1.08 V, 85 C:
``signoff sim signoff/sacpa.toml BENCH --corner ff_hot --at vdd=0.855 --at vdd12=1.08 --samples 0``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - ``sp``
     - S21 16.79 dB, S11 -22.5 dB, K 4.44 (least, at 48 GHz), abs(Delta) 0.704
   * - ``sp_pd``
     - K 6.22, abs(Delta) 0.762
   * - ``dc``
     - driver 29.35 mA, each cell 19.61 mA, driver over cell 1.497
   * - ``pd``
     - 0.033 uA in all
   * - ``odd``
     - least Re(Z) at a collector 1.34 ohm, kick ratio 1.3e-6

Passives against transistors
----------------------------

The coupling k_pp between the two primaries of a branch is an estimate (0.56), so the
splitter and combiner were both set to 0.4 and to 0.7, with ``pout4`` at ss_hot, where output
power is least, and ``pout7`` at ff_cold, where the crest is highest:
``signoff sim signoff/sacpa.toml BENCH --corner CORNER --at kpp=K --samples 0``. The
``passives`` bench at the same values is in ``doc/passives.rst``.

.. list-table::
   :header-rows: 1

   * - k_pp
     - Pout at ss_hot, 4 dBm
     - PAE at ss_hot
     - Peak Vce at ff_cold, 7 dBm
   * - 0.56 (the same runs at the nominal coupling)
     - 10.30 dBm
     - 8.90 %
     - 1.562 V (driver)
   * - 0.4
     - 10.15 dBm
     - 8.43 %
     - 1.554 V (driver)
   * - 0.7
     - 10.14 dBm
     - 8.54 %
     - 1.593 V (cells)

3 dB compression at k_pp = 0.4
------------------------------

The locked row ``p3db`` holds the output at 3 dB compression at every corner, from the model,
at the nominal coupling. The crossing with the low end of the coupling estimate was run on the
transistors at ss_cold, where the point is lowest, with every block extracted, on the kit's card
at the sign-off setting (commit 8c86bdb):
``signoff sim signoff/sacpa.toml pout4 --corner ss_cold --samples 0 --at kpp=0.4 --at
pav=-20,0,1,2,3``.

.. list-table::
   :header-rows: 1

   * - Available input
     - Output
     - Compression from -20 dBm
   * - -20 dBm
     - -8.97 dBm
     - 0 (11.03 dB of gain)
   * - 0 dBm
     - 8.75 dBm
     - 2.28 dB
   * - 1 dBm
     - 9.35 dBm
     - 2.68 dB
   * - 2 dBm
     - 9.86 dBm
     - 3.17 dB
   * - 3 dBm
     - 10.23 dBm
     - 3.80 dB

The point falls at about 1.65 dBm available and 9.68 dBm out, 0.32 dB short of 10 dBm (9.81 dBm
before the cell feed was raised from 0.8 to 1.1 um to hold the crest at ff_cold and k_pp 0.7). It
is listed in ``signoff/pending``. More cell current at -20 C would move it (0.35 dB for a 14 %
higher cold reference at k_pp = 0.56), but costs crest margin at ff_cold and k_pp = 0.7
(``doc/failures.rst``).
