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
the two middle windings in parallel, with their cold ends at VCC and one 1.95 pF cmim each.
Each side winding feeds one cell base, with its cold end at that cell's bias node, which
the bias block decouples. No tuning capacitor is needed.

.. list-table:: Chosen splitter point
   :header-rows: 1

   * - Winding
     - Parameter
     - L
     - R
   * - middle (two)
     - ``lmid``
     - 85 pH
     - 2.14 ohm
   * - side (four)
     - ``lside``
     - 18 pH
     - 0.45 ohm

The side windings are small because a cell base is a low impedance. In the bench each
base is a stand-in of 6 ohm in series with 350 fF (``rbase``, ``cbase``), and the driver
collector carries 60 fF (``cdrv``). With these the collector sees 21 ohm once 66 fF of
shunt capacitance tunes it out, which is 6 fF more than ``cdrv``.

Note that neither inductance ratio (10.6 in the combiner, 4.7 in the splitter) has been
checked against a drawn winding with k = 0.75. The figures hold for the model as the
specification gives it.

Input match
-----------

The match is a series cmim from RFIN to the driver base and a shunt winding from the base
to the driver's bias node. Its defaults (``lm`` = 25 pH, ``cw`` = 36 um) were chosen for a
driver base stand-in of 4.1 ohm in series with 435 fF (``rdin``, ``cdin``), which a
small-signal run of two npn13G2 (Nx = 10) at 28 mA gave at 60 GHz with typical models.
That base has a parallel resistance of only 13 ohm, and a shunt element at the base can
lower that resistance but never raise it. The best S11 this topology reaches with that
base is about -4.3 dB, and the defaults give -4.2 dB. The stretch S11 row can be met only
if the driver presents a parallel input resistance of 50 ohm or more, for example through
emitter degeneration. Both parameters are there for the driver to retune.

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Parameters and defaults
   * - ``sacpa_match``
     - IN OUT VB VSS
     - ``lm=25p cw=36u``
   * - ``sacpa_splitter``
     - IN VCC B1 B2 B3 B4 VB1 VB2 VB3 VB4 VSS
     - ``kpp=0.56 lmid=85p lside=18p``
   * - ``sacpa_combiner``
     - C1 C2 C3 C4 VCC OUT VSS
     - ``kpp=0.56 lpri=54p lsec=575p``

Figures
-------

The ``passives`` bench drives the four primaries with equal AC currents in phase, loads
RFOUT with 50 ohm, drives the splitter from a current source beside ``cdrv``, and feeds the
match from a 50 ohm source. The ITR follows the definition of Section 4.1 of *Area-Efficient
60 GHz +18.9 dBm Power Amplifier with On-Chip Four-Way Parallel Power Combiner in 65-nm
CMOS*. Where the four cells differ, the figures of the cell with the highest r_cell are
printed, because that cell runs out of swing first.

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
     - 0.60
     - 0.57
     - 0.64
   * - ``z_drv_re``, ``z_drv_im`` (ohm)
     - reported
     - 16.6, 8.8
     - 18.5, 10.8
     - 14.8, 7.6
   * - ``r_drv`` (ohm)
     - 15 to 25
     - 21.3
     - 24.8
     - 18.7
   * - ``c_drv_tune`` (fF)
     - reported
     - 65.7
     - 62.6
     - 72.4
   * - ``c_drv_add`` (fF)
     - reported
     - 5.7
     - 2.6
     - 12.4
   * - ``match_s11_db``
     - reported
     - -4.2
     - -4.2
     - -4.2

``r_drv`` and ``c_drv_tune`` are the load and the total shunt capacitance at the driver
collector, ``cdrv`` included. ``c_drv_add`` is what the collector needs beyond ``cdrv``.
The k_pp = 0.4 and 0.7 columns come from hand runs with the deck's ``kpp`` changed. In both
r_cell leaves its 25 to 30 ohm target, and this is why the datasheet states k_pp.

With the planted fault applied to a copy, the same bench prints ``itr`` = 9.39 and
``combiner_loss_db`` = 2.98, both outside the specification's limits.

The cold-end cmims do nothing in this bench, because VCC comes from an ideal source. Odd
modes of the cells are left to the ``odd`` bench.

Running the bench
-----------------

Under sign-off the bench runs as::

    signoff sim signoff/sacpa.toml passives --corner tt

By hand, a run folder needs a copy of the PDK's ``.spiceinit`` and a ``run.sp`` that loads
the cmim corner and then includes the deck. The deck's title line is a comment, so it can
be included as it is::

    mkdir -p build/passives && cd build/passives
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    printf '* passives by hand\n.lib cornerCAP.lib cap_typ\n.include ../../benches/passives.sp\n' > run.sp
    PDK=ihp-sg13g2 ngspice -b run.sp
    ../venv/bin/python ../../benches/passives_post.py

The post script reads ``passives_combiner.dat``, ``passives_splitter.dat`` and
``passives_match.dat`` from ``$SIGNOFF_DIR`` (default: the current folder) and exits
non-zero when one is missing or garbled. ``tests/test_passives.py`` checks the
figures on synthetic data with known answers.
