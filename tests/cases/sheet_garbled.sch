v {xschem version=3.4.7 file_version=1.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mcut
l=1u
w=1u
