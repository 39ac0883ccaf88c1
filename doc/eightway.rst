Eight-way variant: recorded corners
===================================

The eight-way variant (``spice/sacpa8.spice``, README "Eight-way variant") signs off in CI
only where its rows bind: output and PAE at ss_hot, DC power at tt, the crest at ff_cold, the
model's 3 dB point and the short benches at every corner. Everything else in its table is run
by ``make sweep8`` outside CI and recorded here. Nothing on this page signs off.

How it was run
--------------

``make sweep8`` (``scripts/sweep8.py``) ran in a fresh clone of commit de16b20 on machine C
(8 cores). Its runs took 398.9 CPU minutes and 1 h 24 min of wall time, with the ``make
sweep``, ``make evm`` and ``make datasheet-figures`` runs of the datasheet beside it. The
writing of its records stopped on a wrong figure name in the script, so they were written
again from the same run folders by ``scripts/sweep8.py --no-run`` at commit df118cc, which
also judges the power-down current at every corner. The circuits and benches are those of the
CI run of commit b75294d, and no later commit has changed them.

Every run is a ``signoff sim`` run of the eight-way top level with every block extracted
(capacitance only), on the kit's npn13G2 card at the sign-off setting of
``sacpa/transient.py``. The 3 dB point is the model's, and the combiner, splitter and ITR are
the lumped passives'. The configuration is ``scripts/sweep8.toml``, which is
``signoff/sacpa.toml`` with the eight-way wake deck (``benches/wake8.sp``) added. The calls
were:

- every eight-way bench (``model``, ``sp8``, ``sp_pd8``, ``impedance8``, ``odd8``, ``dc8``,
  ``pd8``, ``passives8``) at each corner;
- ``pout8`` (7 dBm available) at each corner, at ss_hot with the four-way's eight mismatch
  seeds, and at ss_hot with the primaries coupled at 0.4 and 0.7;
- ``crest8`` (10 dBm available, 0.945 V, VDD12 1.32 V) at each corner, at ff_cold with the
  eight seeds, and at ff_cold with the primaries coupled at 0.4 and 0.7;
- ``wake8`` (7 dBm available) at each corner and both VDD12 limits;
- ``pout8`` at tt from -17 to 11 dBm available in 1 dB steps.

The mismatch seeds and the k_pp crossings run where the four-way rows put them, at the corner
of least output for the output and PAE and at the corner of the highest crest for the crest.
The files below are written by the target and say so in their first line.

Every figure of the table
-------------------------

Each cell is the worst of that corner's runs over its supply settings, without the mismatch
seeds. "not judged" marks a corner at which the variant's table sets no limit for that
figure (DC power is set at tt), and the lumped passives run at tt only.

.. include:: eightway_rows.rst

Every figure is met at every corner. At the corners that CI also runs, each figure equals the
CI run of commit b75294d to its last printed digit. The least margins of this table are those
of CI's own rows: the 3 dB point at ss_cold and ss_hot (13.16 and 13.17 dBm), the output at ss_hot
(13.25 dBm) and the drivers' impedances at the slow corners (4.69 %). Of the corners that
only this target runs, ss_cold gives 13.77 dBm and 13.65 % at 7 dBm available, so ss_hot
stays the corner of least output and PAE. The crest is highest at ff_cold (1.498 V) and
1.468 V at ff_hot, and the DC power at 7 dBm available reaches 219 mW at ff_hot, under the
240 mW that the table sets at tt. The wake-up is longest at ss_cold with VDD12 at 1.08 V,
10.38 ns against the four-way's 10.18 ns.

Mismatch, coupling, wake-up and the model
-----------------------------------------

.. include:: eightway_runs.rst

With the eight seeds at ss_hot the output falls to 13.15 dBm at worst (0.10 dB under the
nominal run) and the PAE to 8.59 %. With the primaries coupled at 0.4 and 0.7 the output is
13.12 and 13.11 dBm and the PAE 8.57 and 8.87 %. These are the variant's smallest margins on
the kit's card, 0.11 to 0.15 dB and 0.57 points. The crest with the seeds at ff_cold is
1.515 V at worst, and with the primaries coupled at 0.7 it is 1.568 V, in the burst, 32 mV
under 1.6 V (the four-way's is 1.573 V there). The fall in the 0.4 ns gap before the second
rise is 28.7 dB or more, so every second rise starts from power-down. The model's output at
7 dBm available at tt is 15.47 dBm and the transistors' 15.44 dBm, 0.03 dB apart against
the limit of 1 dB.

Output against drive at tt
--------------------------

.. figure:: compression8.png

   Output, gain and PAE of the eight-way variant against available input at tt, ``pout8``
   bench, every block extracted (``make sweep8`` at commit de16b20). The dotted line is the
   7 dBm of the output and PAE rows.

The transistors at tt reach 12.69 dBm at 1 dB compression and 14.94 dBm at 3 dB compression,
at -0.03 and 4.22 dBm available, with 13.73 dB of small-signal gain. The model's 3 dB point
at tt is also 14.94 dBm. PAE peaks at 17.1 % near 6 dBm available. The table is in
``doc/compression8.csv``.

Converged figures
-----------------

``make converge8`` reruns the run folders of ``make sweep8`` for the rows that CI runs (``pout8``
at ss_hot and tt, ``crest8`` at ff_cold) and for their mismatch seeds and k_pp crossings, as
``make converge`` does for the four-way rows: the nominal runs at twice and half the step on
the kit's card and at twice, once and half the step on the study copy of the card with the
epi charge at zero, each k_pp crossing once and at half the step on the study copy, and each
seed once on the study copy. It ran in the same clone (``scripts/converge.py --runs-from
build/sweep8``, as at commit 4f68a7f), as two calls side by side, ``pout8`` at ss_hot apart,
in 279 CPU minutes and 47 minutes of wall time.

.. list-table:: Eight-way rows, CI (kit's card) against converged (study copy at the bench's step)
   :header-rows: 1

   * - Figure, corner
     - CI
     - Converged
     - CI minus converged
     - Target
   * - Output at 7 dBm available, ss_hot
     - 13.25 dBm
     - 13.30 dBm
     - -0.05 dB
     - at least 13 dBm
   * - the same, 8 mismatch seeds
     - 13.15 to 13.21 dBm
     - 13.19 to 13.25 dBm
     - -0.03 to -0.06 dB
     - at least 13 dBm
   * - the same, k_pp 0.4 and 0.7
     - 13.12 and 13.11 dBm
     - 13.18 and 13.12 dBm
     - -0.06 and -0.01 dB
     - at least 13 dBm
   * - PAE at 7 dBm available, ss_hot
     - 9.10 %
     - 8.92 %
     - +0.19 points
     - at least 8 %
   * - the same, 8 mismatch seeds
     - 8.59 to 9.06 %
     - 8.41 to 8.88 %
     - +0.13 to +0.25 points
     - at least 8 %
   * - the same, k_pp 0.4 and 0.7
     - 8.57 and 8.87 %
     - 8.53 and 8.50 %
     - +0.04 and +0.38 points
     - at least 8 %
   * - DC power at 7 dBm available, tt
     - 176.1 mW
     - 183.8 mW
     - -7.7 mW
     - at most 240 mW
   * - Output and PAE at 7 dBm available, tt
     - 15.44 dBm, 17.04 %
     - 15.53 dBm, 16.72 %
     - -0.09 dB, +0.32 points
     -
   * - Peak Vce at 10 dBm available, ff_cold, 0.945 V, VDD12 1.32 V
     - 1.498 V
     - 1.505 V
     - -7 mV
     - below 1.6 V
   * - the same, 8 mismatch seeds
     - 1.504 to 1.515 V
     - 1.506 to 1.526 V
     - -2 to -11 mV
     - below 1.6 V
   * - the same, k_pp 0.4 and 0.7
     - 1.522 and 1.568 V
     - 1.527 and 1.577 V
     - -5 and -9 mV
     - below 1.6 V

Every converged figure is met, and on the study copy halving the step moves none of those above
by more than 0.01 dB, 0.01 points of PAE or 1 mV. As for the four-way rows, CI reads the
output, DC power and crest low and the PAE high, so it is on the unsafe side for the PAE and
crest. The least converged margins are the output at ss_hot with the primaries coupled at 0.7
(13.12 dBm), the PAE there (8.50 %) and with the worst seed (8.41 %), and the crest at k_pp 0.7
(1.577 V, 23 mV under 1.6 V). The parts of the crest run at k_pp 0.7 sit further off, as in the
four-way macro: the cold wake-up crests at 1.503 V in CI and 1.556 V converged, and the second
rise at 1.539 and 1.571 V, both under the burst. ``signoff/pending`` carries each difference as
a row of our own. The model's eight-way 3 dB point was not run on the study copy. It comes from
the four-way stage laws, whose 3 dB point at ss_cold converges 0.04 dB above CI's (README
"Converged figures").
