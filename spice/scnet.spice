* Switched-capacitor subtracting network

* C1 and C2 hang on the summing node sum, C3 and C4 on the amplifier input
* inn, and Cc joins the two. Top plates face sum and inn.
.subckt scnet vg vcm inn vout vss scm scm_b free free_b
+ a1g a1g_b a1o a1o_b a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b

* main capacitors, 0.5 pF each
xc1 sum p1 cap_cmim w=18.26u l=18.26u
xc2 sum p2 cap_cmim w=18.26u l=18.26u

* preliminary capacitors
xc3 inn p3 cap_cmim w=18.26u l=18.26u
xc4 inn p4 cap_cmim w=18.26u l=18.26u

* error store Cc, 1 pF
xcc inn sum cap_cmim w=25.82u l=25.82u

* amplifier reset: closed while free is low, so also while the drivers are unpowered
xsw_rst vout inn free_b free vss swn

* summing node to vcm
xsw_scm vcm sum scm scm_b vss swn

* plates to vg and to vout
xsw_a1g vg p1 a1g a1g_b vss swn
xsw_a1o vout p1 a1o a1o_b vss swn
xsw_a2g vg p2 a2g a2g_b vss swn
xsw_a2o vout p2 a2o a2o_b vss swn
xsw_a3g vg p3 a3g a3g_b vss swn
xsw_a3o vout p3 a3o a3o_b vss swn
xsw_a4g vg p4 a4g a4g_b vss swn
xsw_a4o vout p4 a4o a4o_b vss swn

* wire loads
xcw_sum sum vss cparasitic c=15f
xcw_inn inn vss cparasitic c=15f
xcw_vg vg vss cparasitic c=30f
xcw_vout vout vss cparasitic c=30f
.ends scnet
