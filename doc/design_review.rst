Design review
=============

The plan was read before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and with numpy, and reported only faults that they could
show with a failing case. A second reading of the plan and the specification added the cases
R1 to R3. Nothing in either reading was simulated. The cases L1 to L6 come from a reading of
the first landing itself: its netlists, its decks, and the waveforms of its large-signal runs
at several corners. The fixes proposed there were then checked by hand against the combiner
model. The cases S1 to S5 come from a reading of the large-signal benches of commit 31d8587
(its CI run folders, and single runs of its ``pout4`` and ``pout7`` decks with the setting
changed one at a time), checked where marked by those runs, and W1 from the wake row that its CI
run left unmeasured. The cases E1 to E7 come from a reading of the plan's later items, and V1 to
V5 from a reading of its rewritten eight-way section against the specification, the README, the
passives notes and the SPICE files, with the lumped combiner model rerun in numpy; nothing else
was simulated there. Their Status column gives the runs of the eight-way variant (commit 26688b9). The table keeps each case, what was done about it, the test or run that
covers it, and where it stands. Figures in the Status column
of DR3 and L1 to L6 come from ``signoff run signoff/sacpa.toml`` with the core extracted (the
CI run of commit 853915a),
the others from the first-cut runs on the schematic netlists, and for the combiner from its
``passives`` bench on the lumped model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - The series ITR leaves the primary inductive, so the cell sees abs(Z)^2/Re(Z). At the
       lowest-loss combiner point that is 58 ohm, too much swing for a 0.855 V supply.
     - serious
     - Combiner point with r_cell near 28 ohm (1.17 dB loss). The ``passives`` bench prints
       r_cell, c_tune and the 2f0 and 3f0 impedances.
     - rows itr, combiner_loss; ``passives``
     - fixed
   * - DR2
     - S21 was budgeted at tt, but ss_hot costs each stage about 3 dB.
     - serious
     - Gain set for ss_hot first: S21 is about 18 dB at tt and 11 dB at ss_hot.
     - row s21 at every corner
     - fixed
   * - DR3
     - A 13 mA class-A driver saturates about 3 dB early.
     - serious
     - Driver of 30 emitter units, fed by two mirror leaves, from a supply node about 0.2 V
       below VCC, so it clips before its collector reaches 1.6 V.
     - rows pout, pae, vce_peak
     - driver current held at 1.5 times a cell's at every corner (row drv_cell_ratio);
       pout 10.30 dBm at ss_hot on the extracted core
   * - DR4
     - Anti-phase patterns of the cells are not loaded by RFOUT and resonate near 100 GHz.
     - serious
     - Rppd damping between the bases of paired cells and between the branches.
     - project rows odd_damping and odd_kick, ``odd`` bench
     - fixed; at tt the anti-phase impedance at a collector peaks at 29 ohm near 102 GHz,
       with or without the damping resistors, because the cells' output conductance and
       base resistors already load the mode
   * - DR5
     - Adjacent 20-period windows pass with 0.34 dB of self-heating still to come.
     - serious
     - Runs last 2000 periods past the ramp and compare the last 20 periods with those
       5.5 ns earlier. An unsettled run is doubled once, then fails.
     - every large-signal post; ``tests/test_settle.py``
     - fixed
   * - DR6
     - A deck with VDD12 fixed passes wake-up and power-down at the wrong supply.
     - serious
     - Every deck feeds VDD12 from ``{vdd12}``. The locked rows run wake at both VDD12 limits
       and power-down at 1.32 V.
     - rows wake, pd_current, vce_peak
     - fixed
   * - DR7
     - One npn13G2 with Nx = 20 is outside the model's range.
     - minor
     - Every cell is two Nx = 10 instances and the driver three, each with its own ballast,
       never ``m``.
     - ``tests/test_netlist.py``, ``tests/test_netlists.py``
     - fixed
   * - DR8
     - The DC budget line did not add up.
     - minor
     - Budget taken from simulation (pout4 at tt).
     - row pdc
     - fixed
   * - DR9
     - The sign-off CPU time was never measured.
     - minor
     - The tt ``pout4`` run and the whole CI run are timed, and the README gives both.
     - README
     - fixed
   * - R1
     - Peak Vce is not measured during wake-up, where a fast-charge pulse straight into the
       bias nodes would over-bias the stages at 7 dBm and 1.32 V.
     - serious
     - The fast-charge pulse goes into the reference line, where the mirror references
       clamp it at one Vbe, so it never bypasses the ballast. ``pout7`` now starts powered
       down, enables, settles, disables and enables again, and takes the peak over the
       whole run.
     - row vce_peak
     - fixed in the bench; the row itself is unmet (see the failure notes)
   * - R2
     - A short power-down gap leaves the pulse timer unreset, so the next wake-up is slow.
     - serious
     - An NMOS resets the timer capacitor with the clamps. The ``wake`` bench rises three
       times (cold, after a 0.4 ns gap, after a 2 ns gap) and reports the worst.
     - row wake
     - fixed
   * - R3
     - Nothing checks 10 dBm at 3 dB compression.
     - serious
     - ``make sweep`` finds the 1 dB and 3 dB compression points of the tt sweep and fails
       below 10 dBm at 3 dB compression. The datasheet states the figure.
     - ``make sweep``, ``doc/compression.csv``
     - fixed (make target, not in CI)
   * - L1
     - The four corners left out fast and cold. At ff, 0.945 V and -20 C, S21 is 25.3 dB, K
       falls to 0.075 near 46 GHz, abs(Delta) exceeds 1, S11 is close to 0 dB, and the
       collectors crest at 2.08 V at 7 dBm.
     - serious
     - A fifth corner, ``ff_cold``, in the locked limits.
     - every row at ``ff_cold``
     - closed: every row runs at ff_cold; K 1.77 and peak Vce 1.56 V there on the
       extracted core
   * - L2
     - Small-signal gain spans 15 dB over the corners, from 10.5 dB at ss_hot to 25.3 dB at
       ff_cold, mostly through temperature and the worst-case HBT. The cell current must stay
       within about 2.3 dB between 10 dBm at ss_hot and a 1.6 V crest at the fast corners.
     - serious
     - Bound the cell swing by the average current that its mirror holds, through a stiff DC
       base feed, with the reference's temperature slope set for that window, or let the gain
       fall at cold.
     - rows pout and pae at ss_hot; driver current of the ``dc`` bench at every corner
     - closed: rppd series base damping, a reference rising as the square of
       absolute temperature at 4.3 mA, and second-harmonic traps; S21 spans 9.45 to 18.6 dB
       and pout is 10.30 dBm at ss_hot on the extracted core
   * - L3
     - At ss_hot the driver draws 28.6 mA, drops 0.29 V in its feed and goes into
       quasi-saturation, so it clips and under-drives the cells. The six mirrors share one
       reference node but have different base resistance per emitter unit (about 24.8 kohm in
       the cells, 21.5 kohm in the driver), so the driver's share moves with beta, and a
       reference resistor per stage can't correct that on a shared node.
     - serious
     - Equal base networks per emitter unit with one reference resistor, or a reference line
       for the driver alone.
     - rows pout and pae at ss_hot; driver current of the ``dc`` bench at every corner
     - fixed: driver ballast 2.6 um for equal base networks per unit and an rppd
       feed; the driver draws 1.49 to 1.50 times the mean cell current at every corner
   * - L4
     - At ff_hot and 7 dBm a cell collector crests at 1.79 V, about 0.21 V above a sine with
       the same trough and DC, because of its second and third harmonics. At tt and 4 dBm RFOUT
       carries HD2 at -13.9 dBc and HD3 at -21.5 dBc. A 2f0 trap lowers the crest by only 0.05
       to 0.1 V and pulls the odd mode from 111 to 87 GHz. Feed resistance at the cold ends can drop about
       0.1 V before ss_hot loses 10 dBm, while ff_cold would need 0.24 V.
     - serious
     - Traps and feed resistance only as margin at ff_hot. The large-signal benches print HD2
       and HD3 at RFOUT.
     - ``hd2_dbc`` and ``hd3_dbc`` of ``pout4`` and ``pout7``; row vce_peak
     - closed, not as the row expected: in the whole amplifier the traps took about
       0.4 V off the crest at ff_cold, because the second harmonic dominated it at full drive;
       with a 1.3 ohm shared cell feed the worst crest is 1.56 V (driver, just after wake-up,
       ff_cold)
   * - L5
     - The locked core row (S21 on the drawn core) passes a broken core. One dead instance
       costs 1.16 dB and passes at every corner, a dead cell fails only at ss_hot, and a bridged
       ballast or a missing odd-mode resistor is never seen.
     - serious
     - Own rows on the extracted core: spread of the four cells' DC currents under 10 %,
       spread of the per-cell gain to RFOUT under 1 dB, and the ``odd`` bench. A planted layout
       fault must be caught by LVS or by these rows.
     - the core's own rows on its extracted netlist (``dc``, ``cellgain``, ``odd``); the planted
       layout fault
     - closed: own rows in the core's configuration, judged on extracted netlists alone now
       that the driver, its mirror and the enable are drawn too; the bridged-ballast fault is
       caught by LVS
   * - L6
     - A harmonic trap placed inside the combiner moves the ITR that the ``passives`` bench reads
       from 4.62 to 3.24, so the itr row fails for a reason that is not the combiner.
     - serious
     - Any trap goes in its own subcircuit, outside the network that ``passives`` measures.
     - row itr; a trap only in its own subcircuit
     - the traps are ``sacpa_trap``, outside ``sacpa_combiner``; itr stays 4.62
   * - E1
     - Scaling every device by two keeps the power gain, so 4 dBm available gives each cell of the
       eight-way variant the four-way's 1 dBm drive: about 12 dBm out at ss_hot against 13, and
       PAE 7.2 % against 8.
     - serious
     - Eight-way output and PAE rows at 7 dBm available (each cell at the four-way's 4 dBm
       drive), the crest row at 10 dBm.
     - rows pout8, pae8 and pdc8 (``pout8``), vce_peak8 (``crest8``)
     - closed: 13.25 dBm and 9.10 % at ss_hot, 176 mW at tt, a crest of 1.498 V at ff_cold
       (CI run of 26688b9)
   * - E2
     - The four-way macro's output at 3 dB compression at ss_cold is 9.68 dBm from the model,
       about 9.9 dBm by the model's error at tt, under the 10 dBm that the specification opens
       with. The cells idle there at 0.71 of their tt current, and ss_cold shares the
       reference's cold value with ff_cold, where the crest margin is smallest.
     - serious
     - Raise the 3 dB point at ss_cold and show any change against the ff_cold crest. The 3 dB
       point is a locked row at every corner from the model, and one transistor sweep is
       recorded at ss_cold.
     - row p3db at every corner (``model`` bench); ``make sweep CORNER=ss_cold``; rows
       vce_peak, vce_peak_kpp and vce_peak_mismatch at ff_cold
     - met without more cold current: the single cell of the model now carries its
       extracted nets and is driven by the real driver and splitter, which took out the
       model's 0.4 dB of excess gain. A 14 % higher cold reference was tried and not kept
       (``doc/failures.rst``)
   * - E3
     - With both banks on the IREF line, clamping bank B's bias nodes for the bank-off mode pulls
       4.4 to 5.3 mA off the 8.6 mA line through the ballasts and starves bank A.
     - serious
     - All twelve references stay on the line in both modes, and a series switch cuts each bank B
       bias node from its winding, with the same switch always on in bank A.
     - the bank-off mode, not built
     - open: the bank-off mode comes after the eight-way variant. In the variant both enables act
       on all twelve references together
   * - E4
     - The four-way CI run took 412 CPU minutes against the 240 that 30 minutes on 8 cores
       allow, and the eight-way table at five corners would add about 820 and its transistor
       sweep about 300.
     - serious
     - CI keeps the eight-way rows that bind, each at its worst corner with the reason, K and
       the short benches at every corner and the model's 3 dB point; the rest are make targets
       with recorded results. One eight-way run is timed before the list is fixed.
     - the eight-way rows of ``signoff/sacpa.toml``; README "Run times"
     - closed: one ``pout8`` run was timed first (608 CPU s, 188 with KLU), and CI took 265.8
       CPU minutes against 256.7 before it. ``make sweep8`` recorded the rest of the table
       (``doc/eightway.rst``, 399 CPU minutes at commit de16b20), every figure met
   * - E5
     - With bank B off, secondaries joined in series leave bank A's collectors far off their
       load (4.6 to 13.5 dB of combiner loss), while a parallel joint costs 0.86 to 1.04 dB and
       lowers r_cell to 19 to 20 ohm.
     - serious
     - Parallel joint. The ``passives`` figures give bank A's load and loss with bank B's
       collectors at 80 and 120 fF, and the back-off PAE is compared at 9 dB below the
       eight-way 3 dB point.
     - ``passives8`` (``bank_off_*`` figures at tt); the back-off comparison with the bank-off
       mode
     - parallel joint built: with bank B at 80 and 120 fF, bank A's worst cell sees 22.9 and
       20.5 ohm and the combiner loses 2.03 and 2.21 dB, 0.86 and 1.04 dB more than with both
       banks on. The back-off comparison waits for the bank-off mode
   * - E6
     - ENB edges planned at 7 dBm, 3 dB below the eight-way crest row.
     - minor
     - ENB edges and a settled four-cell run at 10 dBm, ff_cold, 0.945 V and VDD12 1.32 V.
     - the bank-off mode, not built
     - open: the bank-off mode comes after the eight-way variant
   * - E7
     - The EVM filter as planned was the whole-amplifier S21, whose 14 dB of gain the model
       already holds, so the model would be driven 14 dB too hard.
     - minor
     - The filter is S21 from 58.9 to 61.1 GHz divided by S21 at 60 GHz, in front of the
       model.
     - ``sacpa.evm.band_response``; ``tests/test_evm.py`` (a response equal to 1 at the
       carrier, a flat channel at the EVM floor, a known gain slope); the band column of the
       contributor table in ``doc/evm.rst``
     - closed: the band's response gives -38 to -39 dB of EVM for pi/2-16QAM at every
       corner (``make evm`` at commit 4d21d94), and the model's gain is not applied twice
   * - T1
     - The sign-off run took 56 to 62 minutes on 8 cores (380 to 412 CPU minutes) on this
       machine, against the specification's aim of 30 minutes, and the eight-way variant will
       add to it. Each large-signal run lasted 2000 periods from the idle thermal state.
     - serious
     - Preset the npn13G2 thermal nodes from a short run where the bench starts enabled, with
       the settling test still deciding; start the longest benches first. No row, corner,
       seed, fault or threshold is dropped or eased.
     - ``.ci/run`` of this revision, against the recorded run of the commit before it (README)
     - open: every large-signal bench now runs the converged setting (about 1.8 times the CPU
       per simulated nanosecond), and the levers (the enable's transistors one finger each,
       ``pout7`` split into a cold run and a preset hot run, its cold run 9 ns at the fast
       corners, ``wake`` at 0.2 ps, presets for ``pout4`` and the ``model`` bench) paid for
       most of it. Side by side in fresh clones, 5b12f83 took 280.1 CPU minutes and 130723c
       (the same benches) 264.0 against 263.2 for 31d8587 on one 8-core machine (+6.4 % and
       +0.3 %), and b8c4dfd 254.8 against 252.1 on another (+1.1 %). Runs of the same benches
       differ by 6 %, so the limit is not shown met; listed in ``signoff/pending``
       (signoff_time). The whole of CI
       projects to about 98 minutes on the machine where CI runs (README)
   * - S1
     - Three tight runs that agree do not show convergence. Halving a fixed trap step moved the
       ff_cold output by -0.03 to -0.21 dB per halving down to 0.00625 ps, and ``pout4`` at
       ss_hot from 10.56 to 10.18 dBm.
     - serious
     - Find the cause first, then take each large-signal bench's setting from successive
       halvings: every figure moves less at the last halving than at the one before, and by
       under a third of 5 mV, 0.02 dB, 0.1 points of PAE, 0.1 ns and 0.2 dB of harmonic level.
     - the time-step study in ``doc/failures.rst`` (``make npn-study``); ``make converge``
     - closed: two faults of ngspice's VBIC (a Newton tolerance too loose for its incomplete
       Jacobian, and the epi-charge stamp); the benches run trap, reltol 1e-7, 0.1 ps (``wake``
       0.2 ps), converged on the study copy of the card. The kit's card keeps a step-dependent
       offset, listed with each row in ``signoff/pending``
   * - S2
     - A check of the decks alone misses the step of ``pout4`` and ``model``, which write their
       own ``tran`` lines, and of every doubled settling run.
     - serious
     - Every ``tran`` and ``.options`` line of a transient comes from one table, and each post
       checks the time vector that it reads against its bench's setting.
     - ``sacpa/transient.py`` and ``tests/test_transient.py``; every post fails a record whose
       largest step or point count does not fit (``tests/test_wake.py`` has a coarse record)
     - closed
   * - S3
     - A ``pout7`` split into a cold part and an enabled part loses the enable's fall with the
       carrier on, where a slow driver clamp once crested 1.625 V.
     - serious
     - The enabled part keeps the fall, the 2 ns gap and the second rise, and its crest counts
       in every crest row.
     - rows vce_peak, vce_peak_kpp and vce_peak_mismatch (``pout7`` prints the crest of the
       cold wake-up, the burst and the second rise apart)
     - closed; the burst onto the hot amplifier is now the worst moment at ff_cold
   * - S4
     - At 1.8 times the CPU per simulated nanosecond, 0.7 of the sign-off time would leave
       ``pout7`` and ``wake`` a quarter of their simulated time.
     - serious
     - Today's CPU is the limit and 0.7 of it the aim. Thermal tails run from presets, the
       converged setting only where a figure is taken, and the enable has the fewest fingers.
     - the two ``.ci/run`` runs in the README
     - open: side by side in fresh clones, 5b12f83 and 130723c (the same benches) took 280.1
       and 264.0 CPU minutes against 263.2 for 31d8587 on one machine (+6.4 % and +0.3 %),
       and b8c4dfd 254.8 against 252.1 on another (+1.1 %), so the limit is not shown met and
       the aim is missed by about 80 to 100 minutes; listed in ``signoff/pending``
       (signoff_time)
   * - S5
     - Converged settings could take a ``wake`` run past signoff's 30 minutes on the CI
       machine, and an unsettled ``pout7`` reran from zero to 73.7 ns.
     - serious
     - Project every run on the CI machine before a push, keep runs under 30 minutes or set
       ``minutes``, and continue a second settling try from the thermal nodes that the first
       reached.
     - README run times; ``sacpa.runs.settled_transient``
     - closed: the longest run of the CI run of b8c4dfd (``wake`` at ff_hot, VDD12 1.08 V, 645 s)
       projects to about 26 minutes on the CI machine, and that of 5b12f83 (the same run,
       716 s on another machine) to about 28, so the ``wake`` bench sets ``minutes = 45``;
       every other run projects under 22 minutes
   * - W1
     - The ``wake`` bench's second rise, 0.4 ns after the enable falls, found the output still
       within 1 dB at ss_hot and VDD12 1.08 V (0.63 dB of fall), so it tested nothing.
     - serious
     - A 16 um input inverter that drives the clamps' gate within 0.1 ns at 1.08 V; the post
       prints each gap's fall and fails a run whose short gap falls less than 20 dB.
     - row wake; ``wake_fall2_db`` at every corner and both VDD12 limits
     - closed: in the CI run of b8c4dfd the short gap's fall is 28.0 dB or more at every corner and
       both VDD12 limits (least at ss_hot, 1.08 V)
   * - V1
     - Configurations run one after another, so an eight-way configuration adds its longest run
       to CI's wall time. An eight-way crest run at ff_cold and a whole-amplifier run at tt were
       estimated at about 900 s each on an 8-core machine, about 35 minutes on the slowest CI
       machine, which would bring CI to 127 to 133 of its 120 minutes and pass signoff's 30.
     - serious
     - A wall-time bound beside the CPU bound: projected on the slowest CI machine, under 110
       minutes. The eight-way rows sit in ``signoff/sacpa.toml``, the crest run is split as
       ``pout7`` is, and ``minutes`` is set where a run still passes 30.
     - README "Run times"; CI's own time
     - closed: the eight-way rows run inside ``signoff/sacpa.toml``. In CI on machine C the
       whole of ``.ci/run`` took 265.8 CPU minutes and 39 min 13 s, which projects to 611 CPU
       minutes and 91 minutes of wall time on the slowest CI machine. ``crest8`` took 463 s and
       ``pout8`` at tt 202 s, about 18 and 8 minutes there, because the eight-way decks take
       KLU (``pout8`` at ss_hot: 608 CPU s with ngspice's default solver, 188 with KLU)
   * - V2
     - The CI list as first planned cost about 54 CPU minutes at twice the four-way's per run,
       1.16 to 1.20 times the sign-off's CPU against 1.15, and runs of the same benches differ
       by 6 %.
     - serious
     - The ``model`` bench's own fits give the eight-way 3 dB point at every corner with the
       eight-way match's gain, shown valid by an own row on the cells' source and load
       impedances. The model's eight-way agreement goes to ``make sweep8``.
     - rows p3db8, z8_cells and z8_drivers at every corner; the side-by-side CI runs in the
       README
     - closed: 265.8 CPU minutes at 26688b9 against 256.7 at 1b39c4a on machine C, 1.035 times.
       The eight-way benches' folders took 1,008 s of that run, and the ``model`` bench's
       eight-way part one small-signal run a corner. At 7 dBm available at tt the model lies
       0.03 dB above an eight-way transistor run (``make sweep8``, ``doc/eightway.rst``)
   * - V3
     - Transforming twice as far gives an ITR of 9.2 to 9.5, outside the specification's 4 to 5,
       and keeping the four-way windings gives an ITR of 3.90 and r_cell of 44.6 ohm.
     - serious
     - Each branch is the four-way's with its secondary's impedance doubled (54 pH with
       1150 pH): ITR 4.62, r_cell 28.5 ohm, 1.169 dB, the same 2f0 and 3f0 impedances.
     - rows itr8, r_cell8, combiner_loss8 and splitter_loss8 (``passives8``); row z8_cells; the
       planted fault ``eight_way_secondary.patch``
     - closed: ``passives8`` gives 4.624, 28.55 ohm, 1.169 dB and 0.560 dB, and each collector's
       load lies within 0.002 % of the four-way's at 60, 120 and 180 GHz at tt. Half B on the
       four-way secondary (the planted fault) gives an ITR of 3.65
   * - V4
     - The model's 3 dB point is 10.15 dBm at ss_cold and 10.16 at ss_hot, 0.01 dB apart, less
       than CI's offset from the converged figure, so holding only ss_cold in CI leaves ss_hot
       ungated.
     - serious
     - The eight-way 3 dB point is held at every corner from the model, which costs no run of
       its own.
     - row p3db8 at every corner
     - closed: 14.94, 13.16, 13.17, 16.49 and 15.96 dBm at tt, ss_cold, ss_hot, ff_cold and
       ff_hot, each the four-way point plus 3.01 dB
   * - V5
     - The parts list named the splitter, combiner and match but not the second-harmonic traps or
       the supply feeds, on which the inherited crest depends, and eight cells on the four-way's
       1.55 ohm would double its drop.
     - minor
     - Each half keeps the four-way's traps (one at each collector and at its driver) and its own
       feeds (1.55 ohm for its cells, 6 ohm for its driver).
     - rows vce_peak8 and pout8 (``sacpa_half`` in ``spice/sacpa8.spice``)
     - closed: the crest at 10 dBm available, ff_cold, 0.945 V and VDD12 1.32 V is 1.498 V, and
       the output at 7 dBm available and ss_hot 13.25 dBm
