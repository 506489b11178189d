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

``make crossings JOBS=2 NOTES=doc/notes-load.rst`` on commit 40fa016 wrote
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
