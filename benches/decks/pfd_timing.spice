pfd reset pulse, dead zone, path match and phase window
.include "@HEADER@"
.include "@NETLIST@"

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.param tcyc=8n t0=2n
vdd vdd 0 {vdd}
vss vss 0 0
* en low until just before the first edge, so both flops start clear
ven en 0 pwl(0 0 {t0-1n} 0 {t0-0.95n} {vdd})

* FDIV OFFSET PER CYCLE
* 0 and 1 level, 2 to 5 dead zone (+-2 ps, +-5 ps), 6 lag of 2 ns, 7 lag of 0.4 ns, 8 lead of 2 ns, 9 lead of 0.4 ns
vfdiv fdiv_src 0 pwl(
+ 0 0
+ {t0+0*tcyc} 0 {t0+0*tcyc+50p} {vdd} {t0+0*tcyc+4n} {vdd} {t0+0*tcyc+4.05n} 0
+ {t0+1*tcyc} 0 {t0+1*tcyc+50p} {vdd} {t0+1*tcyc+4n} {vdd} {t0+1*tcyc+4.05n} 0
+ {t0+2*tcyc+2p} 0 {t0+2*tcyc+52p} {vdd} {t0+2*tcyc+4n} {vdd} {t0+2*tcyc+4.05n} 0
+ {t0+3*tcyc-2p} 0 {t0+3*tcyc+48p} {vdd} {t0+3*tcyc+4n} {vdd} {t0+3*tcyc+4.05n} 0
+ {t0+4*tcyc+5p} 0 {t0+4*tcyc+55p} {vdd} {t0+4*tcyc+4n} {vdd} {t0+4*tcyc+4.05n} 0
+ {t0+5*tcyc-5p} 0 {t0+5*tcyc+45p} {vdd} {t0+5*tcyc+4n} {vdd} {t0+5*tcyc+4.05n} 0
+ {t0+6*tcyc+2n} 0 {t0+6*tcyc+2.05n} {vdd} {t0+6*tcyc+5n} {vdd} {t0+6*tcyc+5.05n} 0
+ {t0+7*tcyc+0.4n} 0 {t0+7*tcyc+0.45n} {vdd} {t0+7*tcyc+4n} {vdd} {t0+7*tcyc+4.05n} 0
+ {t0+8*tcyc-2n} 0 {t0+8*tcyc-1.95n} {vdd} {t0+8*tcyc+2n} {vdd} {t0+8*tcyc+2.05n} 0
+ {t0+9*tcyc-0.4n} 0 {t0+9*tcyc-0.35n} {vdd} {t0+9*tcyc+3n} {vdd} {t0+9*tcyc+3.05n} 0
+ )

vref ref_rep 0 pulse(0 {vdd} {t0} 50p 50p {tcyc/2-50p} {tcyc})
xr1 ref_rep ref_n vdd vss bench_inv
xr2 ref_n ref vdd vss bench_inv
xf1 fdiv_src fdiv_n vdd vss bench_inv
xf2 fdiv_n fdiv vdd vss bench_inv

xpfd ref fdiv en up up_b dn dn_b phase_ok vdd vss pfd

* PUMP AS LOAD
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vcp_en cp_en 0 {vdd}
vout out 0 {vdd/2}
iref iref 0 {20u*vdd/1.8}
xpump up up_b dn dn_b icp0 icp1 cp_en iref out vdd vss charge_pump
* route from the detector, 4 fF on each drive as the top level carries it
croute_up up vss 4f
croute_up_b up_b vss 4f
croute_dn dn vss 4f
croute_dn_b dn_b vss 4f

.option method=trap minbreak=1e-15
.option klu
.tran 5p {t0+10*tcyc} 0 5p

* STEERING WIDTHS PER CYCLE
* Each half of the pump turns where its two gate drives cross, so widths are taken there.
.meas tran up_a0 when v(up)=v(up_b) td={t0+0*tcyc-1n} cross=1
.meas tran up_b0 when v(up)=v(up_b) td={t0+0*tcyc-1n} cross=2
.meas tran dn_a0 when v(dn)=v(dn_b) td={t0+0*tcyc-1n} cross=1
.meas tran dn_b0 when v(dn)=v(dn_b) td={t0+0*tcyc-1n} cross=2
.meas tran up_a1 when v(up)=v(up_b) td={t0+1*tcyc-1n} cross=1
.meas tran up_b1 when v(up)=v(up_b) td={t0+1*tcyc-1n} cross=2
.meas tran dn_a1 when v(dn)=v(dn_b) td={t0+1*tcyc-1n} cross=1
.meas tran dn_b1 when v(dn)=v(dn_b) td={t0+1*tcyc-1n} cross=2
.meas tran up_a2 when v(up)=v(up_b) td={t0+2*tcyc-1n} cross=1
.meas tran up_b2 when v(up)=v(up_b) td={t0+2*tcyc-1n} cross=2
.meas tran dn_a2 when v(dn)=v(dn_b) td={t0+2*tcyc-1n} cross=1
.meas tran dn_b2 when v(dn)=v(dn_b) td={t0+2*tcyc-1n} cross=2
.meas tran up_a3 when v(up)=v(up_b) td={t0+3*tcyc-1n} cross=1
.meas tran up_b3 when v(up)=v(up_b) td={t0+3*tcyc-1n} cross=2
.meas tran dn_a3 when v(dn)=v(dn_b) td={t0+3*tcyc-1n} cross=1
.meas tran dn_b3 when v(dn)=v(dn_b) td={t0+3*tcyc-1n} cross=2
.meas tran up_a4 when v(up)=v(up_b) td={t0+4*tcyc-1n} cross=1
.meas tran up_b4 when v(up)=v(up_b) td={t0+4*tcyc-1n} cross=2
.meas tran dn_a4 when v(dn)=v(dn_b) td={t0+4*tcyc-1n} cross=1
.meas tran dn_b4 when v(dn)=v(dn_b) td={t0+4*tcyc-1n} cross=2
.meas tran up_a5 when v(up)=v(up_b) td={t0+5*tcyc-1n} cross=1
.meas tran up_b5 when v(up)=v(up_b) td={t0+5*tcyc-1n} cross=2
.meas tran dn_a5 when v(dn)=v(dn_b) td={t0+5*tcyc-1n} cross=1
.meas tran dn_b5 when v(dn)=v(dn_b) td={t0+5*tcyc-1n} cross=2
.meas tran up_w0 param='up_b0-up_a0'
.meas tran dn_w0 param='dn_b0-dn_a0'
.meas tran up_w1 param='up_b1-up_a1'
.meas tran dn_w1 param='dn_b1-dn_a1'
.meas tran up_w2 param='up_b2-up_a2'
.meas tran dn_w2 param='dn_b2-dn_a2'
.meas tran up_w3 param='up_b3-up_a3'
.meas tran dn_w3 param='dn_b3-dn_a3'
.meas tran up_w4 param='up_b4-up_a4'
.meas tran dn_w4 param='dn_b4-dn_a4'
.meas tran up_w5 param='up_b5-up_a5'
.meas tran dn_w5 param='dn_b5-dn_a5'

* CHARGE INTO THE HELD OUTPUT AT ZERO ERROR
.meas tran q_level integ i(vout) from={t0-1n} to={t0+2*tcyc-1n}

* PATH DELAYS, EACH INPUT ALONE
.meas tran up_delay trig v(ref) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1 targ v(up) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1
.meas tran up_b_delay trig v(ref) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1 targ v(up_b) val={vdd/2} td={t0+6*tcyc-0.5n} fall=1
.meas tran up_turn_at when v(up)=v(up_b) td={t0+6*tcyc-0.5n} cross=1
.meas tran up_edge_at when v(ref)={vdd/2} td={t0+6*tcyc-0.5n} rise=1
.meas tran up_turn param='up_turn_at-up_edge_at'
.meas tran dn_delay trig v(fdiv) val={vdd/2} td={t0+8*tcyc-2.5n} rise=1 targ v(dn) val={vdd/2} td={t0+8*tcyc-2.5n} rise=1
.meas tran dn_b_delay trig v(fdiv) val={vdd/2} td={t0+8*tcyc-2.5n} rise=1 targ v(dn_b) val={vdd/2} td={t0+8*tcyc-2.5n} fall=1
.meas tran dn_turn_at when v(dn)=v(dn_b) td={t0+8*tcyc-2.5n} cross=1
.meas tran dn_edge_at when v(fdiv)={vdd/2} td={t0+8*tcyc-2.5n} rise=1
.meas tran dn_turn param='dn_turn_at-dn_edge_at'

* PHASE WINDOW: SAMPLE DELAY FROM THE FIRST EDGE, AND VERDICTS AT THE END OF EACH CYCLE
.meas tran ok_delay_lag trig v(ref) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1 targ v(xpfd.sample) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1
.meas tran ok_delay_lead trig v(fdiv) val={vdd/2} td={t0+8*tcyc-2.5n} rise=1 targ v(xpfd.sample) val={vdd/2} td={t0+8*tcyc-2.5n} rise=1
.meas tran ok_window trig v(xpfd.any) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1 targ v(xpfd.sample) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1
.meas tran ok_level find v(phase_ok) at={t0+6*tcyc-0.5n}
.meas tran ok_lag find v(phase_ok) at={t0+7*tcyc-0.5n}
.meas tran ok_small_lag find v(phase_ok) at={t0+8*tcyc-2.5n}
.meas tran ok_lead find v(phase_ok) at={t0+9*tcyc-1n}
.meas tran ok_small_lead find v(phase_ok) at={t0+10*tcyc-0.5n}
.end
