v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
P 4 5 -130 -180 130 -180 130 180 -130 180 -130 -180 {}
T {copier_cell} -125 -205 0 0 0.25 0.25 {}
T {@name} 60 -205 0 0 0.2 0.2 {}
L 4 0 -200 0 -180 {}
T {vdda} -12 -176 0 0 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdda dir=inout}
L 4 0 180 0 200 {}
T {vss} -10 156 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 -150 -140 -130 -140 {}
T {vcas} -125 -146 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=vcas dir=in}
L 4 -150 -110 -130 -110 {}
T {iref} -125 -116 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=iref dir=inout}
L 4 130 -20 150 -20 {}
T {out1} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=out1 dir=inout}
L 4 130 20 150 20 {}
T {out4} 125 14 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=out4 dir=inout}
L 4 -150 -60 -130 -60 {}
T {sa} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=sa dir=in}
L 4 -150 -40 -130 -40 {}
T {sa_b} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=sa_b dir=in}
L 4 -150 -20 -130 -20 {}
T {sb} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=sb dir=in}
L 4 -150 0 -130 0 {}
T {sb_b} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=sb_b dir=in}
L 4 -150 20 -130 20 {}
T {sr} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=sr dir=in}
L 4 -150 40 -130 40 {}
T {sr_b} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=sr_b dir=in}
L 4 -150 60 -130 60 {}
T {sc} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=sc dir=in}
L 4 -150 80 -130 80 {}
T {sc_b} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=sc_b dir=in}
L 4 -150 100 -130 100 {}
T {sd} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=sd dir=in}
L 4 -150 120 -130 120 {}
T {sd_b} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=sd_b dir=in}
