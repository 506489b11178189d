v {xschem version=3.4.7 file_version=1.2}
G {}
V {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l"
template="w=0.5u l=0.35u"
}
S {}
E {}
T {Pixel source follower geometry by default (0.5/0.35 um).
Gate tied to drain, source and body on vss.} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=vg}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=vg}
C {iopin.sym} 20 30 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vss}
