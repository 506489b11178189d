v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l"
template="name=x1 w=0.5u l=0.35u"
}
B 5 -1.25 -21.25 1.25 -18.75 {name=vg dir=inout}
B 5 -1.25 18.75 1.25 21.25 {name=vss dir=inout}
