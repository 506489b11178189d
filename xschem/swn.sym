v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {swn} -75 -105 0 0 0.25 0.25 {}
T {@name} 20 -105 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {a} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=a dir=inout}
L 4 80 -40 100 -40 {}
T {b} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=b dir=inout}
L 4 -100 0 -80 0 {}
T {g} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=g dir=in}
L 4 -100 40 -80 40 {}
T {gb} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gb dir=in}
L 4 0 80 0 100 {}
T {vss} -10 56 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
