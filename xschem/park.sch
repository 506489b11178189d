v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DUT node park} -200 -420 0 0 0.5 0.5 {}
T {Sets the current with its gate at vss, 1.3 to 2.8 uA
into vg at 0.45 V from vdda = 3.0 to 3.6 V and
-20 to 85 C (1.96 uA at tt)} 460 -260 0 0 0.2 0.2 {}
T {On the vg side: with the switch on the vdda side,
the long device's channel drew its charge partly from
vg as it formed and took vg 0.1 to 0.26 V below ground.
Here mid waits at vdda and its charge lifts vg as the
switch closes. NMOS with no dummy, so closing only lifts
vg: lsh moves phb before ph, and a PMOS switch on phb with
its dummy on ph pushed vg 0.35 mV below ground first.
Off while pk is low (en low). In the vdda ramp, until
the drivers' latches resolve, pk follows vdda to 1.4 V} 460 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -300 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=vg}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=pk}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=Mlimit
l=15u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 420 -170 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 380 -200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mswitch
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=pk}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
