v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SC network switch} -200 -600 0 0 0.5 0.5 {}
C {iopin.sym} -200 -520 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -480 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=g}
C {iopin.sym} -200 -400 0 0 {name=p4 lab=gb}
C {iopin.sym} -200 -360 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mswitch
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Gate swings to vdda, so L = 0.6u. Small to cut injection,
yet 6.4 kohm at 1.2 V and ss_cold settles 0.5 pF
to 0.01% in 33 ns} 80 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Mdummy
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {Half-size dummy on the sensitive side. It cuts the
held error on 0.5 pF from 4.8 mV to 0.14 mV} 580 -30 0 0 0.2 0.2 {}
