v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mb1
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Mb1 10u/4u: reference diode, Ib = 5 uA at tt; L = 4u, so
the vbn mirrors match at unequal VDS} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mb2
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=degen}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {Mb2 40u/4u: 4 x Mb1: the VGS difference across Rb sets Ib} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=Mb3
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 420 -270 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 380 -300 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdda}
T {Mb3 5u/2u: reference PMOS diode, gm/ID near 5
for mirror matching, sets vbp} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mb4
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 20 -270 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdda}
T {Mb4 5u/2u: mirrors Ib into Mb1} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=Ms
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 820 -270 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 780 -300 0 0 {name=l19 lab=start}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=vdda}
T {Ms 1u/2u: start-up injector into vbn while start is low,
long L limits the kick to about 1.5 uA} 740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Msd
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 820 30 0 1 {name=l22 lab=start}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vdda}
T {Msd 1u/2u: pulls start to vdda once Ib flows, then
carries no current (Ms off, no static path)} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=Mvc
l=5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1220 -270 0 1 {name=l26 lab=vcas}
C {lab_pin.sym} 1180 -300 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vdda}
T {Mvc 1u/5u: vcas branch: diode for the copier cascode
gates at 2 uA, keeps both copier devices saturated at every corner} 1140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mvn
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vcas}
C {lab_pin.sym} 1220 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vss}
T {Mvn 4u/4u: vcas branch: 0.4 x Mb1 sinks 2 uA} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=Mpab
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -330 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1620 -270 0 1 {name=l34 lab=ctrl_n}
C {lab_pin.sym} 1580 -300 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 1620 -300 0 1 {name=l36 lab=vdda}
T {Mpab 5u/2u: feeds Ib into the NMOS stack} 1540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Mdn2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 lab=ctrl_n}
C {lab_pin.sym} 1620 30 0 1 {name=l38 lab=stack_n}
C {lab_pin.sym} 1580 0 0 0 {name=l39 lab=ctrl_n}
C {lab_pin.sym} 1620 0 0 1 {name=l40 lab=vss}
T {Mdn2 4u/1u: replica of Mcn at the same current} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=Mdn1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=stack_n}
C {lab_pin.sym} 1620 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=stack_n}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {Mdn1 10u/2u: 1/8 replica of Mno: 40 uA quiescent output
current through the translinear loop} 1540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=Mdp1
l=1u
w=12.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -330 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 2020 -270 0 1 {name=l46 lab=stack_p}
C {lab_pin.sym} 1980 -300 0 0 {name=l47 lab=stack_p}
C {lab_pin.sym} 2020 -300 0 1 {name=l48 lab=vdda}
T {Mdp1 12.5u/1u: 1/8 replica of Mpo} 1940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mdp2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l49 lab=stack_p}
C {lab_pin.sym} 2020 30 0 1 {name=l50 lab=ctrl_p}
C {lab_pin.sym} 1980 0 0 0 {name=l51 lab=ctrl_p}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=vdda}
T {Mdp2 10u/1u: replica of Mcp at the same current} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=Mnab
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=ctrl_p}
C {lab_pin.sym} 2020 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=vss}
T {Mnab 10u/4u: sinks Ib from the PMOS stack} 1940 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=Mt
l=2u
w=25u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -330 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 2620 -270 0 1 {name=l58 lab=tail}
C {lab_pin.sym} 2580 -300 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} 2620 -300 0 1 {name=l60 lab=vdda}
T {Mt 25u/2u: tail 5 x Ib = 25 uA into Cm: slew
21 V/us at tt, 15 V/us at ss_cold} 2540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 2420 30 0 1 {name=l62 lab=load}
C {lab_pin.sym} 2380 0 0 0 {name=l63 lab=inn}
C {lab_pin.sym} 2420 0 0 1 {name=l64 lab=vdda}
T {M1 20u/1u: input pair, body at vdda raises |VT| so the
drain stays saturated with the input at 0.4 V;
gm = 100 uS gives GBW 16 MHz with Cm} 2340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=M2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 2820 30 0 1 {name=l66 lab=gate_n}
C {lab_pin.sym} 2780 0 0 0 {name=l67 lab=inp}
C {lab_pin.sym} 2820 0 0 1 {name=l68 lab=vdda}
T {M2 20u/1u: matches M1} 2740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M3
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 270 0 1 {name=l69 lab=load}
C {lab_pin.sym} 2420 330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l71 lab=load}
C {lab_pin.sym} 2420 300 0 1 {name=l72 lab=vss}
T {M3 10u/4u: mirror load, L = 4u for first-stage gain} 2340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=M4
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 270 0 1 {name=l73 lab=gate_n}
C {lab_pin.sym} 2820 330 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l75 lab=load}
C {lab_pin.sym} 2820 300 0 1 {name=l76 lab=vss}
T {M4 10u/4u: matches M3} 2740 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -300 0 0 {name=Mtop
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -330 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 3320 -270 0 1 {name=l78 lab=gate_p}
C {lab_pin.sym} 3280 -300 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 3320 -300 0 1 {name=l80 lab=vdda}
T {Mtop 10u/2u: 2 x Ib into gate_p} 3240 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=Mcp
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -30 0 1 {name=l81 lab=gate_p}
C {lab_pin.sym} 3320 30 0 1 {name=l82 lab=gate_n}
C {lab_pin.sym} 3280 0 0 0 {name=l83 lab=ctrl_p}
C {lab_pin.sym} 3320 0 0 1 {name=l84 lab=vdda}
T {Mcp 10u/1u: floating class-AB control, Ib each;
Mcn and Mcp hold the gate_p to gate_n gap} 3240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 0 0 0 {name=Mcn
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3720 -30 0 1 {name=l85 lab=gate_p}
C {lab_pin.sym} 3720 30 0 1 {name=l86 lab=gate_n}
C {lab_pin.sym} 3680 0 0 0 {name=l87 lab=ctrl_n}
C {lab_pin.sym} 3720 0 0 1 {name=l88 lab=vss}
T {Mcn 4u/1u: floating class-AB control} 3640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=Mbot
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 270 0 1 {name=l89 lab=gate_n}
C {lab_pin.sym} 3320 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 3280 300 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 3320 300 0 1 {name=l92 lab=vss}
T {Mbot 20u/4u: 2 x Ib out of gate_n, L as Mb1 so it
matches Mtop and adds no offset} 3240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -300 0 0 {name=Mpo
l=1u
w=100u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -330 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 4220 -270 0 1 {name=l94 lab=out}
C {lab_pin.sym} 4180 -300 0 0 {name=l95 lab=gate_p}
C {lab_pin.sym} 4220 -300 0 1 {name=l96 lab=vdda}
T {Mpo 100u/1u: output pull-up, 40 uA quiescent at tt} 4140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 300 0 0 {name=Mno
l=2u
w=80u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 270 0 1 {name=l97 lab=out}
C {lab_pin.sym} 4220 330 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 4180 300 0 0 {name=l99 lab=gate_n}
C {lab_pin.sym} 4220 300 0 1 {name=l100 lab=vss}
T {Mno 80u/2u: output pull-down, 40 uA quiescent; L = 2u
for gain (gate can see the full supply)} 4140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rb
w=1u
l=80u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 270 0 1 {name=l101 lab=degen}
C {lab_pin.sym} 400 330 0 1 {name=l102 lab=vss}
T {Rb 1u x 80u: about 21 kohm, sets Ib = 5 uA at tt} 340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=Cs
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 270 0 1 {name=l103 lab=start}
C {lab_pin.sym} 800 330 0 1 {name=l104 lab=vss}
T {Cs 8u x 8u: 96 fF holds start low during the
supply ramp} 740 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 0 0 0 {name=Rz
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3900 -30 0 1 {name=l105 lab=gate_n}
C {lab_pin.sym} 3900 30 0 1 {name=l106 lab=comp}
T {Rz 1u x 20u: nulling resistor, about 5.3 kohm (about 5 / gm2),
moves the zero past crossover} 3840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 300 0 0 {name=Cm
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3900 270 0 1 {name=l107 lab=comp}
C {lab_pin.sym} 3900 330 0 1 {name=l108 lab=out}
T {Cm 26u x 26u: Miller capacitor, 1 pF} 3840 345 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vcas}
T {Subtracting amplifier} -400 -760 0 0 0.4 0.4 {}
