reference spur on vctrl, detector and pump in lock
.include "@HEADER@"
.include "@NETLIST@"
.param tref=31.25n tdref=2n
.param kdelay=1.2u lag0=300p
.param ncyc=28

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* SUPPLIES
vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
vbias_pd bias_pd 0 0
vpfd_en pfd_en 0 {vdd}
vcp_en cp_en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* BIAS, UNUSED OUTPUTS INTO DIODE LOADS
xbias bias_pd iref_cp iref_v2i iref_track iref_range vdd 0 bias
xload_v2i iref_v2i iref_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_track iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_range iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {tdref} 50p 50p {tref/2-50p} {tref})
xref1 ref_src ref_n vdd 0 bench_inv
xref2 ref_n ref vdd 0 bench_inv

* OSCILLATOR AND DIVIDER STAND-IN
* Test equipment only: the divided edge is the reference delayed by lag0 - kdelay*(vc1 - vdd/2).
* vc1 is used rather than vctrl, so the resistor step during a pump pulse does not move the edge
* it is acting on, as a real oscillator's phase would not jump. The edge is a tanh of a sine,
* about 50 ps wide and smooth, so the time step control resolves it.
bfdiv fdiv_src 0 v = {vdd/2} * (1 + tanh(200 * sin(2*pi*(time - tdref - lag0 + kdelay*(v(vc1) - vdd/2))/tref)))
xfdiv1 fdiv_src fdiv_n vdd 0 bench_inv
xfdiv2 fdiv_n fdiv vdd 0 bench_inv

* DEVICES UNDER TEST
xpfd ref fdiv pfd_en up up_b dn dn_b phase_ok vdd_core 0 pfd
xpump up up_b dn dn_b icp0 icp1 cp_en iref_cp vctrl vdd_core 0 charge_pump
* route from the detector, 4 fF on each drive as the top level carries it
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
xfilter vctrl vc1 0 loop_filter
.ic v(vctrl)={vdd/2} v(vc1)={vdd/2}

* minbreak merges the pulse source's own near-coincident breakpoints, which otherwise stop a fine-step run
.option method=trap minbreak=1e-15
.option klu
.tran 10p {tdref + ncyc*tref} 0 20p

* STATIC PHASE OFFSET, LAST 16 CYCLES
.meas tran skew1 trig v(ref) val={vdd/2} rise={ncyc-16} targ v(fdiv) val={vdd/2} rise={ncyc-16}
.meas tran skew2 trig v(ref) val={vdd/2} rise={ncyc-15} targ v(fdiv) val={vdd/2} rise={ncyc-15}
.meas tran skew3 trig v(ref) val={vdd/2} rise={ncyc-14} targ v(fdiv) val={vdd/2} rise={ncyc-14}
.meas tran skew4 trig v(ref) val={vdd/2} rise={ncyc-13} targ v(fdiv) val={vdd/2} rise={ncyc-13}
.meas tran skew5 trig v(ref) val={vdd/2} rise={ncyc-12} targ v(fdiv) val={vdd/2} rise={ncyc-12}
.meas tran skew6 trig v(ref) val={vdd/2} rise={ncyc-11} targ v(fdiv) val={vdd/2} rise={ncyc-11}
.meas tran skew7 trig v(ref) val={vdd/2} rise={ncyc-10} targ v(fdiv) val={vdd/2} rise={ncyc-10}
.meas tran skew8 trig v(ref) val={vdd/2} rise={ncyc-9} targ v(fdiv) val={vdd/2} rise={ncyc-9}
.meas tran skew9 trig v(ref) val={vdd/2} rise={ncyc-8} targ v(fdiv) val={vdd/2} rise={ncyc-8}
.meas tran skew10 trig v(ref) val={vdd/2} rise={ncyc-7} targ v(fdiv) val={vdd/2} rise={ncyc-7}
.meas tran skew11 trig v(ref) val={vdd/2} rise={ncyc-6} targ v(fdiv) val={vdd/2} rise={ncyc-6}
.meas tran skew12 trig v(ref) val={vdd/2} rise={ncyc-5} targ v(fdiv) val={vdd/2} rise={ncyc-5}
.meas tran skew13 trig v(ref) val={vdd/2} rise={ncyc-4} targ v(fdiv) val={vdd/2} rise={ncyc-4}
.meas tran skew14 trig v(ref) val={vdd/2} rise={ncyc-3} targ v(fdiv) val={vdd/2} rise={ncyc-3}
.meas tran skew15 trig v(ref) val={vdd/2} rise={ncyc-2} targ v(fdiv) val={vdd/2} rise={ncyc-2}
.meas tran skew16 trig v(ref) val={vdd/2} rise={ncyc-1} targ v(fdiv) val={vdd/2} rise={ncyc-1}
.meas tran phase_offset_ps param='1e12*(skew1+skew2+skew3+skew4+skew5+skew6+skew7+skew8+skew9+skew10+skew11+skew12+skew13+skew14+skew15+skew16)/16'
.meas tran skew_spread_ps param='1e12*(skew16-skew1)'

* LOCK POINT AND POWER OF DETECTOR AND PUMP
.meas tran vctrl_lock avg v(vctrl) from={tdref+(ncyc-17)*tref} to={tdref+(ncyc-1)*tref}
.meas tran core_current avg i(vdd_core) from={tdref+(ncyc-17)*tref} to={tdref+(ncyc-1)*tref}
.meas tran power_uw param='-1e6*core_current*vdd'

* 32 MHZ COMPONENT OF VCTRL, LAST 16 CYCLES
bcos vctrl_cos 0 v = v(vctrl)*cos(2*pi*(time - tdref)/tref)
bsin vctrl_sin 0 v = v(vctrl)*sin(2*pi*(time - tdref)/tref)
.meas tran ripple_cos integ v(vctrl_cos) from={tdref+(ncyc-17)*tref} to={tdref+(ncyc-1)*tref}
.meas tran ripple_sin integ v(vctrl_sin) from={tdref+(ncyc-17)*tref} to={tdref+(ncyc-1)*tref}
.meas tran ripple_a1_v param='2/(16*tref)*sqrt(ripple_cos*ripple_cos + ripple_sin*ripple_sin)'
.end
