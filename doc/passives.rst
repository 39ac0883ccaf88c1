Lumped passives
===============

The input match, the 1:4 splitter and the 4:1 combiner are lumped models in
``spice/sacpa_passives.spice``, one subcircuit each. Every winding is an ideal inductor L
in series with R = 2 pi (60 GHz) L / 15, so Q is 15 at 60 GHz and rises with frequency
because R is fixed. Couplings are ngspice K elements. Capacitors are the PDK's
``cap_cmim`` (1.5 fF/um² plus 40 aF/um of perimeter).

Combiner
--------

Each of the two branches has a secondary between two primaries, with k = 0.75 from each
primary to the secondary and k_pp between the two primaries. There is no coupling between
the branches. Each primary runs from a cell collector to VCC, where a 1.95 pF cmim
(36 um x 36 um) decouples its cold end. The two secondaries are in parallel from RFOUT to
VSS with no tuning capacitor.

Every winding has its dot at its first node (the hot end) and every coupling is positive,
so four collector currents in phase add at RFOUT. A primary wound the other way puts its
cell in anti-phase, and the planted fault ``tests/faults/winding_polarity.patch`` does
exactly that to cell 1.

.. list-table:: Chosen combiner point
   :header-rows: 1

   * - Winding
     - Parameter
     - L
     - R
   * - primary (four)
     - ``lpri``
     - 54 pH
     - 1.36 ohm
   * - secondary (two)
     - ``lsec``
     - 575 pH
     - 14.5 ohm

We sized the combiner in numpy from the 3x3 impedance matrix of a branch
(``sacpa.passives.combiner_model``) and confirmed it in ngspice. With the four cells driven equally, the ITR does not depend on k_pp, because
the current of the other primary only adds reactance. r_cell does depend on it. The point
of least loss inside the specification's ITR window (about 52 pH and 180 pH) loses 0.72 dB
but loads each cell with 62 ohm once its collector capacitance is tuned out, which is too
much for the swing at 0.855 V. A larger secondary lowers r_cell at the cost of loss, and
54 pH with 575 pH puts r_cell near 28 ohm while keeping the ITR inside 4 to 5.

Splitter
--------

The splitter has the same structure driven the other way. The driver collector (IN) feeds
the two middle windings in parallel. Their cold end is the driver supply node ``vd``, which
the top level feeds from VCC through about 6 ohm of rppd and two 1.95 pF cmims decouple.
Each side winding feeds one cell base, with its cold end at that cell's bias node, which
the bias block decouples. The windings were retuned with the transistors in place, on a
grid of whole-amplifier ``.sp`` runs, for S21 at 60 GHz with K above 1 from 1 to 120 GHz.

.. list-table:: Chosen splitter point
   :header-rows: 1

   * - Winding
     - Parameter
     - L
     - R
   * - middle (two)
     - ``lmid``
     - 35 pH
     - 0.88 ohm
   * - side (four)
     - ``lside``
     - 12 pH
     - 0.30 ohm

The side windings are small because a cell base is a low impedance (about 6 ohm in series
with 370 fF at tt). The bench keeps a stand-in of 6 ohm and 350 fF for each base (``rbase``,
``cbase``) and 60 fF at the driver collector (``cdrv``). Note that neither inductance ratio
(10.6 in the combiner, 2.9 in the splitter) has been compared with a drawn winding at
k = 0.75. The figures hold for the model as the specification gives it.

Second-harmonic trap
--------------------

``sacpa_trap`` is a cmim in series with a winding (the same Q model) from one node to VSS,
resonant near 120 GHz. The top level puts one at each cell collector (30 fF, 59 pH) and one
at the driver collector (20 fF, 88 pH). The four cells run in phase, so their second
harmonics add at RFOUT, and without the traps the collector crest at 7 dBm and ff_cold stood
0.6 V above a sine with the same trough. At 60 GHz a cell trap adds about 40 fF to its
collector. The traps stay out of ``sacpa_combiner``, so the ``passives`` bench measures the
combiner alone, and its ITR and loss are those of the combiner.

Supply feeds
------------

The four primaries' cold ends (node ``vc``) are fed from VCC through about 1 ohm of rppd, and
the splitter's middle windings (node ``vd``) through about 5 ohm. Both sit at the top level.
The cells' mean current rises from about 40 mA at rest to about 100 mA at 7 dBm at ff_cold,
so the drop is largest where the crest would be highest. The combiner's own cold-end cmims
decouple ``vc``.

Input match
-----------

The driver base is about 4 ohm in series with 435 fF at tt. Its parallel resistance is
under 50 ohm, and a shunt element at the base can only lower it, so a series cmim and one
shunt winding at the base cannot reach 50 ohm (S11 of about -4 dB at best). The match
therefore has three elements: a 60 pH shunt winding at RFIN, an 11 um cmim in series, and
a 56 pH shunt winding from the base to the driver bias node ``VBD``, which also carries the
base bias. The cmim and the base winding were retuned once the driver was drawn, because its
extracted input wiring (21.7 fF, against 8 fF estimated) moved the match. A grid of ``sp`` runs
on the extracted blocks at the five corners (lin 50 to 75 pH, cw 11 to 17 um, lm 32 to 56 pH)
chose the values with the best S11 at the worst corner that did not raise S21 at ff_cold. The
whole-amplifier S11 at 60 GHz is -20.8 dB at tt and -14.4 dB at ss_hot, from the CI
run in the README.

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Parameters and defaults
   * - ``sacpa_match``
     - IN OUT VB VSS
     - ``lin=60p cw=11u lm=56p``
   * - ``sacpa_splitter``
     - IN VD B1 B2 B3 B4 VB1 VB2 VB3 VB4 VSS
     - ``kpp=0.56 lmid=35p lside=12p``
   * - ``sacpa_combiner``
     - C1 C2 C3 C4 VCC OUT VSS
     - ``kpp=0.56 lpri=54p lsec=575p``
   * - ``sacpa_match8``
     - IN OUT VB VSS
     - ``lp=90p ls=27p cpin=3u csec=4.5u cw=14.4u lm=20.4p``
   * - ``sacpa_combiner8``
     - C1 .. C8 VCA VCB OUT VSS
     - ``kpp=0.56 lsec=1150p``

Figures
-------

The ``passives`` bench drives the four primaries with equal AC currents in phase, loads
RFOUT with 50 ohm, drives the splitter from a current source beside ``cdrv``, and feeds the
match from a 50 ohm source into a stand-in of the driver base. The ITR follows the
definition of Section 4.1 of *Area-Efficient 60 GHz Power Amplifier with On-Chip Four-Way
Parallel Power Combiner* (Farahabadi and others, 2017). Where the four cells differ, the
figures of the cell with the highest r_cell are printed, because that cell runs out of
swing first.

The k_pp = 0.56 column is from ``signoff run signoff/sacpa.toml`` (bench ``passives``, lumped
model). The k_pp = 0.4 and 0.7 columns are from ``signoff sim signoff/sacpa.toml passives
--corner tt --at kpp=0.4`` (and 0.7), the crossing runs of ``doc/crossings.rst``, with the
splitter and combiner at the same k_pp. Those were not rerun after the input match was
retuned, which changes ``match_s11_db`` alone.

.. list-table:: Figures at 60 GHz, typical cmim corner
   :header-rows: 1

   * - Figure
     - Limit or target
     - k_pp = 0.56
     - k_pp = 0.4
     - k_pp = 0.7
   * - ``itr``
     - 4 to 5
     - 4.62
     - 4.62
     - 4.62
   * - ``r_cell`` (ohm)
     - 25 to 30
     - 28.6
     - 21.2
     - 36.6
   * - ``c_tune`` (fF)
     - about 125
     - 119
     - 123
     - 112
   * - ``z2_cell`` at 120 GHz (ohm)
     - reported
     - 17.1
     - 15.7
     - 18.0
   * - ``z3_cell`` at 180 GHz (ohm)
     - reported
     - 9.4
     - 9.4
     - 9.7
   * - ``combiner_loss_db``
     - at most 1.5
     - 1.17
     - 1.17
     - 1.17
   * - ``splitter_loss_db``
     - at most 1.2
     - 0.56
     - 0.57
     - 0.56
   * - ``z_drv_re``, ``z_drv_im`` (ohm)
     - reported
     - 5.7, 7.0
     - 5.6, 7.6
     - 5.8, 6.5
   * - ``match_s11_db`` (base stand-in)
     - reported
     - -25.5
     - -11.0, first match
     - -11.0, first match

Eight-way passives
------------------

The eight-way variant (``spice/sacpa8_passives.spice``) keeps the four-way splitter in each half
and adds two subcircuits. ``sacpa_combiner8`` is two four-way combiners whose secondaries share
RFOUT, each with ``lsec`` doubled to 1150 pH. Four secondaries in parallel each see 200 ohm, and
doubling a secondary's inductance doubles its resistance too, so the whole secondary loop
doubles and each primary sees the four-way's impedance at every frequency. Each half feeds its
own primaries' cold ends (``VCA``, ``VCB``).

``sacpa_match8`` feeds both drivers, whose bases share its output. They move in step, so each
sees twice the match's impedance, and that must be the four-way match's at 60, 120 and 180 GHz
for the model's driver law to hold. The four-way's pin winding makes the source's 50 ohm look
like 25 ohm scaled by half at one frequency only, so the eight-way match steps the source down in
a transformer at the pin, the same winding model with k = 0.75:

.. list-table:: Eight-way input match
   :header-rows: 1

   * - Element
     - Parameter
     - Value
   * - cmim from RFIN to VSS
     - ``cpin``
     - 3 um x 3 um (about 14 fF)
   * - primary, RFIN to VSS
     - ``lp``
     - 90 pH
   * - secondary, S to VSS
     - ``ls``
     - 27 pH
   * - cmim from S to VSS
     - ``csec``
     - 4.5 um x 4.5 um (about 31 fF)
   * - series cmim, S to the bases
     - ``cw``
     - 14.4 um x 14.4 um (about 313 fF)
   * - shunt winding, bases to ``VBD``
     - ``lm``
     - 20.4 pH

The six values were fitted in numpy to the four-way match's impedance at the three frequencies,
with every cmim at its typical value and 10 % low and high (the cap corners), and fit within
3.7 % in that model. In the whole amplifier (``impedance8`` bench) each driver's share lies 3.72 %
from the four-way's at tt and 4.69 % at the slow corners, and the cells' base and collector
impedances within 1.12 %. ``doc/failures.rst`` gives the matches that were tried first.

The ``passives8`` bench drives the eight primaries in phase, both splitters from two driver
stand-ins, and the match into two driver base stand-ins in parallel. At tt it gives an ITR of
4.624, r_cell 28.55 ohm, c_tune 119 fF, 1.169 dB of combiner loss, 0.560 dB of splitter loss and
-13.4 dB of match S11 into the stand-ins (``signoff sim`` of commit 26688b9). It also drives
bank A alone with each of bank B's collectors at 80 or 120 fF, the estimate of their off
capacitance, for the bank-off mode: bank A's worst cell then sees 22.9 or 20.5 ohm, an ITR of
6.64 or 6.48, and the combiner loses 2.03 or 2.21 dB.

Rerunning
---------

``signoff sim signoff/sacpa.toml passives --corner tt`` runs the deck and its post, and
prints the figures. ``--at kpp=0.4`` sets k_pp in the splitter and combiner alike, in the
``passives`` bench and, through the ``kpp`` parameter of ``spice/sacpa.spice``, in every
whole-amplifier bench.
