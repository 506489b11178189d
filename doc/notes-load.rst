One wire load a net
-------------------

vg had 20 fF in ``spice/vtmon.spice`` and 20 fF in ``spice/dut_stage.spice``,
out1 and out4 had loads in the top level, the DUT stage and the copier (70 and
80 fF in all), iref had 30 fF in the copier and 40 fF at the top, and inn,
which lies inside the drawn core, had 10 fF at the top and in four benches.
Every net between blocks now has one estimated load, in the level of the block
that drives it, because that block's output wire is where the net runs:

==============================  ==================  ======  =====
net                             level               before  after
==============================  ==================  ======  =====
vg                              DUT stage           40 fF   20 fF
out1                            copier              70 fF   30 fF
out4                            copier              80 fF   40 fF
iref                            top (pin)           70 fF   40 fF
vout, vcas, vcm                 top                 40, 50, 40 fF (unchanged)
inn, sum                        none (drawn core)   10, 0   0, 0
SC, routing and park lines      driver level        20 fF each (unchanged)
==============================  ==================  ======  =====

The copier and DUT-stage levels keep their larger estimates (30 and 40 fF on
out1 and out4, along the six cells) and the top keeps its 40 fF on iref. The
phase lines had one load each already, in the driver level that
``spice/gen_levels.tcl`` writes, and no level or bench that holds that level
adds another. The benches that leave out a level carry its load on their own
nets: vg has 20 fF in the subtractor, amp_loop and model benches (40 fF
before, "with the DUT stage's share"), and the copier bench, which holds the
copier and DUT-stage levels, no longer adds vg, out1 and out4 itself. No bench
loads inn or sum. ``benches/core.sp`` carries 20 fF on vg and no inn, and was
not changed here.

DUT-range rows
~~~~~~~~~~~~~~

DUT_RANGE_TABLE

Drivers on the real line load
-----------------------------

The drivers bench loaded ph and phb with 30 fF each. A phase line of the
drawn core carries much more: ``signoff extract signoff/vtmon_core.toml
sc_core`` on the layout of commit be0d177 gives, per line, through
``tools/line_load.tcl`` (gate from the kit's typical oxide, toxo 7.43 nm, with
the overlap on each side; wire is every extracted capacitor on the line
except the one to its complement, which is the coupling):

========  =======  =======  ========  =====
line      gate fF  wire fF  coupl. fF total
========  =======  =======  ========  =====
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
========  =======  =======  ========  =====

The largest line is a4o, 50.00 fF. ``make line-load`` runs the extraction
and writes ``benches/line_load.inc``, which the drivers bench includes: 28.41
fF (gate and wire) from ph and from phb to ground and 21.59 fF between them,
the coupling that ph's fall and phb's rise see twice over. The bench adds the
driver level's 20 fF wire load on each. The wire column holds the couplings to
the neighbouring lines as well, taken as load to ground. Rerun ``make
line-load`` after a change of the core's layout and commit the include with
it.

Driver edges on the real load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On that load the old drv missed both turn-off rows. Each attempt below is
``signoff sim benches/crossings.toml drivers`` at tt, ss_cold, ff_hot and the
seven crossings (ff_cold was added to ``benches/crossings.toml``: ff, 3.6 V,
-20 C, vddl 1.32 V, bcs), with the ranges over all ten:

=====================================================  ===============  ===============  ========
drv sizes (Mph_down, Mphb_up, Mph_up, Mphb_down, Cph)  ph_fall ns       phb_rise ns      skew ns
=====================================================  ===============  ===============  ========
0.3/2.3, 0.3/0.8, 2/0.5, 1/0.6, 37.5 fF (be0d177)      6.87 to 16.00    7.39 to 17.48    <= 0.93
0.55/2.3, 0.6/0.8, 3/0.5, 1.5/0.6, 37.5 fF             3.85 to 9.34     4.30 to 9.55     <= 0.74
0.6/2.3, 0.65/0.8, 3/0.5, 1.5/0.6, 37.5 fF             3.54 to 8.60     4.02 to 8.89     <= 0.70
0.75/2.3, 0.8/0.8, 3/0.5, 1.5/0.6, 73.5 fF (kept)      3.58 to 8.95     4.21 to 9.41     <= 0.57
=====================================================  ===============  ===============  ========

The slowest edge is at ss_hot and the fastest at ff_cold in every attempt;
the old cell at tt, ss_cold and ff_hot gave 10.40, 10.55 and 10.37 ns (ph)
and 11.13, 12.59 and 10.50 ns (phb). The second and third attempts met the
rows on the largest line, but a copy of the bench on the smallest line
(free, 29.30 fF) fell in 2.68 ns at ff_cold, because the 37.5 fF in the cell
left the line's own load most of the edge. Cph and Cphb went to 73.5 fF,
with the pull devices widened to match: the smallest line then falls in 2.90
ns at ff_cold (phb 3.38 ns) and in 7.44 ns at ss_hot, against 3.58 ns and 8.95
ns on the largest. The turn-off edge over all corners and lines spans 2.90
to 9.41 ns, a ratio of 3.24 against the 3.33 that 3 to 10 ns allows, so the
smallest line stays 0.1 ns under 3 ns at ff_cold. The rows judge the largest
line, as the design review asks, and every row is met there; the smallest
line's edge is listed in ``signoff/pending``.

DRIVER_TABLE

Whole circuit at the ss_hot and ff_cold crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

PRODUCT_X_TABLE
