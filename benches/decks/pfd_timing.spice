pfd reset pulse, dead zone and path match
.include "@HEADER@"
.include "@NETLIST@"

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.param tcyc=5n t0=2n
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* ref every tcyc, fdiv offset by a different step each cycle
vfdiv fdiv_src 0 pwl(
+ 0 0
+ {t0+0*tcyc} 0 {t0+0*tcyc+50p} {vdd} {t0+0*tcyc+2.2n} {vdd} {t0+0*tcyc+2.25n} 0
+ {t0+1*tcyc} 0 {t0+1*tcyc+50p} {vdd} {t0+1*tcyc+2.2n} {vdd} {t0+1*tcyc+2.25n} 0
+ {t0+2*tcyc+2p} 0 {t0+2*tcyc+52p} {vdd} {t0+2*tcyc+2.2n} {vdd} {t0+2*tcyc+2.25n} 0
+ {t0+3*tcyc-2p} 0 {t0+3*tcyc+48p} {vdd} {t0+3*tcyc+2.2n} {vdd} {t0+3*tcyc+2.25n} 0
+ {t0+4*tcyc+5p} 0 {t0+4*tcyc+55p} {vdd} {t0+4*tcyc+2.2n} {vdd} {t0+4*tcyc+2.25n} 0
+ {t0+5*tcyc-5p} 0 {t0+5*tcyc+45p} {vdd} {t0+5*tcyc+2.2n} {vdd} {t0+5*tcyc+2.25n} 0
+ {t0+6*tcyc+2n} 0 {t0+6*tcyc+2.05n} {vdd} {t0+6*tcyc+3.2n} {vdd} {t0+6*tcyc+3.25n} 0
+ {t0+7*tcyc-1n} 0 {t0+7*tcyc-0.95n} {vdd} {t0+7*tcyc+1.5n} {vdd} {t0+7*tcyc+1.55n} 0
+ )

vref ref_rep 0 pulse(0 {vdd} {t0} 50p 50p {2.5n-50p} {tcyc})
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

.option method=trap xmu=0.49
.tran 5p {t0+8*tcyc} 0 5p

* PULSE WIDTHS PER CYCLE
.meas tran up_w0 trig v(up) val={vdd/2} td={t0+0*tcyc-1n} rise=1 targ v(up) val={vdd/2} td={t0+0*tcyc-1n} fall=1
.meas tran dn_w0 trig v(dn) val={vdd/2} td={t0+0*tcyc-1n} rise=1 targ v(dn) val={vdd/2} td={t0+0*tcyc-1n} fall=1
.meas tran up_w1 trig v(up) val={vdd/2} td={t0+1*tcyc-1n} rise=1 targ v(up) val={vdd/2} td={t0+1*tcyc-1n} fall=1
.meas tran dn_w1 trig v(dn) val={vdd/2} td={t0+1*tcyc-1n} rise=1 targ v(dn) val={vdd/2} td={t0+1*tcyc-1n} fall=1
.meas tran up_w2 trig v(up) val={vdd/2} td={t0+2*tcyc-1n} rise=1 targ v(up) val={vdd/2} td={t0+2*tcyc-1n} fall=1
.meas tran dn_w2 trig v(dn) val={vdd/2} td={t0+2*tcyc-1n} rise=1 targ v(dn) val={vdd/2} td={t0+2*tcyc-1n} fall=1
.meas tran up_w3 trig v(up) val={vdd/2} td={t0+3*tcyc-1n} rise=1 targ v(up) val={vdd/2} td={t0+3*tcyc-1n} fall=1
.meas tran dn_w3 trig v(dn) val={vdd/2} td={t0+3*tcyc-1n} rise=1 targ v(dn) val={vdd/2} td={t0+3*tcyc-1n} fall=1
.meas tran up_w4 trig v(up) val={vdd/2} td={t0+4*tcyc-1n} rise=1 targ v(up) val={vdd/2} td={t0+4*tcyc-1n} fall=1
.meas tran dn_w4 trig v(dn) val={vdd/2} td={t0+4*tcyc-1n} rise=1 targ v(dn) val={vdd/2} td={t0+4*tcyc-1n} fall=1
.meas tran up_w5 trig v(up) val={vdd/2} td={t0+5*tcyc-1n} rise=1 targ v(up) val={vdd/2} td={t0+5*tcyc-1n} fall=1
.meas tran dn_w5 trig v(dn) val={vdd/2} td={t0+5*tcyc-1n} rise=1 targ v(dn) val={vdd/2} td={t0+5*tcyc-1n} fall=1

* PATH DELAYS, EACH INPUT ALONE
.meas tran up_delay trig v(ref) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1 targ v(up) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1
.meas tran up_b_delay trig v(ref) val={vdd/2} td={t0+6*tcyc-0.5n} rise=1 targ v(up_b) val={vdd/2} td={t0+6*tcyc-0.5n} fall=1
.meas tran dn_delay trig v(fdiv) val={vdd/2} td={t0+7*tcyc-1.5n} rise=1 targ v(dn) val={vdd/2} td={t0+7*tcyc-1.5n} rise=1
.meas tran dn_b_delay trig v(fdiv) val={vdd/2} td={t0+7*tcyc-1.5n} rise=1 targ v(dn_b) val={vdd/2} td={t0+7*tcyc-1.5n} fall=1

* PHASE WINDOW SAMPLE DELAY AND VERDICTS
.meas tran ok_delay trig v(ref) val={vdd/2} td={t0+7*tcyc-0.5n} rise=1 targ v(xpfd.sample) val={vdd/2} td={t0+7*tcyc-0.5n} rise=1
.meas tran ok_near find v(phase_ok) at={t0+6*tcyc-0.1n}
.meas tran ok_lag find v(phase_ok) at={t0+7*tcyc-0.1n}
.end
