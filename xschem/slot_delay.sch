v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC of 57 kohm and 150 fF into a buffer, so that a drv line's slow turn-off edge stays 3 ns ahead of the next slot's drv edge at ff_hot} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=110e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {220 squares of rppd, 57 kohm} 15 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
T {150 fF} 115 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 0 {name=p3 lab=mid}
C {lab_pin.sym} 100 30 0 0 {name=p4 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 0 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_ }
T {restores a sharp edge} 170 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 0 0 0 {name=p5 lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=p6 lab=out}
C {iopin.sym} -100 -60 0 0 {name=p7 lab=vddl}
C {iopin.sym} -100 -40 0 0 {name=p8 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p9 lab=in}
C {opin.sym} 300 0 0 0 {name=p10 lab=out}
