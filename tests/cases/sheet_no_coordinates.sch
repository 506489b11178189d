v {xschem version=3.4.7 file_version=1.2}
C {sg13g2_pr/sg13_hv_nmos.sym} left 0 0 0 {name=Mbad}
