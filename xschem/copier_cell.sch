v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Copier cell} -200 -720 0 0 0.5 0.5 {}
T {Memory device. 4u/4u puts 2 uA at an overdrive of 0.32 to 0.37 V
(gm near 10 uS), so injected charge costs little current.} 460 -360 0 0 0.2 0.2 {}
T {Cascode on vcas, near weak inversion. With vcas from a 1u/5u
diode at 2 uA, memory and cascode both keep over 0.2 V of
VDS above VDSsat at every corner. Its gate never meets the
storage node.} 460 -140 0 0 0.2 0.2 {}
T {Storage, 0.50 pF (0.45 pF at cap_bcs).
Refresh time constant 107 to 110 ns
with the 0.5 pF on iref.} -20 -420 0 0 0.2 0.2 {}
T {Sa: under 18 kohm at ss_cold,
so Ron x Cstore stays below 10 ns} 760 -370 0 0 0.2 0.2 {}
T {Half-size dummy on the
storage node} 960 -370 0 0 0.2 0.2 {}
T {Sr: long and narrow for
low leakage while held} 760 -620 0 0 0.2 0.2 {}
T {Sb: under 40 mV drop at 2.2 uA,
dummy on the iref side} 760 -120 0 0 0.2 0.2 {}
T {Sc, Sd: 2.3 kohm at 0.6 V, equal sizes
so out1 and out4 cells see the same drop.
Dummies on the DUT side.} 760 130 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=Mmem
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 420 -270 0 0 {name=l2 lab=middle}
C {lab_pin.sym} 380 -300 0 0 {name=l3 lab=store}
C {lab_pin.sym} 420 -300 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=Mcas
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 0 {name=l5 lab=middle}
C {lab_pin.sym} 420 -70 0 0 {name=l6 lab=drain}
C {lab_pin.sym} 380 -100 0 0 {name=l7 lab=vcas}
C {lab_pin.sym} 420 -100 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=Cstore
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -330 0 0 {name=l9 lab=store}
C {lab_pin.sym} 100 -270 0 0 {name=l10 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=Msa
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l11 lab=store}
C {lab_pin.sym} 720 -270 0 0 {name=l12 lab=drain}
C {lab_pin.sym} 680 -300 0 0 {name=l13 lab=sa_b}
C {lab_pin.sym} 720 -300 0 0 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=Msa_dummy
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 0 {name=l15 lab=store}
C {lab_pin.sym} 920 -270 0 0 {name=l16 lab=store}
C {lab_pin.sym} 880 -300 0 0 {name=l17 lab=sa}
C {lab_pin.sym} 920 -300 0 0 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -550 0 0 {name=Msr
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -580 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 720 -520 0 0 {name=l20 lab=store}
C {lab_pin.sym} 680 -550 0 0 {name=l21 lab=sr_b}
C {lab_pin.sym} 720 -550 0 0 {name=l22 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -550 0 0 {name=Msr_dummy
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -580 0 0 {name=l23 lab=store}
C {lab_pin.sym} 920 -520 0 0 {name=l24 lab=store}
C {lab_pin.sym} 880 -550 0 0 {name=l25 lab=sr}
C {lab_pin.sym} 920 -550 0 0 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -50 0 0 {name=Msb
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -80 0 0 {name=l27 lab=drain}
C {lab_pin.sym} 720 -20 0 0 {name=l28 lab=iref}
C {lab_pin.sym} 680 -50 0 0 {name=l29 lab=sb_b}
C {lab_pin.sym} 720 -50 0 0 {name=l30 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -50 0 0 {name=Msb_dummy
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -80 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 920 -20 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 880 -50 0 0 {name=l33 lab=sb}
C {lab_pin.sym} 920 -50 0 0 {name=l34 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=Msc
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 220 0 0 {name=l35 lab=drain}
C {lab_pin.sym} 720 280 0 0 {name=l36 lab=out1}
C {lab_pin.sym} 680 250 0 0 {name=l37 lab=sc}
C {lab_pin.sym} 720 250 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=Msc_dummy
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 220 0 0 {name=l39 lab=out1}
C {lab_pin.sym} 920 280 0 0 {name=l40 lab=out1}
C {lab_pin.sym} 880 250 0 0 {name=l41 lab=sc_b}
C {lab_pin.sym} 920 250 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 450 0 0 {name=Msd
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 420 0 0 {name=l43 lab=drain}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=out4}
C {lab_pin.sym} 680 450 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 720 450 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=Msd_dummy
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 420 0 0 {name=l47 lab=out4}
C {lab_pin.sym} 920 480 0 0 {name=l48 lab=out4}
C {lab_pin.sym} 880 450 0 0 {name=l49 lab=sd_b}
C {lab_pin.sym} 920 450 0 0 {name=l50 lab=vss}
