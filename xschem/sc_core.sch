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
T {Amplifier} -40 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 300 0 0 {name=Mb1
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=Mb2
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=Mb3
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -460 0 0 {name=Mb4
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -460 0 0 {name=Ms
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -460 0 0 {name=Msd
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -460 0 0 {name=Mvc
l=5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=Mvn
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -460 0 0 {name=Mpab
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 140 0 0 {name=Mdn2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=Mdn1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -460 0 0 {name=Mdp1
l=1u
w=12.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=Mdp2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=Mnab
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -460 0 0 {name=Mt
l=2u
w=25u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=M1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -300 0 0 {name=M2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=Mpd1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 60 0 0 {name=Mpd2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M3
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 300 0 0 {name=M4
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -460 0 0 {name=Mtop
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -140 0 0 {name=Mcp
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -140 0 0 {name=Mcn
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 300 0 0 {name=Mbot
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -460 0 0 {name=Mpo
l=1u
w=100u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 300 0 0 {name=Mno
l=2u
w=80u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=Rb
w=1u
l=80u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 500 230 0 0 {name=Cs
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1920 90 0 0 {name=Rz
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1920 190 0 0 {name=Cm
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
N -40 -560 2200 -560 {lab=vdda}
N -40 420 2200 420 {lab=vss}
C {lab_pin.sym} -40 -560 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -40 420 0 0 {name=l2 lab=vss}
N 20 -490 20 -560 {lab=vdda}
N 180 -490 180 -560 {lab=vdda}
N 340 -490 340 -560 {lab=vdda}
N 500 -490 500 -560 {lab=vdda}
N 660 -490 660 -560 {lab=vdda}
N 860 -490 860 -560 {lab=vdda}
N 1020 -490 1020 -560 {lab=vdda}
N 1340 -490 1340 -560 {lab=vdda}
N 1660 -490 1660 -560 {lab=vdda}
N 2060 -490 2060 -560 {lab=vdda}
N 20 290 20 420 {lab=vss}
N 180 330 180 420 {lab=vss}
N 500 260 500 420 {lab=vss}
N 660 330 660 420 {lab=vss}
N 860 330 860 420 {lab=vss}
N 1020 330 1020 420 {lab=vss}
N 1220 330 1220 420 {lab=vss}
N 1460 330 1460 420 {lab=vss}
N 1660 330 1660 420 {lab=vss}
N 2060 330 2060 420 {lab=vss}
C {lab_pin.sym} 20 -460 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 180 -460 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 340 -460 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 500 -460 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 660 -460 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 860 -460 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 1020 -460 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 1020 -300 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 1220 -300 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 1340 -460 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 1460 -300 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1320 -100 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 1320 60 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1660 -460 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 1660 -140 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 2060 -460 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 20 140 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 860 140 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1460 300 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1660 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 -140 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2060 300 0 1 {name=l29 lab=vss}
N 20 -430 20 -380 {lab=vbp}
N 20 -380 20 110 {lab=vbp}
N -20 -460 -20 -380 {lab=vbp}
N -20 -380 20 -380 {lab=vbp}
C {lab_pin.sym} 20 -200 0 1 {name=l30 lab=vbp}
C {lab_pin.sym} -20 140 0 0 {name=l31 lab=vbn}
N 20 170 20 230 {lab=degen}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=degen}
C {lab_pin.sym} 140 -460 0 0 {name=l33 lab=vbp}
N 180 -430 180 -380 {lab=vbn}
N 180 -380 180 230 {lab=vbn}
N 180 230 180 270 {lab=vbn}
N 140 300 140 230 {lab=vbn}
N 140 230 180 230 {lab=vbn}
C {lab_pin.sym} 180 0 0 1 {name=l34 lab=vbn}
N 340 -430 340 -380 {lab=vbn}
N 340 -380 180 -380 {lab=vbn}
C {lab_pin.sym} 300 -460 0 0 {name=l35 lab=start}
C {lab_pin.sym} 460 -460 0 0 {name=l36 lab=vbp}
N 500 -430 500 200 {lab=start}
C {lab_pin.sym} 500 -300 0 1 {name=l37 lab=start}
N 660 -430 660 -380 {lab=vcas}
N 660 -380 660 270 {lab=vcas}
N 620 -460 620 -380 {lab=vcas}
N 620 -380 660 -380 {lab=vcas}
C {lab_pin.sym} 660 -100 0 1 {name=l38 lab=vcas}
C {lab_pin.sym} 620 300 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 820 -460 0 0 {name=l40 lab=vbp}
N 860 -430 860 60 {lab=ctrl_n}
N 860 60 860 110 {lab=ctrl_n}
N 820 140 820 60 {lab=ctrl_n}
N 820 60 860 60 {lab=ctrl_n}
C {lab_pin.sym} 860 -200 0 1 {name=l41 lab=ctrl_n}
N 860 170 860 220 {lab=stack_n}
N 860 220 860 270 {lab=stack_n}
N 820 300 820 220 {lab=stack_n}
N 820 220 860 220 {lab=stack_n}
C {lab_pin.sym} 860 195 0 1 {name=l42 lab=stack_n}
N 1020 -430 1020 -380 {lab=stack_p}
N 1020 -380 1020 -330 {lab=stack_p}
N 980 -460 980 -380 {lab=stack_p}
N 980 -380 1020 -380 {lab=stack_p}
C {lab_pin.sym} 1020 -410 0 1 {name=l43 lab=stack_p}
N 1020 -270 1020 -220 {lab=ctrl_p}
N 1020 -220 1020 270 {lab=ctrl_p}
N 980 -300 980 -220 {lab=ctrl_p}
N 980 -220 1020 -220 {lab=ctrl_p}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=ctrl_p}
C {lab_pin.sym} 980 300 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1300 -460 0 0 {name=l46 lab=vbp}
N 1340 -430 1340 -380 {lab=tail}
N 1220 -380 1340 -380 {lab=tail}
N 1340 -380 1460 -380 {lab=tail}
N 1220 -380 1220 -330 {lab=tail}
N 1460 -380 1460 -330 {lab=tail}
C {lab_pin.sym} 1400 -380 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1180 -300 0 0 {name=l48 lab=inn}
C {lab_pin.sym} 1420 -300 0 0 {name=l49 lab=inp}
N 1220 -270 1220 -70 {lab=load}
N 1220 -70 1220 90 {lab=load}
N 1220 90 1220 220 {lab=load}
N 1220 220 1220 270 {lab=load}
N 1180 300 1180 220 {lab=load}
N 1180 220 1220 220 {lab=load}
N 1220 220 1420 220 {lab=load}
N 1420 220 1420 300 {lab=load}
C {lab_pin.sym} 1220 -180 0 0 {name=l50 lab=load}
N 1220 -70 1320 -70 {lab=load}
N 1320 -130 1360 -130 {lab=load}
N 1360 -130 1360 -70 {lab=load}
N 1360 -70 1320 -70 {lab=load}
C {lab_pin.sym} 1280 -100 0 0 {name=l51 lab=vdda}
N 1220 90 1320 90 {lab=load}
N 1320 30 1360 30 {lab=load}
N 1360 30 1360 90 {lab=load}
N 1360 90 1320 90 {lab=load}
C {lab_pin.sym} 1280 60 0 0 {name=l52 lab=vdda}
N 1460 -270 1460 0 {lab=gate_n}
N 1460 0 1460 270 {lab=gate_n}
N 1460 0 1660 0 {lab=gate_n}
C {lab_pin.sym} 1620 -460 0 0 {name=l53 lab=vbp}
N 1660 -430 1660 -220 {lab=gate_p}
N 1660 -220 1660 -170 {lab=gate_p}
N 1660 -220 1820 -220 {lab=gate_p}
N 1820 -220 1820 -170 {lab=gate_p}
N 1820 -220 2020 -220 {lab=gate_p}
N 2020 -220 2020 -460 {lab=gate_p}
C {lab_pin.sym} 1660 -320 0 1 {name=l54 lab=gate_p}
C {lab_pin.sym} 1620 -140 0 0 {name=l55 lab=ctrl_p}
C {lab_pin.sym} 1780 -140 0 0 {name=l56 lab=ctrl_n}
N 1660 -110 1660 0 {lab=gate_n}
N 1660 0 1660 270 {lab=gate_n}
N 1820 -110 1820 0 {lab=gate_n}
N 1660 0 1820 0 {lab=gate_n}
N 1820 0 1920 0 {lab=gate_n}
N 1920 0 1920 60 {lab=gate_n}
C {lab_pin.sym} 1660 150 0 1 {name=l57 lab=gate_n}
C {lab_pin.sym} 1620 300 0 0 {name=l58 lab=vbn}
N 1920 120 1920 160 {lab=comp}
C {lab_pin.sym} 1920 140 0 1 {name=l59 lab=comp}
N 1920 220 1920 240 {lab=ao}
N 1920 240 2060 240 {lab=ao}
N 2060 -430 2060 0 {lab=ao}
N 2060 0 2060 240 {lab=ao}
N 2060 240 2060 270 {lab=ao}
N 2060 0 2200 0 {lab=ao}
C {lab_pin.sym} 2200 0 0 1 {name=l60 lab=ao}
C {lab_pin.sym} 2020 300 0 0 {name=l61 lab=gate_n}
T {Mb1 10u/4u: reference diode, Ib = 5 uA at tt; L = 4u, so
the vbn mirrors match at unequal VDS} 3900 -560 0 0 0.2 0.2 {}
T {Mb2 40u/4u: 4 x Mb1: the VGS difference across Rb sets Ib} 3900 -485 0 0 0.2 0.2 {}
T {Mb3 5u/2u: reference PMOS diode, gm/ID near 5
for mirror matching, sets vbp} 3900 -440 0 0 0.2 0.2 {}
T {Mb4 5u/2u: mirrors Ib into Mb1} 3900 -365 0 0 0.2 0.2 {}
T {Ms 1u/2u: start-up injector into vbn while start is low,
long L limits the kick to about 1.5 uA} 3900 -320 0 0 0.2 0.2 {}
T {Msd 1u/2u: pulls start to vdda once Ib flows, then
carries no current (Ms off, no static path)} 3900 -245 0 0 0.2 0.2 {}
T {Mvc 1u/5u: vcas branch: diode for the copier cascode
gates at 2 uA, keeps both copier devices saturated at every corner} 3900 -170 0 0 0.2 0.2 {}
T {Mvn 4u/4u: vcas branch: 0.4 x Mb1 sinks 2 uA} 3900 -95 0 0 0.2 0.2 {}
T {Mpab 5u/2u: feeds Ib into the NMOS stack} 3900 -50 0 0 0.2 0.2 {}
T {Mdn2 4u/1u: replica of Mcn at the same current} 3900 -5 0 0 0.2 0.2 {}
T {Mdn1 10u/2u: 1/8 replica of Mno: 40 uA quiescent output
current through the translinear loop} 3900 40 0 0 0.2 0.2 {}
T {Mdp1 12.5u/1u: 1/8 replica of Mpo} 3900 115 0 0 0.2 0.2 {}
T {Mdp2 10u/1u: replica of Mcp at the same current} 3900 160 0 0 0.2 0.2 {}
T {Mnab 10u/4u: sinks Ib from the PMOS stack} 3900 205 0 0 0.2 0.2 {}
T {Mt 25u/2u: tail 5 x Ib = 25 uA into Cm: slew
21 V/us at tt, 15 V/us at ss_cold} 3900 250 0 0 0.2 0.2 {}
T {M1 20u/1u: input pair, body at vdda raises |VT| so the
drain stays saturated with the input at 0.4 V;
gm = 100 uS gives GBW 16 MHz with Cm} 3900 325 0 0 0.2 0.2 {}
T {M2 20u/1u: matches M1} 3900 430 0 0 0.2 0.2 {}
T {Mpd1, Mpd2 10u/1u: off end fingers of the interdigitated pair,
so M1 and M2 see the same neighbours; both ends sit on load} 3900 475 0 0 0.2 0.2 {}
T {M3 10u/4u: mirror load, L = 4u for first-stage gain} 3900 550 0 0 0.2 0.2 {}
T {M4 10u/4u: matches M3} 3900 595 0 0 0.2 0.2 {}
T {Mtop 10u/2u: 2 x Ib into gate_p} 3900 640 0 0 0.2 0.2 {}
T {Mcp 10u/1u: floating class-AB control, Ib each;
Mcn and Mcp hold the gate_p to gate_n gap} 3900 685 0 0 0.2 0.2 {}
T {Mcn 4u/1u: floating class-AB control} 3900 760 0 0 0.2 0.2 {}
T {Mbot 20u/4u: 2 x Ib out of gate_n, L as Mb1 so it
matches Mtop and adds no offset} 3900 805 0 0 0.2 0.2 {}
T {Mpo 100u/1u: output pull-up, 40 uA quiescent at tt} 3900 880 0 0 0.2 0.2 {}
T {Mno 80u/2u: output pull-down, 40 uA quiescent; L = 2u
for gain (gate can see the full supply)} 3900 925 0 0 0.2 0.2 {}
T {Rb 1u x 80u: about 21 kohm, sets Ib = 5 uA at tt} 3900 1000 0 0 0.2 0.2 {}
T {Cs 8u x 8u: 96 fF holds start low during the
supply ramp} 3900 1045 0 0 0.2 0.2 {}
T {Rz 1u x 20u: nulling resistor, about 5.3 kohm (about 5 / gm2),
moves the zero past crossover} 3900 1120 0 0 0.2 0.2 {}
T {Cm 26u x 26u: Miller capacitor, 1 pF} 3900 1195 0 0 0.2 0.2 {}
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
