v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level-shifting phase driver} -200 -600 0 0 0.5 0.5 {}
C {iopin.sym} -200 -520 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -480 0 0 {name=p2 lab=vddl}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=vss}
C {iopin.sym} -200 -400 0 0 {name=p4 lab=in}
C {iopin.sym} -200 -360 0 0 {name=p5 lab=ph}
C {iopin.sym} -200 -320 0 0 {name=p6 lab=phb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Minv_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=in_b}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vddl}
T {Input inverter on vddl, gives in_b} 80 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Minv_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=Mlatch_b
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=lvl}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=lvl_b}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vdda}
T {Stronger than Mlatch, so lvl_b rises first
while vddl is down and ph starts low. Long, so
Mpull_in still wins at ss, -20 C, vdda 3.6 V
and vddl 1.08 V (0.5u did not flip there)} 80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=Mlatch
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=lvl_b}
C {lab_pin.sym} 520 130 0 0 {name=l15 lab=lvl}
C {lab_pin.sym} 520 100 0 0 {name=l16 lab=vdda}
T {Weak, so Mpull_inb wins at vddl = 1.08 V
and vdda = 3.6 V. Sets most of the turn-on delay} 580 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=Mpull_in
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=lvl_b}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vss}
T {Gate sees vddl only, so 0.45u is allowed.
Wide to beat Mlatch_b at 1.08 V, ss_cold} 80 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=Mpull_inb
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 220 0 0 {name=l21 lab=lvl}
C {lab_pin.sym} 480 250 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 520 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l24 lab=vss}
T {As Mpull_in} 580 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=Mkeep
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 220 0 0 {name=l25 lab=lvl}
C {lab_pin.sym} 980 250 0 0 {name=l26 lab=lvl_b}
C {lab_pin.sym} 1020 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l28 lab=vss}
T {Holds lvl low while in_b is down
(vddl off, and during power-up)} 1080 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=Mgate_p
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=lvl}
C {lab_pin.sym} 1020 -170 0 0 {name=l31 lab=ph_gate}
C {lab_pin.sym} 1020 -200 0 0 {name=l32 lab=vdda}
T {Small inverter, its delay
is part of the edge skew} 1080 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=Mgate_n
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l33 lab=ph_gate}
C {lab_pin.sym} 980 -100 0 0 {name=l34 lab=lvl}
C {lab_pin.sym} 1020 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=Mph_up
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 1480 -200 0 0 {name=l38 lab=ph_gate}
C {lab_pin.sym} 1520 -170 0 0 {name=l39 lab=ph}
C {lab_pin.sym} 1520 -200 0 0 {name=l40 lab=vdda}
T {Turn-on edge, under 1.1 ns} 1580 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=Mph_down
l=2.3u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -130 0 0 {name=l41 lab=ph}
C {lab_pin.sym} 1480 -100 0 0 {name=l42 lab=ph_gate}
C {lab_pin.sym} 1520 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l44 lab=vss}
T {Turn-off edge. Long and saturated, so the fall
moves little with vdda. On the largest SC line's
load it takes 10.4 ns at tt and 16.0 ns at ss_hot,
above the 10 ns aimed at: faster edges raised
the subtractor error beyond its row at ff_hot} 1580 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 50 0 0 {name=Cph
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 20 0 0 {name=l45 lab=ph}
C {lab_pin.sym} 1500 80 0 0 {name=l46 lab=vss}
T {37.5 fF, so the edge depends less
on the line that it drives} 1560 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=Mphb_up
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 220 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1480 250 0 0 {name=l48 lab=lvl}
C {lab_pin.sym} 1520 280 0 0 {name=l49 lab=phb}
C {lab_pin.sym} 1520 250 0 0 {name=l50 lab=vdda}
T {Turn-off edge, sized against Mph_down
to cross mid-swing within 0.4 ns of ph} 1580 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 350 0 0 {name=Mphb_down
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 320 0 0 {name=l51 lab=phb}
C {lab_pin.sym} 1480 350 0 0 {name=l52 lab=lvl}
C {lab_pin.sym} 1520 380 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1520 350 0 0 {name=l54 lab=vss}
T {Turn-on edge, under 1 ns} 1580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=Cphb
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l55 lab=phb}
C {lab_pin.sym} 1500 530 0 0 {name=l56 lab=vss}
T {As Cph} 1560 470 0 0 0.2 0.2 {}
