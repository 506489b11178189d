* sc_core, a cut-down extraction for the line load tests
.subckt sc_core vdda vss vg vcm inp vcas ao vout inn sum scm scm_b free free_b a1g a1g_b a1o a1o_b a2g a2g_b
+ a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b
X0 vg scm p1 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X1 p1 scm_b p1 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw0 scm scm_b 11f
Cw1 scm vss 1.0e-14
Cw2 scm_b vss 5f
Cw3 scm vout 0.5f
X2 vg free p2 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X3 p2 free_b p2 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw4 free free_b 12f
Cw5 free vss 1.0e-14
Cw6 free_b vss 5f
Cw7 free vout 0.5f
X4 vg a1g p3 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X5 p3 a1g_b p3 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw8 a1g a1g_b 13f
Cw9 a1g vss 1.0e-14
Cw10 a1g_b vss 5f
Cw11 a1g vout 0.5f
X6 vg a1o p4 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X7 p4 a1o_b p4 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw12 a1o a1o_b 14f
Cw13 a1o vss 1.0e-14
Cw14 a1o_b vss 5f
Cw15 a1o vout 0.5f
X8 vg a2g p5 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X9 p5 a2g_b p5 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw16 a2g a2g_b 15f
Cw17 a2g vss 1.0e-14
Cw18 a2g_b vss 5f
Cw19 a2g vout 0.5f
X10 vg a2o p6 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X11 p6 a2o_b p6 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw20 a2o a2o_b 16f
Cw21 a2o vss 1.0e-14
Cw22 a2o_b vss 5f
Cw23 a2o vout 0.5f
X12 vg a3g p7 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X13 p7 a3g_b p7 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw24 a3g a3g_b 17f
Cw25 a3g vss 1.0e-14
Cw26 a3g_b vss 5f
Cw27 a3g vout 0.5f
X14 vg a3o p8 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X15 p8 a3o_b p8 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw28 a3o a3o_b 18f
Cw29 a3o vss 1.0e-14
Cw30 a3o_b vss 5f
Cw31 a3o vout 0.5f
X16 vg a4g p9 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X17 p9 a4g_b p9 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw32 a4g a4g_b 19f
Cw33 a4g vss 1.0e-14
Cw34 a4g_b vss 5f
Cw35 a4g vout 0.5f
X18 vg a4o p10 vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X19 p10 a4o_b p10 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.6u pre_layout=0
Cw36 a4o a4o_b 20f
Cw37 a4o vss 1.0e-14
Cw38 a4o_b vss 5f
Cw39 a4o vout 0.5f
X20 inn sum cap_cmim l=12.91u w=12.91u
Rfloat0 net_1 0 1e15
.ends sc_core
