v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DUT steering} -200 -520 0 0 0.5 0.5 {}
T {To the DUT. Under 620 ohm up to 0.7 V at
ss_cold and ff_hot, so the 6 uA between I2
and I1 costs under 4 mV} 460 -270 0 0 0.2 0.2 {}
T {Half-size dummy on out, not on vg: a dummy on vg
released its charge onto the floating DUT node
at the first closure and took vg 70 mV below ground
(ff_hot); out is held by the dump whenever to moves} 660 -270 0 0 0.2 0.2 {}
T {To the dump, sized like the DUT switch
so that the out node sees the same charge} 460 30 0 0 0.2 0.2 {}
T {Half-size dummy on out} 660 30 0 0 0.2 0.2 {}
T {Dump. Wide, in weak inversion, so it sits about
0.2 V above the DUT at 2 to 8 uA (0.50 to 0.76 V)} 460 300 0 0 0.2 0.2 {}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -400 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=to}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=to_b}
C {iopin.sym} -200 -240 0 0 {name=p6 lab=dm}
C {iopin.sym} -200 -200 0 0 {name=p7 lab=dm_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=Mto
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l1 lab=out}
C {lab_pin.sym} 420 -170 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 380 -200 0 0 {name=l3 lab=to}
C {lab_pin.sym} 420 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=Mto_dummy
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 0 {name=l5 lab=out}
C {lab_pin.sym} 620 -170 0 0 {name=l6 lab=out}
C {lab_pin.sym} 580 -200 0 0 {name=l7 lab=to_b}
C {lab_pin.sym} 620 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=Mdm
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} 420 130 0 0 {name=l10 lab=dump}
C {lab_pin.sym} 380 100 0 0 {name=l11 lab=dm}
C {lab_pin.sym} 420 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=Mdm_dummy
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 620 130 0 0 {name=l14 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l15 lab=dm_b}
C {lab_pin.sym} 620 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 350 0 0 {name=Mdump
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 320 0 0 {name=l17 lab=dump}
C {lab_pin.sym} 420 380 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 350 0 0 {name=l19 lab=dump}
C {lab_pin.sym} 420 350 0 0 {name=l20 lab=vss}
