v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Copier cell} -200 -820 0 0 0.5 0.5 {}
T {Storage, 0.50 pF (0.45 pF at cap_bcs).
Refresh time constant 107 to 110 ns
with the 0.5 pF on iref.} 40 -680 0 0 0.2 0.2 {}
T {Sr: long and narrow for
low leakage while held} 300 -680 0 0 0.2 0.2 {}
T {Half-size dummies
on the storage node} 440 -680 0 0 0.2 0.2 {}
T {Memory device. 4u/4u puts 2 uA at an
overdrive of 0.32 to 0.37 V (gm near 10 uS),
so injected charge costs little current.} 700 -520 0 0 0.2 0.2 {}
T {Cascode on vcas, near weak inversion. With vcas from
a 1u/5u diode at 2 uA, memory and cascode both keep
over 0.2 V of VDS above VDSsat at every corner.
Its gate never meets the storage node.} 700 -380 0 0 0.2 0.2 {}
T {Sa: under 18 kohm at ss_cold,
so Ron x Cstore stays below 10 ns} 300 -300 0 0 0.2 0.2 {}
T {Sb: under 40 mV drop at 2.2 uA,
dummy on the iref side} 60 -30 0 0 0.2 0.2 {}
T {Sc, Sd: 2.3 kohm at 0.6 V, equal sizes
so out1 and out4 cells see the same drop.
Dummies on the DUT side.} 860 320 0 0 0.2 0.2 {}
C {iopin.sym} -200 -640 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -600 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -560 0 0 {name=p3 lab=vcas}
C {iopin.sym} -200 -520 0 0 {name=p4 lab=iref}
C {iopin.sym} -200 -480 0 0 {name=p5 lab=out1}
C {iopin.sym} -200 -440 0 0 {name=p6 lab=out4}
C {iopin.sym} -200 -400 0 0 {name=p7 lab=sa}
C {iopin.sym} -200 -360 0 0 {name=p8 lab=sa_b}
C {iopin.sym} -200 -320 0 0 {name=p9 lab=sb}
C {iopin.sym} -200 -280 0 0 {name=p10 lab=sb_b}
C {iopin.sym} -200 -240 0 0 {name=p11 lab=sr}
C {iopin.sym} -200 -200 0 0 {name=p12 lab=sr_b}
C {iopin.sym} -200 -160 0 0 {name=p13 lab=sc}
C {iopin.sym} -200 -120 0 0 {name=p14 lab=sc_b}
C {iopin.sym} -200 -80 0 0 {name=p15 lab=sd}
C {iopin.sym} -200 -40 0 0 {name=p16 lab=sd_b}
N 100 -740 1200 -740 {lab=vdda}
C {lab_pin.sym} 100 -740 0 0 {name=l1 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -460 0 0 {name=Mmem
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 660 -490 660 -740 {lab=vdda}
N 660 -430 660 -370 {lab=middle}
C {lab_pin.sym} 660 -400 0 1 {name=l2 lab=middle}
C {lab_pin.sym} 660 -460 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -340 0 0 {name=Mcas
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 660 -310 660 -240 {lab=drain}
C {lab_pin.sym} 620 -340 0 0 {name=l7 lab=vcas}
C {lab_pin.sym} 660 -340 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 220 -580 2 0 {name=Cstore
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X
}
N 220 -610 220 -740 {lab=vdda}
N 220 -550 220 -460 {lab=store}
N 220 -460 360 -460 {lab=store}
N 360 -460 500 -460 {lab=store}
N 500 -460 540 -460 {lab=store}
N 540 -460 620 -460 {lab=store}
C {lab_pin.sym} 580 -460 0 0 {name=l9 lab=store}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -340 0 0 {name=Msa
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 360 -370 360 -460 {lab=store}
N 360 -310 360 -240 {lab=drain}
C {lab_pin.sym} 320 -340 0 0 {name=l13 lab=sa_b}
C {lab_pin.sym} 360 -340 0 1 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -340 0 0 {name=Msa_dummy
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -370 500 -460 {lab=store}
N 500 -370 540 -370 {lab=store}
N 540 -370 540 -310 {lab=store}
N 540 -310 500 -310 {lab=store}
C {lab_pin.sym} 460 -340 0 0 {name=l17 lab=sa}
C {lab_pin.sym} 500 -340 0 1 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -580 0 0 {name=Msr
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 360 -610 360 -740 {lab=vdda}
N 360 -550 360 -460 {lab=store}
C {lab_pin.sym} 320 -580 0 0 {name=l21 lab=sr_b}
C {lab_pin.sym} 360 -580 0 1 {name=l22 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -580 0 0 {name=Msr_dummy
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -550 500 -460 {lab=store}
N 500 -550 540 -550 {lab=store}
N 540 -550 540 -610 {lab=store}
N 540 -610 500 -610 {lab=store}
C {lab_pin.sym} 460 -580 0 0 {name=l25 lab=sr}
C {lab_pin.sym} 500 -580 0 1 {name=l26 lab=vdda}
N 160 -240 360 -240 {lab=drain}
N 360 -240 660 -240 {lab=drain}
N 660 -240 800 -240 {lab=drain}
C {lab_pin.sym} 760 -240 0 1 {name=l6 lab=drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -140 0 0 {name=Msb
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 160 -170 160 -240 {lab=drain}
N 160 -110 160 -60 {lab=iref}
C {lab_pin.sym} 120 -140 0 0 {name=l29 lab=sb_b}
C {lab_pin.sym} 160 -140 0 1 {name=l30 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -140 0 0 {name=Msb_dummy
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 -110 300 -60 {lab=iref}
N 300 -110 340 -110 {lab=iref}
N 340 -110 340 -170 {lab=iref}
N 340 -170 300 -170 {lab=iref}
C {lab_pin.sym} 260 -140 0 0 {name=l33 lab=sb}
C {lab_pin.sym} 300 -140 0 1 {name=l34 lab=vdda}
N 20 -60 160 -60 {lab=iref}
N 160 -60 300 -60 {lab=iref}
C {lab_pin.sym} 20 -60 0 0 {name=l28 lab=iref}
N 800 -240 800 60 {lab=drain}
N 800 60 900 60 {lab=drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -120 0 0 {name=Msc
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 -240 900 -240 {lab=drain}
N 900 -240 900 -150 {lab=drain}
N 900 -90 900 -20 {lab=out1}
C {lab_pin.sym} 860 -120 0 0 {name=l37 lab=sc}
C {lab_pin.sym} 900 -120 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -120 0 0 {name=Msc_dummy
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -90 1020 -20 {lab=out1}
N 1020 -90 1060 -90 {lab=out1}
N 1060 -90 1060 -150 {lab=out1}
N 1060 -150 1020 -150 {lab=out1}
C {lab_pin.sym} 980 -120 0 0 {name=l41 lab=sc_b}
C {lab_pin.sym} 1020 -120 0 1 {name=l42 lab=vss}
N 900 -20 1020 -20 {lab=out1}
N 1020 -20 1200 -20 {lab=out1}
C {lab_pin.sym} 1200 -20 0 1 {name=l36 lab=out1}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 160 0 0 {name=Msd
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 60 900 130 {lab=drain}
N 900 190 900 260 {lab=out4}
C {lab_pin.sym} 860 160 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 900 160 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 0 {name=Msd_dummy
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 190 1020 260 {lab=out4}
N 1020 190 1060 190 {lab=out4}
N 1060 190 1060 130 {lab=out4}
N 1060 130 1020 130 {lab=out4}
C {lab_pin.sym} 980 160 0 0 {name=l49 lab=sd_b}
C {lab_pin.sym} 1020 160 0 1 {name=l50 lab=vss}
N 900 260 1020 260 {lab=out4}
N 1020 260 1200 260 {lab=out4}
C {lab_pin.sym} 1200 260 0 1 {name=l44 lab=out4}
