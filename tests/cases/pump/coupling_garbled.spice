* charge_pump, a cut from an extraction
.subckt charge_pump up up_b dn dn_b icp0 icp1 cp_en iref out vdd vss
X0 dn_k g_dn out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 dump vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 out cp_en 1.5e-15
Cw1 cp_en out 0.5f
Cw2 dump icp1
+ 2e-15
Cw3 icp1 dump 0.25f
Cw4 out vss ten
Cw5 dump up_b 3.0e-17
Cw6 iref icp1 4e-15
.ends
