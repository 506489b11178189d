v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SC core: subtracting amplifier, switches and capacitors} -400 -1160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -1080 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -1040 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -1000 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 -960 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -920 0 0 {name=p5 lab=inp}
C {iopin.sym} -400 -880 0 0 {name=p6 lab=vcas}
C {iopin.sym} -400 -840 0 0 {name=p7 lab=ao}
C {iopin.sym} -400 -800 0 0 {name=p8 lab=vout}
C {iopin.sym} -400 -760 0 0 {name=p9 lab=inn}
C {iopin.sym} -400 -720 0 0 {name=p10 lab=sum}
C {iopin.sym} -400 -680 0 0 {name=p11 lab=scm}
C {iopin.sym} -400 -640 0 0 {name=p12 lab=scm_b}
C {iopin.sym} -400 -600 0 0 {name=p13 lab=free}
C {iopin.sym} -400 -560 0 0 {name=p14 lab=free_b}
C {iopin.sym} -400 -520 0 0 {name=p15 lab=a1g}
C {iopin.sym} -400 -480 0 0 {name=p16 lab=a1g_b}
C {iopin.sym} -600 -1080 0 0 {name=p17 lab=a1o}
C {iopin.sym} -600 -1040 0 0 {name=p18 lab=a1o_b}
C {iopin.sym} -600 -1000 0 0 {name=p19 lab=a2g}
C {iopin.sym} -600 -960 0 0 {name=p20 lab=a2g_b}
C {iopin.sym} -600 -920 0 0 {name=p21 lab=a2o}
C {iopin.sym} -600 -880 0 0 {name=p22 lab=a2o_b}
C {iopin.sym} -600 -840 0 0 {name=p23 lab=a3g}
C {iopin.sym} -600 -800 0 0 {name=p24 lab=a3g_b}
C {iopin.sym} -600 -760 0 0 {name=p25 lab=a3o}
C {iopin.sym} -600 -720 0 0 {name=p26 lab=a3o_b}
C {iopin.sym} -600 -680 0 0 {name=p27 lab=a4g}
C {iopin.sym} -600 -640 0 0 {name=p28 lab=a4g_b}
C {iopin.sym} -600 -600 0 0 {name=p29 lab=a4o}
C {iopin.sym} -600 -560 0 0 {name=p30 lab=a4o_b}
T {Amplifier} -400 -420 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=Mpd1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 570 0 1 {name=l400 lab=load}
C {lab_pin.sym} 2420 630 0 1 {name=l401 lab=load}
C {lab_pin.sym} 2380 600 0 0 {name=l402 lab=vdda}
C {lab_pin.sym} 2420 600 0 1 {name=l403 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=Mpd2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 570 0 1 {name=l404 lab=load}
C {lab_pin.sym} 2820 630 0 1 {name=l405 lab=load}
C {lab_pin.sym} 2780 600 0 0 {name=l406 lab=vdda}
C {lab_pin.sym} 2820 600 0 1 {name=l407 lab=vdda}
T {Mpd1, Mpd2 10u/1u: off end fingers of the interdigitated pair,
so M1 and M2 see the same neighbours; both ends sit on load} 2340 645 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 4220 -270 0 1 {name=l94 lab=ao}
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
C {lab_pin.sym} 4220 270 0 1 {name=l97 lab=ao}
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
C {lab_pin.sym} 3900 330 0 1 {name=l108 lab=ao}
T {Cm 26u x 26u: Miller capacitor, 1 pF} 3840 345 0 0 0.2 0.2 {}
T {Switches, each with a half-size dummy on its b side} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Msw_rst
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l201 lab=vout}
C {lab_pin.sym} -20 900 0 0 {name=l202 lab=free_b}
C {lab_pin.sym} 20 930 0 1 {name=l203 lab=inn}
C {lab_pin.sym} 20 900 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=Mdm_rst
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l205 lab=inn}
C {lab_pin.sym} -20 1100 0 0 {name=l206 lab=free}
C {lab_pin.sym} 20 1130 0 1 {name=l207 lab=inn}
C {lab_pin.sym} 20 1100 0 1 {name=l208 lab=vss}
T {reset, closed while free is low, so also while the drivers are unpowered} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=Msw_scm
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 1 {name=l209 lab=vcm}
C {lab_pin.sym} 380 900 0 0 {name=l210 lab=scm}
C {lab_pin.sym} 420 930 0 1 {name=l211 lab=sum}
C {lab_pin.sym} 420 900 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=Mdm_scm
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 1 {name=l213 lab=sum}
C {lab_pin.sym} 380 1100 0 0 {name=l214 lab=scm_b}
C {lab_pin.sym} 420 1130 0 1 {name=l215 lab=sum}
C {lab_pin.sym} 420 1100 0 1 {name=l216 lab=vss}
T {summing node to vcm} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=Msw_a1g
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 1 {name=l217 lab=vg}
C {lab_pin.sym} 780 900 0 0 {name=l218 lab=a1g}
C {lab_pin.sym} 820 930 0 1 {name=l219 lab=p1}
C {lab_pin.sym} 820 900 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=Mdm_a1g
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1070 0 1 {name=l221 lab=p1}
C {lab_pin.sym} 780 1100 0 0 {name=l222 lab=a1g_b}
C {lab_pin.sym} 820 1130 0 1 {name=l223 lab=p1}
C {lab_pin.sym} 820 1100 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=Msw_a1o
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 1 {name=l225 lab=vout}
C {lab_pin.sym} 1180 900 0 0 {name=l226 lab=a1o}
C {lab_pin.sym} 1220 930 0 1 {name=l227 lab=p1}
C {lab_pin.sym} 1220 900 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=Mdm_a1o
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1070 0 1 {name=l229 lab=p1}
C {lab_pin.sym} 1180 1100 0 0 {name=l230 lab=a1o_b}
C {lab_pin.sym} 1220 1130 0 1 {name=l231 lab=p1}
C {lab_pin.sym} 1220 1100 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=Msw_a2g
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 1 {name=l233 lab=vg}
C {lab_pin.sym} 1580 900 0 0 {name=l234 lab=a2g}
C {lab_pin.sym} 1620 930 0 1 {name=l235 lab=p2}
C {lab_pin.sym} 1620 900 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1100 0 0 {name=Mdm_a2g
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1070 0 1 {name=l237 lab=p2}
C {lab_pin.sym} 1580 1100 0 0 {name=l238 lab=a2g_b}
C {lab_pin.sym} 1620 1130 0 1 {name=l239 lab=p2}
C {lab_pin.sym} 1620 1100 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=Msw_a2o
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 870 0 1 {name=l241 lab=vout}
C {lab_pin.sym} 1980 900 0 0 {name=l242 lab=a2o}
C {lab_pin.sym} 2020 930 0 1 {name=l243 lab=p2}
C {lab_pin.sym} 2020 900 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1100 0 0 {name=Mdm_a2o
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1070 0 1 {name=l245 lab=p2}
C {lab_pin.sym} 1980 1100 0 0 {name=l246 lab=a2o_b}
C {lab_pin.sym} 2020 1130 0 1 {name=l247 lab=p2}
C {lab_pin.sym} 2020 1100 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=Msw_a3g
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 870 0 1 {name=l249 lab=vg}
C {lab_pin.sym} 2380 900 0 0 {name=l250 lab=a3g}
C {lab_pin.sym} 2420 930 0 1 {name=l251 lab=p3}
C {lab_pin.sym} 2420 900 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1100 0 0 {name=Mdm_a3g
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1070 0 1 {name=l253 lab=p3}
C {lab_pin.sym} 2380 1100 0 0 {name=l254 lab=a3g_b}
C {lab_pin.sym} 2420 1130 0 1 {name=l255 lab=p3}
C {lab_pin.sym} 2420 1100 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=Msw_a3o
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 870 0 1 {name=l257 lab=vout}
C {lab_pin.sym} 2780 900 0 0 {name=l258 lab=a3o}
C {lab_pin.sym} 2820 930 0 1 {name=l259 lab=p3}
C {lab_pin.sym} 2820 900 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1100 0 0 {name=Mdm_a3o
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1070 0 1 {name=l261 lab=p3}
C {lab_pin.sym} 2780 1100 0 0 {name=l262 lab=a3o_b}
C {lab_pin.sym} 2820 1130 0 1 {name=l263 lab=p3}
C {lab_pin.sym} 2820 1100 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 900 0 0 {name=Msw_a4g
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 870 0 1 {name=l265 lab=vg}
C {lab_pin.sym} 3180 900 0 0 {name=l266 lab=a4g}
C {lab_pin.sym} 3220 930 0 1 {name=l267 lab=p4}
C {lab_pin.sym} 3220 900 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1100 0 0 {name=Mdm_a4g
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1070 0 1 {name=l269 lab=p4}
C {lab_pin.sym} 3180 1100 0 0 {name=l270 lab=a4g_b}
C {lab_pin.sym} 3220 1130 0 1 {name=l271 lab=p4}
C {lab_pin.sym} 3220 1100 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 900 0 0 {name=Msw_a4o
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 870 0 1 {name=l273 lab=vout}
C {lab_pin.sym} 3580 900 0 0 {name=l274 lab=a4o}
C {lab_pin.sym} 3620 930 0 1 {name=l275 lab=p4}
C {lab_pin.sym} 3620 900 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1100 0 0 {name=Mdm_a4o
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 1070 0 1 {name=l277 lab=p4}
C {lab_pin.sym} 3580 1100 0 0 {name=l278 lab=a4o_b}
C {lab_pin.sym} 3620 1130 0 1 {name=l279 lab=p4}
C {lab_pin.sym} 3620 1100 0 1 {name=l280 lab=vss}
T {Switches 0.6u/0.6u: gate swings to vdda, so L = 0.6u. Small to cut injection,
yet 6.4 kohm at 1.2 V and ss_cold settles 0.5 pF to 0.01% in 33 ns.
Dummies 0.3u/0.6u on the sensitive side: they cut the held error
on 0.5 pF from 4.8 mV to 0.14 mV} 0 1200 0 0 0.2 0.2 {}
T {Capacitors as 0.25 pF units of the common-centroid array: C1 to C4 0.5 pF, Cc 1 pF (DR5)} 0 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C1_1
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1570 0 1 {name=l281 lab=sum}
C {lab_pin.sym} 0 1630 0 1 {name=l282 lab=p1}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=C1_2
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 1570 0 1 {name=l283 lab=sum}
C {lab_pin.sym} 300 1630 0 1 {name=l284 lab=p1}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C2_1
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 1570 0 1 {name=l285 lab=sum}
C {lab_pin.sym} 600 1630 0 1 {name=l286 lab=p2}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=C2_2
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 1570 0 1 {name=l287 lab=sum}
C {lab_pin.sym} 900 1630 0 1 {name=l288 lab=p2}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C3_1
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 1570 0 1 {name=l289 lab=inn}
C {lab_pin.sym} 1200 1630 0 1 {name=l290 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=C3_2
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 1570 0 1 {name=l291 lab=inn}
C {lab_pin.sym} 1500 1630 0 1 {name=l292 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=C4_1
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 1570 0 1 {name=l293 lab=inn}
C {lab_pin.sym} 1800 1630 0 1 {name=l294 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=C4_2
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 1570 0 1 {name=l295 lab=inn}
C {lab_pin.sym} 2100 1630 0 1 {name=l296 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=Cc_1
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 1570 0 1 {name=l297 lab=inn}
C {lab_pin.sym} 2400 1630 0 1 {name=l298 lab=sum}
C {sg13g2_pr/cap_cmim.sym} 2700 1600 0 0 {name=Cc_2
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2700 1570 0 1 {name=l299 lab=inn}
C {lab_pin.sym} 2700 1630 0 1 {name=l300 lab=sum}
C {sg13g2_pr/cap_cmim.sym} 3000 1600 0 0 {name=Cc_3
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3000 1570 0 1 {name=l301 lab=inn}
C {lab_pin.sym} 3000 1630 0 1 {name=l302 lab=sum}
C {sg13g2_pr/cap_cmim.sym} 3300 1600 0 0 {name=Cc_4
model=cap_cmim
w=12.91u
l=12.91u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3300 1570 0 1 {name=l303 lab=inn}
C {lab_pin.sym} 3300 1630 0 1 {name=l304 lab=sum}
T {Units 12.91u x 12.91u, 0.25 pF each; top plates face sum and inn} 0 1700 0 0 0.2 0.2 {}
