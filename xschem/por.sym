v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
B 5 -1.25 -21.25 1.25 -18.75 {name=vddl dir=inout}
B 5 -1.25 18.75 1.25 21.25 {name=vss dir=inout}
B 5 38.75 -1.25 41.25 1.25 {name=por_n dir=out}
T {@symname} -25 -6 0 0 0.2 0.2 {}
T {@name} 25 -35 0 0 0.2 0.2 {}
