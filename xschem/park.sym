v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {park} -75 -85 0 0 0.25 0.25 {}
T {@name} 20 -85 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdda} -12 -56 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
L 4 0 60 0 80 {}
T {vss} -10 36 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 80 0 100 0 {}
T {vg} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vg dir=inout}
L 4 -100 -20 -80 -20 {}
T {pk} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pk dir=in}
