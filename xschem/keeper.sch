v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref keeper} -200 -420 0 0 0.5 0.5 {}
T {Same device as the copier memory, so iref
waits at the refresh voltage of a cell} 460 -260 0 0 0.2 0.2 {}
T {Conducts while kp is low, which is also the
state the driver holds while vddl is down} 460 -60 0 0 0.2 0.2 {}
T {Half-size dummy on iref} 660 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -300 0 0 {name=p2 lab=iref}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=kp}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=kp_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=Mkeep
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 420 -170 0 0 {name=l2 lab=kept}
C {lab_pin.sym} 380 -200 0 0 {name=l3 lab=kept}
C {lab_pin.sym} 420 -200 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mswitch
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=kept}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=kp}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=Mswitch_dummy
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=kp_b}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdda}
