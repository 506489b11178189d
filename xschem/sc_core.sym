v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
P 4 5 -100 -20 100 -20 100 420 -100 420 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdda dir=inout}
T {vdda} -95 -5 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
T {vss} -95 15 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vg dir=inout}
T {vg} -95 35 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vcm dir=inout}
T {vcm} -95 55 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=inp dir=inout}
T {inp} -95 75 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcas dir=inout}
T {vcas} -95 95 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ao dir=inout}
T {ao} -95 115 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vout dir=inout}
T {vout} -95 135 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=inn dir=inout}
T {inn} -95 155 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=sum dir=inout}
T {sum} -95 175 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=scm dir=in}
T {scm} 95 -5 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=scm_b dir=in}
T {scm_b} 95 15 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=free dir=in}
T {free} 95 35 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=free_b dir=in}
T {free_b} 95 55 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=a1g dir=in}
T {a1g} 95 75 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=a1g_b dir=in}
T {a1g_b} 95 95 0 1 0.15 0.15 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=a1o dir=in}
T {a1o} 95 115 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=a1o_b dir=in}
T {a1o_b} 95 135 0 1 0.15 0.15 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=a2g dir=in}
T {a2g} 95 155 0 1 0.15 0.15 {}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=a2g_b dir=in}
T {a2g_b} 95 175 0 1 0.15 0.15 {}
L 4 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=a2o dir=in}
T {a2o} 95 195 0 1 0.15 0.15 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=a2o_b dir=in}
T {a2o_b} 95 215 0 1 0.15 0.15 {}
L 4 100 240 120 240 {}
B 5 117.5 237.5 122.5 242.5 {name=a3g dir=in}
T {a3g} 95 235 0 1 0.15 0.15 {}
L 4 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=a3g_b dir=in}
T {a3g_b} 95 255 0 1 0.15 0.15 {}
L 4 100 280 120 280 {}
B 5 117.5 277.5 122.5 282.5 {name=a3o dir=in}
T {a3o} 95 275 0 1 0.15 0.15 {}
L 4 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=a3o_b dir=in}
T {a3o_b} 95 295 0 1 0.15 0.15 {}
L 4 100 320 120 320 {}
B 5 117.5 317.5 122.5 322.5 {name=a4g dir=in}
T {a4g} 95 315 0 1 0.15 0.15 {}
L 4 100 340 120 340 {}
B 5 117.5 337.5 122.5 342.5 {name=a4g_b dir=in}
T {a4g_b} 95 335 0 1 0.15 0.15 {}
L 4 100 360 120 360 {}
B 5 117.5 357.5 122.5 362.5 {name=a4o dir=in}
T {a4o} 95 355 0 1 0.15 0.15 {}
L 4 100 380 120 380 {}
B 5 117.5 377.5 122.5 382.5 {name=a4o_b dir=in}
T {a4o_b} 95 375 0 1 0.15 0.15 {}
T {@name} -100 -45 0 0 0.2 0.2 {}
T {@symname} 0 -45 0 0 0.2 0.2 {}
