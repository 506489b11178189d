v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -20 -80 -20 -40 {}
L 4 -20 40 -20 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 20 20 20 80 {}
B 5 -21.25 -81.25 -18.75 -78.75 {name=vdda dir=inout}
B 5 -21.25 78.75 -18.75 81.25 {name=vss dir=inout}
B 5 -81.25 18.75 -78.75 21.25 {name=inp dir=in}
B 5 -81.25 -21.25 -78.75 -18.75 {name=inn dir=in}
B 5 78.75 -1.25 81.25 1.25 {name=out dir=out}
B 5 18.75 78.75 21.25 81.25 {name=vcas dir=out}
T {vdda} -15 -80 0 0 0.2 0.2 {}
T {vss} -15 65 0 0 0.2 0.2 {}
T {+} -55 10 0 0 0.25 0.25 {}
T {-} -55 -30 0 0 0.25 0.25 {}
T {inp} -110 10 0 0 0.2 0.2 {}
T {inn} -110 -30 0 0 0.2 0.2 {}
T {out} 65 -15 0 0 0.2 0.2 {}
T {vcas} 25 65 0 0 0.2 0.2 {}
T {@name} -20 -110 0 0 0.2 0.2 {}
T {@symname} -20 90 0 0 0.2 0.2 {}
