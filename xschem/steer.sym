v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {steer} -75 -105 0 0 0.25 0.25 {}
T {@name} 20 -105 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} -10 56 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {out} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=out dir=inout}
L 4 80 -60 100 -60 {}
T {vg} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vg dir=inout}
L 4 -100 -20 -80 -20 {}
T {to} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=to dir=in}
L 4 -100 0 -80 0 {}
T {to_b} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=to_b dir=in}
L 4 -100 20 -80 20 {}
T {dm} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=dm dir=in}
L 4 -100 40 -80 40 {}
T {dm_b} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dm_b dir=in}
