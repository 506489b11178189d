Design review
=============

The plan was reviewed before design work started, by reading and hand
calculation, from three sides: ordinary operation, limits and mode changes, and
the budgets. A second review of the plan and the specification added the cases
R1 to R4. Each row gives the failing case, its severity, the fix or the reason
for none, and the bench, figure or test that covers it. A row that names a run
which does not exist yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The amplifier was left open-loop in every 250 ns gap while ``valid``
       spanned the gap. A 0.4 mV input residue drifts vout by about 5 mV
       before the next stage samples.
     - Breaks ready_accuracy and the extraction rows
     - The amplifier is held in transfer or in unity-gain reset at every
       moment. The reset switch closes (slot 3) only after the input side
       (slot 1) and the feedback plate (slot 2) have opened, and it is closed
       in every gap. ``valid`` falls on the last rising clock edge of phase 6,
       half a cycle before the first phase-6 switch opens.
     - extract_product prints vout at every strobe (``vout_sN``) and 50 ns
       earlier (``vout_eN``) at every corner and mismatch sample.
   * - DR2
     - A self-biased stacked cascode shares the storage gate, so the output
       resistance falls to 28 to 56 Mohm and the ratio error to -1100 to
       -2200 ppm.
     - Breaks copier_ratio_error
     - The cascode gate sits on vcas, which the amplifier's bias makes from a
       1u/5u HV PMOS diode. The cell's output resistance is 2.3 Gohm or more
       in the copier's development runs.
     - copier bench (``ratio_ppm``) at every corner. The held cell's output
       step check ran outside CI in the block's development runs.
   * - DR3
     - Switch types did not fit the node voltages, and the drivers controlled
       only falling edges.
     - Breaks the function
     - The SC network uses NMOS switches only (``swn``). The copier's Sa, Sb
       and Sr are PMOS, Sc and Sd NMOS. Every driver controls both turn-off
       edges (ph falling and phb rising) and matches them.
     - drivers bench: ``ph_fall_ns``, ``phb_rise_ns``, ``edge_skew_ns`` and the
       ``swn`` on-resistance at 0, 0.6 and 1.2 V, at every corner.
   * - DR4
     - iref floated in every gap and while en was low, when the bench sink
       drives it far below ground.
     - Device ratings broken at start-up
     - Sb is make-before-break (the next cell's Sb closes in slot 6, the old
       one opens in slot 7) and the switched keeper carries iref whenever the
       IP is disabled, also while vddl is down.
     - extract_product and the copier bench print ``iref_min_v`` and
       ``iref_max_v`` from the ramp on.
   * - DR5
     - All four sampling capacitors on vg in phase 1 gave tau = 143 ns at
       1 pF each.
     - Uses the settling budget
     - C1 to C4 are 0.5 pF and Cc is 1 pF. The subtractor bench drives vg
       through 35 kohm.
     - extract_product at ff_hot with PHASE_CYCLES 2 and 4, by
       ``make variant-phase_cycles_4`` (tools/variant.tcl). At commit 730317b
       the extracted VT moved by 0.065 mV (design notes, "Recorded variant
       runs").
   * - DR6
     - The copier routing and DUT steering changed on the same edge as the
       switches that trap the sample.
     - Breaks the extraction rows and the DUT range
     - Every line has its own slot on a chain of RC taps of the gap strobe:
       summing side (slot 0), input side (1), feedback (2), reset (3), then
       the copier and steering in slots 4 to 9. Routing is make-before-break,
       and a routing line closes its switch only after its dummy line has
       fallen.
     - extract_product prints ``edge_spacing_min_ns`` and ``vg_gap_step_mv``
       at every corner (tools/edges.tcl). With the slot resistor at 57 kohm
       it gave 3.32 ns at ff_hot, 5.00 ns at tt and 6.96 ns at ss_cold
       (commit a2bf910, design notes "Routing edges after the latch fix").
   * - DR7
     - A step between vout and a plate at closure couples to vg through the
       summing node; with the amplifier at a rail, vg reached 1.5 V.
     - Breaks the DUT range rows
     - The amplifier and its bias run from the supply ramp. The reset switch is
       closed whenever the line ``free`` is low, which is also its state while
       the drivers are unpowered.
     - extract_* print ``dut_max_v`` and ``dut_min_v``; amp_startup. With the
       start-up slowed (``make variant-slowed_startup``, commit 730317b) the
       DUT node stayed inside 0 to 1.2 V and the error was 3.34 mV at tt.
   * - DR8
     - The reference ran at a fixed 2 to 8 uA while the bench delivers 10 to
       13% more, which nearly cancels the floor.
     - Hides errors in the extraction rows
     - The reference takes ID from the current measured at the iref pin in the
       same run, and fits points evenly spaced in VGS from VGS(ID) to
       VGS(4 ID).
     - tests/vtref.test (a bent square law that catches half or twice the
       current and a swapped sign, both sweep orders, garbled input), the
       floor table in the design notes.
   * - DR9
     - Leakage droop with a younger out1 cell gave 900 to 2200 ppm.
     - Breaks copier_ratio_error at ff_hot
     - out1 takes the cell refreshed three phases earlier.
     - copier bench at ff_hot. ``make variant-phase_cycles_4_copier`` gave
       55.31 ppm at commit 730317b, against 70.42 ppm with PHASE_CYCLES 2 in
       the sign-off run of commit f29f3b1.
   * - DR10
     - A whole run of 192 cycles with 400 PSP devices costs 5 to 9
       CPU-minutes, beyond CI's limit for 39 runs.
     - CI fails to land
     - extract_product ends two frames after ready and the check geometries
       one, the slot taps toggle only at phase boundaries, and planted circuit
       faults aim at block benches.
     - extract_product prints ``time_points`` and ``analysis_s``: 289.1 s
       and 12,552 points at tt in ``signoff sim`` after the charge tolerance
       and the line buffers changed (715.0 s and 21,292 points in the CI run
       of commit f29f3b1), within the 400 s budget and the 300 s aimed at.
       In the clean-clone CI run of commit d3f1c1c it took 8,977 points and
       207.8 s at tt. CI's CPU time is printed by .ci/run, and ``make
       timepoints`` prints every run's points (design notes, "Time points of
       the whole sign-off").
   * - DR11
     - A fully driven HV switch at vdda = 3.6 V sees 3.6 V from gate to
       source, 9% above the process specification.
     - Reliability caveat
     - None in the circuit. Lengths stay at 0.6 um (NMOS) and 0.5 um (PMOS).
     - The datasheet's operating conditions, section "Gate-voltage caveat".
   * - R1
     - The extraction and subtractor rows are judged on the schematic, so a
       layout parasitic of a few fF on a 0.5 pF plate can add several mV
       unseen.
     - Hides layout errors in binding rows
     - A kind analog configuration of the drawn core must run extract_* and
       subtractor on its extracted netlist at every corner.
     - ``sc_core`` is drawn (layout/sc_core.py). signoff/vtmon_core.toml
       checks its DRC and LVS and runs ``core_subtractor_error`` on the
       extracted core, and signoff/vtmon.toml runs every extract and subtractor
       row on it.
   * - R2
     - Before clk runs, registers that wake in any state can close a vg switch
       and a vout switch together while the reset is open.
     - DUT range at start-up
     - Every sequencer register is reset asynchronously by en low and released
       through the synchroniser, and every line is masked by its slot's en tap.
       With vddl down the drivers hold every line low, which keeps the reset
       closed.
     - benches/startup_stopped.sp holds clk low with every register woken in
       a seeded random state, and prints ``dut_min_v``, ``dut_max_v`` and
       ``lines_high`` at every corner. In the co-simulation the reset by en
       clears the woken state at time 0, so the run shows that the reset wins
       and not a random state held while vddl ramps.
   * - R3
     - A real next stage samples after phase-6 switches start to open.
     - About 30 mV at the sampler
     - ``valid`` falls half a clock cycle before the gap.
     - The extract benches hold vout on the 2 pF through a ``swn`` switch
       driven by a ``drv`` from valid, and judge the held value 200 ns after
       valid falls. They also print vout at the fall (``vout_fN``).
   * - R4
     - Decoded control lines can glitch or lose the 2 ns order after routing.
     - Breaks the extraction rows after place and route
     - Every line comes from its own pair of flops through one XOR and one AND,
       and only one XOR input moves at a time.
     - The ``flow`` bench routes the sequencer through the stock OpenROAD
       flow and limits the spread of the routed line delays at the slow and
       fast corners to 1 ns (``flow_line_skew_slow`` and
       ``flow_line_skew_fast``, rows of the project's own; 0.381 and 0.147 ns
       in ``signoff sim`` at commit e6065b9). ``make routed-delays`` ran
       extract_product at ss_cold with the routed delays: the extracted VT
       moved by -0.065 mV (design notes, "Routed line delays").
   * - DR12
     - C3 and C4 are sampled while the reset holds inn, so the charge of their
       vg-side switches is stored with the sample. The subtractor error runs
       from -4.5 mV at vg = 0.4 V to -2.5 mV at 1.0 V at tt and reaches
       7.22 mV at ff_hot.
     - Breaks subtractor_error
     - Bottom-plate sampling for C3 and C4. At the end of phases 1 and 4 the
       reset opens after the vg-side switches of C1 and C2 and before those of
       C3 and C4.
     - subtractor bench (``error_mv`` and ``gap_drift_mv``) at every corner,
       on the extracted core. On the schematic the order gave 0.30 mV (tt),
       0.60 mV (ss_cold) and 0.90 mV (ff_hot). On the extracted core, after
       the layout's seventh attempt, 0.63, 0.35 and 2.27 mV (``signoff sim``,
       commit f166ee7).
   * - DR13
     - The DUT node floats at 0 V until the first steering closure after the
       load frame, and the steering line's dip couples onto it (-0.41 mV at
       tt).
     - Breaks the dut_low rows
     - A park current of one to three microamperes into vg in the pre-load and
       load frames, off while en is low and while the IP extracts.
     - ``dut_min_v`` of every extract bench at every corner, and the start-up
       bench. The park (cell ``park``, an NMOS switch on the vg side without a
       dummy, so that closing it only lifts vg) holds vg at 0.25 to 0.47 V at
       the first steering closure at tt. The lowest node in the development
       runs of commit 72fcd6e is +0.050 mV (long DUT, ff_hot). The last
       dip, at 1.38 ns, came from the sequencer's output bridges, which stood
       high in reset. They now start low and drive the drivers directly.
   * - DR14
     - A whole run costs 700 to 870 s of analysis, so CI would need about 190
       minutes on two cores.
     - CI fails to land on a 2-core machine
     - The product run ends two frames after ready and the check geometries
       one, the routing lines have plain level shifters (``lsh``), the supply
       ramps take their time points from a PWL with vertices 10 ns apart where
       the latches resolve, and the design notes hold the time table per
       stretch and block.
     - extract_product prints ``time_points`` and its analysis time. A
       charge tolerance of 1e-13 (the extracted VT moved by at most 0.31 mV)
       and the switch lines without kit buffers took extract_product at tt
       from 21,292 to 12,552 time points (715 s in the CI run of f29f3b1, 289 s
       in a development run). CI prints its CPU time, and the design notes
       record it. After the breakpoint merge, the thinner ramp source, ready
       one frame earlier and the core bench on the core alone, CI's ngspice
       runs took 320,804 time points (639,349 at commit 7afee27) and
       a clean-clone CI run pinned to two cores took 59 min 48 s. With the
       model, logic and flow benches and two more faults, the two-core run
       of commit 2ca07b8 took 64 min 10 s and 352,905 points (design notes,
       "Time points of the whole sign-off"). With the power-on reset's
       benches and fault, the two-core run of commit 80b5f35 took 76 min 58
       s and 474,721 points (design notes, "The three parts on one tree").
       The 300,000-point budget stays pending (``time_point_budget``).
   * - DR15
     - Plain level shifters on 24 routing lines save at most 216 of about 795
       devices, so the first revised budget of 300 s cannot be met by them
       alone.
     - Run-time budget
     - As DR14, and the time is measured before the budget is judged.
     - As DR14.
   * - DR16
     - The loop bench breaks the loop between the amplifier output and vout,
       which inside one drawn cell are one net.
     - Breaks amp_phase_margin after layout
     - ``sc_core`` has separate pins ``ao`` and ``vout`` and brings out ``inn``
       and ``sum``.
     - amp_loop on the extracted core at every corner (86.8 to 89.0 deg in
       ``signoff sim`` at commit f166ee7).
   * - DR17
     - A plain level shifter's output dips through the pull-up's gate overlap
       before it rises, so no driver can keep a line on the DUT node from
       dipping below ground.
     - dut_low
     - As DR13. ``lsh`` drives ph as the inverse of phb, so ph no longer
       floats between its pull-down and its pull-up, where phb's edge took it
       0.1 V below ground (design notes, "Park switch and the level
       shifter's ph output").
     - As DR13.
   * - DR18
     - Opening the reset before the vg-side switches of C1 and C2 leaves p1
       and p2 looking into 0.1 to 0.15 pF, which moves their charge split by
       about 2 mV per fC at the output.
     - subtractor_error
     - Order at the end of phases 1 and 4: summing side, vg side of C1 and C2,
       reset, vg side of C3 and C4.
     - subtractor bench at every corner, and the ideal-switch traces of both
       pairs in the design notes.
   * - DR19
     - vout at vcm meets p4 at VGS1, 0.38 V away for the long DUT at ff_hot,
       which breaks the rule that vout lies within 0.3 V of every plate it
       meets.
     - The plan's own rule, no row
     - The rule is restated: the step at each closure, coupled to vg through
       the network, must leave vg inside 0 to 1.2 V.
     - ``dut_min_v`` and ``dut_max_v`` of every extract bench, and the
       subtractor bench's ``gap_drift_mv``. The drift is far above the plan's
       10 to 25 mV (21 to 244 mV on the schematic, largest after phase 1 at
       vg = 0.4 V at ff_hot), and the DUT range rows judge its effect.
   * - DR20
     - The only bench of signoff/vtmon_core.toml drove the drawn core through
       ``drv`` and ``slot_delay``, which have no layout, so signoff held
       ``core_subtractor_error`` open although its figure was met, and the
       configuration could never end SIGNOFF PASS.
     - The drawn core is never signed off
     - The core's bench holds ``sc_core`` alone. Its lines come from the
       sequencer's RTL through XSPICE delays and bridges, each in its slot at
       the least spacing of the whole circuit (3.17 ns), with turn-off edges
       of 3 and 10 ns, and the 2 pF is an ideal capacitor. The whole chain
       stays in the subtractor bench of signoff/vtmon.toml.
     - ``signoff run signoff/vtmon_core.toml`` ends SIGNOFF PASS, with
       ``core_subtractor_error`` at 2.28, 1.89 and 2.55 mV (tt, ss_cold,
       ff_hot) on benches/core.sp, whose post fails on a wrong opening order
       in the bottom-plate gap (design notes, "Core bench on the core
       alone").
   * - DR21
     - The sequencer's reset was en alone. With en tied to vddl, or rising
       with it, the registers woke in any state and were never cleared, so
       ready could wake high over an uncalibrated output.
     - ready_time and the DUT range at power-up
     - A ``por`` cell on vddl (a threshold detector with a snap-over, then a
       timer) joins every en tap in the sequencer's asynchronous reset, and
       ready is cleared in the pre-load and load frames. The co-simulation
       wakes the registers when vddl reads 0.4 V, so that an en tied to vddl
       does not clear them there as it would not in silicon.
     - The ``por`` bench (1 us, 100 us and 1 ms vddl ramps) and its six rows
       of the project's own, and ``startup_por`` (en tied to vddl, 10 us
       ramps, registers waking with ready high) with ready_cycles, dut_min_v
       and dut_max_v rows, at every corner. The planted fault
       ``por_stuck_released`` turns ``startup_por_ready`` failing at tt and
       ff_hot. At ss_cold en still reads low when the registers wake, so the
       fault is not seen there. The reset test in Icarus has a POR case. The
       reset watches vddl alone, which the long settling record (DR26) shows
       to be too little (``por_vdda`` in ``signoff/pending``).
   * - DR22
     - vg, out1 and out4 carried wire loads at two or three levels, and inn
       had one at the top level and in the benches although it lies inside
       the drawn core. The extra capacitance divided the dips that the
       DUT-floor rows judge.
     - Flattered dut_low
     - One estimated load a net, in the level of the block that drives it,
       and none on inn or sum anywhere (design notes, "One wire load a
       net").
     - ``dut_min_v`` and ``dut_max_v`` of every extract bench and of
       startup_stopped, rerun at three corners on commit 40fa016 and in the
       sign-off. The lowest stays the long DUT at ff_hot (+0.046 mV against
       +0.050 mV before), with no circuit change needed.
   * - DR23
     - The driver edge rows judged 30 fF, while an SC line carries its wire,
       the drawn core's gate and line capacitance and the coupling to its
       complement.
     - Edges outside 3 to 10 ns; slot order at risk
     - The drivers bench carries the largest line's extracted load (a4o,
       50.41 fF with 21.79 fF of it to a4o_b, written by ``make line-load``)
       and its 20 fF of wire. On it drv turns off in 10.4 to 12.6 ns at the
       three corners and in up to 17.5 ns at the ss_hot crossing. Three
       resized drivers met the edges but raised subtractor_error at ff_hot to
       5.21 and 4.17 mV, so drv was kept and both turn-off rows stand in
       ``signoff/pending`` with those attempts.
     - The driver rows at every corner on the real load and ``make
       crossings`` at seven crossings (design notes, "Driver edges on the
       real load"). extract_product at the ss_hot and ff_cold crossings gave
       error_mv 0.681 and 0.193, edge_spacing_min_ns 6.22 and 4.04 and
       vg_gap_step_mv 65.80 and 13.24, so slot order held with the slow
       edges. The core bench's slow edge stays at 10 ns
       (``core_bench_edges`` in ``signoff/pending``).
   * - DR24
     - The drawn core's reset coupling was balanced by 5.5 um of bare
       shield, tuned at tt, about 0.7 mV of output a micrometre.
     - A fragile balance
     - The reset switch and its dummy are drawn alike, each gate line
       between two vss shields, with the dummy's vias where the switch has
       them. free and free_b now couple 0.168 and 0.148 fF onto inn,
       against 0.337 and 0.323 fF.
     - ``make reset-offset`` runs the core bench with the dummy moved 1 um
       either way: the error moved by at most 0.055 mV at tt and 0.026 mV at
       ff_hot. The ff_hot gain error is traced to vout's couplings inside the
       vout-side and reset switches and two ao crossings (design notes, "Gain
       error at ff_hot").
   * - DR25
     - The subtractor row holds VGS1 = VGS2, and the extraction carried
       about +2 mV of the circuit's own error against the ideal two-point
       result.
     - Hid a circuit error
     - None in the circuit. The extract benches print ``circuit_error_mv``
       and ``two_point_mv``, and ``make core-unequal`` runs the core bench
       with VGS2 - VGS1 of 0.12 and 0.3 V at three corners.
     - circuit_error_mv lies between +1.6 and +2.1 mV in every extract run.
       A core bench with its 2 pF behind a switch closed by valid traced 1.9
       to 2.8 mV of it to the next stage's sampler, and a 0.12 V step moved
       the extracted core's error by at most 0.64 mV, so the drawn core does
       not add an error that grows with the step. From an output of 0.28 V
       up the core's error stays within -3.43 and +3.15 mV. Below it, with
       10 ns edges, it rises to +16.2 mV at 0.08 V (ff_hot), which no row
       covers and which the whole circuit did not show (long DUT at ff_hot,
       0.167 mV).
   * - DR26
     - ready_accuracy read "final" two frames after ready from one 0.5 us
       supply ramp.
     - Could hide a slow drift
     - None in the circuit for settling after the supplies are up. The
       record found that the power-on reset, which watches vddl alone, lets
       ready rise while vdda is still ramping; that is not mended
       (``por_vdda`` in ``signoff/pending``).
     - ``make settling`` at tt with 100 us ramps, strobed 20 frames after
       ready: 0.002 mV with en after the ramps, and 189.4 mV with en before
       or during them, where ready rose at 77 us with vdda at 2.54 V. From
       13 us after vdda was up the output stayed within 0.19 mV (design
       notes, "Long settling record").
   * - DR27
     - The subtractor row's figures omitted their fixed 2 pF on vout.
     - Misleads an error budget
     - README and datasheet name the load, and the sampler's 2.8 mV more at
       0.4 V (tt).
     - Design notes, "Subtractor block against the whole circuit"
