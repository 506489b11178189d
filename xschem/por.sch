v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-on reset on vddl} -200 -600 0 0 0.5 0.5 {}
C {iopin.sym} -200 -520 0 0 {name=p1 lab=vddl}
C {iopin.sym} -200 -480 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -440 0 0 {name=p3 lab=por_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Msense
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=sense}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vddl}
T {Diode drop from vddl to sense. Its width against Mhold
sets the trip: 0.68 V at tt, 0.87 V at ss -20 C and
0.42 V at ff 85 C on a 1 ms ramp} 80 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=Mhold
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=sense}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=det_b}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
T {Holds sense low until the trip. Gated by det_b, so it
carries no current once the detector has fired. Long,
so that a few hundred nanoamperes flow during the ramp} 80 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Msnap
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 0 {name=l9 lab=vddl}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=det_b}
C {lab_pin.sym} 520 -270 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 520 -300 0 0 {name=l12 lab=vddl}
T {Pulls sense to vddl once det_b falls, so the detector
snaps over on a 1 ms ramp as on a 1 us one and holds} 580 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=Mdet_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -180 0 0 {name=l13 lab=vddl}
C {lab_pin.sym} 480 -150 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 520 -120 0 0 {name=l15 lab=det_b}
C {lab_pin.sym} 520 -150 0 0 {name=l16 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mdet_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=det_b}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=vss}
T {Detector inverter} 580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 50 0 0 {name=Csense
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 20 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 0 80 0 0 {name=l22 lab=vss}
T {38 fF: holds sense low on a 1 us ramp} 80 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cdet
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=vddl}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=det_b}
T {38 fF: lifts det_b with vddl on a 1 us ramp,
so Msnap stays off before the trip} 80 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=Mcharge
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 0 {name=l25 lab=vddl}
C {lab_pin.sym} 980 -300 0 0 {name=l26 lab=det_b}
C {lab_pin.sym} 1020 -270 0 0 {name=l27 lab=timer}
C {lab_pin.sym} 1020 -300 0 0 {name=l28 lab=vddl}
T {Weak and long: charges Ctimer in 0.2 to 1 us
once the detector has fired} 1080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=Mclear
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -180 0 0 {name=l29 lab=timer}
C {lab_pin.sym} 980 -150 0 0 {name=l30 lab=det_b}
C {lab_pin.sym} 1020 -120 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 -150 0 0 {name=l32 lab=vss}
T {Holds the timer empty before the trip} 1080 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Ctimer
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 0 {name=l33 lab=timer}
C {lab_pin.sym} 1000 30 0 0 {name=l34 lab=vss}
T {96 fF} 1080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=Mbuf1_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 0 {name=l35 lab=vddl}
C {lab_pin.sym} 1480 -300 0 0 {name=l36 lab=timer}
C {lab_pin.sym} 1520 -270 0 0 {name=l37 lab=timer_b}
C {lab_pin.sym} 1520 -300 0 0 {name=l38 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=Mbuf1_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -180 0 0 {name=l39 lab=timer_b}
C {lab_pin.sym} 1480 -150 0 0 {name=l40 lab=timer}
C {lab_pin.sym} 1520 -120 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1520 -150 0 0 {name=l42 lab=vss}
T {Output inverters} 1580 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mbuf2_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 0 {name=l43 lab=vddl}
C {lab_pin.sym} 1480 0 0 0 {name=l44 lab=timer_b}
C {lab_pin.sym} 1520 30 0 0 {name=l45 lab=por_n}
C {lab_pin.sym} 1520 0 0 0 {name=l46 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=Mbuf2_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 120 0 0 {name=l47 lab=por_n}
C {lab_pin.sym} 1480 150 0 0 {name=l48 lab=timer_b}
C {lab_pin.sym} 1520 180 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=Cbuf
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 270 0 0 {name=l51 lab=vddl}
C {lab_pin.sym} 1500 330 0 0 {name=l52 lab=timer_b}
T {24 fF each: timer_b follows vddl and por_n stays
at vss while vddl is too low for the inverters} 1580 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 450 0 0 {name=Cout
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 420 0 0 {name=l53 lab=por_n}
C {lab_pin.sym} 1500 480 0 0 {name=l54 lab=vss}
T {No static current after release: Mhold is off and every
other path is an inverter at rest (leakage, about 10 nA
at ff 85 C). Not a brown-out detector: a dip re-arms it
only once sense has fallen with vddl} -200 400 0 0 0.2 0.2 {}
