v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {lsh} -75 -105 0 0 0.25 0.25 {}
T {@name} 20 -105 0 0 0.2 0.2 {}
L 4 -40 -100 -40 -80 {}
T {vdda} -50 -76 0 0 0.2 0.2 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdda dir=inout}
L 4 40 -100 40 -80 {}
T {vddl} 30 -76 0 0 0.2 0.2 {}
B 5 37.5 -102.5 42.5 -97.5 {name=vddl dir=inout}
L 4 0 80 0 100 {}
T {vss} -10 56 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {in} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
L 4 80 -40 100 -40 {}
T {ph} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ph dir=out}
L 4 80 0 100 0 {}
T {phb} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=phb dir=out}
