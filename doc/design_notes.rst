Design notes
============

Each note records a design failure met while building vtmon, with its cause
and the fix. Figures name the run that made them.

Extraction floor
----------------

The floor is the ideal two-point result 2 VGS(ID) - VGS(4 ID) minus the
regression threshold, for the DUT alone at the delivered ID. It comes from the
device's departure from the square law in moderate inversion and cannot be
designed away. The table below was made by ``make floor`` (tools/floor.tcl, the
DUT schematic alone, ngspice DC sweeps). The delivered ID is 2 uA plus the iref
pin voltage over the bench sink's 10 Mohm.

========  ========  =====  =========  ==========  ========
geometry  corner    ID uA  VT ref mV  2-point mV  floor mV
========  ========  =====  =========  ==========  ========
product   tt        2.250     283.25     281.20      -2.05
product   ss_cold   2.210     377.46     375.75      -1.71
product   ff_hot    2.280     178.43     176.07      -2.36
long      tt        2.250     213.80     211.90      -1.90
long      ss_cold   2.210     295.22     293.63      -1.59
long      ff_hot    2.280     122.16     119.91      -2.25
short     tt        2.250     424.66     422.00      -2.66
short     ss_cold   2.210     519.69     517.48      -2.22
short     ff_hot    2.280     318.35     315.36      -2.99
========  ========  =====  =========  ==========  ========

Every geometry's floor lies within the 5 mV that the budget gives it. Note that
the long DUT's threshold at ff_hot is 122 mV, so the output sits near the
bottom of the amplifier's range there.

Leaf netlists without parameters
--------------------------------

xschem writes the ``.subckt`` line of a top-level schematic without the
parameters of its symbol, so the ``dut`` cell lost ``w`` and ``l``.
tools/netlist_cell.tcl now netlists each leaf through a one-instance wrapper,
which makes xschem expand the symbol and write its template's parameters, and
keeps only the ``.subckt`` blocks, so the file can be included as it is.

d_cosim stopped on a wide output port
-------------------------------------

The first whole-circuit runs hung at the first sequencer output event. With a
trivial Verilog module the same hang appears as soon as an output port is wider
than 32 bits (33 bits hangs, 32 bits runs), in the Icarus shim of ngspice 45.
The sequencer's d_cosim wrapper therefore sends its 44 lines out in two
vectors of 22 bits each. Icarus keeps their declaration order.

Slot taps on the clock cost most of the run
-------------------------------------------

The first sequencer ordered its edges with a chain of ten RC taps on the
clock, so every tap toggled on every clock edge, also while the IP was idle.
A six-microsecond run took 389 s and 6352 time points at tt. The taps now
delay a gap strobe that the sequencer raises only at the gap's falling clock
edge and drops at the next phase start, so the chain toggles twice a phase
and never while the IP is disabled. The same run then took 226 s and 4217
points.

Copier cascode bias
-------------------

With vcas made by a 1u/10u HV PMOS diode, the copier's cascode left saturation
at ff_hot (margin -0.06 V). The diode is now 1u/5u (vdda - vcas = 1.83 V at
tt from the amp_startup bench's ``vcas_drop_v`` with the old size; the new size
puts both copier devices at least 0.22 V into saturation at every corner in
the copier's development runs).

Bench sink during the supply ramp
---------------------------------

The iref sink of the bench pulled the iref pin to -20 V while vdda was at 0,
and to -0.3 to -0.8 V with the sink ramping alongside vdda, because nothing
in the IP can source current until vdda is about a PMOS threshold up. The
benches switch the 2 uA sink on once vdda is up. The 10 Mohm and 0.5 pF stay
across the pin from the start.

Amplifier first cut
-------------------

In the amplifier's development runs (outside CI), the first cut gave
79.5 dB at tt, because the mirror load, the bias mirrors and
the NMOS output device were too short. They are now 4 um (mirror and bias) and
2 um (output). The bias current was 7.6 uA instead of 5 uA with 60 squares of
rppd, now 80 squares. The unity-gain phase margin was 46.7 degrees at ff_hot
with a 2 kohm nulling resistor, 54.3 degrees with 5.2 kohm. The slew was 12.6
V/us at ss_cold with a 20 uA tail, 14.6 V/us with 25 uA. The amplifier's
schematic was first typed out by a throwaway script and is edited by hand
since.

Phase driver start-up state
---------------------------

With a symmetric latch, ph came up at vdda while vddl was still down (ss_cold,
and briefly during the ramp at tt), because the latch node drives three PMOS
gates that couple it up with vdda. The latch is now asymmetric, with a keeper
on the ph side, and with vddl down ph stays below 43 uV and phb within 1.5 mV
of vdda in the driver's power-up runs. The asymmetry then kept the latch from
flipping at ss_cold with 1.08 V inputs, which the wider 3u pull-downs fixed.

Time step and tolerance
-----------------------

The plain ``.tran 5n`` limited every step to 5 ns, so the idle stretches of a
phase cost as many points as its edges. The extraction benches now give a
50 ns ceiling and start from ``uic``, because every supply starts at 0 V and
the operating point at t = 0 cost 3049 iterations. ngspice's relative
tolerance went from 1e-4 to 1e-3, with KLU. On the product DUT at tt
(extract_product with 76 cycles, the same deck) the final strobe moved from
277.676 mV to 277.559 mV, 0.12 mV against the 10 mV row, and the reference
did not move (282.923 mV in both runs). The run took about 19 CPU-minutes
with 1e-3 and over 40 with 1e-4.

Extraction at typical
---------------------

The first whole-circuit run (extract_product at tt, reltol 1e-3, 76 cycles)
gave vout = 277.56 mV at every trusted strobe within 8 uV, and the regression
gave 282.92 mV on the same DUT at the delivered 2.222 uA, so the error was
5.4 mV. Of that, 2.1 mV is the floor and 3.3 mV comes from the circuit. vout
50 ns before each strobe agreed with the strobe within 0.02 mV, and the supply
current over the frames after ready was 108 uA.

DUT node below ground at the first closure
------------------------------------------

The architecture's rule is that dummies cancel switch feedthrough at the DUT
node, so that a node at 0 V cannot be pushed below ground. In the first
whole sign-off run the product DUT's node reached -71.5 mV at ff_hot, the long
DUT's -41 mV at tt and -68 mV at ff_hot, and the short DUT's -24.5 mV at ff_hot
(dut_min_v). All of it happened at the first closure of a DUT steering switch
after the load frame, while vg still floated at 0 V. In development runs that
saved the node voltages, the half-size dummy on vg released its channel charge
onto the floating node before the switch conducted. The driver's phb stage is
driven from the latch and its ph stage through one more inverter, so at a
turn-on phb falls first.

Attempt 1: the dummy moved to the copier side of the switch (the out node),
which the dump holds whenever the switch moves. In the whole sign-off run the
minimum then lay between -0.16 and -0.41 mV at every corner and geometry but
the short DUT at ff_hot (+0.17 uV), always at the first closure (9.52 us). A
cut-down extract_product run at tt that saved the line voltages shows what is
left. As the to line's driver turns over, its phb starts to fall and its ph
dips 21 mV below ground as the output stage's gate falls, and the dip couples through the switch's gate overlap onto vg,
which floats at 6 uV, and takes it to -0.41 mV before the switch conducts. A
dummy on vg cannot cancel this, because no line that drives one rises at that
moment.

Attempt 2, tried in the same cut-down runs and not taken into the design: an
HV NMOS of 0.3/0.6 um in every driver with its gate on the latch node and both
ends on ph, which pulls ph up by its channel charge as the latch turns over,
before the output stage dips. The to line's dip fell from -21 mV to -5.8 mV at
tt, and vg's minimum to -0.11 mV at tt (product and long DUT), -0.12 mV at
ss_cold (product and short DUT) and +0.21 mV at ff_hot (product). The device
also brings a dip of about -10 uV on vg just before its lift, which these runs
did not trace further. The row still fails in four of the five runs,
so the device, which would sit in all 43 drivers, was left out.

The dut_low rows stay pending after two attempts. The third should keep the DUT
node from floating at 0 V at the first closure, which needs a change to the
architecture's start-up sequence.

Convergence in the supply ramp
------------------------------

In the first whole sign-off run, extract_long at ss_cold and extract_product's
first mismatch sample at tt stopped with "timestep too small" at node iref,
at 0.32 and 0.36 us, inside the vdda ramp. Changing abstol, trtol, itl4, gmin
or chgtol only moved the failure to other decks of the 25 extraction runs
(three corners on three geometries, and the mismatch samples). A 5 ns step
ceiling let all 25 through both ramps, and so does a source on its own node
whose edges set a time point every 5 ns from the start of the vdda ramp to the
end of the vddl ramp, and stops there. The extraction
benches now carry that source (vstep in benches/extract_body.inc).

Subtractor error, first cut
---------------------------

The subtractor bench's error is negative at every step and depends on the
signal: at tt it runs from -4.5 mV at vg = 0.4 V to -2.5 mV at 1.0 V. The
worst over the sweep was 4.54 mV at tt, 2.56 mV at ss_cold and 7.22 mV at
ff_hot in the whole sign-off run, against the 4 mV row.

The cause is the charge that the vg-side switches of C3 and C4 leave on their
plates when they open at the end of phases 1 and 4. The amplifier's reset
still holds inn then, because the amplifier must never be left open-loop, so
the charge on p3 and p4 flows into the inn island and is stored with the
sample. It depends on vg through the switch's overdrive, and the half-size
dummies cancel it only as far as the channel charge splits evenly between the
two sides. Why it does not split evenly here has not been measured yet. C1 and
C2 do not show this, because their summing switch opens first. Two
subtractor runs at tt with vg held at 0.4 V and at 1.0 V, cut off after the
first strobe, show it. With the transistor switches, the first strobe was off
by -4.54 mV and -2.46 mV. With ideal switches (no charge) in place of the two
vg-side switches of C3 and C4 only, it was off by -0.18 mV and +0.08 mV. The
inn island's charge, computed from the saved node voltages, moved by 2.7 fC
more at 1.0 V than at 0.4 V while those two switches opened.

The row stays pending. Sampling C3 and C4 from the inn side first, as C1 and
C2 are, would leave the amplifier open-loop for one slot and so breaks the
architecture's first rule at phase boundaries. The next attempt looks at the
split itself (the turn-off edge and the dummies' edge on these two lines) or at
a change of the rule.

Run time against the budget
---------------------------

Each whole run prints ngspice's total analysis time. In the whole sign-off
run, the nine extraction runs took 645 to 800 s each (700.8 s for
extract_product at tt, 29,717 time points), against 400 s for
extract_product at tt (300 aimed).

The first whole runs printed no time at all, because ``rusage totaltime``
prints nothing in this ngspice. The benches now call ``rusage time``, which
prints the total analysis time. The extract benches print ``time_points``,
and tools/extract_post.tcl prints that time as ``analysis_s`` and fails when
the log has none.

First cut: shorter runs. Each whole run ended four frames after ready (100
cycles after en) and strobed five times. extract_product now ends two frames
after ready (76 cycles, three strobes), and extract_long and extract_short one
frame after ready (64 cycles, two strobes). The supply current is taken over
the whole frames after ready that the run holds (two for the product DUT).
In ``signoff sim signoff/vtmon.toml extract_product --corner tt`` the run took
462.4 s and 23,855 time points, and the figures did not move beyond the
strobe count (error 5.44 mV against 5.47 mV, vout at the three strobes
within 0.01 mV, supply current 117.2 uA). That is still above the 400 s
budget. Where the remaining time goes (ramps, load, frames, sweep, and per
block) has not been measured yet, and the plain level shifters on the routing
lines are not built yet, so the budget stays pending.

The sign-off run with the shorter benches (``.ci/run`` on a clean clone of
commit 5811be6, 8 cores) took 2,725 s in all, 2,717 s of it in the spec
check, against about 2,281 s for the spec check before. The 31 ngspice runs
added up to 18,871 s of analysis time (315 CPU-minutes), still above the 180
CPU-minutes that CI may spend. Under the full machine load the runs were
slower than alone (extract_product at tt 573.0 s against 462.4 s). The
extract runs took 443 to 590 s at the three corners, with 20,354 to 23,855
time points, and the mismatch samples 593 to 676 s. The subtractor bench is
now the most expensive single run, 963 to 1,030 s at the three corners, so
it sets the end of the spec check and comes first in the time table that is
still to be measured. The check geometries save only about 3,000 of 23,855
points by ending one frame earlier, which points at the supply ramps and
the reference sweep as the next stretches to measure.

Reference sweep range
---------------------

The reference sweep ran from 1.6 to 10 uA, so a host whose sink delivers
2.5 uA or more left 4 ID outside the sweep and the reference stopped with a
bare interpolation error. The sweep now runs from 1.2 to 17 uA, which spans
ID to 4 ID for any delivered ID from 1.5 to 4 uA, and tools/vtref.tcl checks
the span before it fits and says which end is short.

Amplifier start-up operating point
----------------------------------

The amp_startup bench asked ngspice for an operating point with the supply at
0 V, which converged only through ngspice's transient fallback. It now starts
from 0 V with ``uic``, as the extract benches do, and its log says that the
operating point was skipped. At tt the error was 0.57 mV in
``signoff sim signoff/vtmon.toml amp_startup --corner tt``.

Bottom-plate sampling of C3 and C4
----------------------------------

The first-cut subtractor error (above) came from the vg-side switches of C3
and C4, which opened while the reset still held inn. At the end of phases 1
and 4 the sequencer now opens, one gap slot apart: the summing switch (slot
0), the vg side of C1 and C2 (slot 1), the reset (slot 2), and the vg side of
C3 and C4 (slot 3). The copier and steering lines keep slots 4 to 9. Every
other gap keeps its order: summing side (0), input side (1), feedback plate
(2), then the reset closes (3).

One set flop and one clear flop per line cannot give this, because the reset
and the vg-side lines of C3 and C4 then move on different slots in different
gaps, and the reset opens in the gap after phase 1 but at the phase start
after phase 2. These three lines are built by ``seq_late_line``, which adds a
third toggle flop on a later gap slot. Each of the three flops moves on its
own tap edge, so the line still cannot glitch. The targets come from
``late_lines()``, which marks every gap that ends a phase in which C3 or C4
samples while the reset is closed.

In ``signoff sim signoff/vtmon.toml subtractor`` at each corner the worst
error over the sweep fell as follows. The runs took 1003 s (tt), 966 s
(ss_cold) and 1035 s (ff_hot) of analysis, the last two side by side.

=======  ============  =========  ======================  ==============
corner   before        now        range over the sweep    gap_drift_mv
=======  ============  =========  ======================  ==============
tt       4.54 mV       0.304 mV   +0.25 to -0.30 mV       100.6
ss_cold  2.56 mV       0.599 mV   +0.60 to -0.29 mV       21.0
ff_hot   7.24 mV       0.904 mV   -0.15 to -0.90 mV       244.0
=======  ============  =========  ======================  ==============

The ideal-switch trace was repeated with the new order, in two copies of that
run's deck outside the repository. In each copy two switches were replaced by
ngspice switches with no charge (2 kohm on), and vg was held at 0.4 V up to
the first strobe after ready and at 1.0 V up to the second. The table gives
vout - vg at those strobes at tt. The transistor row comes from the full
subtractor run, whose 1.0 V strobe follows a 0.9 V frame instead of a 0.4 V
frame.

=============================================  ==========  ==========
vg-side switches                               vg = 0.4 V  vg = 1.0 V
=============================================  ==========  ==========
transistors (subtractor bench, tt)             +0.12 mV    -0.30 mV
C3 and C4 ideal                                +0.57 mV    +0.04 mV
C1 and C2 ideal                                -0.25 mV    -0.62 mV
=============================================  ==========  ==========

The charge of each pair now moves the output by 0.3 to 0.45 mV, and the two
pairs partly cancel.

Open-loop drift in the bottom-plate gaps
----------------------------------------

From the reset opening to the next phase start (about 245 ns) the amplifier
runs open-loop, and the plan expected vout to drift by 10 to 25 mV. The
subtractor bench prints that drift as ``gap_drift_mv``. In the runs above
it was 21.0 mV at ss_cold, 100.6 mV at tt and 244.0 mV at ff_hot, every time
in the gap after phase 1 with vg at 0.4 V. At tt it falls to 12.6 mV there
at 1.0 V. After phase 4 it runs from +4.8 mV at 0.4 V to
-27.6 mV at 1.0 V.

The trace runs above point at the causes. With ideal vg-side switches on C3
and C4 the drift after phase 1 was -85 mV at 0.4 V and -81 mV at 1.0 V,
nearly independent of vg, as the reset switch's own charge on inn would
be (this was not traced further). The transistor switches of C3 and C4 add
+186 mV at 0.4 V and +94 mV at 1.0 V. Their charge moves the floating p3
and p4, and through C3 and C4 the floating inn, because the whole island
floats once the reset has opened. With ideal vg-side switches on C1 and
C2 instead, the drift after phase 1 was 165 mV at 0.4 V and 72 mV at 1.0 V,
which was not traced further. The island's charge does not change, so the
sample is not disturbed, which the subtractor error confirms.

No row limits this drift. It matters where vout meets p4 at the start of
phase 2 and p3 at the start of phase 5, because the step couples onto vg.
The DUT range rows of the extract benches cover that case.

DUT node below ground in the supply ramp
----------------------------------------

The start-up bench (``startup_stopped``) ramps both supplies with clk held
low, keeps en low to 2.1 us and then raises it, and ends at 4.1 us. The
sequencer's registers wake in a random state drawn from a fixed seed
(``WAKE_SEED`` of the co-simulation wrapper, 5 in the Makefile). In
``signoff sim signoff/vtmon.toml startup_stopped --corner tt`` (77 s of
analysis) no SC, steering, run or keeper line stood high at the end, and
the DUT node stayed between -0.70 uV and +0.83 mV. With en high it stayed
between +0.44 uV and +2.05 uV. At ss_cold and ff_hot (the same command with
``--corner ss_cold,ff_hot``) no line stood high either, and the node stayed
between +2.1 nV and +0.76 mV (ss_cold) and between +0.17 uV and +0.85 mV
(ff_hot).

The row ``startup_stopped_dut_low`` (at least 0 V) fails at tt by 0.70 uV,
at 0.72 us, which is the end of the vdda ramp, while en is low and no line
moves. The node floats there, because the DUT carries no current below its
threshold and every switch on vg is open. The vdda ramp first lifts it to
0.83 mV (at 0.35 us) and it then settles just below ground. Which device
couples it has not been traced. The extract benches measure the DUT node
from t = 0 as well, so they can show the same dip once the first steering
closure no longer sets their minimum. The park current is off while en is
low, so it will not lift the node here.

In the co-simulation the async reset acts at time 0, just after the wake
state is deposited. A probe in a copy of the wrapper (outside the
repository) read every probed register at 0 one nanosecond in. The run
therefore shows that the reset and the en-tap masks clear a random wake
state before vddl is up and that nothing moves when en rises with clk
stopped. It does not hold a random state past time 0.

Sampler and gap edges in the extract benches
--------------------------------------------

The extract benches now read vout through the next stage's own sampler: a
``swn`` switch driven from valid by a ``drv`` phase driver, with its dummy on
the held side, holding vout on the 2 pF. ``vout_sN`` is the held value
200 ns after valid falls, ``vout_eN`` the sampler's tracking value 50 ns
before the fall, and ``vout_fN`` vout itself at the fall. In
``signoff sim signoff/vtmon.toml extract_product --corner tt`` (694.7 s of
analysis and 23,917 time points, on a machine shared with other runs) the
error was 0.84 mV (extracted 282.06 mV against 282.90 mV), from 5.44 mV
before the bottom-plate order and the sampler. The held value lies 0.34 mV
below the tracking value at the second and third strobes, which is the
sampler's own pedestal, so the tracking and held values no longer agree
within 0.2 mV as they did at vout itself. The first strobe was held 0.146 mV
below the final one (``ready_error_mv``), against 0.002 mV before, because
the sampler's 2 pF meets vout for the first time in that frame. That run
printed no ``vout_fN`` yet.

The same run prints ``edge_spacing_min_ns``, the least time between the
ordered mid-swing edges of the gaps after phases 1 and 2 of the last
strobed frame, and ``vg_gap_step_mv``, the largest change of vg from the
summing switch opening to the first routing edge of slot 4. At tt they were
2.57 ns (from the vg side of C3 and C4, or the reset closing, to the first
routing edge) and 43.5 mV.

The first version of the vg window ended at the refreshing cell's Sa and
gave 181.7 mV, because the steering to 4 ID closes in the same slot a few
hundred picoseconds earlier. The window now ends at the earliest routing
edge of slot 4. The 43.5 mV left is a dip 0.09 ns before that edge's
mid-swing crossing, after the phase-1 gap's switches had opened (the reset
8 ns and the summing switch 15 ns earlier), so the steering switch
conducts before its line reaches mid-swing. vg's change up to the last SC
edge alone is not printed.

Edge spacing below 2 ns at ff_hot
---------------------------------

The same extract_product run at ss_cold and ff_hot (``--corner ss_cold`` and
``--corner ff_hot``, 659.8 s and 631.1 s of analysis) gave these figures.

=======  ========  =============  ==========  =========  =========  ===========
corner   error mV  ready error    dut_min_v   dut_max_v  spacing    vg step mV
=======  ========  =============  ==========  =========  =========  ===========
tt       0.84      0.146 mV       -0.414 mV   0.596 V    2.57 ns    43.5
ss_cold  0.33      0.229 mV       -0.302 mV   0.662 V    4.03 ns    35.1
ff_hot   2.06      0.057 mV       -0.159 mV   0.524 V    1.81 ns    57.5
=======  ========  =============  ==========  =========  =========  ===========

At ff_hot two steps come less than 2 ns apart. In the gap after phase 1 the
vg side of C1 and C2 is followed by the reset opening 1.92 ns later, and the
vg side of C3 and C4 by the first routing edge 1.81 ns later. In the gap
after phase 2 the reset closes 1.92 ns before the first routing edge. The
order holds everywhere. The slot taps are one ``slot_delay`` apart, but the
SC lines turn off on the drivers' controlled edges, which reach mid-swing
later than the quick edges of the next slot, so the spacing shrinks at
ff_hot. The last step (slot 3 to slot 4) was there before the bottom-plate
order and was not printed then.

The reset switch's gate is on ``free_b``, while the run measures the edge
of ``free``. Its spacing should be taken from ``free_b``, which was not
done. A fix is still to be made: one more tap between the SC slots and the
routing slots, or a longer ``slot_delay``, both of which change the
generated sequencer level.
DUT node park
-------------

The third attempt at the dut_low rows keeps the DUT node off 0 V when the
first steering switch closes. The ``park`` cell feeds vg about 2 uA from
vdda through the load frame. It is a PMOS switch in series with a 0.3/15 um
HV PMOS whose gate is at vss, which sets the current (1.3 to 2.8 uA into
0.45 V over 3.0 to 3.6 V and -20 to 85 C, 1.96 uA at tt, in the cell's
sizing runs). The sequencer's ``park`` line closes the switch in slot 4 of
the gap that starts the load frame and opens it in slot 3 of the gap before
the first calibration frame, one slot before the first steering closure.
While en is low the line is masked low, and while vddl is down its driver
holds the switch open.

Attempt 3a placed the switch on the vdda side and the long device on the vg
side, as the architecture draws it. In ``signoff sim signoff/vtmon.toml
extract_product --corner tt`` (with drv on every line) vg then fell to
-96.3 mV at 3.52 us, as the park turned on, and the first seven mismatch
samples of the same run gave -90.0 to -102.7 mV. The error stayed at
5.44 mV. As the switch closes, mid rises from about 1.3 V to vdda, and the
long device's channel forms under the larger gate drive. The kit's charge
model draws part of that charge from its drain terminal, which is vg, while
vg floats at 0 V and only the park current itself can restore it. In
standalone runs of the cell with its driver and the product DUT, vg fell by
0.13 to 0.26 V at tt, ss_cold and ff_hot.

The fix swaps the two devices. The long device now runs from vdda to mid
and the switch from mid to vg, with its half-size dummy on vg. While the
park is off, mid waits at vdda. As the switch closes, the charge on mid
flows into vg and lifts it before the gate edge can pull it down. The
switch's off current also holds vg a few millivolts up through the DUT.
In ``signoff sim signoff/vtmon.toml extract_product --corner tt`` (commit
3428997 with the ramp step of dd01e8a, routing lines on lsh) vg sat at
18.90 mV before the park turned on and fell by 0.06 mV at the turn-on. It
was 0.393 V when the park opened and 0.332 V at its lowest at the first
steering closure (9.52 us), against -0.41 mV before. The runs of the three
geometries (``signoff sim signoff/vtmon.toml BENCH --corner tt``, same
commit, vg read from each run's saved node voltage):

==============  ===========  ===========  ===========
at tt           product      long         short
==============  ===========  ===========  ===========
vg before park  18.90 mV     12.09 mV     19.97 mV
vg at turn-on   18.84 mV     11.97 mV     19.93 mV
vg, park open   0.393 V      0.304 V      0.532 V
first closure   0.332 V      0.250 V      0.470 V
after 5 ns      >= 0.11 uV   >= 0.11 uV   >= 0.12 uV
dut_min_v       -0.225 uV    -0.214 uV    -0.226 uV
dut_max_v       0.619 V      0.559 V      0.698 V
error_mv        5.42         5.72         5.20
==============  ===========  ===========  ===========

Against the product DUT's figures before the park:

==================  ==========  ==========
figure              before      this run
==================  ==========  ==========
error_mv            5.44        5.42
dut_max_v           0.596 V     0.619 V
dut_min_v           -0.414 mV   -0.225 uV
supply_ua           117.2       115.9
ready_cycles        50.3        50.3
==================  ==========  ==========

The "before" column is the ``signoff sim`` run recorded above under
"Run time against the budget", and its dut_min_v and dut_max_v are from the
time-table run below. The long DUT's error was 5.73 mV at tt before. Every
dut_low row still fails, by 0.21 to 0.23 uV, at 1.38 ns into the run, while vdda and vddl are both at 0 V. At that moment the d_cosim bridges
drive every sequencer line to 1.2 V (the lines leave the RTL inverted and
reset holds them low), and the edge couples through the kit output inverters,
which have no supply yet, and through the line drivers onto vg. From 5 ns to
the end of the run vg stays above +0.11 uV (from the run's saved node
voltage). The same edge took iref to -1.7 nV in the time-table run before
these changes. Starting the bridges at their reset level, or sending the
lines uninverted through kit buffers, should remove it. Neither was tried
yet.

Where a whole run's time goes
-----------------------------

A development copy of extract_product (the deck of commit 3ee730c, before the
park) stopped at the ends of the run's stretches and printed ngspice's time
points and analysis time at each stop. It ran at tt through ``signoff sim``
while three to five other ngspice runs shared the machine, so its seconds
are about 1.5 times those of a run alone (714.0 s in all against 462.4 s),
and the time points are the figure to compare.

============================ ============== ============ ==========
stretch                      span, us       time points  analysis s
============================ ============== ============ ==========
supply ramps                 0 to 1.7       5,363        76.5
idle until en                1.7 to 2.1     389          5.8
synchroniser and pre-load    2.1 to 3.75    398          19.4
load frame                   3.75 to 9.75   2,173        87.4
calibration frames (3)       9.75 to 27.75  8,742        305.8
steady frames (2) and tail   27.75 to 40.1  6,000        202.8
disable                      40.1 to 41.1   273          8.5
reference sweep              41.1 to 61.1   478          7.8
whole run                                   23,816       714.0
============================ ============== ============ ==========

A frame costs about 2,900 points and a point about 35 ms there, against
14 ms in the ramps, where fewer devices switch. The supply ramps cost 22% of
the points, because the step source set four breakpoints every 5 ns and
ngspice restarts from a tenth of the interval after each. The reference
sweep costs 2% and was left as it is.

Plain level shifters on the routing lines
-----------------------------------------

The routing lines (Sb, Sc, Sd, run, keeper, park and the DUT steering, 25 of
the 44 lines) now take ``lsh``, a level shifter with both outputs. The lines
that set a sample (the SC lines and Sa) keep ``drv`` with its controlled
turn-off edges. lsh has 11 devices against drv's 15 (two of them MIM
capacitors), and its edges are about 1 ns instead of 5 ns.

The first cut drove the lines from the latch nodes themselves, 7 devices.
In a development run of extract_product at tt the keeper line came up at
vdda while vddl was still down, so the keeper stayed open through the vddl
ramp and the bench sink took iref to -2.37 V at 1.54 us. The keeper's own
switch, whose channel rises with vdda, coupled its gate line up and flipped
the latch, which the capacitors to ground in the cell's standalone power-up
runs had not shown. lsh now keeps drv's latch on internal nodes and drives
each output through an inverter. In a development run of the ramps at tt
the keeper line then stayed below 97 mV and iref above -26 nV.

The drivers bench (``signoff sim signoff/vtmon.toml drivers --corner tt``)
prints lsh's delays from the buffer input to mid-swing, with 30 fF on each
output, and judges its static current in a row of its own. drv's figures in
the same run did not move (turn-off edges 5.55 and 5.87 ns, skew 0.088 ns,
0.15 nA):

================ ====== ========================================
figure           tt     meaning
================ ====== ========================================
lsh_on_ns        0.92   ph rising
lsh_on_b_ns      1.48   phb falling
lsh_off_ns       0.88   ph falling
lsh_off_b_ns     0.73   phb rising
lsh_static_na    0.046  supply current in either steady state
================ ====== ========================================

Every routing edge still comes at least one slot after the SC lines' own
edges in the same gap. In standalone runs of the two drivers with 30 fF
loads, lsh moved its outputs 0.6 to 2.5 ns after its input at tt, ss_cold
and ff_hot, and drv 1.4 to 4.0 ns, against slots 3.4 ns (ff_hot) to 5.7 ns
(ss_cold) apart. The steering and cell routing stay make-before-break,
because a closing edge of lsh comes at most 2.5 ns after its slot and the
opening edge a whole slot later.

The same standalone runs show that neither drv nor lsh flips at the ss
process with vddl at 1.08 V and vdda at 3.6 V (-20 C and 27 C), and that
lsh only reaches 0.67 V with vdda at 3.3 V at -20 C, where drv does not
move. Both work at the ss_cold corner, whose vdda is 3.0 V. The pull-downs
lose to the latch's stronger PMOS at the higher vdda. These crossings are
not sign-off corners and belong to the corner crossings still to be run.

Run time after the changes
--------------------------

Two changes shorten a whole run. The step source of the supply ramps is now a
PWL with one vertex every 5 ns (benches/step.inc, generated by
benches/gen_step.tcl), where the pulse train had four breakpoints every 5 ns.
The ramps still get a time point at least every 5 ns. In development runs
that stopped at the enable edge, extract_long at ss_cold and the first two
mismatch samples of extract_product at tt, the decks that had stopped with
"timestep too small" in the first sign-off run, went through both ramps
with 1,424 and 1,471 to 1,476 points. The routing lines' plain level
shifters make each point cheaper but do not save points, because their
faster edges add a few in every gap.

Two runs of extract_product at tt that ran side by side on the same machine
give the comparison. The earlier one is a development copy of the deck at
commit 3ee730c, the later one ``signoff sim signoff/vtmon.toml
extract_product --corner tt`` at this version (park, lsh and the new step).
Points are counted per stretch from each run's saved node voltage.

==========================  ==========  ==========
stretch                     3ee730c     this run
==========================  ==========  ==========
supply ramps                5,361       1,403
idle until en               389         45
pre-load and load frame     2,579       2,643
calibration frames (3)      8,753       8,889
steady frames and tail      6,019       6,105
disable and sweep           753         768
time points                 23,854      19,853
analysis s, side by side    607.9       506.9
error_mv                    5.44        5.42
==========================  ==========  ==========

The extracted VT, the reference and the supply current are unchanged within
0.03 mV and 1.3 uA. Alone on the machine the old deck took 462.4 s. Scaled
by the time points, the new one would take about 385 s, within the 400 s
budget but not the 300 s aimed at. That figure is an estimate, because no
run of this version had the machine to itself. The frames now hold 90% of
the points. The long and short DUTs took 16,832 and 16,823 points (539.6 s
and 513.6 s with other runs on the machine).

Per block, two development copies of extract_product at tt stopped after the
first calibration frame, each with one group of lines held from the end of
the load frame on (drv on every line, the new ramp step). The frame from 9.75
to 15.75 us took these points:

=================================  ===========  ==========
first calibration frame            time points  analysis s
=================================  ===========  ==========
every line moving (3ee730c run)    2,922
SC lines held                      2,175        79.3
copier, steering and park held     2,092        75.9
=================================  ===========  ==========

The SC network's switching thus adds about 750 points a frame and the copier
routing and steering about 830, and about 1,350 come with every frame
whatever the switches do (the clock and its buffers, the slot taps of the
gap strobe, the sequencer's own edges and the 50 ns step ceiling). The two
held runs shared the machine with one other run of this block, and the
first row is counted from the 3ee730c run above, which has no stops.

The subtractor bench drove all 44 lines, although 34 of them go nowhere
without the copier and the DUT stage. It now drives only the SC lines, each
through its drv with the driver level's wire loads, and prints its time
points. The error does not depend on the dropped drivers, which share only
the ideal supplies with the network.

============================  ==========  ==========
subtractor at tt              3ee730c     this run
============================  ==========  ==========
time points                   37,158      26,914
analysis s                    897.4       310.7
error_mv                      4.537       4.533
============================  ==========  ==========

Both ran through ``signoff sim`` at tt with one or two other runs of this
block and those of other work on the machine (the 3ee730c run as a
development copy of that commit's deck). The row stays pending for its own
cause (see "Subtractor error, first cut").
Drawn core
----------

The SC core ``sc_core`` is one leaf schematic (the amplifier, every SC switch
with its dummy, C1 to C4 and Cc) and one layout script, layout/sc_core.py,
which draws it from the kit's PCells. The NMOS devices stand in one row along
the bottom, the amplifier's first and each switch beside its dummy, and the
PMOS devices in one n-well row above them, with the resistors, Cs, Cm and the
capacitor array beside the well. Every device terminal rises on Metal3 to its
own Metal4 track in the channel between the two rows (vout's taps drop to a
track under the NMOS row since attempt 4 of "Gain error of the extracted
core"), and every port is labelled on its track. C1 to C4 and Cc are built from 0.25 pF units (12.91 um
square), two for each of C1 to C4 and four for Cc, in a 3 by 4
common-centroid array inside a ring of 18 dummy units whose plates are shorted
and tied to vss. The input pair is one six-finger PMOS (dummy, M1, M2, M2, M1,
dummy) whose end fingers are off and sit on load. The schematic holds them
as Mpd1 and Mpd2. ``make layout`` writes build/gds/sc_core.gds and
``make layout-png`` draws doc/sc_core_layout.png from it.

The layout is 349 by 175 um (``sc_core.area_um2`` = 61100, with 1523 fF of
wiring capacitance, ``sc_core.wiring_fF``). In
``signoff run signoff/vtmon_core.toml`` with every check but spec, it gave
zero DRC errors in the kit's KLayout deck and a netgen match, and the planted
layout fault (one C3 unit drawn as a C4 unit) was caught by LVS.

The benches reach the amplifier only through ``sc_core``. The amp_loop bench
breaks its loop between the pins ``ao`` and ``vout`` and sets its operating
point through ``inn`` and ``sum``. amp_startup and the copier bench close the
amplifier through the core's own reset switch, with every other switch open.
The wire loads that the old network level placed inside the core (15 fF on
sum and inn, 30 fF on vg and vout) are gone, so on the schematic at tt
amp_loop went from pm_deg 90.07 and 8.21 MHz to 90.62 and 8.69 MHz
(``signoff sim signoff/vtmon.toml amp_loop --corner tt``, before and after).

The table compares the figures at tt. The old schematic is commit 3ee730c
(``amp`` with the ``scnet`` level), and every other run is
``signoff sim`` on this version, with ``--schematic`` for the schematic
column. The extracted core is Magic's extraction with wiring capacitance
(``parasitics = "c"``).

================  =============  =================  =================
figure at tt      old schematic  sc_core schematic  sc_core extracted
================  =============  =================  =================
amp_loop pm_deg   90.07          90.62              88.02
amp_startup mV    0.57           0.57               0.57
subtractor mV     4.54           5.32               10.58
================  =============  =================  =================

The subtractor run of the sc_core schematic was made before Mpd1 and Mpd2
were added (commit 89583cb). It moved from 4.54 to 5.32 mV because the
charge that DR12 describes now lands on less capacitance. The same deck with
the old network's loads put back on sum, inn, vg and vout (15, 15, 30 and
30 fF) gave 4.536 mV again. The extracted column is the layout of this
version, and the subtractor error there is explained in the last note.

Dummy fingers in LVS
~~~~~~~~~~~~~~~~~~~~

The first layout drew the pair's end fingers with source and drain on load
and the gate on vdda, and left them out of the schematic. netgen keeps such a
device, so LVS found 15 HV PMOS in the layout against 14 in the schematic and
could not match load and ctrl_n. The schematic now holds the two fingers, and
the match passes.

Vias of one net that nearly meet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two taps of the same net, one from each row, landed about 0.1 um apart on one
track, so their Via3 cuts merged into shapes that broke V3.a (two errors).
The placement now slides a PMOS-side device along as long as any of its taps
lies within 0.75 um of an NMOS-side tap, whatever the net.

Silent exit in KLayout
~~~~~~~~~~~~~~~~~~~~~~

With KLAYOUT_PATH unset, ``klayout -zz -r layout/sc_core.py`` stopped without
a word and exited 0, because KLayout catches the SystemExit of
``sys.exit``. The script now writes its message to stderr and leaves through
``os._exit(1)``.

Broken-loop gain with ao beside inn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted amp_loop run at tt read a loop gain of 25.3 dB at 100 Hz
against 83.0 dB on the schematic, with pm_deg 90.49 and 6.99 MHz. The ao and
inn tracks were neighbours across the whole channel, and the extraction gave
14.9 fF between them. That capacitance feeds ao back to inn around the
bench's break, so below crossover the bench reads the ratio of the network's
feedback to this path. The tracks now place inn between vcm and vss and ao
between vcas and vbn, and inn lies at the edge of the array's trunk, beside
sum only. ao to inn then fell below 3 fF, and amp_loop read 42.5 dB at 100 Hz,
pm_deg 89.04 and 6.69 MHz on that layout. The rest came mostly from 4 fF
between ao and sum, whose tracks had only vcas between them. With the phase
lines between them (fix 3 of the next note) it read 65.7 dB, pm_deg 88.02
and 4.63 MHz. In the circuit ao and vout are one
net, so this path is part of the feedback. The bench's reading below
crossover is affected and the phase margin moved by 1.6 degrees.

Subtractor error on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted subtractor run at tt
(``signoff sim signoff/vtmon_core.toml subtractor --corner tt``) gave an
error of 43.8 mV against 5.3 mV on the schematic. The error is a gain error
about vcm: vout was 17.2 mV high at vg = 0.4 V and 24 mV low at 0.8 V. The
extraction showed phase lines and signal nets on neighbouring tracks (18.8 fF
from a4o_b to vg and 18.8 fF from vg to vout), switch taps that ran 24 um
side by side up to the channel, and plate nets side by side in the array's
verticals and trunks (8.6 fF from p2 to p3).

Fix 1: the NMOS row now hangs from the channel, so the switches' taps are a
few micrometres long, and vss tracks shield vg, vout and each plate net from
the phase lines and from one another. The error fell to 25.8 mV, still a gain
error about vcm (+13.3 mV at vg = 0.4 V).

To find what was left, two runs of the same deck at tt, cut off after the
first strobe (vg = 0.4 V), simulated the extracted netlist with some
capacitors taken out. Without the 33 capacitors between the nets p1 to p4,
inn, sum, vg, vout and ao, the first strobe was off by +0.16 mV. Without the
21 capacitors from those nets to vss, vdda, vcm and vcas, it was off by
+12.9 mV. The couplings between signal nets therefore cause the error, and
among them those between plates of different capacitors (8.6 fF from p2 to
p3, 3.5 fF from p1 to p2, 3.4 fF from p3 to p4) break the ratio-independent
transfer, while those in parallel with a capacitor (p1 to sum, inn to sum) do
not.

Fix 2: in the array, vss lines on the dummy ring now run between the plate
verticals (Metal4) and between the trunks (Metal5). p2 to p3 fell to 1.9 fF,
p1 to p2 to 1.8 fF and p3 to p4 to 1.6 fF. The shields add wiring capacitance
(158 fF on inn and 171 fF on sum in all), so the loop's crossover in amp_loop
fell to 4.74 MHz with pm_deg 88.38 at tt. The subtractor error only fell to
24.0 mV at tt (+11.95 mV at vg = 0.4 V, -24.0 mV at 1.0 V), so the plate to
plate couplings were not the main part.

Two more cut-off runs on that layout took out other groups. Without the
5.8 fF between ao or vout and inn or sum, the first strobe was off by
+5.03 mV. Without the 12.4 fF between the plates and vg or vout, it was off
by +6.62 mV. The first group acts as a feedback capacitor that stays on the
summing node in every phase. The second came from each switch's two taps,
which rose side by side for about 20 um to their tracks (1.5 fF a switch).

Fix 3: the tracks of vg, vout, the plates, inn and sum now lie nearest the
NMOS row, and the phase lines lie between sum and ao. Plate to vg or vout
fell to 0.5 fF a switch and ao to sum below 0.5 fF. The subtractor error at
tt fell to 10.58 mV (-4.75 mV at vg = 0.4 V to -10.58 mV at 1.0 V, 872.6 s of
analysis). It is now negative at every level, as on the schematic (5.32 mV),
and its size grows by about 1% of the change in vg. The row stays open. Its
remaining couplings between signal nets and its other corners have not been
traced or run yet.

Slot spacing at ff_hot
----------------------

The fix for "Edge spacing below 2 ns at ff_hot" lengthens ``slot_delay``.
Its resistor went from 130 to 200 squares of rppd (34 to 52 kohm), with the
same 150 fF. In development runs of ten taps alone with the kit's buffers
(outside the repository, from a clean input edge), one slot and the last tap
came as follows, from the first tap's mid-swing, rising and falling:

=======  ================  ================  ================  ================
corner   slot, 34 kohm     tap 9, 34 kohm    slot, 52 kohm     tap 9, 52 kohm
=======  ================  ================  ================  ================
tt       4.33 / 4.11 ns    38.9 / 36.9 ns    6.45 / 6.15 ns    57.8 / 55.2 ns
ss_cold  5.92 / 5.65 ns    52.9 / 50.5 ns    8.57 / 8.25 ns    76.7 / 73.9 ns
ff_hot   3.40 / 3.30 ns    30.5 / 29.6 ns    5.12 / 4.98 ns    45.9 / 44.7 ns
=======  ================  ================  ================  ================

The last slot therefore lands about 77 ns into the 250 ns gap at ss_cold.

The reset's edge is now taken from ``free_b``, the gate of its NMOS, and no
longer from ``free``. In ``signoff sim signoff/vtmon.toml extract_product
--corner ff_hot --samples 0`` the ordered edges came these times apart:

===================================  ===============  ===============
step                                 after phase 1    after phase 2
===================================  ===============  ===============
summing side to input side           5.29 ns          5.29 ns
input side to reset or plate         3.31 ns          4.93 ns
reset or plate to next               6.85 ns          4.77 ns
last SC edge to first routing edge   2.43 ns          2.76 ns
===================================  ===============  ===============

The same run at tt (``--corner tt``) gave 3.64 ns, from 2.57 ns, again
between the vg side of C3 and C4 and the first routing edge after phase 1.
``edge_spacing_min_ns`` went from 1.81 ns to 2.43 ns at ff_hot. That meets
the 2 ns rule but not the 3 ns aimed at. The short step is still the one
from the vg side of C3 and C4 (a drv line, which turns off on its slow edge)
to the first routing edge (an lsh line). It gained only 0.6 ns of the 1.7 ns
added to each slot at ff_hot, and why has not been traced. A resistor of
about 250 squares should give the 3 ns, with the last slot near 96 ns at
ss_cold, scaled from the table above. That was not run.

Sequencer lines before vddl is up
---------------------------------

The fix for the dip at 1.38 ns (see "DUT node park") sends every line out
of the co-simulation wrapper uninverted, through a kit buffer
(``sg13g2_buf_1``) instead of a kit inverter. Every line is low in reset, so
each bridge now stays at 0 V from time 0 and the buffer's output follows
vddl as it comes up. The bridges also give 0 V for an unknown value, which
they gave as 0.5 V before. The buffers add 94 devices to the sequencer
level.

The extract_product runs above, on a machine shared with two to three other
runs, gave these figures:

====================  ==============  ==============
figure                tt              ff_hot
====================  ==============  ==============
error_mv              0.95            2.44
ready_error_mv        0.130           0.054
dut_min_v             +0.114 uV       +0.164 uV
time of dut_min_v     0.47 ns         0.45 ns
dut_max_v             0.620 V         0.567 V
supply_ua             116.1           150.0
time_points           20,675          21,269
analysis_s            671.1           735.5
====================  ==============  ==============

Before, dut_min_v was -0.22 uV at 1.38 ns at tt (see "DUT node park"). The
lowest point is now the node's first lift off 0 V, and dut_low_product is
met at both corners. extract_long and extract_short were not run.

In ``signoff sim signoff/vtmon.toml startup_stopped --corner tt --samples 0``
the DUT node stayed between +0.114 uV (at 0.47 ns) and 19.8 mV (at 0.70 us,
the end of the vdda ramp), where it was between -0.70 uV and +0.83 mV in the
run recorded under "DUT node below ground in the supply ramp". That run came
before the park, whose off current now holds vg near 19 mV from the vdda ramp
on. The same command on a copy of the version before this change (park,
inverters) gave -0.225 uV at 1.38 ns and 19.8 mV at 0.70 us at tt. The
park had thus already removed the dip at 0.72 us, and the dip left was the
bridges' edge, the same as in the extract benches.
The same command at ss_cold and ff_hot gave +0.081 uV and +0.164 uV at the
lowest (both within 0.5 ns of the start) and 18.0 mV and 17.2 mV at the
highest (at 0.70 us), and no line stood high at the end of any of the
three runs.

Level shifters at high vdda and low vddl
----------------------------------------

The latches of ``drv`` and ``lsh`` did not flip at the ss process, -20 C,
vdda 3.6 V and vddl 1.08 V. Their pull-downs (HV NMOS with vddl on the gate)
could not overcome the cross-coupled HV PMOS, whose gate sees the full
vdda there. The locked ss_cold corner has vdda at 3.0 V and hid the failure.
The crossing is now the corner ss_cold_split of ``benches/crossings.toml``,
and the drivers bench prints ``swing_short_mv``, the worst distance of ph,
phb and both lsh outputs from their rail late in either state, ahead of the
edge measurements so that it is printed even when no edge is found. The row
``driver_swing`` limits it to 10 mV.

Both latch PMOS were lengthened with the number of devices kept. Mlatch_b
went from 0.6/0.5 um to 0.3/2 um and Mlatch from 0.3/1 um to 0.3/4 um, in
both cells, so Mlatch_b stays the stronger one for the power-up state.

=======================================  =============  =============
figure                                   before         after
=======================================  =============  =============
swing_short_mv, ss_cold_split            3600           0.0001
edges found, ss_cold_split               none           all
ph_fall_ns, worst of 9 corners           8.97 (ss_hot)  8.97 (ss_hot)
phb_rise_ns, worst of 9 corners          9.69 (ss_hot)  9.70 (ss_hot)
delay_rise_ns, tt                        1.68           4.02
lsh_on_b_ns, tt                          1.48           3.56
lsh_off_ns, tt                           0.88           2.67
=======================================  =============  =============

The figures come from ``signoff sim signoff/vtmon.toml drivers --corner
tt,ss_cold,ff_hot --samples 0`` and ``signoff sim benches/crossings.toml
drivers --corner ss_cold_high,ss_hot,ff_hot_low,ss_bcs,ff_wcs,ss_cold_split
--samples 0``, the before column from a copy of the previous commit. After
the change every drivers row is met at all nine corners (worst:
driver_edge_skew 0.214 ns at ss_cold, driver_static 9.76 nA and lsh_static
4.37 nA at ff_hot and ff_wcs, switch_resistance 10.37 kohm at ss_hot). With
the same sizes both cells still flip at ss, -20 C and vdda 3.6 V with vddl
at 1.0 V and at 0.9 V (a temporary corner file outside the repository). The
turn-off edges at ss_hot lie 0.3 ns inside the 10 ns limit with or without
the change.

The weaker PMOS slow the rising latch node by about 2 ns, which delays the
turn-on edge of ph and the lsh edges that follow it. In ``signoff sim
signoff/vtmon.toml extract_product --corner tt --samples 0`` after the change
the error was 2.43 mV (5.42 mV in the run of the previous section), with
19,299 time points and 541.1 s of analysis on a shared machine. The DUT node
stayed between -0.20 uV (at 1.4 ns, in the supply ramp) and 0.643 V. The
edge spacing of the gaps and the other extract benches have not been rerun
with the slower edges. ``startup_stopped`` at tt gave -0.20 uV for its
lowest DUT node, against -0.23 uV from the previous commit.

Extracted core after the bottom-plate order
-------------------------------------------

With every change of this round merged (commit 730317b), the subtractor bench
on the extracted core (``signoff sim signoff/vtmon_core.toml subtractor
--corner tt,ff_hot``) gave 11.31 mV at tt and 15.96 mV at ff_hot, against
0.30 and 0.90 mV on the schematic. At tt the error runs from -3.95 mV at
vg = 0.4 V to -11.31 mV at 1.0 V, a gain error of about 1.2% of vg, so the
bottom-plate order removed only the part that the schematic showed. In the
extracted netlist sum and inn carry 161 fF and 122 fF to vss, most of it
from the vss shield tracks of the second and third layout fixes, and 12.5 fF
from inn to vcm. The old network level put 15 fF on each of them, and taking
those loads out moved the schematic's error by 0.8 mV, so the loads on the
two floating islands are the first suspects. They have not been taken out one
by one yet. The rows subtractor_error and core_subtractor_error stay pending
after the three recorded layout attempts above. The extract rows hold on the
extracted core: 3.22 mV for the product DUT at ff_hot, 1.60 mV for the long
DUT and 5.83 mV for the short DUT at ff_hot (signoff sim, commit 730317b).

Figures named "on the schematic" by signoff sim
-----------------------------------------------

``signoff sim`` calls every row "met on the schematic" and writes
``schematic`` in the netlist column of ``spec/values.csv``, also where the
run used the extracted sc_core (its ``netlists/sc_core.spice`` is the Magic
extraction, and the subtractor post tool reports the extracted view from the
run's ``cells.spice``). The crossings table therefore names the core's view
from the run's netlists folder, not from values.csv.

Recorded variant runs
---------------------

``make variant-NAME`` (tools/variant.tcl) applies a patch from
benches/variants/ to a copy of the project in build/variants/ and runs one
bench there. These runs were made at commit 730317b plus the uncommitted
notes of that day, on a machine shared with up to eight other runs.

==========================  ===============================  ===========================================
variant                     run                              figures
==========================  ===============================  ===========================================
phase_cycles_4              extract_product, ff_hot,         vt_ext 174.974 mV against 174.909 mV with
                            extracted core                   PHASE_CYCLES 2 (same commit), a settling
                                                             difference of 0.065 mV; error 3.15 mV,
                                                             ready 98.3 cycles, 743.9 s of analysis
phase_cycles_4_copier       copier, ff_hot                   ratio_ppm 55.31
slowed_startup              extract_product, tt, schematic,  error 3.34 mV, ready 50.3 cycles,
                            Ms of the bias start-up 1u/10u   dut_min_v +0.28 uV, dut_max_v 0.650 V,
                                                             ready_error 0.123 mV
==========================  ===============================  ===========================================

The PHASE_CYCLES 4 difference stays inside the 0.3 mV that the budget gives
DUT-node settling. The copier's PHASE_CYCLES 2 figure at ff_hot on this
commit comes from the sign-off run, and the doubling test of a leakage error
is judged against it there. With the start-up slowed, the DUT node stayed
inside 0 to 1.2 V and the output settled before ready. The matching base run
on the schematic (``make variant-slowed_startup_base``) has not been made.

Edge spacing after the latch fix
--------------------------------

extract_product at ff_hot on commit 730317b (``signoff sim signoff/vtmon.toml
extract_product --corner ff_hot``) printed ``edge_spacing_min_ns`` = 0.50:
the first routing edge of slot 4 (Sc and the steering closing, through
``lsh``) came 0.50 ns after the vg side of C3 and C4 opened in slot 3. The
slot fix alone had given 2.43 ns. The latch fix in ``drv`` and ``lsh``
changed their delays, which the slot spacing does not follow. The rule of 2
ns stays open in ``signoff/pending`` (edge_spacing_2ns). A longer
``slot_delay`` or matched delays of ``drv`` and ``lsh`` are the fixes to
try.

Sign-off run time
-----------------

A clean-clone ``.ci/run`` of commit f29f3b1 on 8 cores took 57 min 7 s of
wall time and 389 CPU-minutes: 2,883 s for the rows of signoff/vtmon.toml
and 521 s for those of signoff/vtmon_core.toml. The extract runs in the
development runs of commit 730317b took 566 to 816 s of analysis and 17,768
to 21,107 time points each, and the subtractor bench on the extracted core
532 to 597 s and 28,509 to 29,570 points, all with up to eight runs sharing
the machine. The run grew against the last landing (2,725 s) because the
drawn core's configuration adds three subtractor runs and the sequencer
level gained 94 buffers. The 180 CPU-minute budget stays pending
(cpu_budget).

Charge tolerance and the line buffers
-------------------------------------

The sign-off of commit f29f3b1 cost 389 CPU-minutes against CI's 180, and a
profile of a whole run (``perf record`` on a development copy of
extract_product at tt) put about 70% of the time in the PSP model's
evaluation. Two changes cut it: the time points and the devices.

**Time points.** Development copies of the clean-clone run folder of
extract_product at tt (commit f29f3b1, extracted core), stopped at 12 us,
ran side by side with one ngspice option changed at a time:

===============================  ===========  ==========
option against the sign-off's    time points  analysis s
===============================  ===========  ==========
none (reltol 1e-3, gear)         5,429        211.8
vntol 1e-5                       5,429        216.8
newtrunc                         5,429        179.3
trtol 15 (xtrtol)                4,432        202.9
method trap                      4,192        163.9
chgtol 1e-13                     3,698        138.6
chgtol 3e-13                     3,229        91.0
chgtol 1e-12                     2,934        85.6
chgtol 1e-13, trap               3,292        104.3
chgtol 1e-13, trtol 15           3,331        109.5
chgtol 1e-13, step ceiling 100n  3,640        124.9
chgtol 1e-13, bridges 1 ns       3,634        140.5
chgtol 1e-13, abstol 1e-10       3,697        130.0
chgtol 1e-13, itl4 6             3,698        134.0
===============================  ===========  ==========

The charge tolerance governs the step in the frames, because the small
devices' charges lie far below the default 1e-14 C. Whole runs of
extract_product (``signoff sim``, each with its own ``--out``) judged the
accuracy against the clean-clone run:

=================  ==============  ==============  ==============
chgtol             vt_ext_mv, tt   ss_cold         ff_hot
=================  ==============  ==============  ==============
1e-14 (CI run)     280.857         376.004         174.909
1e-13              280.874         375.867         174.604
3e-13              282.801
1e-12              285.251
=================  ==============  ==============  ==============

chgtol 1e-13 moved the extracted VT by at most 0.31 mV and took 41% of the
time points out (12,593 against 21,292 at tt). 3e-13 moved it by 1.9 mV and
was dropped, as were trap and trtol 15 (0.70 and 0.53 mV at tt together with
chgtol 1e-13). The subtractor bench is more sensitive. On the extracted core
at tt it gave 11.559 mV with chgtol 1e-15 (51,021 points), 11.291 mV with
the default and 10.478 mV with 1e-13, so a looser tolerance flatters it by
0.8 mV. That bench therefore sets ``chgtol=1e-14`` again in its own deck,
and its figures carry about 0.3 mV of tolerance against the 1e-15 run.

**Devices.** The 41 switch lines left the sequencer level through a kit
buffer each (164 of the run's 892 PSP devices), added for the dip at
1.38 ns (see "Sequencer lines before vddl is up"). The dip came from bridges
that stood high in reset. The bridges now start low and drive the drivers'
input inverters, which are the first cells on vddl, and the status pins
valid and ready keep their buffers. In the 12 us development runs side by
side the same number of points took 81.0 s against 99.8 s.

With both changes (``signoff sim signoff/vtmon.toml extract_product --corner
tt,ss_cold,ff_hot``, with four to seven runs on the machine):

==================  ==============  ==============  ==============
figure              tt              ss_cold         ff_hot
==================  ==============  ==============  ==============
vt_ext_mv           280.831         375.933         174.661
error_mv            2.07            1.25            3.47
dut_min_v           +0.219 mV       +0.204 mV       +0.236 mV
time_points         12,552          12,974          12,129
analysis_s          289.1           305.3           289.6
analysis_s, CI      715.0           715.4           765.0
==================  ==============  ==============  ==============

The lowest DUT node now comes at 50 ps, the first step off 0 V, and
startup_stopped at tt gave +0.219 mV to 78.6 mV (76.1 s). At tt the copier
bench gave 40.26 ppm in 138.4 s (64.78 ppm in 360.3 s in the CI run) and the
subtractor bench on the extracted core 11.743 mV in 246.6 s and 26,875
points (11.291 mV in 497.8 s).

The CI run itself prints its CPU time at the end (``times`` in .ci/run).
``signoff run signoff/vtmon.toml -j 4`` at commit 923e7bb, with two more
runs of other work on the machine, took 39 min 28 s and 155.5 CPU-minutes
(154.9 user, 0.6 system): 9,206 s of ngspice analysis, of which the 19 runs
of extract_product took 6,202 s (309 to 355 s each), extract_long and
extract_short 1,632 s, the subtractor 749 s, the copier 433 s and
startup_stopped 190 s. With the drawn core's configuration (three subtractor
runs of about 365 s, DRC, LVS and extraction) the whole sign-off comes to
about 178 CPU-minutes, just inside the 180.

A clean-clone ``.ci/run`` of commit a6e12a7 on 8 cores, with an empty HOME
and nothing else on the machine, took 24 min 29 s of wall time and
163.4 CPU-minutes (162.8 user, 0.6 system, as ``times`` printed them), inside
the 180. Its 37 ngspice runs took 9,657 s of analysis: extract_product
5,894 s in 19 runs (283.6 to 335.9 s each, 12,356 time points at tt),
extract_long and extract_short 1,531 s, the subtractor 826 s in
signoff/vtmon.toml and 761 s in signoff/vtmon_core.toml, the copier 475 s and
startup_stopped 170 s. Both configurations ended SIGNOFF OPEN, with only the
rows of the parts not built yet and the core row held by the undrawn drivers
open. The mismatch row's worst sample gave 0.416 mV (sample 11).

Gain error of the extracted core
--------------------------------

The gain error recorded under "Extracted core after the bottom-plate order"
came from couplings onto the inn island in the gaps after phases 2 and 5,
where the reset closes. In those gaps the summing node floats (its switch
has opened), the amplifier follows inn through the reset, and vout falls
from about vg to about vcm. The reset opens again at the start of phases 3
and 6 and forms the inn island anew, while the floating bottom plates p3 and
p4 and the inn node still couple to vout. When vout returns to vg in the
transfer, that coupling moves a charge proportional to vg - vcm into the
island. The amplifier holds inn, so the charge lands on Cc and moves the
floating summing node, and the main transfer multiplies that step by the
summing node's whole capacitance over C2 (phase 3) or C1 (phase 6), about
4.3. Each fC on the island therefore moves vout by about 4.3 mV, in phase 3
and again in phase 6. The same path makes the reset's own line coupling onto
inn count, because the charge that free and free_b leave on inn as the reset
opens is not cancelled by Cc either. Loads to vss, vdda, vcm and vcas do not make
the gain error, because every node that they load returns to the same
voltage in the phases that matter.

The trace used copies of the run folder of ``signoff sim
signoff/vtmon_core.toml subtractor --corner tt --samples 0`` outside the
repository, with capacitors of the extracted sc_core commented out. In each
copy vg was held at 0.4 V up to the end of the first frame after the load
frame (15.5 us) and at 1.0 V through the next frame, and the run ended at
21.7 us. vout - vg was taken 100 ns before a1o opened at the end of each
frame. The unchanged copy gave -3.89 mV and -11.31 mV, against -3.95 mV and
-11.31 mV at the strobes of the whole bench, so the first frames already
carry the error.

=====================================================  ===========  ===========
capacitors taken out of the extracted core (tt)        vg = 0.4 V   vg = 1.0 V
=====================================================  ===========  ===========
none                                                   -3.89 mV     -11.31 mV
every capacitor (623)                                  -1.86 mV     -2.56 mV
sum to vss (160.6 fF)                                  -2.93 mV     -11.59 mV
inn to vss (122.3 fF)                                  -3.77 mV     -12.75 mV
inn to vcm (12.5 fF)                                   -3.76 mV     -11.56 mV
p1 to p4 to vss (269 fF)                               -2.97 mV     -13.11 mV
every signal net to vss, vdda, vcm and vcas (21)       -3.60 mV     -13.81 mV
plate to plate (6)                                     -3.91 mV     -11.38 mV
phase lines to signal nets (122)                       +3.05 mV     -4.46 mV
between signal nets (32)                               -6.49 mV     -6.16 mV
vout or ao to any signal net (11)                      -6.76 mV     -6.02 mV
vout or ao to p1 to p4 (4, 2.0 fF)                     -5.43 mV     -7.68 mV
vout or ao to inn and sum (4, 0.6 fF)                  -4.66 mV     -9.41 mV
=====================================================  ===========  ===========

The row "every capacitor" comes from a copy that ended at 40.5 us, with vg
at 0.4 V up to 33.6 us and at 1.0 V after, and its four frames at 0.4 V gave
-1.86 to -1.89 mV. With reltol 1e-4 instead of 1e-3 the unchanged copy gave
-3.15 mV and -11.74 mV, and the copy without the vout group -5.98 mV and
-6.39 mV, so the couplings and not the solver's tolerance make the gain
error. Without the phase lines' 122
capacitors the error still ran from +3.05 to -4.46 mV, which crosses zero
near vg = vcm, the sign of a coupling that sees vg - vcm.

Each attempt below was measured with the same cut-off copy, with sc_core
replaced by ``signoff extract signoff/vtmon_core.toml sc_core`` of the
attempt's layout.

Attempt 4: vout's track moved from the channel to a track of its own under
the NMOS row, with the switches' vout taps dropping to it, so that no plate
or inn tap crosses vout. vout to each plate fell from 0.5 to 0.09 fF and vout
to inn from 0.44 to 0.07 fF. The error went to -11.64 mV at 0.4 V and
-13.16 mV at 1.0 V. The gain part fell from 12.4 to 2.5 mV/V, but the
offset grew, because the feedback switches' lines now coupled 0.48 fF less
onto their plates and their dummies' lines only 0.14 fF less.

Attempt 5: the dummies of the vout-side switches tap their plate like their
switch, the gate taps of every switch and dummy stand 1.6 um off the plate
tap instead of 0.7 um, and the capacitor array's taps stand 4 um clear of
the last switch's gate tap (p4 had lain 1.6 um beside a4o_b for 21 um).
Each phase line's coupling onto a plate fell from 1.1 to 2.3 fF to 0.37 to
0.65 fF. The error went to -4.69 mV and -5.59 mV. Taking out the phase
lines' capacitors to the plates then changed nothing (-4.95 and -6.07 mV),
and taking out those to sum and inn gave +0.94 and +0.34 mV.

Attempt 6: vss shields between the gate tap and the inn or sum tap of the
reset, the summing switch and their dummies, and a shield and 2 um more
space after each of the two dummies, whose island tap lay beside the next
switch's gate tap (scm to inn and a1g to sum had been 0.21 fF). The error
went to -3.86 mV and -4.18 mV. free to inn was still 0.337 fF and free_b to
inn 0.155 fF, and without those two capacitors the error was +1.00 and
+0.25 mV, so their difference alone moved the output by about 4.5 mV.

Attempt 7: the shield beside the reset switch leaves the lowest 5.5 um of
its taps bare, so that free_b couples onto inn as much as free does through
the dummy (0.323 against 0.337 fF). The error went to +0.10 mV and
-0.53 mV. With 7.5 um bare (0.381 fF) it was +1.50 and +0.98 mV, about
0.7 mV for each micrometre.

With attempt 7 the layout is 379 by 173 um (``sc_core.area_um2`` = 65645,
1521 fF of wiring capacitance), and ``signoff run signoff/vtmon_core.toml
--only drc,lvs,pex,faults,lock`` gave zero DRC errors, a netgen match and the
planted array fault caught by LVS. The whole subtractor bench on the
extracted core (``signoff sim signoff/vtmon_core.toml subtractor --corner
tt --samples 0``, then ``--corner ss_cold,ff_hot``) gave these errors:

=======  ======  ======  ======  ======  ======  ======  ======  =====  ==========
corner   0.4 V   0.5 V   0.6 V   0.7 V   0.8 V   0.9 V   1.0 V   worst  analysis s
=======  ======  ======  ======  ======  ======  ======  ======  =====  ==========
tt       +0.245  -0.054  +0.047  +0.036  +0.072  -0.346  -0.208  0.346  467.8
ss_cold  +0.513  +0.271  +0.311  +0.007  +0.018  +0.007  -0.258  0.513  447.6
ff_hot   -0.122  -0.298  -0.657  -0.908  -1.543  -2.079  -2.133  2.133  500.8
=======  ======  ======  ======  ======  ======  ======  ======  =====  ==========

The figures are in mV. Before the change the extracted core gave 11.31 mV
at tt and 15.96 mV at ff_hot, and the schematic gives 0.30, 0.60 and
0.90 mV. The row of 4 mV is met at the three corners, but ff_hot still
carries a gain error of about 3.4 mV/V, above the 2 mV aimed at, and the
reset's balance of attempt 7 was set at tt only. A cut-off copy of the
ff_hot run, made as above, gave -0.09 and -2.21 mV. Without the 11
capacitors from vout or ao to the signal nets it gave -0.62 and -0.93 mV,
and without vg to vout (0.62 fF) alone -0.12 and -2.14 mV. The rest of the
ff_hot error therefore still comes from vout's couplings to the floating
plates and inn (0.05 to 0.10 fF each), whose place in the layout has not
been traced yet. amp_loop on the
extracted core (``signoff sim signoff/vtmon.toml amp_loop --corner C
--samples 0`` for each corner) gave pm_deg 88.18, 89.00 and 86.85 at tt,
ss_cold and ff_hot, with crossovers of 4.60, 4.12 and 5.20 MHz.

``signoff sim signoff/vtmon.toml extract_product --corner tt --samples 0``
on this layout gave vt_ext 283.038 mV against vt_ref 282.899 mV, an error
of 0.14 mV (2.43 mV in the run recorded under "Level shifters at high vdda
and low vddl"), ready_error 0.111 mV, 117.7 uA and 696.6 s of analysis
(21,310 time points) with eight runs sharing the machine. signoff now reports
function_tt and extraction_error_product as not measured, because 0.14 mV
against a 10 mV limit looks to it like a figure without its unit's prefix.
The bench's entry needs ``error_mv`` in its ``as_printed`` list, as it has
for ``ready_error_mv``. At ff_hot (``--corner ff_hot``, with eight runs
sharing the machine) extract_product gave vt_ext 178.056 mV against
178.123 mV, an error of 0.067 mV (3.22 mV before), 705.1 s of analysis, and
the same note from signoff, there also for stretch_extraction_tt.
extract_short gave 316.710 mV against 317.971 mV, 1.261 mV (5.83 mV before)
in 588.0 s. extract_long and the other corners of these benches were not
run on this layout.

Routing edges after the latch fix
---------------------------------

After the latch fix, ``signoff sim signoff/vtmon.toml extract_product
--samples 0`` on commit d450555 printed ``edge_spacing_min_ns`` = 0.50 at
ff_hot and 1.94 at tt. Both times the short step ran from the vg side of C3
and C4 opening (slot 3) to the first routing edge (Sc and the steering
closing in slot 4).

A development copy of the tt deck, cut at 13.5 us and saving the taps, the
sequencer's outputs and the drivers' inner nodes, shows why. In the gap after
phase 1 of the first calibration frame the taps came 6.4 ns apart. ``a3g``
reached mid-swing 5.1 ns after its input, because its controlled edge took
9.3 ns from 90 to 10% on the extracted core's load (5.6 ns on the drivers
bench's 30 fF). ``t4`` rose 0.50 ns after its input, since the level
shifter's pull-up followed ``lvl_b``, which the 3 um pull-down drops at once
against the weakened latch PMOS. Its dummy line ``t4_b`` fell 2.7 ns after
``t4``, once ``lvl`` had risen through the weak Mlatch.

Attempt 1, not kept: ``slot_delay`` at 340 squares (88 kohm) alone gave
4.17 ns at ff_hot and 5.83 ns at tt, but the time points rose from 21,107 to
23,387 at ff_hot and from 21,292 to 23,231 at tt. Attempt 2, not kept, was
tried only in development copies at ff_hot with the nominal 3.3 V and 1.2 V
supplies. It fed both gates of ph's output stage from ``phb`` and gave 3.16
ns, but the steering's make-before-break overlap fell from 7.0 to 1.6 ns.

The fix gates only ``Mph_up`` of ``lsh`` from ``phb``, and ``Mph_down``
stays on ``lvl_b``. A routing line now closes its switch right after its
dummy line has fallen, and it still opens from ``lvl_b``. No device was
added. With the slot taps unchanged this gave 2.86 ns at ff_hot and 4.44 ns
at tt, with 21,219 and 21,346 time points. The short step at ff_hot is then
the one from ``a3g`` to ``sa0``, two controlled edges one slot apart, so
``slot_delay`` went from 200 to 220 squares (57 kohm). With 240 squares the
spacing was 3.71 ns at ff_hot, 5.40 ns at tt and 7.54 ns at ss_cold, but the
time points rose by 6.0% at ff_hot and 4.4% at tt.

===================  =============  ============  =========  =========  =============
figure               ff_hot before  ff_hot after  tt before  tt after   ss_cold after
===================  =============  ============  =========  =========  =============
edge_spacing_min_ns  0.50           3.32          1.94       5.00       6.96
vg_gap_step_mv       63.54          29.28         11.08      26.78      46.11
error_mv             3.22           3.47          2.04       2.00       1.25
dut_min_v            +0.236 mV      +0.236 mV     +0.219 mV  +0.219 mV  +0.204 mV
dut_max_v            0.583 V        0.573 V       0.644 V    0.627 V    0.682 V
ready_cycles         50.31          50.31         50.31      50.31      50.30
time_points          21,107         21,813        21,292     21,604     21,139
analysis_s           825.0          754.2         812.1      719.7      688.5
===================  =============  ============  =========  =========  =============

The before columns are commit d450555 and the after columns commit a2bf910,
all from ``signoff sim signoff/vtmon.toml extract_product --corner CORNER
--samples 0`` on a machine shared with other runs, so the analysis times
compare loosely. The time points rose by 3.3% at ff_hot and 1.5% at tt.
The runs with 240 squares are commit 2978007, and the other attempts ran the
same command on uncommitted copies of the project.

``vg_gap_step_mv`` now reads a fall of vg, where it read a rise before. Its
window ends at the first routing edge. In the development copies the rise
came as the new steering path started to conduct, before ``t4`` reached
mid-swing, and that now falls outside the window. The window now also ends
3.3 ns after ``a3g``'s mid-swing at ff_hot instead of 0.5 ns, while the C3 and C4
switches are still turning off, and the fall comes within that stretch. Its
cause was not traced further. The vg side of C3 and C4 opens after the
reset, so the sample is already held on the inn island when vg moves.

The subtractor bench drives the core through ``drv`` and the slot taps. On
the schematic at tt (``signoff sim signoff/vtmon.toml subtractor --corner tt
--schematic --samples 0``) its error was 3.08 mV on commit d450555 and 3.03
mV on commit a2bf910, and ``gap_drift_mv`` went from 148.7 to 153.5.

Development copies measured the gap's other margins with the new ``lsh``. At
ss_cold with 240 squares, tap 9 came 89.4 ns after tap 0, well inside the
250 ns gap, so 220 squares land it near 82 ns (scaled, not run). The
steering's new path closed 8.0 ns before the old one opened there, and the
next cell's Sb closed 7.8 ns before the old one opened. With 200 squares
these overlaps were 4.4 and 3.8 ns at tt and 3.3 and 2.1 ns at ff_hot, and
220 squares add about 0.5 ns to each at ff_hot. The copies at 220 squares
were not run.
The drivers bench (``signoff sim signoff/vtmon.toml drivers --corner
tt,ss_cold,ff_hot --samples 0``) gives these ``lsh`` delays after the change.

=============  ==============  ==============  ==============
figure         tt              ss_cold         ff_hot
=============  ==============  ==============  ==============
lsh_on_ns      0.78 to 4.10    1.18 to 4.55    0.58 to 3.89
lsh_on_b_ns    3.56 to 3.58    3.91 to 3.91    3.47 to 3.47
lsh_off_ns     2.67 to 2.19    3.10 to 2.69    2.50 to 1.95
lsh_off_b_ns   0.73 to 0.75    1.10 to 1.13    0.56 to 0.58
=============  ==============  ==============  ==============

The turn-on edges of ph and phb now lie within 0.65 ns of each other at the
three corners, against up to 2.9 ns before. At turn-off, phb still rises 1.4
to 1.6 ns before ph falls. Every drivers row is met at the three corners with
the same figures as before, since ``drv`` did not change. At the crossing
ss_cold_split (``signoff sim benches/crossings.toml drivers --corner
ss_cold_split --samples 0``) both cells still flip, with ``swing_short_mv``
at 1.1e-7 and ``lsh_on_ns`` at 3.81.

Park switch and the level shifter's ph output
---------------------------------------------

With the drawn core, the slot taps and the new ``lsh`` merged, extract_long
at ff_hot (``signoff sim signoff/vtmon.toml extract_long --corner ff_hot``)
gave ``dut_min_v`` = -0.353 mV at 3.526 us, where the park and the dump
switches d1 and d4 close together in the pre-load. Until then nothing drives
vg, and it rests near 0.1 mV. A development copy of that deck, cut at 3.7 us,
saved the lines. ``lsh`` moved phb before ph in both directions, so the park's
PMOS switch (gate on park_b) pushed vg down before its half-size dummy on park
pushed it up. Worse, ph floated between its pull-down turning off (gate on
lvl_b) and its pull-up turning on (gate on phb), and phb's edge took it
0.086 to 0.106 V below ground.

Two changes, each tried in the cut-off copy of extract_long at ff_hot:

======================================================  ============
change                                                  lowest vg
======================================================  ============
none (PMOS park with dummy, ph pull-down on lvl_b)      -0.353 mV
NMOS park switch on park, no dummy                      -0.238 mV
NMOS park, ph pull-up back on lvl_b (the lsh before)     +0.060 mV
NMOS park, ph as the inverse of phb                     +0.050 mV
======================================================  ============

The park switch is now an HV NMOS (0.6/0.6 um) on the vg side, gated by park,
with no dummy, so closing it only lifts vg. ``lsh`` drives ph as the inverse of
phb, which keeps the closing order of "Routing edges after the latch fix" and
removes the float. The opening edge now also waits for phb, which shortens the
make-before-break overlaps. A development copy of extract_product at ff_hot,
cut at 16 us, gave 2.09 ns and 1.61 ns between a steering path closing and the
other path of the same output opening, and 1.58 to 2.02 ns between one cell's
Sb closing and the outgoing cell's Sb opening (3.3 ns and 2.1 ns with the
previous lsh at 200 squares). The architecture asks only that the new path
close first, and the overlaps stay positive. vg stayed above 3.26 mV from
3 us to 16 us there.

The margin on the DUT node's floor is still thin. vg rests near 0.1 mV until
the park closes, so any negative edge on a line that reaches vg before the
park can take it below ground.

Copier bench in the supply ramp
-------------------------------

With chgtol at 1e-13 the copier bench stopped with "timestep too small" at
iref at 0.31 us, inside the vdda ramp, at ff_hot (``signoff sim
signoff/vtmon.toml copier``) and at the ff_wcs crossing, as the extract
benches did before their step source. The copier bench now carries the same
5 ns step source (benches/step.inc) through both ramps.

With ph as the inverse of phb, the drivers bench (``signoff sim
signoff/vtmon.toml drivers --corner tt,ss_cold,ff_hot``, commit 72fcd6e)
gave these lsh delays, and every drivers row kept its figure:

=============  ======  =======  ======
figure, ns     tt      ss_cold  ff_hot
=============  ======  =======  ======
lsh_on_ns      3.97    4.57     4.16
lsh_on_b_ns    3.49    3.91     3.61
lsh_off_ns     0.91    1.59     1.14
lsh_off_b_ns   0.59    1.14     0.77
=============  ======  =======  ======

The extract benches at the same commit (``signoff sim signoff/vtmon.toml
extract_product extract_long extract_short --corner tt,ss_cold,ff_hot``, eight
runs at once) gave:

================  ==========  =======  ==========  ===============  ===========  ==========
bench, corner     error_mv    spacing  vg step mV  dut_min_v        time points  analysis s
================  ==========  =======  ==========  ===============  ===========  ==========
product, tt       0.120       4.55     39.42       +0.249 mV        12,356       303.6
product, ss_cold  0.022       6.33     48.46       +0.232 mV        12,762       321.6
product, ff_hot   0.719       3.17     20.02       +0.267 mV        12,052       306.4
long, tt          0.313       4.55     37.53       +0.237 mV        10,603       256.8
long, ss_cold     0.571       6.33     46.61       +0.221 mV        10,915       263.4
long, ff_hot      0.163       3.17     18.71       +0.050 mV        10,350       265.1
short, tt         1.043       4.55     39.26       +0.250 mV        10,600       255.8
short, ss_cold    1.037       6.34     46.73       +0.233 mV        10,969       272.5
short, ff_hot     1.483       3.16     19.74       +0.269 mV        10,367       255.0
================  ==========  =======  ==========  ===============  ===========  ==========

``startup_stopped`` gave its highest DUT node at 0.52 V at ss_cold (0.30 V
at ff_hot, 0.42 V at tt), where the run of "Charge tolerance and the line
buffers" gave 78.6 mV at tt. A development copy of the ss_cold deck, cut at
0.8 us, shows the cause. While vdda ramps and vddl is still down, ph of every
``lsh`` follows vdda up to 1.41 V until the latches resolve at 0.44 us (vdda
1.42 V), because ph's inverter now takes its input from phb, which was
still at 0.72 V then. The steering, dump and park switches conduct together
and join out1 and out4 (0.56 V) to vg. The earlier lsh, whose ph followed
lvl_b, kept the lines low. The node stays inside the
0 to 1.2 V of the row, and nothing is stored at that time, so the change was
kept for its edge order. A weak pull-down on ph, or an output stage that
holds ph low while vddl is down, would remove the glitch; neither was tried.

Sign-off of the drawn core
--------------------------

``signoff run signoff/vtmon_core.toml`` at commit 13e8ac8, with the pending
list of commit 72fcd6e and its park and copier changes in the tree (they do
not reach the subtractor bench), passed DRC, LVS, extraction, the lock and the layout
fault. The subtractor bench on the extracted core gave 0.496 mV at tt,
0.513 mV at ss_cold and 2.183 mV at ff_hot (355 to 379 s of analysis each),
and the same bench through signoff/vtmon.toml at commit f166ee7 gave 0.626,
0.353 and 2.272 mV. signoff still fails the row core_subtractor_error
because drv and slot_delay, through which the bench drives the core, have no
layout, so that row stands in the pending list with this reason. The row's
item with "/schematic" no longer fails and was removed.

Co-simulation stepping back
---------------------------

The first cut of the core bench (see "Core bench on the core alone") fed the
slot taps into the RTL straight from the ``d_buffer`` chains. The Icarus
shim then printed "time reversal" at 2 to 15 tap edges a run, and signoff
voids a run with that error. d_cosim cannot undo a step, and ngspice
rejected steps after the RTL had already moved on to a tap. Feeding each
tap 10 ps late through a ``d_buffer`` still left seven at tt on the
extracted core. A d_cosim output delay of 5 ns removed them, but the lines
then went wrong (scm stayed open through phase 1 of CAL1, and the error was
247 mV), and that cause was not traced further. Each tap now crosses a
``dac_bridge`` and an ``adc_bridge`` into the RTL, as in the whole circuit,
so it arrives 10 ps after an accepted step. No run since has printed a time
reversal.

Core bench on the core alone
----------------------------

The row ``core_subtractor_error`` of signoff/vtmon_core.toml now runs on a
bench that holds ``sc_core`` and no other cell (benches/core.sp). Two
copies of the extracted core run side by side on one sequencer, one with
3 ns and one with 10 ns turn-off edges, the two ends of the drivers' range,
so that both settings share their time points. The whole chain, with
``drv`` and ``slot_delay``, stays in the subtractor bench of
signoff/vtmon.toml.

==================  ==========================================================
part                in benches/core.sp
==================  ==========================================================
sequencer           the unchanged RTL in d_cosim, clock and en from sources
                    through an ``adc_bridge``
slot taps           ``d_buffer`` chains of 3.17 ns for the gap and en taps,
                    each tap into the RTL through a ``dac_bridge`` and an
                    ``adc_bridge`` (10 ps)
SC lines            a ``d_buffer`` and a ``d_inverter`` for each line pair,
                    then a ``dac_bridge`` to vdda for each line
turn-off edges      3 and 10 ns from 10 to 90% (ramps of 3.75 and 12.5 ns),
                    the line falling and its complement rising, matched
turn-on edges       0.77 ns (line) and 1.67 ns (complement), the drivers bench
                    at tt on 30 fF
vg, vcm             one source each, behind 35 kohm and 1 kohm for each copy
loads               2 pF on vout, 60 fF of cascode gates on vcas, and the wire
                    loads of the levels: vg 20 fF, vout 40 fF, vcas 50 fF,
                    vcm 40 fF, each phase line 20 fF, none on inn or sum
==================  ==========================================================

Each line reaches mid-swing 6.5 ns after its sequencer edge, whatever its
ramp, so the slots set the spacing at mid-swing. Every corner takes the
least spacing that the whole circuit shows (3.17 ns at ff_hot, against
4.55 ns at tt and 6.33 ns at ss_cold). The supplies are DC from t = 0 and en
rises at 0.1 us, so the pre-load and load frames pass with the SC lines idle.
One vg level is held for each frame from the first calibration frame on, 0.4
V in CAL1 up to 1.0 V in the fourth frame after CAL3. vout is read where the
next stage would sample it, at the fall of valid from CAL3 on and at the
same instant of phase 6 in CAL1 and CAL2, and the figure is the worst
``|vout - vg|`` over both copies and the seven levels. The deck also prints the
mid-swing times of the bottom-plate gap after phase 1 of the last frame, and
tools/core_post.tcl fails the run unless the summing side, the vg side of C1
and C2, the reset and the vg side of C3 and C4 open in that order, each step
within 0.25 ns of the slot. The steps measured 3.09 to 3.23 ns, because a tap
reaches the RTL at the time step after its bridge crosses.

``signoff run signoff/vtmon_core.toml -j 2`` at commit aa7aba9 ended SIGNOFF
PASS (DRC, LVS, extraction, the lock, the row at the three corners and the
planted array fault). Its row figures, in mV:

=======  ==============  ==============  ========  ===========  ==========
corner   3 ns edges      10 ns edges     error_mv  time points  analysis s
=======  ==============  ==============  ========  ===========  ==========
tt       -0.20 to -1.63  +0.78 to +2.28  2.282     12,252       32.6
ss_cold  -0.20 to -0.85  +0.42 to +1.89  1.887     12,156       30.5
ff_hot   -0.59 to -1.91  +1.15 to +2.55  2.552     12,541       34.0
=======  ==============  ==============  ========  ===========  ==========

The whole chain gave 0.50, 0.51 and 2.18 mV (see "Sign-off of the drawn
core"), with the drivers' own edges of 5.5 to 7 ns. The error changes sign
between the two ends of the range, at every level and corner, so the
channel charge that each switch leaves on its plates depends on how fast it
turns off. The schematic core shows the same (``signoff sim
signoff/vtmon_core.toml subtractor --corner tt --schematic --samples 0``:
-2.24 to -2.97 mV with 3 ns edges and +1.59 to +2.32 mV with 10 ns, 12,011
time points, 18.9 s). signoff notes that the operating point converged only
through ngspice's transient fallback. The XSPICE part alone has no DC
solution (the deck without the cores fails it too), so the deck prints vout
of both copies and vcm at 7 us, in the reset before CAL1, and the post fails
the run when they differ by more than 20 mV. They differed by 0.5 to 0.6 mV. The three runs took 97 s of analysis
together, where the whole chain in this configuration took 355 to 379 s
each.

Subtractor bench from the first calibration frame
-------------------------------------------------

The subtractor bench took its first level only after ready, at 33.25 us, and
spent 27 of its 69.5 us on the supply ramps, the load frame and three
calibration frames in which nothing was strobed. Its vg comes from a source,
so nothing in it waits for the copier, and the SC network runs its six
phases from the first calibration frame on. The bench now steps the levels
0.4 to 1.0 V one a frame from that frame on and ends at 51.5 us, 0.25 us
after the seventh strobe.

Each strobe is taken where the next stage samples vout: at the fall of
valid, or in a frame without valid at the clock edge that valid's fall
follows by about 1 ns (the edge that ends the first cycle of phase 6). That
edge is found from the first rise of the clock 300 ns after ``a1o`` closes,
because ``a1o`` closes only in phase 6, about 15 ns after the phase starts.
The first calibration frame is taken from the first closing of the summing
switch after en (9.76 us). tools/subtractor_post.tcl requires strobe k to
lie between 0.9 and 1.0 frames into the k-th frame from there (0.914 in the
runs below, 0.833 at the phase's own first edge), so a strobe in the wrong
frame or at the wrong edge fails, as a missing or garbled one does.

Both decks ran at tt with ``signoff sim signoff/vtmon.toml subtractor
--corner tt --samples 0``, on the extracted core and the unchanged
sequencer, side by side with two other runs on the machine. The first is
the deck of commit 8b3d106, the second a development copy of the deck of
commit 15b0935 (the same deck before two comments were reworded).

=================  =====================  ========================
level, V           after ready, mV        first calibration frame
=================  =====================  ========================
0.4                +0.219                 +0.312
0.5                -0.017                 -0.037
0.6                +0.046                 +0.056
0.7                +0.043                 -0.024
0.8                +0.073                 -0.092
0.9                -0.374                 -0.368
1.0                -0.626                 -0.498
error_mv           0.626                  0.498
time points        27,117                 19,876
analysis s         232.3                  168.3
=================  =====================  ========================

Every level agrees within 0.17 mV. The largest differences come at 0.8 and
1.0 V, in frames that follow steady frames in both runs, so they are the
spread of the two runs' time steps (about 0.3 mV, see "Charge tolerance and
the line buffers"), not an effect of the calibration frames. The 0.4 V
level, strobed in the first calibration frame, moved by 0.09 mV. Levels 0.4
and 0.5 V were strobed on the clock edge and the others at valid's fall.

The other corners ran at commit 15b0935 (``--corner ss_cold,ff_hot -j 2``)
on the same sequencer. The column "after ready" is the run of commit f166ee7
(see "Sign-off of the drawn core").

=============  ===================  ========  ===========  ==========
corner         after ready, mV      error_mv  time points  analysis s
=============  ===================  ========  ===========  ==========
tt             0.626                0.498     19,876       168.3
ss_cold        0.353                0.340     19,665       169.5
ff_hot         2.272                2.392     20,258       179.4
=============  ===================  ========  ===========  ==========

signoff/vtmon_core.toml runs the same bench file and post script. It was
not run with the new deck.

Ready one frame earlier
-----------------------

The sequencer raised ready at the end of the third calibration frame, 50
cycles after en, and valid came in phase 6 of that frame and of every steady
frame. The figures in "Charge tolerance and the line buffers" and in the
runs after it show the output settled well before that (ready_error 0.13 mV
at ss_cold, against 2 mV), so one calibration frame was taken out. The
sequencer now runs two calibration frames, raises ready at the end of the
second, 38 cycles after en, and gives valid from that frame on. The SC
network and the copier run exactly as before in both calibration frames.
extract_product still ends two frames after ready with three strobes (64
cycles), and extract_long and extract_short one frame after it with two (52
cycles).

``signoff sim signoff/vtmon.toml extract_product extract_long extract_short
--corner tt,ss_cold,ff_hot --samples 0 -j 2``, on the extracted core and a
development copy identical to commit 5643aae, with two to four other runs on
the machine, gave:

================  ========  ===========  ======  =========  =========  ======  ===========  ==========
bench, corner     error_mv  ready error  cycles  dut_min_v  dut_max_v  uA      time points  analysis s
================  ========  ===========  ======  =========  =========  ======  ===========  ==========
product, tt       0.120     0.199        38.30   +0.249 mV  0.614 V    117.5   10,631       210.5
product, ss_cold  0.022     0.177        38.30   +0.232 mV  0.682 V    95.1    10,964       217.4
product, ff_hot   0.718     0.123        38.30   +0.267 mV  0.531 V    151.6   10,383       212.9
long, tt          0.314     0.224        38.30   +0.237 mV  0.535 V    117.4   8,884        170.7
long, ss_cold     0.568     0.253        38.30   +0.221 mV  0.598 V    95.1    9,137        182.4
long, ff_hot      0.166     0.069        38.30   +0.050 mV  0.471 V    150.5   8,685        181.3
short, tt         1.044     0.318        38.30   +0.250 mV  0.715 V    117.6   8,882        180.9
short, ss_cold    1.037     0.293        38.30   +0.233 mV  0.787 V    95.2    9,178        184.6
short, ff_hot     1.485     0.203        38.30   +0.269 mV  0.620 V    152.2   8,698        183.8
================  ========  ===========  ======  =========  =========  ======  ===========  ==========

Here "ready error" is ``ready_error_mv``, "cycles" is ``ready_cycles`` and
"uA" is ``supply_ua``. Against the runs of commit 72fcd6e (see "Park switch
and the level shifter's ph output") the extraction errors moved by at most
0.004 mV and the lowest DUT node not at all, because the final output is the
same, and the time points fell by 14% for the product DUT (10,631 against
12,356 at tt) and by 16% for the check geometries. extract_product's ready
error rose from 0.13 mV at ss_cold at commit 72fcd6e to 0.199 mV at tt,
because the first strobe at which ready is high now comes one frame
earlier. The check geometries' ready errors (up to 0.318 mV) are printed
but judged by no row.

The 16 mismatch samples of extract_product at tt (``signoff sim
signoff/vtmon.toml extract_product --corner tt --samples 16 -j 2``, the same
copy, which signoff runs as ``tt_sample_1`` to ``tt_sample_16`` with seeds 1
to 16 beside the nominal ``tt``) gave:

========  ========  ===========  ======  =========  =========  ======  ===========  ==========
sample    error_mv  ready error  cycles  dut_min_v  dut_max_v  uA      time points  analysis s
========  ========  ===========  ======  =========  =========  ======  ===========  ==========
1         0.093     0.155        38.30   +0.249 mV  0.614 V    118.2   10,687       237.4
2         0.049     0.140        38.30   +0.249 mV  0.624 V    115.4   10,661       246.5
3         0.182     0.128        38.30   +0.249 mV  0.612 V    112.1   10,680       229.6
4         0.241     0.130        38.30   +0.249 mV  0.615 V    115.1   10,638       230.2
5         0.056     0.127        38.30   +0.249 mV  0.614 V    113.7   10,754       230.5
6         0.120     0.171        38.30   +0.249 mV  0.621 V    117.3   10,632       204.0
7         0.061     0.174        38.30   +0.249 mV  0.609 V    116.7   10,650       210.7
8         0.027     0.135        38.30   +0.249 mV  0.619 V    116.2   10,762       234.6
9         0.116     0.186        38.30   +0.249 mV  0.614 V    112.8   10,781       238.2
10        0.044     0.183        38.30   +0.249 mV  0.617 V    116.2   10,608       215.2
11        0.415     0.129        38.30   +0.249 mV  0.618 V    114.2   10,657       211.6
12        0.113     0.124        38.30   +0.249 mV  0.604 V    115.6   10,607       203.7
13        0.113     0.176        38.30   +0.249 mV  0.616 V    115.9   10,693       210.4
14        0.116     0.136        38.30   +0.249 mV  0.614 V    113.6   10,680       202.9
15        0.313     0.151        38.30   +0.249 mV  0.615 V    115.9   10,649       201.4
16        0.188     0.157        38.30   +0.249 mV  0.621 V    119.6   10,730       205.5
========  ========  ===========  ======  =========  =========  ======  ===========  ==========

The worst sample is still sample 11, at 0.415 mV (0.416 mV in the CI run of
commit a6e12a7), and the worst ready error over the samples is 0.186 mV
(sample 9). Every row holds at every corner and on every sample, so the
change was kept.

The copier bench measures the rotation of the second calibration frame and
startup_stopped holds the clock low, so neither depends on the frame count.
Run once at tt on the same copy (``signoff sim signoff/vtmon.toml copier
startup_stopped --corner tt --samples 0 -j 2``), the copier gave 31.82 ppm
in 122.7 s and startup_stopped a DUT node from +0.249 mV to 0.424 V in
43.4 s, as before. Neither deck prints its time points.

The subtractor bench, whose levels do not depend on ready, ran again on the
new sequencer at commit 5643aae (``signoff sim signoff/vtmon.toml subtractor
--corner tt``, then ``--corner ss_cold,ff_hot -j 2``). Its second level is
now strobed at valid's fall, which comes 1 ns after the clock edge used
before, and the per-level errors moved by at most 0.12 mV (1.0 V at tt), the
same spread as in "Subtractor bench from the first calibration frame":

=============  ========  ===========  ==========
corner         error_mv  time points  analysis s
=============  ========  ===========  ==========
tt             0.621     19,902       151.6
ss_cold        0.340     19,681       142.3
ff_hot         2.323     20,295       152.9
=============  ========  ===========  ==========

Points a frame
--------------

A whole run of extract_product took 12,356 time points at tt on commit
8b3d106 (``signoff sim signoff/vtmon.toml extract_product --corner
tt,ss_cold,ff_hot --samples 0 -j 2``), and each of its frames about 1,560.
To see where a frame's points go, development copies of that deck ran through
``signoff sim`` at tt from a scratch configuration outside the repository,
each ending at 15.75 us, the end of the first calibration frame. Each copy
saved only v(en) and v(vout) and wrote its time vector, and the points from
9.75 to 15.75 us were counted from it. In a copy that holds a group, the
RTL takes that group's inputs from XSPICE digital stand-ins (a digital clock
at the analog clock's mid-swing times, or digital delays of 4.5 ns for the
taps), or a digital latch holds each line of the group at its value from
9.75 us on. The stand-ins exist only in these copies.

=============================================  ===========  ===========  ==========
group held in the first calibration frame      frame        to 15.75 us  analysis s
=============================================  ===========  ===========  ==========
none                                           1,733        4,694        95.3
clock (from 9.75 us, RTL on a digital clock)   1,460        4,451        86.3
gap-strobe taps (RTL on digital delays)        1,356        3,962        60.4
en taps (RTL on digital delays)                1,733        4,667        81.3
SC lines (latched from 9.75 us)                1,363        4,324        75.7
copier routing and steering (latched)          1,317        4,266        74.2
step ceiling 500 ns in place of 50 ns          1,709        4,629        87.0
=============================================  ===========  ===========  ==========

The routing group holds t1, d1, t4, d4, Sa to Sd of the six cells, run, kp
and park. The copies shared the machine with up to six runs of other work,
so their seconds compare loosely. The clock costs 273 points a frame (11 an
edge), the gap-strobe taps 377 (about 3 a tap and gap edge), the SC lines
370 and the routing 416. The en taps cost nothing in a frame, because they
move only at the enable edges, and the ceiling costs 24. Of the frame's
1,733 steps, 679 are shorter than 0.3 ns and 638 from 0.3 to 1 ns.

The time vector shows why. Every breakpoint cuts the next step to a tenth of
the last step or of the distance to the next breakpoint, whichever is
smaller, and restarts the integration at first order, and the step can at
most double from one point to the next. A clock edge has two breakpoints
1 ns apart and costs about 14 points before the step is back at 50 ns. A tap
crossing that moves a line starts that line's bridge edge 1 ns later (the
co-simulation's output delay), with breakpoints at the start of the edge
and at its end 0.2 ns later, and the driver's edge that follows holds the
step near 0.3 to 0.5 ns. Each gap edge thus runs through about 70 ns of
short steps, one tap after the other.

The netlist of the run (``cells.spice`` and ``run.sp``) holds these devices:

================================  =========  ========================  ===========
block                             instances  devices each              MOS in all
================================  =========  ========================  ===========
drv (sample lines)                16         13 MOS, 2 MIM             208
lsh (routing lines)               25         11 MOS                    275
slot_delay (gap and en taps)      18         4 MOS, 1 MIM, 1 rppd      72
sequencer buffers                 5          4 MOS                     20
copier_cell                       6          12 MOS, 1 MIM             72
keeper                            1          3 MOS                     3
DUT stage (dut, steer, park)      1          13 MOS                    13
sc_core, extracted                1          64 MOS, 32 MIM, 2 rppd    64
bench sampler (drv, swn)          1          15 MOS, 2 MIM             15
================================  =========  ========================  ===========

The sequencer buffers are the clock and enable inputs, the gap strobe's
first tap and the valid and ready pins, and sc_core also holds 605 wiring
capacitors. The drivers hold 483 of the 742 MOS devices. Every driver output
drives a switch, a dummy or the other output's inverter (park_b of the park
line feeds ph's inverter), and every en tap orders the openings when en
falls, so no device was taken out.

Changes tried
~~~~~~~~~~~~~

The same copies gave these points with one change each. ``minbreak`` is
ngspice's least distance between two breakpoints, below which the later one
is dropped.

=======================================  ===========  ===========  ===========  ==========
change                                   frame        to 15.75 us  0 to 1.7 us  analysis s
=======================================  ===========  ===========  ===========  ==========
none                                     1,733        4,694        1,387        95.3
clock edges 5 ns, same mid-swing times   1,699        4,673        1,422        80.1
minbreak 0.3 ns                          1,620        4,015        905          75.2
minbreak 0.3 ns, ceiling 200 ns          1,596        3,949        904          89.1
minbreak 1.2 ns                          1,219        3,224        862          79.2
minbreak 1.2 ns, clock edges 5 ns        1,328        3,506        878          85.4
=======================================  ===========  ===========  ===========  ==========

Whole runs then judged the extracted VT. The first row is the sign-off deck
of commit 8b3d106 and the second its deck with the change through
``signoff sim signoff/vtmon.toml extract_product``. The other rows are
whole development copies of that deck, each with its change, through
``signoff sim`` of the scratch configuration.

========================================  ==================  ==================  ==================
vt_ext_mv and time points                 tt                  ss_cold             ff_hot
========================================  ==================  ==================  ==================
8b3d106                                   282.786, 12,356     377.210, 12,762     177.410, 12,052
minbreak 1.2 ns, ceiling 200 ns           283.109, 8,294      377.134, 8,579      177.328, 7,748
same, clock and en edges 5 ns             283.130, 9,021
minbreak 0.3 ns, ceiling 200 ns           282.785, 10,771     377.287, 10,652     177.500, 9,648
same, clock edges 5 ns                    283.067, 10,737                         178.158, 9,937
========================================  ==================  ==================  ==================

Only minbreak 0.3 ns with the 200 ns ceiling kept the extracted VT within
0.1 mV at the three corners (-0.001, +0.077 and +0.090 mV), and it went into
benches/extract_body.inc, so the long and short DUTs take it too. The
ceiling was later set back to 50 ns (see "Step ceiling and the reference
sweep"). The 5 ns
clock edges moved the VT by +0.28 mV at tt and +0.75 mV at ff_hot and gave
ff_hot more points, and were dropped. The cause of that move was not traced.
The two settings of the kept change were not run apart.

Line edges moved by merged breakpoints
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With minbreak at 1.2 ns the extracted VT rose by 0.32 mV at tt, although the
time points fell by a third. Two things moved. The clock edge lost its
end's breakpoint, so one 5 ns step crossed the whole edge and the RTL saw it
up to 4.5 ns late (ready_cycles went from 50.3114 to 50.3171). With 5 ns
clock edges, which keep both breakpoints, the VT still rose by 0.34 mV and
``edge_spacing_min_ns`` still went from 4.55 to 5.42 ns, so the line edges
had moved against each other. A bridge starts its edge at the first time
point after its input changed, and with the edge's start merged into the
breakpoint that the tap's crossing had set less than 1 ns before it, that
time point came late by up to a step. minbreak 0.3 ns merges only the end of each bridge edge into its
start, so every edge keeps its time.

Run time after the change
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vtmon.toml extract_product --samples 0`` on commit
8b3d106 (before, with ``--corner tt,ss_cold,ff_hot -j 2``) and on commit
ffc8831 (after, with ``--corner tt`` and then ``--corner ss_cold,ff_hot
-j 2``) gave:

===================  ==========  ==========  ==========  ==========  ==========  ==========
figure               tt before   tt after    ss_cold     ss_cold     ff_hot      ff_hot
                                             before      after       before      after
===================  ==========  ==========  ==========  ==========  ==========  ==========
time_points          12,356      10,771      12,762      10,652      12,052      9,648
analysis_s           258.7       250.8       266.8       236.1       260.8       214.9
vt_ext_mv            282.786     282.785     377.210     377.287     177.410     177.500
error_mv             0.120       0.300       0.022       0.067       0.719       0.827
dut_min_v            +0.249 mV   +0.249 mV   +0.232 mV   +0.232 mV   +0.267 mV   +0.267 mV
dut_max_v            0.614 V     0.617 V     0.682 V     0.682 V     0.531 V     0.536 V
ready_cycles         50.311      50.318      50.312      50.320      50.311      50.316
ready_error_mv       0.110       0.299       0.134       0.277       0.058       0.188
supply_ua            117.47      117.45      95.12       95.12       151.62      151.69
edge_spacing_min_ns  4.55        4.64        6.33        6.33        3.17        3.38
===================  ==========  ==========  ==========  ==========  ==========  ==========

The time points fell by 12.8% at tt, 16.5% at ss_cold and 19.9% at
ff_hot, short of the 35% aimed at, and every row of extract_product stays
met. The runs shared the machine with four to seven runs of other work. A
copy of the 8b3d106 deck that ran at tt beside the tt run after the change
took 265.6 s for its 12,356 points against 250.8 s for 10,771, so a point
now costs about 8% more, likely because the longer steps through the edges
take more Newton iterations. The lowest DUT node is still the first step
off 0 V at 50 ps. The ready error rose by 0.13 to 0.19 mV against the 2 mV
row. The ready time moved by up to 4 ns, the resolution that the longer
steps leave to the measurement of ready's edge.

The frames' points are now mostly the line and clock edges themselves, and
the extracted VT follows the steps through those edges to a few tenths of a
mV. Every change here that moved a line edge or the clock's shape moved it
by 0.28 to 0.75 mV. A further large cut therefore needs fewer edges in a
frame rather than cheaper ones. The subtractor bench is unchanged, because
sources.inc and signoff/vtmon.toml were not edited.

minbreak also drops a ramp vertex of the 5 ns step source (see "Convergence
in the supply ramp") when a step ends within 0.3 ns before it. Development
copies ending at 2.2 us, with the kept change, went through both ramps
without a stop in the decks that had stopped before: the first two mismatch
samples of extract_product at tt (986 and 1,007 points, through ``signoff
sim`` with ``--samples 2``) and extract_long at ss_cold (972 points). The
other mismatch samples and corners of the three benches were not run.

The check geometries take the change through the same body. At tt,
``signoff sim signoff/vtmon.toml extract_long extract_short --corner tt
--samples 0 -j 2`` on commit ffc8831 and development copies of the 8b3d106
decks, run together after it, gave:

===================  ==========  ==========  ==========  ==========
figure at tt         long        long        short       short
                     before      after       before      after
===================  ==========  ==========  ==========  ==========
time_points          10,603      9,108       10,600      9,139
analysis_s           187.3       179.5       195.3       181.4
vt_ext_mv            213.804     213.809     423.168     423.157
error_mv             0.313       0.163       1.043       1.251
edge_spacing_min_ns  4.55        4.64        4.55        4.64
===================  ==========  ==========  ==========  ==========

Every row of the two benches was met at tt. They were not run at ss_cold
and ff_hot with the change.

Subtractor benches' points
--------------------------

Both subtractor benches were run again to cut their time points. The core
bench (benches/core.sp, row ``core_subtractor_error``) needed a mend first,
and no change to its points was kept. The whole-chain bench
(benches/subtractor.sp, row ``subtractor_error``) now merges breakpoints
under 0.3 ns. The errors below are ``vout - vg`` at each level in mV, as the
posts print them.

Core bench strobes after ready moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core bench's post failed at every corner once the sequencer raised valid
from the second calibration frame (see "Ready one frame earlier"). The deck
took the first fall of valid as CAL3's and strobed CAL1 two frames before
it, so strobe 1 came at 7.25 us, in the reset before CAL1, with an error of
200.6 mV. ``signoff sim signoff/vtmon_core.toml subtractor --corner tt
--samples 0`` on commit 3a80eb9, with the sign-off's options and no other
change, failed with "strobe 1 came -0.999 frames after CAL1's, not 0"
(12,265 time points). The same failure seen with ``minbreak`` therefore did
not come from that option. The deck now rounds the time of valid's first
fall to whole frames from CAL1's nominal start, strobes the frames before it
at the same instant whole frames earlier and every later frame at its own
fall of valid, and takes the gap edges before the last strobe. The post
still requires each strobe within 0.01 frames of its own frame, so a strobe
in the wrong frame still fails.

``signoff sim signoff/vtmon_core.toml subtractor --corner tt,ss_cold,ff_hot
-j 2 --samples 0`` on the mended deck (commit fb5fc9b) met the row at every
corner. Its ranges and error_mv match those recorded for commit aa7aba9
(see "Core bench on the core alone") at all three corners, with 13 more time
points at each, because only the strobes moved.

=======  ========  ========  ========  ========  ========  ========
level    tt, 3 ns  tt, 10    ss_cold,  ss_cold,  ff_hot,   ff_hot,
         edges     ns edges  3 ns      10 ns     3 ns      10 ns
=======  ========  ========  ========  ========  ========  ========
0.4 V    -0.199    +2.282    -0.200    +1.887    -0.591    +2.552
0.5 V    -0.934    +1.711    -0.574    +1.613    -0.744    +2.260
0.6 V    -0.803    +1.918    -0.572    +1.439    -1.171    +2.030
0.7 V    -0.764    +1.873    -0.795    +0.981    -1.657    +1.659
0.8 V    -1.017    +1.575    -0.735    +0.918    -1.912    +1.331
0.9 V    -1.635    +0.780    -0.821    +0.654    -1.659    +1.477
1.0 V    -1.373    +0.907    -0.853    +0.422    -1.794    +1.148
points   12,265              12,169              12,554
=======  ========  ========  ========  ========  ========  ========

The runs took 28.3, 27.1 and 28.8 s of analysis, and the least gap step was
3.09 to 3.10 ns against the 3.17 ns slot.

``signoff run signoff/vtmon_core.toml -j 2`` on commit 8f84bd3, whose core
bench is that of commit fb5fc9b, ended SIGNOFF PASS (DRC, LVS, extraction,
the lock, the row at the three corners and the planted array fault). Its
runs gave the same levels and time points, the row 2.5515 mV at ff_hot, in
31.1, 30.2 and 31.1 s of analysis.

Core bench changes tried
~~~~~~~~~~~~~~~~~~~~~~~~

Each change ran on the mended deck. The rows marked ``signoff sim`` ran as
development copies of benches/core.sp through ``signoff sim
signoff/vtmon_core.toml subtractor --samples 0``. The rows marked "direct"
ran the run folder's deck of the mended run at tt with ngspice alone, which
also wrote the time vector. "Moved" is the largest change of any level and
edge setting against the mended deck at the same corner.

=============================================  ===========  ==========================  ========  =================
change                                         run          time points                 moved     gap steps, ns
=============================================  ===========  ==========================  ========  =================
none (mended deck)                             signoff sim  12,265, 12,169, 12,554      0         3.23, 3.10, 3.18
minbreak 0.3 ns, ceiling 200 ns                signoff sim  9,364, 9,194, 9,592         2.342     2.78 to 3.48
minbreak 0.3 ns, ceiling 50 ns (tt, ff_hot)    signoff sim  9,546, 9,789                2.331     2.83 to 3.48
same with 0.4 ns tap bridges (tt, ff_hot)      signoff sim  9,508, 9,611                2.049     2.87 to 3.50
ceiling 200 ns, minbreak 2.5 ps                direct       11,987                      0.094     as mended
same with 10 ns clock edges                    direct       11,860                      0.913     3.15, 3.10, 3.17
0.1 ns tap bridges                             direct       12,326                      0.183     3.23, 3.19, 3.09
clock as a repeating PWL                       direct       12,306                      0.046     as mended
=============================================  ===========  ==========================  ========  =================

The time points are given at tt, ss_cold and ff_hot, or at the corners
named. The gap steps are the summing side to the vg side of C1 and C2, then
to the reset, then to the vg side of C3 and C4, with the 3 ns edges at tt,
or their range over the corners run.

The levels at tt, and at ff_hot for the runs through ``signoff sim``, were:

==========================  ======  ======  ======  ======  ======  ======  ======
tt, 3 ns edges              0.4 V   0.5 V   0.6 V   0.7 V   0.8 V   0.9 V   1.0 V
==========================  ======  ======  ======  ======  ======  ======  ======
none                        -0.199  -0.934  -0.803  -0.764  -1.017  -1.635  -1.373
minbreak 0.3 ns, 200 ns     -0.656  -0.874  -0.926  -0.875  -1.330  -1.780  -1.695
minbreak 0.3 ns, 50 ns      -0.665  -0.931  -0.914  -0.887  -1.309  -1.756  -1.626
0.4 ns tap bridges          -0.422  -0.811  -0.915  -0.896  -1.052  -1.759  -1.992
ceiling 200 ns              -0.210  -0.875  -0.814  -0.788  -1.057  -1.674  -1.467
10 ns clock edges           -0.063  -0.744  -0.817  -0.685  -1.282  -1.608  -2.246
0.1 ns tap bridges          -0.374  -0.944  -0.811  -0.770  -1.042  -1.552  -1.354
repeating PWL clock         -0.198  -0.980  -0.784  -0.764  -1.017  -1.635  -1.373
==========================  ======  ======  ======  ======  ======  ======  ======

==========================  ======  ======  ======  ======  ======  ======  ======
tt, 10 ns edges             0.4 V   0.5 V   0.6 V   0.7 V   0.8 V   0.9 V   1.0 V
==========================  ======  ======  ======  ======  ======  ======  ======
none                        +2.282  +1.711  +1.918  +1.873  +1.575  +0.780  +0.907
minbreak 0.3 ns, 200 ns     +2.483  +2.030  +1.983  +1.982  +1.471  +0.884  +0.853
minbreak 0.3 ns, 50 ns      +2.474  +1.973  +2.018  +1.972  +1.496  +0.911  +0.922
0.4 ns tap bridges          +2.546  +2.102  +2.030  +2.012  +1.784  +0.894  +0.485
ceiling 200 ns              +2.265  +1.768  +1.882  +1.853  +1.532  +0.739  +0.813
10 ns clock edges           +2.453  +1.923  +1.911  +1.986  +1.301  +0.840  -0.006
0.1 ns tap bridges          +2.099  +1.708  +1.916  +1.887  +1.556  +0.883  +0.938
repeating PWL clock         +2.283  +1.672  +1.933  +1.873  +1.575  +0.780  +0.907
==========================  ======  ======  ======  ======  ======  ======  ======

==========================  ======  ======  ======  ======  ======  ======  ======
ff_hot, 3 ns edges          0.4 V   0.5 V   0.6 V   0.7 V   0.8 V   0.9 V   1.0 V
==========================  ======  ======  ======  ======  ======  ======  ======
none                        -0.591  -0.744  -1.171  -1.657  -1.912  -1.659  -1.794
minbreak 0.3 ns, 200 ns     -0.684  -0.835  -1.234  -1.728  -1.720  -1.871  -2.056
minbreak 0.3 ns, 50 ns      -0.697  -0.829  -1.254  -1.733  -1.712  -1.832  -1.979
0.4 ns tap bridges          -0.707  -0.855  -1.268  -1.802  -2.203  -1.981  -2.015
==========================  ======  ======  ======  ======  ======  ======  ======

==========================  ======  ======  ======  ======  ======  ======  ======
ff_hot, 10 ns edges         0.4 V   0.5 V   0.6 V   0.7 V   0.8 V   0.9 V   1.0 V
==========================  ======  ======  ======  ======  ======  ======  ======
none                        +2.552  +2.260  +2.030  +1.659  +1.331  +1.477  +1.148
minbreak 0.3 ns, 200 ns     +4.894  +2.933  +2.162  +1.760  +1.796  +1.554  +1.207
minbreak 0.3 ns, 50 ns      +4.883  +2.939  +2.155  +1.757  +1.804  +1.594  +1.286
0.4 ns tap bridges          +4.601  +2.870  +2.198  +1.774  +1.355  +1.493  +1.292
==========================  ======  ======  ======  ======  ======  ======  ======

``minbreak`` 0.3 ns took a quarter of the points out and moved the line
edges. With the 200 ns ceiling the post failed at every corner ("vg side of
C1 and C2 to the reset took 3.48 ns against the 3.17 ns slot" at tt, 0.25 ns
allowed), and the 0.4 V level with 10 ns edges at ff_hot read 4.89 mV
against the 4 mV row. ngspice's transient loop drops a breakpoint, and does
not cut the step for an event, within ``minbreak`` of the last time point.
The 10 ns lines start their turn-off ramps 0.25 ns after the sequencer's
edge, which itself comes 10 ps after the time point where its tap crossed,
so those ramps can start a step late. The tap bridges' 10 ps edges lose
their ends as well, so a tap can reach the RTL up to a tenth of the previous
step late. With 0.4 ns tap bridges the post passed at tt but failed at
ff_hot, and the levels still moved by up to 2 mV.

In the direct run of the mended deck a frame took 1,615 points at tt, about
115 at each of the twelve clock edges at which SC lines switch (about 30 ns
of line edges each) and 18 at each of the other twelve. 20 of the run's 197
clock edges, all rising, had no time point at the end of their 1 ns ramp.
The pulse source did not set that breakpoint, the step after the edge's
start was a tenth of the step before it, and the RTL saw the edge 4.5 ns
late. With the 200 ns ceiling the same edges came 4.6 to 17.7 ns late, so
the ceiling stays at 50 ns. 10 ns clock edges at the same mid-swing times
moved a level by 0.91 mV. A PWL clock repeating every 500 ns kept the levels
within 0.05 mV but still lost 13 edge ends and took 41 more points. A clock
from a ring of one XSPICE gate through a ``dac_bridge``, which would set
both breakpoints of every edge, was dropped. With a NOR gate the run stopped
in the event-driven operating point ("Too many iteration passes"), and with
a NAND gate and an inverting bridge its operating point failed and valid
never fell. Neither was traced further, nor was the cause of the lost
breakpoints in the pulse source.

The 200 ns ceiling, run with ``minbreak`` at 2.5 ps (below every breakpoint
pair of this deck), kept every level within 0.1 mV at tt but took out only
2.3% of the points and made the late clock edges later, so it was not kept.
The core bench keeps its 12,265, 12,169 and 12,554 points.

Subtractor bench with merged breakpoints
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole-chain bench now sets ``minbreak`` 0.3 ns, as the extract benches
do, and keeps its 50 ns step ceiling and its ``chgtol`` of 1e-14. Each run
below is ``signoff sim signoff/vtmon.toml subtractor --samples 0``, the
corners as named, on the unchanged sequencer and the extracted core. The
first column is the deck of commit 3a80eb9, the second a development copy of
it with ``minbreak`` 0.3 ns and the extract benches' 200 ns ceiling, and the
third the deck of commit 8f84bd3 (``minbreak`` 0.3 ns alone; its runs were
of the same deck before a comment was reworded).

===========  ===========  =============  ==============
level        3a80eb9      with 200 ns    8f84bd3
===========  ===========  =============  ==============
**tt**
0.4 V        +0.312       -0.303         +0.300
0.5 V        -0.037       -0.267         -0.173
0.6 V        +0.065       -0.055         -0.075
0.7 V        -0.024       +0.029         +0.025
0.8 V        -0.101       -0.185         -0.191
0.9 V        -0.374       -0.512         -0.407
1.0 V        -0.621       -0.587         -0.721
points       19,902       17,199         17,409
analysis     154.0 s      165.4 s        165.4 s
**ss_cold**
0.4 V        +0.340       +0.387         +0.378
0.5 V        +0.294       +0.308         +0.310
0.6 V        +0.307       +0.372         +0.326
0.7 V        +0.180       +0.276         +0.245
0.8 V        +0.010       +0.121         +0.113
0.9 V        -0.056       +0.212         +0.106
1.0 V        -0.102       -0.059         -0.091
points       19,681       17,532         17,751
analysis     150.6 s      152.5 s        162.4 s
**ff_hot**
0.4 V        -0.105       -0.019         -0.146
0.5 V        -0.412       -0.322         -0.357
0.6 V        -0.748       -0.675         -0.721
0.7 V        -1.061       -1.065         -1.068
0.8 V        -1.933       -1.704         -1.760
0.9 V        -2.323       -1.945         -1.987
1.0 V        -2.183       -2.194         -2.148
points       20,295       17,136         17,296
analysis     160.5 s      167.4 s        178.3 s
===========  ===========  =============  ==============

The deck of commit 3a80eb9 ran at tt on that commit and at ss_cold and
ff_hot on commit fb5fc9b, which changed only the core bench. Its points and
error_mv are those recorded for commit eca6391 (see "Ready one frame
earlier"). The runs shared the machine with two to six runs of other work,
so the seconds compare loosely.

The 200 ns ceiling moved the 0.4 V level at tt by 0.62 mV, and it was
dropped. ``minbreak`` alone took out 12.5%, 9.8% and 14.8% of the points
(7,422 of 59,878 over the three corners), and the row stays met with 0.721,
0.378 and 2.148 mV. Five levels moved by more than 0.1 mV: 0.5 and 0.6 V at
tt by 0.14 mV, 0.8 V at ss_cold and ff_hot by 0.103 and 0.17 mV, and 0.9 V
at ss_cold and ff_hot by 0.16 and 0.34 mV. The others moved by at most 0.100
mV (1.0 V at tt). The merged breakpoints are those of the line bridges' 200
ps edges and of the tap crossings, so the sequencer's lines reach the
drivers at slightly different time points.

To judge these moves, the run folders of the 3a80eb9 deck ran again with
ngspice alone and ``chgtol`` 1e-15 (development copies, read by
tools/subtractor_post.tcl):

=======  =================  =================  =================
level    tt, 1e-15          3a80eb9            8f84bd3
=======  =================  =================  =================
0.4 V    +0.503             +0.312             +0.300
0.5 V    +0.519             -0.037             -0.173
0.6 V    +0.142             +0.065             -0.075
0.7 V    -0.349             -0.024             +0.025
0.8 V    -0.500             -0.101             -0.191
0.9 V    -0.792             -0.374             -0.407
1.0 V    -0.950             -0.621             -0.721
=======  =================  =================  =================

=======  =================  =================  =================
level    ss_cold, 1e-15     3a80eb9            8f84bd3
=======  =================  =================  =================
0.4 V    +1.501             +0.340             +0.378
0.5 V    +0.990             +0.294             +0.310
0.6 V    +0.386             +0.307             +0.326
0.7 V    -0.020             +0.180             +0.245
0.8 V    -0.634             +0.010             +0.113
0.9 V    -1.179             -0.056             +0.106
1.0 V    -1.596             -0.102             -0.091
=======  =================  =================  =================

=======  =================  =================  =================
level    ff_hot, 1e-15      3a80eb9            8f84bd3
=======  =================  =================  =================
0.4 V    -0.363             -0.105             -0.146
0.5 V    -0.606             -0.412             -0.357
0.6 V    -0.568             -0.748             -0.721
0.7 V    -0.609             -1.061             -1.068
0.8 V    -0.885             -1.933             -1.760
0.9 V    -1.393             -2.323             -1.987
1.0 V    -1.947             -2.183             -2.148
=======  =================  =================  =================

The runs with 1e-15 took 32,034, 33,084 and 32,078 time points (277.9, 271.9
and 273.8 s) and gave an error_mv of 0.950, 1.596 and 1.947 mV at tt,
ss_cold and ff_hot. Both decks therefore miss the tighter tolerance by up to
0.56 and 0.69 mV at tt (0.5 V), 1.5 mV at ss_cold (1.0 V) and 1.05 mV at
ff_hot (0.8 V), far more than the 0.3 mV estimated at tt in "Charge
tolerance and the line buffers". The moves from the merged breakpoints (0.34
mV at most) lie inside that. The new deck comes closer to the 1e-15 runs at
three of the seven levels at tt and five at ff_hot. At ss_cold the row reads
0.340 mV (0.378 mV with the new deck) where the tighter tolerance gives
1.596 mV, so the row's 4 mV still holds, but with less margin than the
sign-off's figure shows.

Points after the changes
~~~~~~~~~~~~~~~~~~~~~~~~

=========================  ==========  ==========  ==========
time points                tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
core bench, before         12,265      12,169      12,554
core bench, after          12,265      12,169      12,554
whole chain, before        19,902      19,681      20,295
whole chain, after         17,409      17,751      17,296
=========================  ==========  ==========  ==========

The two benches come to 89,444 points at the three corners, against 96,866
before. The core bench's "before" is the mended deck, because the deck
before it no longer passed.

Supply ramps and the block benches' points
------------------------------------------

The step source of the supply ramps (see "Convergence in the supply ramp")
now has its vertices 10 ns apart over the first 400 ns of the vdda ramp (0.2
to 0.6 us), 40 vertices in place of 300, and none in the vddl ramp. Every
vertex sets a breakpoint, after which the step starts again at a tenth of
the last one, so a vertex costs three to five points whatever its spacing.
The 5 ns source took about 900 points from 0 to 1.7 us, and the ramps now
take about 270.

Each variant was tried in development copies of the three extract benches,
kept outside the repository, that end at 2.2 us (after the enable edge) and
print only their time points, the points to 1.7 us and the DUT and iref
range. They ran through ``signoff sim`` of a scratch configuration that
includes the crossings' configuration, first ``--corner tt,ss_cold,ff_hot
--samples 0 -j 2`` on the product, long and short copies, then ``--corner tt
--samples 16 -j 2`` on the product copy, which are the 25 runs of CI.

===============================================  ========  ================  ===========
step source                                      vertices  points to 1.7 us  runs through
===============================================  ========  ================  ===========
5 ns throughout (before), product copy only      300       894 to 907        3 of 3
10 ns throughout                                 150       688 to 701        25 of 25
20 ns throughout                                 75        393 to 410        24 of 25
10 ns to 0.6 us, 20 ns after                     95        458 to 477        25 of 25
10 ns to 0.6 us, 40 ns to 1.68 us                67        363 to 382        25 of 25
10 ns to 0.6 us, none after (kept)               40        266 to 278        25 of 25
===============================================  ========  ================  ===========

The last two also went through at the six crossing corners of the
crossings' configuration (``--corner ss_cold_high,ss_hot,ff_hot_low,ss_bcs,
ff_wcs,ss_cold_split``) in all three copies, the kept one with 267 to 277
points to 1.7 us. In every copy of the kept source the lowest DUT node is
the first step off 0 V at 50 ps, as before (+0.218 to +0.270 mV), except in
the long DUT's copies at ff_hot, ff_hot_low and ff_wcs, where it comes at
the end of the copy after en rose (+0.102 to +0.136 mV).

Ramp stop with 20 ns vertices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a vertex every 20 ns, the 15th mismatch sample of the product copy at
tt stopped at 0.370 us with "timestep too small" at node vcm, while vdda was
at 1.12 V. The stops of the first sign-off run (0.32 and 0.36 us) and of the
copier bench (0.31 us) lie in the same stretch, where the drivers' latches
and the keeper resolve. No copy stopped in the vddl ramp, with vertices 20 or
40 ns apart or with none. The fix keeps a vertex every 10 ns over the first
400 ns of the vdda ramp and drops the rest.

Whole runs
~~~~~~~~~~

``signoff sim signoff/vtmon.toml extract_product copier startup_stopped
--corner tt,ss_cold,ff_hot --samples 0 -j 2`` ran three times, one run after
the other: on commit 3a80eb9 (before), on commit 4c4b086 (vertices 10 ns
apart to 0.6 us and 40 ns apart to 1.68 us) and on commit ed34fd1 (the kept
source). The two later commits also set minbreak 0.3 ns and a 200 ns step
ceiling in the copier and start-up benches. The machine was more loaded
during the later runs, so their seconds do not compare.

================  ======  ==========  =========  ========  =========  =========  ============  ==============  =========
extract_product   points  analysis_s  vt_ext_mv  error_mv  dut_min_v  dut_max_v  ready_cycles  ready_error_mv  supply_ua
================  ======  ==========  =========  ========  =========  =========  ============  ==============  =========
tt, before        9,175   207.6       282.785    0.300     +0.249 mV  0.617 V    38.303        0.395           117.46
tt, 4c4b086       8,640   238.6       282.785    0.300     +0.249 mV  0.617 V    38.303        0.395           117.46
tt, ed34fd1       8,538   219.3       282.785    0.300     +0.249 mV  0.617 V    38.303        0.395           117.46
ss_cold, before   9,066   212.2       377.286    0.068     +0.232 mV  0.682 V    38.303        0.315           95.12
ss_cold, 4c4b086  8,530   228.3       377.286    0.068     +0.232 mV  0.682 V    38.303        0.315           95.12
ss_cold, ed34fd1  8,428   215.8       377.286    0.068     +0.232 mV  0.682 V    38.303        0.315           95.12
ff_hot, before    8,251   213.9       177.500    0.826     +0.267 mV  0.536 V    38.303        0.219           151.69
ff_hot, 4c4b086   7,720   222.5       177.500    0.826     +0.267 mV  0.536 V    38.303        0.219           151.69
ff_hot, ed34fd1   7,621   226.1       177.500    0.826     +0.267 mV  0.536 V    38.303        0.219           151.69
================  ======  ==========  =========  ========  =========  =========  ============  ==============  =========

Every figure of extract_product is unchanged to the digits printed (vt_ext_mv
to 0.001 mV at each corner), because the frames start long after the ramps. With the kept source each whole run has 630 to
638 fewer points. The check geometries and the mismatch samples were run
only as the copies to 2.2 us, which lose about 630 points each as well, so
the 25 extract runs of CI lose about 15,900.

The copier and start-up benches took the 0.3 ns minbreak and the 200 ns
ceiling of the extract benches (see "Points a frame") together with the new
step source. Their ceiling had been 50 ns.

================  =============  ==========  =========  ============  ==============  ==========  =========  =========
corner, run       copier points  analysis_s  ratio_ppm  residual_ppm  startup points  analysis_s  dut_min_v  dut_max_v
================  =============  ==========  =========  ============  ==============  ==========  =========  =========
tt, before        6,030          92.2        14.25      44.7          1,435           15.3        +0.249 mV  0.421 V
tt, 4c4b086       4,660          101.2       13.91      35.3          399             5.9         +0.249 mV  0.413 V
tt, ed34fd1       4,557          91.2        13.92      35.3          281             5.3         +0.249 mV  0.413 V
ss_cold, before   6,177          107.9       2.73       88.9          1,456           18.5        +0.232 mV  0.514 V
ss_cold, 4c4b086  4,462          88.7        2.78       76.2          408             7.2         +0.232 mV  0.511 V
ss_cold, ed34fd1  4,360          102.0       2.80       76.2          292             6.2         +0.232 mV  0.511 V
ff_hot, before    5,895          100.8       18.51      23.6          1,440           17.7        +0.267 mV  0.297 V
ff_hot, 4c4b086   4,302          107.2       21.76      16.9          391             8.0         +0.267 mV  0.292 V
ff_hot, ed34fd1   4,203          111.6       21.73      16.9          275             4.9         +0.267 mV  0.292 V
================  =============  ==========  =========  ============  ==============  ==========  =========  =========

The copier's ratio moved by at most 3.3 ppm against its 2000 ppm row, and
every row of the three benches was met. With the kept source the copier has
about 5,000 fewer points over its three corners and startup_stopped about
3,500, so CI loses about 24,000 points in all. The share of the copier's
saving that comes from the step source and from the two options was not run
apart.

The copier also went through the ramps at the ff_wcs crossing, where it had
stopped before it had a step source, and at ss_cold_high (``signoff sim`` of
the scratch configuration, ``--corner ff_wcs,ss_cold_high --samples 0 -j
2``). It took 4,707 and 4,860 points at commit 4c4b086 and 4,609 and 4,758
at commit ed34fd1, with ratios of 29.45 and 24.82 ppm, then 29.47 and 24.89
ppm.

Time points of the whole sign-off
---------------------------------

``make timepoints`` (``tools/timepoints.tcl``) reads the ``run.log`` beside
every ``run.sp`` under the folders of the last ``signoff run`` of both
configurations and prints bench, runs, time points, frequency points and
analysis seconds with their sums. A log with no ``time_points`` (or, for the
AC run of amp_loop, ``frequency_points``) or no "Total analysis time" fails
it, as does a garbled figure. Fault runs are counted under "BENCH, fault
NAME". ``make test`` runs it after the sign-off, so CI prints the table.

Before: ``signoff run`` of both configurations at commit 7afee27, the first
commit at which every bench prints its points, on 8 cores:

======================================  ====  ===========  ==========
bench                                   runs  time points  analysis s
======================================  ====  ===========  ==========
amp_loop                                3     0            21.7
amp_startup                             3     9,957
amp_startup, fault startup_cap_missing  3     9,954
copier                                  3     19,507       404.9
drivers                                 3     120,060      42.9
extract_long                            3     31,868       710.7
extract_product                         19    235,770      5,662.5
extract_short                           3     31,936       715.9
startup_stopped                         3     17,406       156.8
subtractor (vtmon)                      3     81,446       706.8
subtractor (vtmon_core, whole chain)    3     81,445       720.2
all                                     49    639,349      9,142.4
======================================  ====  ===========  ==========

amp_loop is an AC run with 1,686 frequency points, and the 21.7 s are the
three amplifier benches' together. The sum is above the "about 500,000" of
the whole runs and the subtractor
bench alone, because the drivers bench, whose 10 ps step ceiling gave 40,020
points a run, had not been counted.

After: the clean-clone CI run of commit d3f1c1c on 8 cores (``CI=true bash
.ci/run`` with an empty HOME), whose ``make timepoints`` printed:

==========  ======================================  ====  ===========  ===========  ==========
config      bench                                   runs  time points  freq points  analysis s
==========  ======================================  ====  ===========  ===========  ==========
vtmon       amp_loop                                3     0            1,686        5.2
vtmon       amp_startup                             3     701          0            0.7
vtmon       amp_startup, fault startup_cap_missing  3     575          0            0.5
vtmon       copier                                  3     13,120       0            243.5
vtmon       drivers                                 3     6,573        0            2.2
vtmon       extract_long                            3     21,199       0            513.1
vtmon       extract_product                         19    169,240      0            3,754.7
vtmon       extract_short                           3     21,174       0            513.5
vtmon       startup_stopped                         3     848          0            11.3
vtmon       subtractor                              3     50,386       0            483.0
vtmon_core  subtractor                              3     36,988       0            113.6
all                                                 49    320,804      1,686        5,641.4
==========  ======================================  ====  ===========  ===========  ==========

Where the points went:

- drivers: a 50 ps resolution with a 5 ns ceiling and breakpoints every
  100 ps for 20 ns after each input edge (``benches/edge_marks.inc``,
  generated by ``benches/gen_step.tcl``; ``make check-levels`` checks that
  it matches its generator), in place of a 10 ps ceiling throughout. The
  edges came within 0.01 ns of a 10 ps run.
- amp_startup: stepped by its truncation error under a 100 ns ceiling, in
  place of the 5 ns print step that bounded it before; ``error_mv`` is
  unchanged to the digits printed (0.5715, 0.4744 and 0.6299 mV) and the
  planted fault still fails the row in its patched copy (45.96, 520.6 and
  130.6 mV).
- vtmon_core: the bench of the core alone (see "Core bench on the core
  alone"), 36,988 points against 81,445.
- subtractor (vtmon): levels from the first calibration frame and ready one
  frame earlier (see "Subtractor bench from the first calibration frame" and
  "Ready one frame earlier"), then the breakpoint merge (see "Subtractor
  bench with merged breakpoints").
- The extract benches: ready one frame earlier, the breakpoint merge (see
  "Points a frame"; its 200 ns ceiling was taken out again, see below) and
  the thinner step source of the supply ramps (see "Supply ramps and the
  block benches' points").
- copier and startup_stopped: the routing lines through the plain drivers
  alone (``routing_drivers``; the SC lines' drivers are not in the copier
  bench), the breakpoint merge, a 200 ns ceiling and the thinner step
  source.

The points fell by 50% and the analysis seconds by 38%: a point of the
whole circuit now costs more, because the points taken out were mostly the
cheap ones between edges.

Step ceiling and the reference sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

"Points a frame" kept a 200 ns step ceiling with ``minbreak`` 0.3 ns in
benches/extract_body.inc. In its own runs (commit ffc8831 against 8b3d106)
the extracted VT moved by -0.001, +0.077 and +0.090 mV, but ``error_mv``
moved by +0.180, +0.045 and +0.108 mV at tt, ss_cold and ff_hot: the
regression reference, read from the reference sweep at the end of the same
transient, rose by 0.18 mV at tt and 0.20 mV at ff_hot, because the sweep's
VGS at ID followed the longer steps. The ceiling went back to 50 ns (commit
4be9cd0) with ``minbreak`` kept. In the CI run of commit d3f1c1c the
references are again those of commit 8b3d106 to 0.001 mV (282.906, 377.188
and 178.128 mV for the product DUT).

Figures of the locked rows before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted VT in mV from ``signoff run`` at commit 7afee27 (before) and
from the CI run of commit d3f1c1c (after), with the same references:

=========  ========  ========  ========  ========  ========  ========
DUT        tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
           before    after     before    after     before    after
=========  ========  ========  ========  ========  ========  ========
product    282.786   282.772   377.210   377.341   177.410   177.427
long       213.804   213.790   295.545   295.666   121.724   121.654
short      423.168   423.146   518.302   518.438   316.497   316.555
=========  ========  ========  ========  ========  ========  ========

At tt and ff_hot every move is within 0.07 mV. At ss_cold all three DUTs
moved by +0.12 to +0.14 mV, so ``error_mv`` went from 0.022 to 0.153 mV
(product), 0.571 to 0.692 mV (long) and 1.036 to 0.900 mV (short).
A development copy of commit d3f1c1c without the ``.option minbreak=0.3n``
line of benches/extract_body.inc, run alone through ``signoff sim
signoff/vtmon.toml extract_product --corner ss_cold --samples 0`` after the
CI runs, gave 377.210 mV (``error_mv`` 0.022, 9,890 points against 8,865),
exactly the figure before. The move at ss_cold therefore comes from the
breakpoint merge, which places the steps through the line edges differently
(see "Line edges moved by merged breakpoints"), and not from the circuit.
With the 200 ns ceiling it had been +0.077 mV. It is 0.03 mV beyond the
0.1 mV that the merge was meant to keep to, at one corner, against a 10 mV
row, and taking the merge out would add about 1,000 points to each of the 25
extract runs, so it stays. The long and short DUTs were not run without it.

The other rows, after (CI run of commit d3f1c1c) against the runs named:
the worst mismatch sample is still sample 11, 0.411 mV against 0.415 mV
(see "Ready one frame earlier"); ``ready_error`` 0.164 mV at tt against
0.199 mV; supply current 117.45 uA at tt, as before; the DUT node from
+0.050 mV to 0.787 V, as before; the subtractor 0.659, 0.375 and 2.206 mV
at tt, ss_cold and ff_hot against 0.721, 0.378 and 2.148 mV at commit
8f84bd3 (see "Subtractor bench with merged breakpoints"); the drawn core
alone 2.282, 1.887 and 2.552 mV, as in "Core bench on the core alone"; the
amplifier rows unchanged; the copier 13.92, 2.80 and 21.73 ppm against
31.82, 2.87 and 19.08 ppm before the routing lines took the plain drivers
alone, within its noise of a few tens of ppm against the 2000 ppm row.

The budget
~~~~~~~~~~

CI's ngspice runs take 320,804 time points, 7% above the 300,000 aimed at.
Three changes aimed at the points of the whole runs were recorded, each
with the extracted VT against the deck before it: the breakpoint merge
("Points a frame"), the 200 ns ceiling (taken out again, above) and the
thinner supply-ramp source ("Supply ramps and the block benches' points").
Ready one frame earlier and the subtractor bench's start (above) took out
frames. What is left is mostly the line and clock edges of each frame,
which the extracted VT follows to a few tenths of a mV: every change tried
that moved an edge's timing or shape moved it by 0.28 to 0.75 mV. The
budget stays in ``signoff/pending`` as ``time_point_budget`` with its best
figure. The mismatch samples, corners and strobes are all kept.

Sign-off run time on two cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone CI run of commit d3f1c1c pinned to two cores (``taskset -c
0,1 bash .ci/run`` with an empty HOME and nothing else running) was green
in 59 min 48 s of wall time and 118.5 CPU-minutes, with the same 320,804
time points and 7,231.2 s of analysis, against 5,641.4 s in the 8-core run
of the same commit, which took 12 min 29 s and 93.3 CPU-minutes. The
analysis seconds of one run are not comparable across machines and loads;
the time points are. The two-core run is 15 minutes inside the 75 aimed at
and 30 inside CI's 90, which is the room for the model, logic and flow
benches.

With the model, logic and flow benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench at tt, the logic, reset and flow benches, the cascode-bias
fault and the logic fault came in after that run. A clean-clone CI run of
commit 2ca07b8 pinned to two cores (``taskset -c 0,1``, empty HOME,
nothing else running) was green in 64 min 10 s of wall time and 123.1
CPU-minutes (user 123 min 5.6 s, system 38.0 s), with both configurations
SIGNOFF PASS. ``make timepoints`` there:

======================================  ====  ===========  ==========
bench (vtmon unless named)              runs  time points  analysis s
======================================  ====  ===========  ==========
extract_product                         19    169,240      4,442.8
subtractor                              3     50,386       523.2
vtmon_core subtractor                   3     36,988       150.9
extract_long                            3     21,199       513.5
extract_short                           3     21,174       535.5
model                                   4     19,009       520.6
copier                                  3     13,120       268.1
copier, fault vcas_diode_short          3     13,092       278.4
drivers                                 3     6,573        5.2
startup_stopped                         3     848          21.1
amp_startup                             3     701          1.2
amp_startup, fault startup_cap_missing  3     575          0.5
amp_loop (1,686 frequency points)       3     0            7.6
all                                     56    352,905      7,268.8
======================================  ====  ===========  ==========

The new benches add 32,101 time points (the model bench's four runs and
the cascode-bias fault's copier runs at three corners) and about 4 minutes
of wall time; the logic, reset and flow benches run no ngspice. The
model bench runs at tt only, because its row is held at tt, and its whole
run repeats extract_product at tt: taking the transistors' VT from
extract_product's own run would save 8,977 points, but the model bench
is to cache nothing between benches, so it runs its own. The 8-core
clean-clone run of commit c7474c1 took 18 min 37 s and 119.5 CPU-minutes,
while ``make model-records`` ran beside it on one core; its faults check
stopped on the stale cascode-bias patch, so its copier fault runs are not
in that figure.

Wired schematics
----------------

The copier cell and the amplifier inside ``sc_core`` were drawn with net
labels only, which made their pictures hard to read. Both are now drawn
with wires, signal from left to right, vdda at the top and vss at the
bottom, and every net keeps a label, because xschem names a labelless net
``net1`` and so on and the drawn core's LVS and every bench use the names.
Bodies stay on labels.

The kit's MOS symbols have their body pin on the line from drain to source,
so a wire drawn straight from drain to source also joins the body. Each
half-size dummy therefore has its drain and source joined by a loop to the
right of the symbol.

``make netlists`` before and after the redraw gave the same ``.subckt``
line and port order and the same instance lines once sorted (device,
nodes, sizes), 13 in ``copier_cell`` and 63 in ``sc_core``. The instances
even come out in the same order. ``make schematic-png`` draws the
datasheet's pictures. It plots the amplifier from a copy of ``sc_core.sch``
cropped to the amplifier's region, because xschem's ``--png`` needs a
display. xschem writes SVG in batch mode, and ``rsvg-convert`` turns it
into PNG. The ``python3`` first on the PATH here has neither matplotlib
nor PIL, so the datasheet's scripts call Debian's ``/usr/bin/python3``.

Sequencer bench, reset test and stock flow
------------------------------------------

The sequencer now has the three logic benches of ``signoff/vtmon.toml``, all
command benches with no corners: ``logic`` (benches/logic_tb.sv around the
real-number model), ``logic_reset`` (benches/logic_reset_tb.sv) and ``flow``
(flow/run.tcl). ``tclsh benches/logic.tcl logic`` or ``logic_reset``
compiles and runs a bench in Icarus, and fails on a compile error, a missing
file, or a missing or garbled result line. The file lists are at the top of
that script.

Self-checking bench
~~~~~~~~~~~~~~~~~~~

The bench drives the model's pins, counts phases from the gap strobe
(``dut.seq.gap``) from each rising edge of en, and judges the lines inside
the model (``dut.seq.*``) against the frame timing of the architecture, not
against the RTL's own counters. It checks:

- the SC lines and the steering in the middle of every phase, against the
  six-phase table, and every line low but the routing in the load frame;
- the rotation from its own record of which cell refreshed when: one cell
  refreshing (Sa and Sb), the cell refreshed three phases earlier on out1,
  and the cells refreshed one, two, four and five phases earlier on out4;
- the order of every edge in every gap and at every phase start, with at
  least 2 ns between ordered steps: summing side, input side, feedback side,
  the reset closing, then routing; in the gaps after phases 1 and 4 the
  summing side, the vg side of C1 and C2, the reset opening, the vg side of
  C3 and C4, then routing; at a phase start the reset opening, then the
  summing and feedback sides, then the input side;
- make-before-break: a new Sb and a new steering line close 2 ns before the
  old one opens, Sa opens before Sb, the park opens 2 ns before the first
  steering closure, and at every moment iref has a cell or the keeper and a
  connected out1 or out4 has the DUT or the dump;
- ``valid`` once in phase 6 of every frame from the second calibration frame
  on, falling at least half a cycle (less 1 ns for the pin's and the first
  tap's buffers) before the first switch of the next gap;
- ``ready`` at the fall of the first ``valid``, within 128 cycles of en, and
  the model's ``vout`` there within 2 mV of its value six frames later;
- en falling every quarter cycle through a whole frame, every nanosecond
  through the gaps after phases 1 and 2 and the phase starts after them,
  in six phases with the clock stopped, and at every cycle of the load and
  calibration frames: every line reaches its reset state within a cycle,
  in slot order, and stays there, with ready and valid low.

The model was not on this branch. Run against a stand-in of the model's
ports that holds only the sequencer and ten 4 ns slot taps, kept outside
the repository, ``signoff sim signoff/vtmon.toml logic --corner tt`` on a
copy of commit 3a86ea2 gave ``failures`` 0, ``checks`` 1,188,746 and
``ready_cycles`` 39 in 41 s. The planted fault
(tests/faults/out1_one_phase_old.patch, out1 taking the cell refreshed one
phase earlier) gave 14,202 failures. Three more slips tried on copies and
not kept (the reset's late slot moved onto that of C3 and C4, the steering
slots swapped, the Sb slots swapped) gave 3,516, 14,582 and 16,690.

Lines moved ahead of their en slot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs of the bench found 86 failures, every one with en falling
inside a gap. en clears the gap targets at its first tap, and a target that
is cleared turns a line's pending hold into an opening at the gap's own
slot. When en fell between slot 3 and slot 6 of a gap, the outgoing cell's
Sb opened at gap slot 7 while the keeper only took iref at en slot 4, so
iref had no path for up to three slots. When en fell in slot 2 or 3 of the
gap after phase 1 or 4, the routing moved 1 ns after the vg side of C3 and
C4. Every flop of ``seq_line`` and ``seq_late_line`` now holds while the
first en tap is low, so a running gap moves nothing once en has fallen, and
each line opens at its own en slot. The bench then gave no failures. The
change moves no line while en is high, so the ngspice benches were not run
again for it, apart from the ss_cold run below.

The bench on the model
~~~~~~~~~~~~~~~~~~~~~~

With the model merged, the bench needs its parameters. The logic bench has
no corners, so it reads ``benches/logic_model.params``, the file that
tools/model.tcl wrote in ``signoff sim signoff/vtmon.toml model --corner
tt``, copied with a header by ``make logic-params``, and
``benches/logic.tcl`` runs vvp in the bench's folder with that file as
``model.params``. The first run on the model (commit be09405) failed one
check: one cycle after the first en, the summing-node line (``sc_line[0]``)
was unknown. Lines whose clear slot is slot 0 are masked by ``en_tap[0]``,
which the model drove as ``en & (vddl > 0.9)``. Both testbenches held en
and vddl at their levels from time 0, so the tap never changed before the
first en, the flops behind it never saw their asynchronous reset and stayed
unknown, and the line showed it once en rose. Lines of later slots passed
because their taps start from an initial block, which gives the flops an
edge at time 0. In the circuit the flops power up with vddl and the held
reset clears them. The model now drives the first tap unknown while vddl
is below 0.9 V, and both testbenches raise vddl one clock period after the
start, so the tap falls from unknown to low when vddl comes up and the
flops clear, as a held reset does. ``signoff sim signoff/vtmon.toml logic``
at commit 79581a5 then gave ``failures`` 0, ``checks`` 1,184,171 and
``ready_cycles`` 39; on a clone of that commit with
tests/faults/out1_one_phase_old.patch applied, ``failures`` 14,116. The
model bench at tt gave the same figures before and after the change
(``vt_error_mv`` 0.491 mV, model VT 283.26 mV, transistors 282.77 mV).

Reset test
~~~~~~~~~~

The reset test starts the sequencer with every register unknown, holds en
low with the clock running for six cycles and then stopped, and counts the
output bits that are ever X or Z after the en taps have fallen. ``signoff
sim signoff/vtmon.toml logic_reset --corner tt`` at commit 3a86ea2 gave
``unknown_outputs`` 0 (and ``nonzero_outputs`` 0).

Stock flow
~~~~~~~~~~

flow/config.mk takes ``seq_line``, ``seq_late_line`` and ``vtmon_seq``
through the stock flow on ihp-sg13g2 with CORNERS = slow fast, synthesis
against the slow Liberty, clock-tree leaves of 8, fillers without decap
cells, and tracks on the cells' grid. flow/constraint.sdc sets the 2 MHz
clock, one clock for each gap tap (a phase period, rising half a cycle into
the last cycle of a phase, 2 ns a slot), false paths from the en taps, and a
5% derate both ways. flow/timing.tcl then reads the routed design and its
SPEF at both corners, prints the worst slack, and measures the spread of
the delays from each tap's clock pin to its line outputs: every tap clock
gets the same edges there, and the late delay at one corner is set against
the early one, so the spread also holds each line's rise against its fall.
The project's own rows hold it to 1 ns, because the slot taps are at least
3.4 ns apart and each step must keep 2 ns.

``signoff sim signoff/vtmon.toml flow --corner tt`` at commit e6065b9, with
two other jobs of one core each on the machine:

========================  ========
figure                    value
========================  ========
route_violations          0
setup_slack_slow_ns       1.1403
hold_slack_slow_ns        0.2892
setup_slack_fast_ns       1.6535
hold_slack_fast_ns        0.1220
line_skew_slow_ns         0.3810
line_skew_fast_ns         0.1467
flow_minutes              3.3
========================  ========

The least setup slack is on the 2 ns paths between the flops of adjacent
slots, and the widest spread is between sc_line[8] (the vg side of C4, a
late line) and sd[0]. The flow's wall time depends on detailed routing. At
commit 3a86ea2 the same bench took 2.8 minutes, and before the hold change
8.6 minutes, because detailed routing carried 5 violations through several
passes before it reached 0.

The flow writes the names of the tap clock buffers escaped in its SPEF
(``clkbuf_0_gap_tap\[9\]``), and OpenSTA then finds neither those buffers
nor their pins, so their wire loads were dropped with 317 warnings, in the
stock flow's own final report as well. flow/timing.tcl reads a copy with
plain brackets in the name map, and flow/run.tcl fails when the timer
reports any SPEF net or pin that it cannot find. At commit 3a86ea2, before
the copy, the same design gave setup slacks of 1.1478 and 1.6558 ns and
spreads of 0.3777 and 0.1451 ns.

Routed line delays
~~~~~~~~~~~~~~~~~~

``make routed-delays`` (outside CI) runs the flow if build/flow holds no
line delays, copies the working tree into build/routed_delays, puts an
XSPICE ``d_buffer`` with each line's routed rise and fall delay (slow
corner, late, from the tap's clock pin, written by flow/timing.tcl) between
the RTL and the line's bridge in the copy's sequencer level, and runs
extract_product once at ss_cold. ``tclsh tools/routed_delays.tcl`` on the
delays of the flow run of commit 3a86ea2 (0.99 to 1.19 ns, before the SPEF
copy above) ran on a copy of commit 3a86ea2. The same bench without the
delays ran through ``signoff sim signoff/vtmon.toml extract_product --corner
ss_cold --samples 0`` at commit dcbc4e3, whose lines and benches are those
of 3a86ea2.

====================  ===========  ===========
figure                no delays    routed
====================  ===========  ===========
vt_ext_mv             377.341      377.276
vt_ref_mv             377.188      377.188
error_mv              0.153        0.088
ready_error_mv        0.101        0.219
ready_cycles          38.30        38.30
dut_min_v             +0.232 mV    +0.232 mV
dut_max_v             0.682 V      0.685 V
edge_spacing_min_ns   6.33         7.27
vg_gap_step_mv        48.36        31.22
time_points           8,865        8,446
analysis_s            309.3        270.1
====================  ===========  ===========

Every row of both runs was met. The extracted VT without the delays equals
that of the CI run of commit d3f1c1c (377.341 mV), so the hold change moved
nothing while en is high. The routed delays moved the extracted VT by
-0.065 mV.

Real-number model
-----------------

``rtl/vtmon_model.sv`` models the whole IP with the same ports as the
transistor level (supplies and analog pins as ``real``; ``iref`` carries the
delivered current in amperes). It instantiates the sequencer RTL as ``seq``
and builds its ``en_tap`` and ``gap_tap`` inputs as ``spice/sequencer.spice``
does, from en and the gap strobe through nine slot delays each. The rest
follows the equations of the circuit:

- The DUT is the swept ID-VGS curve of the product DUT, interpolated
  linearly in sqrt(ID).
- The copier gives I1 = ``copier_gain`` x iref and
  I2 = 4 I1 / (1 - ``copier_ratio_error``), steered into the DUT by the
  sequencer's steering lines.
- Each capacitor keeps the voltage of its outer plate with the summing side
  at vcm. The voltages are stored at the rising edge of the gap, before any
  switch opens, and each transfer gives vout = q_out + (C_in / C_out)(q_in - vg).
- The phase-6 transfer adds the subtractor's error as a plane in VGS1 and
  VGS2 - VGS1, fitted through three block runs.
- The amplifier sits at vcm plus its offset in the reset and settles to each
  configuration with a first-order time constant.

The parameters are read at time 0 from the file named by ``PARAMS``, one
``name = value`` a line. A missing parameter or a line in any other form
stops the run with ``$fatal``. Icarus 13 cannot bind a string parameter to
another parameter ("Unable to bind variable"), so ``benches/model_tb.sv``
passes ``"model.params"`` as a literal and runs in the folder that holds the
file.

Model bench
~~~~~~~~~~~

The ``model`` bench is a command bench (``tools/model.tcl``). At the corner
it simulates, through the corner's header and cells, in decks that it writes
into ``$SIGNOFF_DIR``:

==========  ==============================================================  ==========================================
run         deck                                                            parameters
==========  ==============================================================  ==========================================
dut         DC sweep of 1 to 12 uA into the product DUT                     the DUT curve
copier      ``benches/copier.sp`` with the delivered current and the taps   ``copier_gain``, ``copier_ratio_error``,
                                                                            ``slot_delay_s``, the delivered iref
subtractor  ``benches/model_subtractor.inc``: three frames at the vg pairs  ``sub_*``, ``amp_offset_v``, ``amp_tau_s``
            (VGS1, VGS1), (VGS2, VGS2) and (VGS1, VGS2) from the DUT curve
            at the copier's I1 and I2
whole       ``benches/extract_body.inc`` as in extract_product              the transistors' VT
==========  ==============================================================  ==========================================

The whole run starts first and runs beside the block runs, so the bench
takes two cores at most. ``tools/model_params.tcl`` turns the block logs
into ``model/model.params``, the model runs in Icarus with
``benches/model_tb.sv``, and the bench prints ``vt_error_mv``,
the magnitude of model VT less transistor VT. The transistors' VT is the
next stage's held value at the last strobe, as ``extract_post`` takes it. The bench fails when
a run fails, prints an error or leaves out a figure, and when a parameter is
missing or garbled.

The ``model_agreement`` row has ``corners = ["tt"]`` and no ``samples`` in
the locked limits. ``signoff help spec`` gives a bench no corner key of its
own: a row's ``corners`` names the corners that it is judged at, and only
rows with ``samples`` run mismatch samples. A whole ``signoff run`` was not
made here, so that CI runs this bench at tt alone is read from the help and
not observed.

Subtractor block against the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model bench drove its subtractor frames through the subtractor
bench's structure, with a fixed 2 pF on vout. In ``signoff sim
signoff/vtmon.toml model --corner tt`` the model gave 281.17 mV against
282.77 mV on the transistors (1.60 mV). The DUT node in the whole run was
within 16 uV of the DC sweep (VGS1 400.136 mV, VGS2 519.423 mV), so the
difference lay in the SC network. Its error at the pair was +2.21 mV in the
whole circuit (vout at the fall of valid less the two-point value of the
same run) against +0.28 mV in the block run.

A development copy of the block deck fed vg from the product DUT with
stepped currents in place of the 35 kohm source, and gave +0.19 mV, so the
source was not the cause. A second copy replaced the fixed 2 pF with the
next stage's sampler (a swn switch driven from valid through drv, holding
2 pF), as in the extract benches. The errors then were +2.73 mV at
VGS1 = VGS2 = 0.400 V, +1.99 mV at 0.519 V and +2.34 mV at the pair,
against -0.12, -0.33 and +0.28 mV with the fixed load.
``benches/model_subtractor.inc`` now carries the sampler.

The subtractor bench, which judges the subtractor row, still holds a fixed
2 pF on vout, and at tt its error at VGS1 = VGS2 = 0.400 V was about
2.8 mV lower than with the sampler. That bench was not changed here, and its
other corners were not run with the sampler.

Model bench figures
~~~~~~~~~~~~~~~~~~~

From ``signoff sim signoff/vtmon.toml model --corner tt`` on the tree of
commit 7217266 (the row met, 0.49 mV against 3 mV):

============================================  ==========
figure                                        tt
============================================  ==========
model VT (``vt_model_mv``)                    283.263 mV
transistors' VT, held (``vt_transistor_mv``)  282.772 mV
``vt_error_mv``                               0.491 mV
vout at the fall of valid, whole circuit      283.056 mV
two-point value of the DUT curve              280.884 mV
regression reference, same whole run          282.906 mV
subtractor error at the pair                  +2.343 mV
copier ratio error (mean I2 against 4 I1)     -4.14 ppm
copier gain I1 / iref                         0.99644
amplifier offset in the reset                 +0.572 mV
amplifier time constant, phase 2              53.5 ns
slot delay                                    7.06 ns
============================================  ==========

The held value lies 0.28 mV below vout at the fall of valid, which is the
next stage's own pedestal; the model stops at vout.

======================  ===========  ==========
run                     time points  analysis s
======================  ===========  ==========
dut (DC, 221 points)    0            0.0
copier                  4,557        110.9
subtractor              5,475        54.1
whole                   8,977        262.5
all                     19,009       427.5
======================  ===========  ==========

Copier cascode-bias fault
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/vcas_diode_short.patch`` draws the cascode bias diode Mvc of
the core with L = 0.5 um in place of 5 um, in the schematic and the layout.
Its ``[[fault]]`` fails ``spec:copier_ratio_error``. In a scratch clone of
commit 0f500db with the patch applied and ``make netlists rtl layout``,
``signoff sim signoff/vtmon.toml copier --corner tt`` gave 13,094 ppm
against the 2000 ppm row (refresh residual 1,717 ppm). Unpatched, the same
command on this branch gave 13.92 ppm. The fault reruns the copier bench at
every corner, which adds about 13,500 time points to CI.

The first clean-clone CI run after the merge (commit c7474c1) stopped the
faults check with an error: the patch's schematic hunk no longer applied,
because ``xschem/sc_core.sch`` had been redrawn with wires on another branch
and Mvc had moved. The patch now changes the same two lines of the wired
schematic. On a clone of the next commit with the patch applied, ``make
netlists rtl layout`` and ``signoff sim signoff/vtmon.toml copier --corner
tt`` gave 13,094 ppm again.

Model records
~~~~~~~~~~~~~

``make model-records`` runs the model bench with ``MODEL_BLOCKS_ONLY=1``
through ``signoff sim -j 1 --corner tt``, first with ``--at
temp=-20,0,27,55,85`` and then with ``--at vdd=3.0,3.3,3.6``. At each point
signoff writes the corner's header at that temperature or vdda, and the
bench reruns its DUT sweep, copier and subtractor decks there, writes the
model's parameters from them and runs the model. No whole-circuit run is
made, so these VT figures come from the model alone, at typical process.
``tools/model_records.tcl`` gathers them into
``build/records/model_records.csv``. The run on commit 9f1bd83 gave:

=======  ======  ============  ============  ===============  ===========  ================
temp C   vdda V  model VT mV   two-point mV  subtractor mV    copier ppm   amp. offset mV
=======  ======  ============  ============  ===============  ===========  ================
-20      3.3     319.062       316.407       +2.632           -6.01        0.651
0        3.3     304.292       301.699       +2.564           -5.10        0.618
27       3.3     283.263       280.884       +2.343           -4.14        0.572
55       3.3     260.524       258.201       +2.281           -1.19        0.519
85       3.3     234.913       232.733       +2.131           -1.52        0.455
27       3.0     282.904       280.601       +2.265           -3.36        0.495
27       3.6     283.813       281.163       +2.617           -20.38       0.647
=======  ======  ============  ============  ===============  ===========  ================

The model's VT falls by 0.80 mV/K from -20 to 85 C, which is the DUT's own
threshold drift. Over vdda it moves by 0.91 mV, mostly through the delivered
ID (the bench's 10 Mohm across iref) and the subtractor's error. The 27 C,
3.3 V point ran in both sweeps and gave the same figures.

The same target then runs the model for 200 frames after ready with the
27 C parameters (``SPREAD_FRAMES``). Its 203 strobes all gave 283.2631 mV
(range 0 uV, ``build/records/model_spread.txt``): the model holds no noise,
and its output does not drift over frames.

Output noise estimate
~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the output noise is an estimate.
``make model-noise`` (``tools/model_noise.tcl``) runs ``.noise`` on the
schematic of ``sc_core`` held in the phase-6 transfer by drv cells, with
the product DUT at I1 (2.2155 uA) on vg, the next stage's 2 pF on vout and
no KLU, which breaks ``.noise``. It adds in quadrature the kT/C of the five
sampling events of a frame (the summing node at the ends of phases 1 and 4,
C2 held at the end of phase 3, and Cc at the ends of phases 2 and 5), each
with its gain to vout. At tt, on commit 9f1bd83:

=================================================  ========
item                                               uV rms
=================================================  ========
vout noise of the phase-6 transfer, 1 Hz to 1 GHz  329.4
kT/C of the frame's sampling events                203.6
total, one output sample                           387.2
=================================================  ========

From 10 kHz up the transfer alone gave 308.6 uV and from 1 Hz to 10 MHz
232.3 uV (development copies of the deck), so the noise is mostly broadband
and not flicker. The kit's negative thermal noise of a fully-on HV switch
(see the kit notes) may make the figure read low, and the next stage's own
kT/C on 2 pF (45 uV) is not included.

One wire load a net
-------------------

vg had 20 fF in ``spice/vtmon.spice`` and 20 fF in ``spice/dut_stage.spice``,
out1 and out4 had loads in the top level, the DUT stage and the copier (70 and
80 fF in all), iref had 30 fF in the copier and 40 fF at the top, and inn,
which lies inside the drawn core, had 10 fF at the top and in four benches.
Every net between blocks now has one estimated load, in the level of the block
that drives it, because that block's output wire is where the net runs. The
pins and the drawn core's outputs keep theirs at the top.

==========================  =================  ============  ============
net                         level              before        after
==========================  =================  ============  ============
vg                          DUT stage          40 fF         20 fF
out1                        copier             70 fF         30 fF
out4                        copier             80 fF         40 fF
iref                        top (pin)          70 fF         40 fF
vout, vcas, vcm             top                40, 50, 40    unchanged
inn, sum                    none (drawn core)  10 fF, none   none
SC and routing lines        driver level       20 fF each    unchanged
==========================  =================  ============  ============

Where a net had two estimates, the larger one of a single level was kept (30
and 40 fF on out1 and out4, which run along the six copier cells, and 40 fF on
iref). The phase lines had one load each already, in the driver level that
``spice/gen_levels.tcl`` writes, and no level or bench that holds that level
adds another. A bench that leaves out a level carries that level's load on its
own nets: vg has 20 fF in the subtractor, amp_loop and model benches (40 fF
before, "with the DUT stage's share"). The copier bench holds the copier and
DUT-stage levels, so it no longer adds vg, out1 and out4 itself. No bench
loads inn or sum. ``benches/core.sp`` already had 20 fF on vg and nothing on
inn, and was not changed.

On a copy of commit d0772f8 with main's ``xschem/drv.sch`` (the circuit of
commit 40fa016), the subtractor bench at ff_hot gave 2.214 mV against 2.206
mV in the CI run of commit d3f1c1c.

DUT-range rows
~~~~~~~~~~~~~~

``signoff sim signoff/vtmon.toml extract_product extract_long extract_short
startup_stopped --corner tt,ss_cold,ff_hot --samples 0 -j 2`` on commit
40fa016 (one load a net, drv as it was) gave the figures below. Before is the
table of "Ready one frame earlier" (commit 5643aae) for the extract benches,
whose extremes the CI run of commit d3f1c1c repeated, and "Whole runs" (commit
ed34fd1) for startup_stopped.

================  ==========  ==========  =========  =========  ======  ===========  ==========
bench, corner     dut_min_v   dut_min_v   dut_max_v  dut_max_v  error   time points  analysis s
                  before      after       before     after      mV
================  ==========  ==========  =========  =========  ======  ===========  ==========
product, tt       +0.249 mV   +0.333 mV   0.614 V    0.646 V    0.312   8,994        229.8
product, ss_cold  +0.232 mV   +0.316 mV   0.682 V    0.705 V    0.001   8,868        228.1
product, ff_hot   +0.267 mV   +0.351 mV   0.531 V    0.556 V    0.909   8,094        214.3
long, tt          +0.237 mV   +0.311 mV   0.535 V    0.556 V    0.131   7,330        181.5
long, ss_cold     +0.221 mV   +0.296 mV   0.598 V    0.601 V    0.543   7,233        184.4
long, ff_hot      +0.050 mV   +0.046 mV   0.471 V    0.486 V    0.439   6,663        188.8
short, tt         +0.250 mV   +0.335 mV   0.715 V    0.742 V    1.247   7,319        196.0
short, ss_cold    +0.233 mV   +0.318 mV   0.787 V    0.813 V    1.048   7,246        187.6
short, ff_hot     +0.269 mV   +0.354 mV   0.620 V    0.647 V    1.636   6,643        174.3
startup, tt       +0.249 mV   +0.333 mV   0.413 V    0.419 V    -       279          4.1
startup, ss_cold  +0.232 mV   +0.316 mV   0.511 V    0.512 V    -       292          4.7
startup, ff_hot   +0.267 mV   +0.351 mV   0.292 V    0.294 V    -       274          5.9
================  ==========  ==========  =========  =========  ======  ===========  ==========

Every DUT-range row is met, so the circuit was not changed for them. The
lowest point is still the long DUT at ff_hot, +0.046 mV at 3.526 us, where
it was +0.050 mV. Every other minimum lies at the start of the run and rose by
about 0.08 mV. The highest point rose by up to 26 mV (0.813 V, short DUT at
ss_cold), because vg now has 20 fF less to hold its steps. Against the CI run
of commit d3f1c1c the extracted VT moved by -0.12 to -0.19 mV for every DUT
at every corner (product 282.618, 377.212 and 177.246 mV against 282.772,
377.341 and 177.427 mV), and the largest error is 1.636 mV (short DUT,
ff_hot).

Drivers on the real line load
-----------------------------

The drivers bench loaded ph and phb with 30 fF each, but a phase line of the
drawn core carries much more. ``make line-load`` runs ``signoff extract
signoff/vtmon_core.toml sc_core`` and ``tools/line_load.tcl``, which sums the
extracted capacitors and gate areas of each SC line. The gate uses the kit's
typical oxide (toxo 7.43 nm, 4.65 fF/um2) with the overlap on both sides. The
wire column holds every extracted capacitor on the line but the one to its
complement, which is the coupling column. On the layout of commit be0d177:

========  =======  =======  ========  ========
line      gate fF  wire fF  coupling  total fF
========  =======  =======  ========  ========
scm       1.97     17.52    12.61     32.10
scm_b     0.99     17.42    12.61     31.01
free      0.99     16.91    11.40     29.30
free_b    1.97     15.98    11.40     29.35
a1g       1.97     16.47    13.97     32.41
a1g_b     0.99     18.95    13.97     33.91
a1o       1.97     18.96    15.08     36.02
a1o_b     0.99     20.09    15.08     36.16
a2g       1.97     20.30    16.14     38.42
a2g_b     0.99     21.44    16.14     38.57
a2o       1.97     21.48    17.25     40.71
a2o_b     0.99     22.61    17.25     40.85
a3g       1.97     22.82    18.31     43.11
a3g_b     0.99     23.96    18.31     43.26
a3o       1.97     23.97    19.42     45.37
a3o_b     0.99     25.10    19.42     45.51
a4g       1.97     25.31    20.49     47.77
a4g_b     0.99     26.42    20.49     47.89
a4o       1.97     26.43    21.59     50.00
a4o_b     0.99     16.61    21.59     39.19
========  =======  =======  ========  ========

The largest line is a4o, 50.00 fF. ``benches/line_load.inc``, which ``make
line-load`` writes and the drivers bench includes, puts 28.41 fF (gate and
wire) from ph and from phb to ground and 21.59 fF between them. ph falls while
phb rises, so the driver sees that coupling twice over. The bench adds the
driver level's 20 fF of wire on each. The wire column counts the couplings to
neighbouring lines as load to ground. Rerun ``make line-load`` after the
core's layout changes and commit the include with it.

Driver edges on the real load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On that load drv misses both turn-off rows: ph falls in 10.40, 10.55 and 10.37
ns and phb rises in 11.13, 12.59 and 10.50 ns at tt, ss_cold and ff_hot, and
the ss_hot crossing gives 16.00 and 17.48 ns. In the whole circuit the lines
already carried this load, so these are the edges that every earlier whole run
had. The cell was resized three times, each run as ``signoff sim
benches/crossings.toml drivers`` at tt, ss_cold, ff_hot and the seven
crossings (ff_cold was added to ``benches/crossings.toml``: ff, 3.6 V, -20 C,
vddl 1.32 V, bcs). Sizes are W/L in um:

========================================================  ============  ============  ========
Mph_down, Mphb_up, Mph_up, Mphb_down, Cph and Cphb        ph_fall ns    phb_rise ns   skew ns
========================================================  ============  ============  ========
0.3/2.3, 0.3/0.8, 2/0.5, 1/0.6, 37.5 fF (as kept)         6.87 - 16.00  7.39 - 17.48  0.93
1: 0.55/2.3, 0.6/0.8, 3/0.5, 1.5/0.6, 37.5 fF             3.85 - 9.34   4.30 - 9.55   0.74
2: 0.6/2.3, 0.65/0.8, 3/0.5, 1.5/0.6, 37.5 fF             3.54 - 8.60   4.02 - 8.89   0.70
3: 0.75/2.3, 0.8/0.8, 3/0.5, 1.5/0.6, 73.5 fF (d0772f8)   3.58 - 8.95   4.21 - 9.41   0.57
========================================================  ============  ============  ========

Each range spans the ten corners, from ff_cold to ss_hot, and the skew is the
worst of ten. All three attempts met every driver row. On a copy of the bench
with the smallest line's load (free, 29.30 fF) ph fell in 2.68 ns at ff_cold
with attempt 2 and in 2.90 ns with attempt 3, whose larger Cph leaves the line
less of the edge.

Attempt 3 was run whole (commit d0772f8, ``signoff sim signoff/vtmon.toml
subtractor extract_product extract_long extract_short startup_stopped
--corner tt,ss_cold,ff_hot --samples 0 -j 2``):

================  ============  =============  ==============
bench             tt            ss_cold        ff_hot
================  ============  =============  ==============
subtractor        2.574 mV      1.718 mV       5.213 mV
extract_product   2.868 mV      1.916 mV       4.492 mV
extract_long      2.514 mV      1.387 mV       3.972 mV
extract_short     3.642 mV      stopped        5.198 mV
================  ============  =============  ==============

Before, the subtractor gave 0.659, 0.375 and 2.206 mV (CI run of commit
d3f1c1c) and the product DUT 0.300, 0.068 and 0.826 mV ("Whole runs", commit
ed34fd1). The subtractor row (at
most 4 mV) was missed at ff_hot, and extract_short at ss_cold stopped at 8.58
us with "timestep too small" at node vcm. The same copy with main's drv ran
extract_short at ss_cold through (``error_mv`` 1.048) and gave extract_product
0.312 mV at tt, so both come from the driver. In attempt 3 ph crossed
mid-swing 0.56 ns after phb at ff_hot. With Mphb_up at 0.68 um, which brings
the two within 0.02 ns at ff_hot (0.44 ns at tt and 1.06 ns at ss_cold), the
subtractor gave 4.171 mV at ff_hot, so the alignment took about 1 mV off and
the rest went with the faster edge. A linear edge from this cell
spans 1.6 times from ff_hot to ss_hot, so with ss_hot inside 10 ns it
cannot be slower than about 6.2 ns at ff_hot, which would leave the
subtractor at about 4 mV on the trend of these runs.

drv therefore stays as it was, and the drivers bench judges it on the real
load, so both turn-off rows are listed in ``signoff/pending`` with these
attempts. Meeting the edge rows and the subtractor row together needs either a
turn-off edge whose time varies much less over process, temperature and vdda
than a saturated device's current, or dummies in the core that cancel the
charge of a faster edge.

Block benches on commit 40fa016
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vtmon.toml drivers subtractor amp_loop amp_startup
copier --corner tt,ss_cold,ff_hot --samples 0 -j 2``, against the CI run of
commit d3f1c1c (subtractor, copier, amp_startup) and "Core bench on the core
alone" (amp_loop):

=============================  ======================  ======================  ===============
figure                         tt                      ss_cold                 ff_hot
=============================  ======================  ======================  ===============
drivers ph_fall_ns             10.40                   10.55                   10.37
drivers phb_rise_ns            11.13                   12.59                   10.50
drivers edge_skew_ns           0.173                   0.928                   0.187
subtractor error_mv            0.623 (0.659)           0.410 (0.375)           2.214 (2.206)
copier ratio_ppm               9.30 (13.92)            2.76 (2.80)             18.46 (21.73)
amp_loop pm_deg                88.28 (88.18)           89.12 (89.00)           86.94 (86.85)
amp_startup error_mv           0.5715 (0.5715)         0.4743 (0.4744)         0.6299 (0.6299)
=============================  ======================  ======================  ===============

On 30 fF the datasheet gives 5.2 to 7.0 ns for both turn-off edges. Every
row but the two turn-off rows is met. The drivers bench takes 2,191 time points a run, as
before, and the subtractor 16,597 to 17,061, the copier 4,196 to 4,557,
amp_startup 231 to 235 and amp_loop 562 frequency points.

Whole circuit at the ss_hot and ff_cold crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml extract_product --corner ss_hot,ff_cold
--samples 0 -j 2`` runs the whole circuit at these crossings, once on commit
40fa016 (drv as it was) and once on commit d0772f8 (attempt 3):

=======================  ===========  ===========  ===========  ===========
figure                   ss_hot       ff_cold      ss_hot       ff_cold
                         40fa016      40fa016      attempt 3    attempt 3
=======================  ===========  ===========  ===========  ===========
vt_ext_mv                294.157      261.233      291.642      258.821
vt_ref_mv                294.838      261.040      294.839      261.041
error_mv                 0.681        0.193        3.197        2.220
edge_spacing_min_ns      6.22         4.04         6.19         3.87
vg_gap_step_mv           65.80        13.24        7.70         11.76
ready_error_mv           0.144        0.118        0.134        0.141
dut_min_v                +0.311 mV    +0.356 mV    +0.310 mV    +0.355 mV
dut_max_v                0.689 V      0.616 V      0.664 V      0.614 V
supply_ua                114.6        125.9        116.1        127.6
time_points              8,403        8,602        8,521        8,719
analysis_s               252.7        244.9        226.9        225.4
=======================  ===========  ===========  ===========  ===========

Every row of the bench is met at both crossings. With drv as it was, the
switch edges stay at least 6.22 ns apart at ss_hot, where the turn-off edges
take 16 to 17.5 ns on the largest line, so the slow edges did not upset the
order of the switches there; ff_cold has the least spacing, 4.04 ns.

Block benches at the range crossings
------------------------------------

``make crossings JOBS=2`` on commit 40fa016 wrote
the table below. It exits non-zero because signoff sim does when a row is
missed. Every figure was measured. The nine misses are the two turn-off rows
of drv as it was, on the real load; every other row is met at every crossing,
with the subtractor at most 2.953 mV (ff_cold), the copier at most 32.39 ppm
and the phase margin at least 85.97 degrees.

.. crossings table begin

Written by ``make crossings`` (tools/crossings.tcl), from signoff sim of
benches/crossings.toml on the extracted layout of sc_core and the schematic of every other block.
The drivers bench loads ph and phb with the largest SC line of the
extracted core, a4o (gate 1.97 fF on 1 gate(s), wire 26.43 fF, coupling to its complement 21.59 fF, total 50.00 fF), and 20 fF of wire each.

=============  =============  ====================  ==============  =================  ======
block          crossing       row                   figure          limit              status
=============  =============  ====================  ==============  =================  ======
B5 drivers     ss_cold_high   driver_turn_off_ph    9.27394 ns      >= 3 ns, <= 10 ns  met
B5 drivers     ss_hot         driver_turn_off_ph    16.002 ns       >= 3 ns, <= 10 ns  missed
B5 drivers     ff_hot_low     driver_turn_off_ph    12.1045 ns      >= 3 ns, <= 10 ns  missed
B5 drivers     ss_bcs         driver_turn_off_ph    9.65697 ns      >= 3 ns, <= 10 ns  met
B5 drivers     ff_wcs         driver_turn_off_ph    11.3352 ns      >= 3 ns, <= 10 ns  missed
B5 drivers     ss_cold_split  driver_turn_off_ph    9.27274 ns      >= 3 ns, <= 10 ns  met
B5 drivers     ff_cold        driver_turn_off_ph    6.86497 ns      >= 3 ns, <= 10 ns  met
B5 drivers     ss_cold_high   driver_turn_off_phb   10.8212 ns      >= 3 ns, <= 10 ns  missed
B5 drivers     ss_hot         driver_turn_off_phb   17.4838 ns      >= 3 ns, <= 10 ns  missed
B5 drivers     ff_hot_low     driver_turn_off_phb   12.5452 ns      >= 3 ns, <= 10 ns  missed
B5 drivers     ss_bcs         driver_turn_off_phb   11.54 ns        >= 3 ns, <= 10 ns  missed
B5 drivers     ff_wcs         driver_turn_off_phb   11.4505 ns      >= 3 ns, <= 10 ns  missed
B5 drivers     ss_cold_split  driver_turn_off_phb   10.8245 ns      >= 3 ns, <= 10 ns  missed
B5 drivers     ff_cold        driver_turn_off_phb   7.39074 ns      >= 3 ns, <= 10 ns  met
B5 drivers     ss_cold_high   driver_edge_skew      0.523 ns        <= 1 ns            met
B5 drivers     ss_hot         driver_edge_skew      0.531 ns        <= 1 ns            met
B5 drivers     ff_hot_low     driver_edge_skew      0.039 ns        <= 1 ns            met
B5 drivers     ss_bcs         driver_edge_skew      0.846 ns        <= 1 ns            met
B5 drivers     ff_wcs         driver_edge_skew      0.161 ns        <= 1 ns            met
B5 drivers     ss_cold_split  driver_edge_skew      0.518 ns        <= 1 ns            met
B5 drivers     ff_cold        driver_edge_skew      0.091 ns        <= 1 ns            met
B5 drivers     ss_cold_high   driver_static         0.0179088 nA    <= 100 nA          met
B5 drivers     ss_hot         driver_static         0.136485 nA     <= 100 nA          met
B5 drivers     ff_hot_low     driver_static         8.00628 nA      <= 100 nA          met
B5 drivers     ss_bcs         driver_static         0.00699004 nA   <= 100 nA          met
B5 drivers     ff_wcs         driver_static         9.76245 nA      <= 100 nA          met
B5 drivers     ss_cold_split  driver_static         0.00698079 nA   <= 100 nA          met
B5 drivers     ff_cold        driver_static         0.31946 nA      <= 100 nA          met
B5 drivers     ss_cold_high   driver_swing          1.14811e-07 mV  <= 10 mV           met
B5 drivers     ss_hot         driver_swing          8.6683e-05 mV   <= 10 mV           met
B5 drivers     ff_hot_low     driver_swing          0.000836261 mV  <= 10 mV           met
B5 drivers     ss_bcs         driver_swing          7.56374e-08 mV  <= 10 mV           met
B5 drivers     ff_wcs         driver_swing          0.00111186 mV   <= 10 mV           met
B5 drivers     ss_cold_split  driver_swing          1.15031e-07 mV  <= 10 mV           met
B5 drivers     ff_cold        driver_swing          8.12331e-05 mV  <= 10 mV           met
B5 drivers     ss_cold_high   lsh_static            0.00546431 nA   <= 100 nA          met
B5 drivers     ss_hot         lsh_static            0.0607901 nA    <= 100 nA          met
B5 drivers     ff_hot_low     lsh_static            3.63084 nA      <= 100 nA          met
B5 drivers     ss_bcs         lsh_static            0.00264824 nA   <= 100 nA          met
B5 drivers     ff_wcs         lsh_static            4.37064 nA      <= 100 nA          met
B5 drivers     ss_cold_split  lsh_static            0.00265636 nA   <= 100 nA          met
B5 drivers     ff_cold        lsh_static            0.065167 nA     <= 100 nA          met
B5 drivers     ss_cold_high   switch_resistance     4.28906 kohm    <= 20 kohm         met
B5 drivers     ss_hot         switch_resistance     10.3743 kohm    <= 20 kohm         met
B5 drivers     ff_hot_low     switch_resistance     8.31382 kohm    <= 20 kohm         met
B5 drivers     ss_bcs         switch_resistance     6.4403 kohm     <= 20 kohm         met
B5 drivers     ff_wcs         switch_resistance     5.66086 kohm    <= 20 kohm         met
B5 drivers     ss_cold_split  switch_resistance     4.28906 kohm    <= 20 kohm         met
B5 drivers     ff_cold        switch_resistance     3.61571 kohm    <= 20 kohm         met
B4 amplifier   ss_cold_high   amp_phase_margin      90.0639 deg     >= 55 deg          met
B4 amplifier   ss_hot         amp_phase_margin      87.8071 deg     >= 55 deg          met
B4 amplifier   ff_hot_low     amp_phase_margin      85.9672 deg     >= 55 deg          met
B4 amplifier   ss_bcs         amp_phase_margin      86.835 deg      >= 55 deg          met
B4 amplifier   ff_wcs         amp_phase_margin      89.2677 deg     >= 55 deg          met
B4 amplifier   ss_cold_split  amp_phase_margin      90.0639 deg     >= 55 deg          met
B4 amplifier   ff_cold        amp_phase_margin      88.2207 deg     >= 55 deg          met
B4 amplifier   ss_cold_high   amp_startup           0.6108 mV       <= 5 mV            met
B4 amplifier   ss_hot         amp_startup           0.2802 mV       <= 5 mV            met
B4 amplifier   ff_hot_low     amp_startup           0.4482 mV       <= 5 mV            met
B4 amplifier   ss_bcs         amp_startup           0.5069 mV       <= 5 mV            met
B4 amplifier   ff_wcs         amp_startup           0.6259 mV       <= 5 mV            met
B4 amplifier   ss_cold_split  amp_startup           0.6108 mV       <= 5 mV            met
B4 amplifier   ff_cold        amp_startup           0.8286 mV       <= 5 mV            met
B1 copier      ss_cold_high   copier_ratio_error    24.98 ppm       <= 2000 ppm        met
B1 copier      ss_hot         copier_ratio_error    4.94 ppm        <= 2000 ppm        met
B1 copier      ff_hot_low     copier_ratio_error    11.51 ppm       <= 2000 ppm        met
B1 copier      ss_bcs         copier_ratio_error    2.63 ppm        <= 2000 ppm        met
B1 copier      ff_wcs         copier_ratio_error    29.23 ppm       <= 2000 ppm        met
B1 copier      ss_cold_split  copier_ratio_error    32.39 ppm       <= 2000 ppm        met
B1 copier      ff_cold        copier_ratio_error    32.19 ppm       <= 2000 ppm        met
B1 copier      ss_cold_high   stretch_copier_ratio  24.98 ppm       <= 600 ppm         met
B1 copier      ss_hot         stretch_copier_ratio  4.94 ppm        <= 600 ppm         met
B1 copier      ff_hot_low     stretch_copier_ratio  11.51 ppm       <= 600 ppm         met
B1 copier      ss_bcs         stretch_copier_ratio  2.63 ppm        <= 600 ppm         met
B1 copier      ff_wcs         stretch_copier_ratio  29.23 ppm       <= 600 ppm         met
B1 copier      ss_cold_split  stretch_copier_ratio  32.39 ppm       <= 600 ppm         met
B1 copier      ff_cold        stretch_copier_ratio  32.19 ppm       <= 600 ppm         met
B3 SC network  ss_cold_high   subtractor_error      0.642 mV        <= 4 mV            met
B3 SC network  ss_hot         subtractor_error      1.13 mV         <= 4 mV            met
B3 SC network  ff_hot_low     subtractor_error      1.759 mV        <= 4 mV            met
B3 SC network  ss_bcs         subtractor_error      2.157 mV        <= 4 mV            met
B3 SC network  ff_wcs         subtractor_error      1.386 mV        <= 4 mV            met
B3 SC network  ss_cold_split  subtractor_error      0.633 mV        <= 4 mV            met
B3 SC network  ff_cold        subtractor_error      2.953 mV        <= 4 mV            met
=============  =============  ====================  ==============  =================  ======

.. crossings table end

Reset and dummy drawn alike
---------------------------

The reset switch (``Msw_rst``, gate ``free_b``) and its dummy (``Mdm_rst``,
gate ``free``) are now drawn alike in layout/sc_core.py, and no shield is
left bare. Each gate line rises on Metal3 from its tap between two vss
shields, one 0.825 um to either side, from the tap up to the vss track.
Each inn tap therefore has a shield on either side: its own device's inner
shield and the next device's outer shield. The dummy's Metal1 to Metal2 vias
and its inn bar stand where the switch has them (``tap_finger`` of ``mos``
places them as for a 0.6 um finger), although its finger is 0.3 um wide.
The pair has 3 um between the two devices and 1 um more on the left for the
outer shield, so every device to the right of the reset moved 2 um.
``RESET_BARE`` is gone.

The first draft only closed the bare part of the shield, so that each gate
line had a full shield against its own inn tap. In Magic's extraction free
then coupled 0.337 fF onto inn against 0.155 fF from free_b, because the
dummy's gate line ran 3.8 um from the switch's inn tap with nothing between
them. A shield there took 0.139 fF off free, and the dummy's vias placed as
the switch's another 0.027 fF.

``signoff extract signoff/vtmon_core.toml sc_core`` gives these couplings
onto inn:

=====================================  =========  ===========
layout                                 free, fF   free_b, fF
=====================================  =========  ===========
5.5 um bare (commit be0d177)           0.3373     0.3234
drawn alike, dummy where drawn         0.1675     0.1484
drawn alike, dummy 1 um to the left    0.1677     0.1485
drawn alike, dummy 1 um to the right   0.1674     0.1483
=====================================  =========  ===========

The remaining 0.019 fF does not change when the dummy moves, so it is taken
to lie in the devices' own shapes: the dummy has inn on both strips and the
switch on one.

Balance records
~~~~~~~~~~~~~~~

The layout script takes ``-rd reset_offset=UM``, which moves the dummy with
its shields and taps along the row and leaves every other device where it
is. The product is drawn with 0. signoff/vtmon_core.toml takes the GDS name
from its ``core_gds`` variable (default ``sc_core``), so a shifted copy runs
through the same bench with ``-D core_gds=NAME``. ``make reset-offset``
(outside CI) runs the core bench at tt and ff_hot on the product layout and
on copies with the dummy 1 um to the left and to the right
(build/records/reset_0, reset_m1 and reset_p1).

On the layout of commit 8ca9824 the core bench gave (``error_mv``, and the
largest change of any level and edge setting against the product layout):

==========================  ==========  ===========  ==========  ===========
layout                      tt, mV      change, mV   ff_hot, mV  change, mV
==========================  ==========  ===========  ==========  ===========
5.5 um bare (be0d177)       2.282                    2.552
drawn alike                 2.084       0            2.540       0
dummy 1 um to the left      2.073       0.055        2.526       0.022
dummy 1 um to the right     2.100       0.032        2.561       0.026
==========================  ==========  ===========  ==========  ===========

The be0d177 figures are those of the sign-off run of commit 8f84bd3 (the
same layout and bench), and a rerun of that layout through that commit's
bench (``-D core_gds`` on a GDS of commit be0d177) gave 2.282 mV at tt
again. Before, 1 um of bare shield moved the output by about 0.7 mV.

The whole chain (``signoff sim signoff/vtmon.toml subtractor --corner C
--samples 0``, extracted core, the other blocks on their schematics) gave,
against the be0d177 layout in the same working tree:

=======  =============  ==============  ===========  ==========
corner   be0d177, mV    drawn alike     time points  analysis s
=======  =============  ==============  ===========  ==========
tt       0.659          0.629           16,753       204.8
ff_hot   2.206          1.951           16,612       208.6
=======  =============  ==============  ===========  ==========

The levels at ff_hot ran from +0.027 mV at 0.4 V to -1.951 mV at 1.0 V, and
at tt from +0.395 to -0.629 mV. ``signoff run signoff/vtmon_core.toml -j 1``
on the same working tree ended SIGNOFF PASS (DRC, LVS, extraction, the lock, the row
and the planted array fault), with the row at 2.084, 1.834 and 2.540 mV at
tt, ss_cold and ff_hot (12,386, 12,315 and 12,606 time points, 30.1, 28.9
and 31.6 s). The layout is 380.8 by 173.3 um (``sc_core.area_um2`` =
65992). The other benches that reach
the core, on this layout through ``signoff sim signoff/vtmon.toml BENCH
--samples 0``, gave:

==================================  ==========================  ============================
bench                               this layout                 recorded before
==================================  ==========================  ============================
subtractor, ss_cold                 0.409 mV (17,028 points)    0.353 mV (commit f166ee7)
amp_loop, tt / ss_cold / ff_hot     88.18 / 89.00 / 86.85 deg   88.18 / 89.00 / 86.85 deg
amp_startup, tt / ss_cold / ff_hot  0.572 / 0.474 / 0.630 mV    0.57 mV at tt
copier, tt                          13.95 ppm                   13.92 ppm
==================================  ==========================  ============================

amp_loop's crossovers were 4.59, 4.11 and 5.20 MHz. The "recorded before"
column comes from the design notes ("Gain error of the extracted core",
"Amplifier start-up operating point" and "Copier cascode-bias fault").

Gain error at ff_hot
~~~~~~~~~~~~~~~~~~~~

The whole chain at ff_hot still falls by about 3.3 mV/V over the sweep. The
core bench shows the same slope (-2.0 mV/V with 3 ns edges, -2.4 mV/V with
10 ns), and it runs in 34 s, so the trace used it. Copies of its ff_hot run
folder (build/records/reset_0) were run with ngspice alone, each with some
capacitors of the extracted core taken out. The unchanged copy repeated the
signoff run to the microvolt.

=====================================================  ========  ===========  ===========
capacitors taken out (ff_hot, core bench)              count     3 ns, mV/V   10 ns, mV/V
=====================================================  ========  ===========  ===========
none                                                   0         -2.02        -2.37
vout or ao to inn, sum and p1 to p4 (0.50 fF)          8         +1.08        +0.73
vout to p1 to p4 (0.30 fF)                             4         -0.54        -0.89
vout or ao to inn and sum (0.20 fF)                    4         -0.40        -0.75
vg to vout (0.72 fF)                                   2         -2.02        -2.36
vg to inn, sum and p1 to p4 (1.91 fF)                  6         -2.02        -2.35
phase lines to inn, sum and p1 to p4 (11.9 fF)         84        -2.24        -2.63
phase lines to vout, ao and vg (6.3 fF)                58        -1.94        -2.27
=====================================================  ========  ===========  ===========

The slope is the error at 1.0 V less that at 0.4 V, over 0.6 V. The gain
error thus comes from vout's couplings onto the nets that float while vout
moves: 0.071 to 0.076 fF onto each plate (together about 1.5 mV/V) and
0.057 fF (vout) and 0.092 fF (ao) onto inn with 0.015 and 0.039 fF onto sum
(together about 1.6 mV/V). The phase lines' capacitors shift the offset by
up to 0.4 mV but hardly the slope.

Where they lie, from the layout script and from extractions of changed
copies (no simulation):

- vout to each plate lies in the vout-side switch itself (a1o to a4o), whose
  plate strip and vout strip face each other across the gate. vout runs
  under the row and the plates above it, so they meet nowhere else. Moving
  the switches' vout bars 1.6 um further down took only 0.012 fF off each.
- vout to inn lies, by the same reading, in the reset switch, whose inn and
  vout strips face each other in the same way.
- ao to inn comes from two crossings: Mno's ao tap (x = 92 um) crosses the
  inn track, and the input pair's inn tap crosses the ao track, which runs
  to the left edge for its label. ao to sum is Mno's ao tap over the sum
  track.

One attempt was not kept. The inn and ao tracks were ended at their own taps
(labels there), which took ao to inn from 0.092 to 0.046 fF and ao to sum,
ao to vbn (6.3 fF) and ao to vcas (4.7 fF) to nothing. The whole chain gave
0.802 mV at tt and 1.953 mV at ff_hot, so the ff_hot slope did not move, and
tt was worse.

Core bench with unequal inputs
------------------------------

The core bench (benches/core.sp) holds VGS1 at each level and adds
``dvgs`` in phases 2 and 3 through a second source (vg moves 100 ns into the
gaps after phases 1 and 3, as in the model bench's subtractor frames). With
``dvgs`` = 0 and ``v_low`` = 0.4 V it is the row's sweep, 0.4 to 1.0 V. With
others VGS1 steps from ``v_low`` in seven levels so that VGS2 ends at 1.0 V.
The deck reads VGS1 at the strobe and VGS2 2.8 us earlier, late in phase 3,
and prints vout - (2 VGS1 - VGS2) as each level's error. tools/core_post.tcl
checks that VGS2 lies ``dvgs`` above VGS1 and names the levels to 0.01 V
off the row's sweep.

``make core-unequal`` (outside CI) runs the bench through ``signoff sim
signoff/vtmon_core.toml subtractor --at dvgs=D`` at the three corners for D
= 0, 0.12 and 0.3 V, and with ``--at v_low=0.2`` for D = 0.12 V, then
``tclsh tools/core_unequal.tcl`` writes build/records/core_unequal.txt. The
table fails when a run folder, a run log or any level of a run is missing,
or a figure is garbled. signoff judges the row on these runs too and fails it
where the error exceeds 4 mV; the target does not use that verdict.

The DUTs' own points, from the ``make floor`` sweeps at the delivered ID,
lie at VGS2 - VGS1 = 0.087 to 0.135 V, with VGS1 from 0.235 V (long DUT,
ff_hot, output 0.120 V) to 0.629 V (short DUT, ss_cold).

On commit 8ca9824 the errors in mV at 3 ns / 10 ns turn-off edges
were:

==========  ======  ==========  ================  ================  ================
VGS1, V     dvgs    2VGS1-VGS2  tt                ss_cold           ff_hot
==========  ======  ==========  ================  ================  ================
0.400       0       0.400       -0.39 / +2.08     -0.25 / +1.83     -0.61 / +2.54
1.000       0       1.000       -1.41 / +0.87     -1.04 / +0.24     -1.82 / +1.12
0.400       0.12    0.280       -0.35 / +2.69     -0.43 / +1.72     -2.18 / +3.15
0.640       0.12    0.520       -1.80 / +1.00     -1.44 / +0.63     -1.71 / +1.61
0.880       0.12    0.760       -1.70 / +0.82     -1.56 / -0.03     -3.01 / +0.31
0.200       0.12    0.080       +0.14 / +8.99     -0.17 / +3.32     -1.49 / +16.16
0.313       0.12    0.193       -0.47 / +3.77     -0.44 / +1.81     -2.17 / +6.65
0.427       0.12    0.307       -0.55 / +2.33     -0.66 / +1.49     -2.13 / +2.57
0.400       0.3     0.100       -1.25 / +6.89     -1.85 / +1.48     -3.05 / +13.26
0.500       0.3     0.200       -1.70 / +2.74     -1.67 / +0.62     -3.38 / +5.63
0.700       0.3     0.400       -2.41 / +0.35     -2.45 / -0.51     -2.77 / +1.19
==========  ======  ==========  ================  ================  ================

build/records/core_unequal.txt holds every level. The runs took 12,327 to
12,871 time points and 31 to 38 s of analysis each.

From an output of 0.28 V up the error stays within -3.43 and +3.15 mV at
every corner and step, inside the 4 mV of the row. Below that the error
with 10 ns edges rises steeply whatever the step: +16.2 mV at 0.08 V and
+6.7 mV at 0.19 V at ff_hot, while the 3 ns edges stay within -3.6 and
+0.2 mV. The rise follows the output level, not VGS2 - VGS1 (0.08 V with a
0.12 V step and 0.10 V with a 0.3 V step give +16.2 and +13.3 mV at
ff_hot).

Copies of the ff_hot run from VGS1 = 0.2 V were run with ngspice alone, each
with some line pairs of the 10 ns copy given the 3 ns edges. The 10 ns
copy's errors from the lowest level (output 0.08 V) up were:

=============================  ================================================
line pairs on 3 ns edges       10 ns copy, mV, outputs 0.08 to 0.76 V
=============================  ================================================
none                           +16.16 +6.65 +2.57 +1.76 +1.42 +1.28 +0.31
a1o to a4o                     +0.71 +0.01 +0.20 +0.94 +0.92 +0.83 -0.13
free                           +2.50 +0.38 +0.35 +1.10 +1.22 +1.14 +0.34
scm                            +15.06 +5.68 +1.56 +0.75 +0.42 +0.35 -0.80
a1g to a4g                     +17.09 +6.82 +2.14 +0.51 -0.22 -0.51 -1.55
=============================  ================================================

The rise thus needs both the slow edges of the vout-side switches and those
of the reset's pair, whose slow edges are the reset closing (free_b rising)
and its dummy opening (free falling) in the gaps after phases 2 and 5, where
vout moves from about vg to about vcm (see "Gain error of the extracted
core"). How the two interact was not traced with saved waveforms.

The whole circuit, with the drivers' own 5.5 to 7 ns edges, does not show
the rise at the long DUT's point at ff_hot
(output 0.120 V): ``signoff sim signoff/vtmon.toml extract_long --corner
ff_hot --samples 0`` on this layout gave ``error_mv`` 0.167 and
``circuit_error_mv`` +2.096 (6,684 time points, 163.4 s). The row judges
equal inputs from 0.4 V, so no limit covers outputs below 0.4 V on the core
bench, and the 10 ns case is left open.

``tclsh tools/core_unequal.tcl`` also prints the change of the mean of both
edge settings with the step at VGS1 = 0.4 V: -4.0 and +25.7 mV/V at ff_hot
(0 to 0.12 and 0.12 to 0.3 V), +2.7 and +9.2 mV/V at tt, -1.2 and -4.6 mV/V
at ss_cold. The second interval reaches the low outputs above.

Circuit error of the extract benches
------------------------------------

tools/extract_post.tcl now prints ``two_point_mv`` (2 VGS1 - VGS2 of the
regression sweep at the delivered ID) and ``circuit_error_mv``, the extracted
VT less that value, signed. It equals ``error_mv`` with its sign less
``floor_mv``. tests/extract_post.test runs the post on a trimmed copy of the
run below and on broken copies of it.

========================================  =============  ==============
extract_product, tt                       be0d177        drawn alike
========================================  =============  ==============
vt_ext_mv                                 282.772        282.789
two_point_mv                              280.844        280.842
circuit_error_mv                          +1.928         +1.947
error_mv                                  0.134          0.115
time points                               8,977          8,939
analysis s                                217.9          201.0
========================================  =============  ==============

Both ran through ``signoff sim signoff/vtmon.toml extract_product --corner
tt --samples 0``, the first on the be0d177 layout with this post script.
The other extract runs made on the new layout (``signoff sim
signoff/vtmon.toml BENCH --corner C --samples 0``) met every row and gave:

==================  ========  =============  ================  =========  ===========  ==========
bench, corner       error_mv  floor_mv       circuit_error_mv  dut_min_v  time points  analysis s
==================  ========  =============  ================  =========  ===========  ==========
product, ss_cold    0.111     -1.725         +1.836            +0.231 mV  8,838        228.9
product, ff_hot     0.637     -2.377         +1.740            +0.266 mV  8,139        234.1
long, ff_hot        0.167     -2.263         +2.096            +0.050 mV  6,684        163.4
short, tt           1.049     -2.674         +1.626            +0.249 mV  7,267        184.0
short, ff_hot       1.365     -3.001         +1.636            +0.268 mV  6,654        200.4
==================  ========  =============  ================  =========  ===========  ==========

The circuit's own error thus lies between +1.6 and +2.1 mV at every corner
and geometry run.

Where it comes from
~~~~~~~~~~~~~~~~~~~

Most of it is the next stage's sampler, not the drawn core and not the
difference of the inputs. The core bench holds 2 pF on vout at every
instant. In the whole circuit the 2 pF hangs on vout through the sampler
only while valid is high, so in the gaps, where the SC switches open, vout
carries no load, and their charge splits differently. A development copy
of the core bench (outside the repository) put its 2 pF behind an ideal
switch closed by valid. At tt and VGS1 = 0.4 V it gave, in mV at 3 ns /
10 ns edges:

=====================  ===============  ===============  ===============  ===============
vout load              extracted, 0     extracted, 0.12  schematic, 0     schematic, 0.12
=====================  ===============  ===============  ===============  ===============
2 pF always            -0.39 / +2.08    -0.35 / +2.69    -2.24 / +1.84    -2.54 / +7.95
2 pF while valid       +1.53 / +4.84    +0.90 / +5.48    +0.19 / +4.48    -0.12 / +9.75
=====================  ===============  ===============  ===============  ===============

The column heads give the core view and VGS2 - VGS1 in V. The sampler
raises the error by 1.9 to 2.8 mV at equal inputs, on the schematic as on
the extracted core. On the extracted core the 0.12 V step moves it by
-0.63 to +0.64 mV. The model bench's own subtractor run, which carries the
sampler, agrees: at tt on commit be09405 it gave +2.73 mV at VGS1 = VGS2 =
0.400 V and +2.34 mV at the pair (see "Subtractor block against the whole
circuit"). On the schematic the slow edges make the error far more sensitive
to the step (+6.1 mV for 0.12 V), so the schematic's own circuit error in the
whole run depends on where the drivers' edges fall between 3 and 10 ns.

The model's subtractor term
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sub_slope_diff`` in rtl/vtmon_model.sv already comes from a run with
unequal inputs. tools/model.tcl runs benches/model_subtractor.inc at the
pairs (VGS1, VGS1), (VGS2, VGS2) and (VGS1, VGS2) from the DUT curve at the
copier's I1 and I2, and tools/model_params.tcl fits the plane through the
three errors (-3.26 mV/V at tt in benches/logic_model.params). It stays fed
from there. That run carries the next stage's sampler and the drivers'
own edges, as the whole circuit does, and the core bench holds a fixed 2 pF
with edges at both ends of the drivers' range, so its slopes above differ
from the circuit's by the sampler's part.

Time points of the core bench with a second vg source
-----------------------------------------------------

The second vg source adds breakpoints to the core bench even with ``dvgs``
= 0. On the be0d177 layout at tt the row's run went from 12,265 (commit
fb5fc9b, see "Core bench strobes after ready moved") to 12,369 time points, and on the new layout from 12,284 to 12,386 (ff_hot 12,606),
about 100 a corner, or about 300 in CI. The extract benches only print two
more figures.

Design failures of the reset redraw and the unequal-input target
----------------------------------------------------------------

- ``make core-unequal`` first stopped after the 0.3 V runs, because
  ``signoff sim`` exits non-zero when the row is missed. The target now
  ignores signoff's verdict on these runs and leaves the judgment to
  tools/core_unequal.tcl, which fails on any missing run or level.
- The first symmetric draft of the reset left the dummy's gate line
  unshielded beside the switch's inn tap (see above), so free still coupled
  0.18 fF more than free_b onto inn. A shield on both sides of each inn tap
  and the dummy's vias placed as the switch's fixed it.

Power-on reset
--------------

The ``por`` cell on vddl holds the sequencer in reset until vddl is up, and
its output por_n joins every en tap in the sequencer's RTL, so a release with
en high starts the load as an en edge does. ready is also cleared in the
pre-load and load frames. The cell is a threshold detector followed by a
timer:

- Msense, a PMOS diode from vddl, lifts the sense node against Mhold, a long
  NMOS gated by det_b. The detector inverter fires when sense crosses its
  threshold, and Msnap then pulls sense to vddl while Mhold turns off, so the
  detector snaps over on a 1 ms ramp as on a 1 us one.
- After the trip, Mcharge (0.15/10 um) charges Ctimer (96 fF), and two
  inverters give por_n.
- Once released, the cell draws no current but leakage, because Mhold is off
  and every other path is an inverter at rest. It is not a brown-out detector.

The cell bench (``benches/por.sp``) ramps vddl from 0 V over 1 us, 100 us and
1 ms, one cell on each ramp loaded with the sequencer's input cell. It prints
the vddl at which the detector fires (trip), the time from the trip to por_n
at half vddl (delay), the highest por_n before the trip (hold) and the idle
vddl current. Run: ``signoff sim signoff/vtmon.toml por --corner
tt,ss_cold,ff_hot --samples 0``, schematic, commit 441cbc4.

=======================  ========  ========  ========
figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
trip, 1 us ramp (V)      0.767     0.907     0.518
trip, 100 us ramp (V)    0.690     0.875     0.433
trip, 1 ms ramp (V)      0.683     0.868     0.425
delay, 1 us ramp (us)    0.229     0.202     0.292
delay, 100 us ramp (us)  0.448     0.325     0.857
delay, 1 ms ramp (us)    0.474     0.354     0.929
hold_max_v (V)           0.018     0.021     0.042
idle_na (nA)             0.35      0.03      15.3
time points              20,113    20,115    20,108
=======================  ========  ========  ========

The rows (``por_trip_low`` at least 0.4 V, ``por_trip_high`` at most 1.0 V,
``por_delay_short`` at least 0.1 us, ``por_delay_long`` at most 2 us,
``por_hold`` at most 0.1 V and ``por_idle`` at most 100 nA) were met at every
corner. The delay is longest on slow ramps at ff_hot, because the timer then
starts at the lowest vddl.

The trip follows the devices' thresholds and spans 0.42 V (ff_hot, 1 ms ramp)
to 0.91 V (ss_cold, 1 us ramp), so the rows hold it between 0.4 V and 1.0 V,
80 mV under the lowest vddl. Note that on a slow ramp at ff_hot the sequencer
is released near vddl = 0.43 V, where the phase drivers' level shifters may
not switch yet. With a 1 ms ramp, ready would then rise about 19 us later, at
vddl near 0.45 V, over frames that ran on a partial supply. No whole-circuit
run with a ramp that slow was made. A trip that tracks the lowest vddl more
closely needs a reference that does not follow the thresholds.

POR design failures
~~~~~~~~~~~~~~~~~~~

The first detector (Msense 0.3/1 um against Mhold at 1/1 um) never fired.
sense stayed at 31 mV with vddl at 1.2 V, and the detector drew 9.7 uA.
Mhold is now 0.15/20 um and Msense 1.5/0.5 um. Mhold is gated by det_b, so
it carries current only during the ramp.

On the 1 ms ramp the release delay first read 43 ns against 230 ns on the
1 us ramp. The step ceiling of that draft run was 2 us, so the timer's
rise had a few points. With a 50 ns ceiling the delay read 479 ns, and with
250 ns it read 399 ns (17% short). The bench keeps 50 ns.

Before the output inverters could drive, por_n followed vddl to 0.28 V on the
1 us ramp at ss_cold (vddl near 0.43 V). Cbuf (timer_b to vddl) and Cout
(por_n to vss), 24 fF each, now hold it under 42 mV at every corner.

Power-up in the co-simulation
-----------------------------

Flops on vddl hold no state until vddl is up, and the tap bridges read a tap
tied to vddl as low while vddl is under their fixed threshold (vddl/2 of the
nominal supply). Before this change the registers woke at time 0, so with en
tied to vddl they were reset by that low reading, as no real flop would be,
and a stuck power-on reset could not be seen. The model now works as follows:

- The d_cosim wrapper (``rtl/vtmon_seq_cosim.sv``) shows the registers a
  released reset and no clock until a bridge of vddl reads high (0.4 V).
  They then wake, in the random state of WAKE_SEED if it is set, and from
  then on see en and por_n as bridged. A reset that is low at the wake clears
  them as a held asynchronous reset does, and a released one leaves them as
  they woke.
- The en taps and por_n are bridged at 0.3 V, so that an en tied to vddl
  reads high at the wake. The power-on reset releases above 0.42 V at every
  corner, so it is still holding at the wake. The clock and gap taps keep
  their vddl/2 threshold.
- The RTL's input vector is 23 bits (vddl, por_n, clk, ten en taps and ten gap
  taps), under the 32 bits at which the Icarus shim of ngspice 45 hangs.
- The builds behind ``spice/sequencer.spice`` are
  ``build/rtl/vtmon_level_pc2.vvp``, ``_pc4`` and ``_wake`` (WAKE_SEED = 5),
  and ``_wake_ready`` (WAKE_SEED = 16, which wakes running in the last
  calibration frame with ready high). ``build/rtl/vtmon_seq_pc2.vvp`` keeps
  the 21-bit taps of the core bench, with the power-on reset released and
  the registers awake from time 0.

d_cosim lost a 1 ps step
~~~~~~~~~~~~~~~~~~~~~~~~

The wrapper first switched its inputs 1 ps after the wake (``#1``). Under
the Icarus shim of ngspice 45, a run whose reset stayed released then left
every output low: ready never rose in the stuck-reset run, where Icarus alone
kept ready high from the wake state. A deck of four sources and the
wrapper reproduced it when en taps 1 to 9 were still low at the wake, and
without the step the same deck kept ready high. The wrapper now switches its
inputs in the same step, after the registers have woken.

Start-up with en tied to vddl
-----------------------------

``benches/startup_por.sp`` runs the whole circuit with en tied to vddl
through 100 ohm, both supplies ramping together over 10 us from 0.2 us, the
clock running from the start and the registers waking with ready high
(``vtmon_level_wake_ready.vvp``). It ends at 46 us, after the first strobe
after ready. ready_cycles counts from vddl at 90% (9.2 us), and the bench
prints no figure when ready never rises or no strobe follows it.

Run: ``signoff sim signoff/vtmon.toml startup_por --corner CORNER --samples
0``, extracted sc_core and the schematic of every other block, at commit
441cbc4. release is the time of the power-on reset's release from vddl at 90%
(9.2 us), and held vout is the next stage's sample at the first strobe after
ready.

=======================  ========  ========  ========
figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
release (us)             -2.71     -0.38     -4.00
ready_cycles             33.10     38.10     30.10
held vout (V)            0.2828    0.3772    0.1775
dut_min_v (mV)           +0.249    +0.232    +0.267
dut_max_v (V)            0.617     0.682     0.536
time points              10,291    9,736     9,476
analysis s               273.1     265.4     278.7
=======================  ========  ========  ========

Every row was met (``startup_por_ready`` from 0 to the specification's 128
cycles, ``startup_por_dut_low`` at least 0 V, ``startup_por_dut_high`` at most
1.2 V). Ready comes 38.3 cycles after the release at every corner, as after
an en edge in extract_product, and the held output equals extract_product's
VT at each corner (282.77, 377.3 and 177.5 mV). The lowest DUT node is the
value at 50 ps, as in the extract benches.

The stuck power-on reset (``tests/faults/por_stuck_released.patch``, the
input cell reads vddl instead of por_n) was run on a patched copy of commit
441cbc4 through the same command. That copy's deck also saved and wrote six
more nodes, which moves no figure.

=======================  ========  ========  ========
figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
ready_cycles             -8.00     29.12     -8.00
held vout (V)            0.2860    0.3773    0.7747
time points              11,258    10,616    9,989
analysis s               not kept  315.6     298.1
=======================  ========  ========  ========

ready was high from the wake at tt and ff_hot, so ``startup_por_ready``
failed there, and at ff_hot the first strobe after ready held 0.775 V
against a VT of 177.5 mV. The first tt run of the patched copy, with the
wrapper's 1 ps step (see above), printed no figure at all. At ss_cold the
en taps are still low when the registers wake at vddl = 0.4 V, so en clears
them and the fault is not seen there, although ready still came 9 cycles
earlier than with the reset in place.

Long settling record
--------------------

``make settling`` (outside CI) runs the whole circuit at tt with both supplies
ramping over 100 us and en rising before (0.1 us), during (50.2 us) and after
(105 us) the ramps, strobed at every valid fall from ready to 20 frames after
it. Each run prints ``settling_worst_mv``, the worst distance of the held
output at a strobe after ready from the last strobe's value.

Runs: ``signoff sim benches/settling.toml settling_en_NAME --corner tt
--samples 0``, extracted sc_core and the schematic of every other block, at
commit 441cbc4, the commands that ``make settling`` gives. vdda reaches 3.3 V
at 100.2 us.

==============================  ==========  ==========  ==========
figure                          en before   en during   en after
==============================  ==========  ==========  ==========
en rises (us)                   0.1         50.2        105
ready rises (us)                77.25       77.25       124.25
vdda at ready (V)               2.54        2.54        3.3
strobes after ready             22          22          21
final held vout (V)             0.282761    0.282761    0.282761
settling_worst_mv               189.357     189.357     0.002
worst from 113.25 us on (mV)    0.190       0.190       0.002
time points                     43,133      43,153      45,146
analysis s                      1,169.1     1,170.4     1,099.9
==============================  ==========  ==========  ==========

With en before or during the ramps, the power-on reset released near 58 us
(ready less the 38.3 cycles that follow a release), with vddl near 0.70 V and
vdda near 1.9 V, and ready rose at 77.25 us with vdda at 2.54 V, under its
3.0 V minimum. The held output read 205.1, 209.4,
213.3 and 219.1 mV at the strobes before vdda was up, 93.4 mV at the strobe
of 107.25 us and 282.571 mV at 113.25 us, and stayed within 0.03 mV of its
final value from 119.25 us on. The two runs are alike because en rose before
the release in both. So slow settling after the supplies are up is small
(0.19 mV 13 us after vdda is up, 0.002 mV with en after the ramps), and the
large figure comes from ready rising before vdda is up, because the power-on
reset watches vddl alone. That case stands in ``signoff/pending`` as
``por_vdda``. A reset that also waits for vdda (or an en that rises after
both supplies, as the architecture's start-up assumes) would remove it. It is
not mended here.

Time points of the power-on reset benches
-----------------------------------------

Time points and analysis seconds of one run of each new bench, from the runs
above:

================================  ===========  ==========  ===========
run                               time points  analysis s  runs in CI
================================  ===========  ==========  ===========
por (three cells, 1 ms)           20,113       10.7        3
startup_por at tt                 10,291       273.1       3
startup_por, stuck reset, tt      11,258       not kept    3 (fault)
settling_en_before at tt          43,133       1,169.1     none
================================  ===========  ==========  ===========

CI gains about 122,000 points (60,300 of them in the small por bench, whose
1 ms ramp needs the 50 ns ceiling) and about 29 CPU-minutes, mostly the six
whole-circuit start-up runs, which is about 15 minutes on two cores. Every
whole-circuit bench also carries the POR cell: extract_product at tt took
8,984 points against 8,977 before, and its figures did not move
(``vt_ext_mv`` 282.772, ``error_mv`` 0.134, ``ready_cycles`` 38.303,
``ready_error_mv`` 0.164, ``supply_ua`` 117.45, in ``signoff sim
signoff/vtmon.toml extract_product --corner tt --samples 0`` at commit
441cbc4). startup_stopped at tt took 286 points with its rows met at the same
commit. The model bench failed at first, because its cell list lacked the
POR cell that the sequencer level now holds. With it (commit 558b2c2) the
model bench at tt gave ``vt_error_mv`` 0.491 mV.

The three parts on one tree
---------------------------

The power-on reset, the wire loads with the drivers' real load, and the
balanced core were merged in commit 06f779b, and ``make line-load`` was run
again on the merged layout (commit dc9b083): a4o stays the largest line, at
50.41 fF (gate 1.97 fF, wire 26.64 fF, 21.79 fF to a4o_b). A clean-clone
``.ci/run`` of commit 80b5f35 (empty HOME, CI=true, pinned to six cores)
exited 0 in 38 min with 148 CPU-minutes. signoff/vtmon.toml ended SIGNOFF
OPEN: 45 of 47 spec items passed, the two that failed are the pending
driver turn-off rows, and the four planted faults failed their rows.
signoff/vtmon_core.toml ended SIGNOFF PASS. The figures of that run:

==============================  ==========  ==========  ==========
figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
error_mv, product DUT           0.292       0.038       0.840
error_mv, long DUT              0.151       0.507       0.368
error_mv, short DUT             1.229       1.091       1.573
circuit_error_mv, product       +1.767      +1.684      +1.533
circuit_error_mv, long          +2.059      +2.103      +1.891
circuit_error_mv, short         +1.441      +1.132      +1.424
subtractor_error (mV)           0.775       0.562       2.087
core_subtractor_error (mV)      2.084       1.834       2.540
edge_spacing_min_ns             4.23        6.26        3.35
ph / phb turn-off (ns)          10.45 /     10.59 /     10.42 /
                                11.18       12.65       10.55
startup_por ready_cycles        33.10       38.10       30.10
==============================  ==========  ==========  ==========

The mismatch samples gave at most 0.675 mV (sample 16), and the model
agreed with the transistors to 0.597 mV at tt (0.491 mV before the merge:
the model's parameters come from block runs whose wire loads changed, and
the whole circuit moved with them). The sequencer's routed line-delay
spread at the slow corner rose from 0.38 to 0.60 ns with the por_n input,
under the 1 ns of the project's row.

``make timepoints`` on that run gave 474,721 time points in 65 runs and
8,790 s of analysis, against 352,905 at commit 2ca07b8:

========================================  ====  ===========  ==========
bench                                     runs  time points  analysis s
========================================  ====  ===========  ==========
extract_product (with 16 samples)         19    169,283      4,383.2
por                                       3     60,336       25.6
subtractor                                3     50,365       505.6
vtmon_core subtractor                     3     37,307       119.3
startup_por, fault por_stuck_released     3     31,781       864.4
startup_por                               3     29,433       770.8
extract_long                              3     21,183       613.2
extract_short                             3     21,148       533.8
model                                     4     18,950       428.6
copier and its fault                      6     26,235       500.0
others                                    15    8,700        45.8
========================================  ====  ===========  ==========

The core bench's turn-off edges (3 and 10 ns) were meant to span what the
drivers give on their real load, but drv now gives up to 12.65 ns there
(phb, ss_cold). The core bench at 13 ns (``signoff sim
signoff/vtmon_core.toml subtractor --corner tt,ss_cold,ff_hot --at
off_slow=13n`` on commit dc9b083) gave no figure at any corner: its post
found 1.44 ns between the vg side of C1 and C2 and the reset, against the
3.17 ns slot. The bench's ideal lines reach mid-swing at a fixed time after
each sequencer edge, so a slower ramp starts earlier and crosses a switch's
threshold out of order, which the whole circuit at the ss_hot crossing (16
to 17.5 ns edges, 6.22 ns least spacing) did not show. The slow end stays at
10 ns and ``core_bench_edges`` is listed in ``signoff/pending`` until the
drivers' edges are mended.

The run grew by the por bench (a 1 ms ramp at a 50 ns step ceiling, cheap
in seconds), and by six whole-circuit start-up runs, three of them the
planted stuck reset. A second clean clone of commit 80b5f35, pinned to two
cores (``taskset -c 0,1 bash .ci/run``, empty HOME, CI=true), exited 0 in
76 min 58 s with 141 CPU-minutes: 3,820 s for the spec rows of
signoff/vtmon.toml and 788 s for its faults, with the same verdicts and
474,721 time points. It ran beside the six-core run for that run's 38
minutes, on the machine's other cores, so its time may read a little long.
That is within the 90 minutes, 13 minutes more than the 64 min 10 s of
commit 2ca07b8, nearly all of it the six start-up runs.

The last code commit, 3ffeaf3 (the same circuit and benches, plus
``make check-line-load`` in ``make test``), was run as the landing runs it:
a clean clone beside a copy of the design documents, an empty HOME,
CI=true and every core of the machine. ``.ci/run`` exited 0 in 25 min 49 s
with 142 CPU-minutes, 300 tool tests passed, the line-load check matched,
signoff/vtmon.toml ended SIGNOFF OPEN on the two pending driver rows
(faults 4 of 4) and signoff/vtmon_core.toml SIGNOFF PASS, with 474,721 time
points.

The first command of the README
-------------------------------

``make sim BENCH=extract_product CORNER=tt`` used to end with signoff's
table, whose figure list is cut after a few dozen names ("and 38 more"), so
the extracted VT never showed. ``make sim`` now ends by printing the bench's
own figures through ``tools/sim_figures.tcl``, from the post script's log
where the bench has one and else from the run's log, and fails on a missing
folder or log, a garbled figure or a log with none. On a fresh clone of
commit 2d9c7d8 the command exited 0 in 3 min 24 s (197.4 s of analysis,
8,924 time points) and ended with ``vt_ext_mv`` 282.6370, ``vt_ref_mv``
282.9285, ``error_mv`` 0.2915 and ``circuit_error_mv`` +1.7665, the figures
of the CI run of commit 80b5f35.
