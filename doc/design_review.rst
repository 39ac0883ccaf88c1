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
run left unmeasured. The table keeps each case, what was done about it, the test or run that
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
