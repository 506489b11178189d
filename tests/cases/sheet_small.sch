v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kept title} 0 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mkept
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -100 {lab=vdda}
N 20 630 20 900 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mdropped
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Dropped note
on two lines} 3000 0 0 0 0.2 0.2 {}
