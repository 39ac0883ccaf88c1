EVM budget
==========

We estimate the error vector magnitude of the four-way macro and of the eight-way variant
for the single-carrier constellations of IEEE Std 802.11ad-2012 ("Amendment 3: Enhancements
for Very High Throughput in the 60 GHz Band", Clause 21, the DMG SC mode): pi/2-BPSK,
pi/2-QPSK and pi/2-16QAM at 1.76 Gsymbol/s, shaped by a root-raised-cosine filter of roll-off
0.25. ``sacpa/evm.py``
computes it and ``make evm`` writes the tables below, ``doc/evm.png`` and ``doc/evm8.png``.

How it is computed
------------------

A seeded stream of 4096 symbols, each rotated by a quarter turn from the one before, is
shaped at eight samples per symbol by a 128-symbol RRC filter applied circularly, so the
record repeats without a start or an end. The envelope passes through the band's linear
response, is driven into the behavioural model at a mean available power, and the output
noise is added. The receiver applies the matched RRC filter, samples once per symbol and fits
one complex gain and one delay by least squares. There is no equaliser, so the band's ripple
and delay count. EVM is the RMS error over the RMS of the ideal symbols, in dB.

The contributors are run one at a time against the ideal symbols, so each stands alone:

.. list-table::
   :header-rows: 1

   * - Contributor
     - What is on
     - Source
   * - compression
     - the model's AM-AM and AM-PM with the four cells made equal
     - the ``model`` bench's fit at each corner
   * - imbalance
     - the model with the cells' own weights, against the model with equal cells
     - the weights of the same fit
   * - band
     - S21 from 58.9 to 61.1 GHz divided by S21 at 60 GHz, alone
     - the ``sp`` bench at each corner
   * - noise
     - the output noise on an undistorted output of the same mean power
     - a ``.noise`` run of the whole amplifier (``scripts/noise.sp``)
   * - all on
     - the band's response, the model with its weights and the noise, together
     -

The band's response is divided by S21 at 60 GHz because the model already holds the gain.
Feeding it the whole S21 would drive the model 14 dB too hard. The filter sits in front of
the model, where the architecture places it. The contributors are not correlated, so their
powers add, and each table gives their power sum next to the EVM with all of them on.

The noise run drives the amplifier from a 50 ohm source and leaves out the load's own noise,
which belongs to whatever follows. The source resistor makes noise at the corner's
temperature. The run is small-signal at the bias point, so it does not follow the noise
under drive. The resistors' noise is in it: ngspice evaluates the kit's rppd through its
compiled model, and one resistor alone (``scripts/rppd_noise.sp``) gives the 4 k T R of its
own resistance to within 1 %, as the first line of the tables says. ``make evm`` fails if it
falls below half of that.

The model holds only over the drive range of its fit (up to 7 dBm available), so each
constellation is swept in 0.5 dB steps only until the envelope's highest peak reaches that
drive. A limit that is still met there is given as "or more".

Limits
------

The limits are the transmit EVM of the SC modulation and coding schemes, MCS 1 to 12. They
were written into ``sacpa/evm.py`` from the standard's table as it was remembered, and the
standard's text was not read here, so they must be checked against it before the figures
are used.

Results
-------

The tables and the plot come from ``make evm``. Its runs were made in a fresh clone of commit
de16b20, on today's circuits, and the budget was then computed at 35d7e8f from those runs
(``scripts/evm.py --no-run``, after the eight-way noise run had been given the sparse solver
and the plots' titles a second line), which is what the tables name. Every four-way figure equals that of the earlier ``make evm``
at commit 4d21d94, and the model figures of these runs equal those of the CI run of commit
b75294d at every corner.

Compression sets the EVM wherever it matters. At 6 dB below the 3 dB compression input,
pi/2-16QAM sees -27 dB from compression at every corner, -38 to -39 dB from the band's
response, and -67 to -70 dB from noise. The four cells' imbalance (0.009 dB and 0.017 degrees
at most) adds nothing that can be computed: its weights deviate from their mean by a few parts
in 10,000, so its error is of second order and comes out near -160 dB. Below compression the
EVM rests on the band's response near -38 dB, which is the floor in the plot. The power sum of
the contributors is within 0.1 dB of the EVM with all of them on.

pi/2-BPSK and pi/2-QPSK meet every limit up to the highest drive at which the model holds, at
every corner, so their rows give the output there as "or more". For pi/2-16QAM, MCS 12 (-21 dB)
is met up to a mean output of 8.17 dBm at ss_hot, 9.96 dBm at tt and 11.48 dBm at ff_cold.

.. include:: evm_tables.rst

.. figure:: evm.png

   EVM with every contributor on against the mean output power at tt and at the corners of
   least and most small-signal gain (``make evm``, behavioural model).

Eight-way variant
-----------------

The eight-way budget is computed the same way. Its model is each corner's fit with the
eight-way match's gain, combining and eight cell weights (``eight_way_from_fit``), its band
response is S21 of the ``sp8`` bench, and its noise is a ``.noise`` run of the eight-way top
level (``scripts/noise8.sp``). ngspice 45 runs no ``.noise`` analysis with KLU, which the
eight-way decks take, so that run uses the sparse solver. The sweep stops where the driver
sees the highest drive of the fit, which the eight-way match puts about 3.5 dB higher in
available input than the four-way's.

Every cell sees the four-way's drive and load, so the EVM follows the four-way budget 3 dB
higher in output power. At 6 dB below the 3 dB compression input, pi/2-16QAM sees -27 dB
from compression at every corner, -38 to -40 dB from the band and -70 to -73 dB from noise,
about 3 dB further down than in the four-way macro, because the output is 3 dB higher and
its noise power within 0.2 dB of the four-way's. MCS 12 is met up to a mean output of 11.18 dBm at ss_hot,
12.97 dBm at tt and 14.49 dBm at ff_cold, 3.0 dB above the four-way figures at each corner.

.. include:: evm8_tables.rst

.. figure:: evm8.png

   EVM of the eight-way variant with every contributor on against the mean output power at tt
   and at the corners of least and most small-signal gain (``make evm``, behavioural model).
