Drawn core: reset balance and unequal inputs
============================================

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

On the tree of this change the core bench gave (``error_mv``, and the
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
same layout and bench), and a rerun of that layout through this tree's
bench (``-D core_gds`` on a GDS of commit be0d177) gave 2.282 mV at tt
again. Before, 1 um of bare shield moved the output by about 0.7 mV.

The whole chain (``signoff sim signoff/vtmon.toml subtractor --corner C
--samples 0``, extracted core, the other blocks on their schematics) gave,
against the be0d177 layout in the same tree:

=======  =============  ==============  ===========  ==========
corner   be0d177, mV    drawn alike     time points  analysis s
=======  =============  ==============  ===========  ==========
tt       0.659          0.629           16,753       204.8
ff_hot   2.206          1.951           16,612       208.6
=======  =============  ==============  ===========  ==========

The levels at ff_hot ran from +0.027 mV at 0.4 V to -1.951 mV at 1.0 V, and
at tt from +0.395 to -0.629 mV. ``signoff run signoff/vtmon_core.toml -j 1``
on the same tree ended SIGNOFF PASS (DRC, LVS, extraction, the lock, the row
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

Unequal inputs
--------------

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

On the tree of this change the errors in mV at 3 ns / 10 ns turn-off edges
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

Time points
-----------

The second vg source adds breakpoints to the core bench even with ``dvgs``
= 0. On the be0d177 layout at tt the row's run went from 12,265 (commit
fb5fc9b, see "Core bench strobes after ready moved") to 12,369 time points, and on the new layout from 12,284 to 12,386 (ff_hot 12,606),
about 100 a corner, or about 300 in CI. The extract benches only print two
more figures.

Design failures met
-------------------

- ``make core-unequal`` first stopped after the 0.3 V runs, because
  ``signoff sim`` exits non-zero when the row is missed. The target now
  ignores signoff's verdict on these runs and leaves the judgment to
  tools/core_unequal.tcl, which fails on any missing run or level.
- The first symmetric draft of the reset left the dummy's gate line
  unshielded beside the switch's inn tap (see above), so free still coupled
  0.18 fF more than free_b onto inn. A shield on both sides of each inn tap
  and the dummy's vias placed as the switch's fixed it.
