pfd release from en low with ref running and fdiv stopped
.include "@HEADER@"
.include "@NETLIST@"

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* DETECTOR WITH ITS PUMP AS LOAD
.subckt release ref fdiv_src en up up_b dn dn_b phase_ok vdd
xf1 fdiv_src fdiv_n vdd 0 bench_inv
xf2 fdiv_n fdiv vdd 0 bench_inv
xpfd ref fdiv en up up_b dn dn_b phase_ok vdd 0 pfd
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vcp_en cp_en 0 {vdd}
vout out 0 {vdd/2}
iref iref 0 {20u*vdd/1.8}
xpump up up_b dn dn_b icp0 icp1 cp_en iref out vdd 0 charge_pump
* route from the detector, 4 fF on each drive as the top level carries it
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
.ends

.param tcyc=10n t0=2n error=3n
* en rises 2 ns into a high phase of ref, so a level must not be taken for an edge
.param ten={t0+3*tcyc+2n}
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {t0} 50p 50p {tcyc/2-50p} {tcyc})
xr1 ref_src ref_n vdd 0 bench_inv
xr2 ref_n ref vdd 0 bench_inv
ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
xe1 en_src en_n vdd 0 bench_inv
xe2 en_n en vdd 0 bench_inv

* fdiv starts after en, late by error in one case and early by error in the other
vlag lag_src 0 pulse(0 {vdd} {t0+4*tcyc+error} 50p 50p {tcyc/2-50p} {tcyc})
vlead lead_src 0 pulse(0 {vdd} {t0+4*tcyc-error} 50p 50p {tcyc/2-50p} {tcyc})
xlag ref lag_src en lag_up lag_up_b lag_dn lag_dn_b lag_ok vdd release
xlead ref lead_src en lead_up lead_up_b lead_dn lead_dn_b lead_ok vdd release

.option method=trap minbreak=1e-15
.option klu
.tran 5p {t0+7*tcyc} 0 10p

* HELD OFF WHILE en IS LOW
.meas tran lag_up_held max v(lag_up) from={t0} to={ten}
.meas tran lag_dn_held max v(lag_dn) from={t0} to={ten}
.meas tran lead_up_held max v(lead_up) from={t0} to={ten}
.meas tran lead_dn_held max v(lead_dn) from={t0} to={ten}
.meas tran lag_ok_held max v(lag_ok) from={t0+tcyc} to={ten}

* FIRST PULSES AFTER en, WIDTHS WHERE THE PUMP TURNS
.meas tran lag_up_a when v(lag_up)=v(lag_up_b) td={ten} cross=1
.meas tran lag_up_z when v(lag_up)=v(lag_up_b) td={ten} cross=2
.meas tran lag_dn_a when v(lag_dn)=v(lag_dn_b) td={ten} cross=1
.meas tran lag_dn_z when v(lag_dn)=v(lag_dn_b) td={ten} cross=2
.meas tran lead_up_a when v(lead_up)=v(lead_up_b) td={ten} cross=1
.meas tran lead_up_z when v(lead_up)=v(lead_up_b) td={ten} cross=2
.meas tran lead_dn_a when v(lead_dn)=v(lead_dn_b) td={ten} cross=1
.meas tran lead_dn_z when v(lead_dn)=v(lead_dn_b) td={ten} cross=2
.meas tran lag_up_first param='lag_up_z-lag_up_a'
.meas tran lag_dn_first param='lag_dn_z-lag_dn_a'
.meas tran lead_up_first param='lead_up_z-lead_up_a'
.meas tran lead_dn_first param='lead_dn_z-lead_dn_a'
.meas tran lag_up_start param='lag_up_a-(t0+4*tcyc)'
.meas tran lead_dn_start param='lead_dn_a-(t0+4*tcyc-error)'
.meas tran true_error param='error'

* STEADY PAIRING, TWO CYCLES LATER
.meas tran lag_up_c when v(lag_up)=v(lag_up_b) td={t0+6*tcyc-1n} cross=1
.meas tran lag_up_d when v(lag_up)=v(lag_up_b) td={t0+6*tcyc-1n} cross=2
.meas tran lag_up_steady param='lag_up_d-lag_up_c'
.meas tran lag_ok_after find v(lag_ok) at={t0+7*tcyc-1n}
.end
