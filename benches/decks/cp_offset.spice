detector and pump charge balance over the control window
.include "@HEADER@"
.include "@NETLIST@"
.param tref=31.25n t0=2n ncyc=6

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* DETECTOR, PUMP AND FILTER, WITH vc1 HELD
* The charge that passes the hold source over whole cycles is the pump's net charge.
.subckt balance ref_src fdiv_src vc1 vdd
* en low until just before the first edge, so both flops start clear
ven en 0 pwl(0 0 {t0-1n} 0 {t0-0.95n} {vdd})
vcp_en cp_en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
iref iref 0 {20u*vdd/1.8}
xr1 ref_src ref_n vdd 0 bench_inv
xr2 ref_n ref vdd 0 bench_inv
xf1 fdiv_src fdiv_n vdd 0 bench_inv
xf2 fdiv_n fdiv vdd 0 bench_inv
xpfd ref fdiv en up up_b dn dn_b phase_ok vdd 0 pfd
xpump up up_b dn dn_b icp0 icp1 cp_en iref vctrl vdd 0 charge_pump
* route from the detector, 4 fF on each drive as the top level carries it
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
xfilter vctrl vc1 0 loop_filter
.ends

vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {t0} 50p 50p {tref/2-50p} {tref})
vlate late_src 0 pulse(0 {vdd} {t0+1n} 50p 50p {tref/2-50p} {tref})

* vdd/3, vdd/2 and 2vdd/3 at zero phase error, and vdd/2 with fdiv 1 ns late for the pump current
vlo lo 0 {vdd/3}
vmid mid 0 {vdd/2}
vhi hi 0 {2*vdd/3}
vslope slope 0 {vdd/2}
xlo ref_src ref_src lo vdd balance
xmid ref_src ref_src mid vdd balance
xhi ref_src ref_src hi vdd balance
xslope ref_src late_src slope vdd balance
.ic v(xlo.vctrl)={vdd/3} v(xmid.vctrl)={vdd/2} v(xhi.vctrl)={2*vdd/3} v(xslope.vctrl)={vdd/2}

.option method=trap minbreak=1e-15
.option klu
.tran 5p {t0+ncyc*tref} 0 10p

* NET CHARGE PER CYCLE, LAST FOUR CYCLES
.meas tran q_lo integ i(vlo) from={t0+2*tref-1n} to={t0+ncyc*tref-1n}
.meas tran q_mid integ i(vmid) from={t0+2*tref-1n} to={t0+ncyc*tref-1n}
.meas tran q_hi integ i(vhi) from={t0+2*tref-1n} to={t0+ncyc*tref-1n}
.meas tran q_slope integ i(vslope) from={t0+2*tref-1n} to={t0+ncyc*tref-1n}
.meas tran cp_q_mid_fc param='1e15*q_mid/(ncyc-2)'
.meas tran cp_slope_ua param='1e6*(q_slope-q_mid)/(ncyc-2)/1e-9'

* LOCK OFFSET IMPLIED: fdiv must lead by the net up charge over the pump current
.meas tran cp_offset_lo_ps param='-1e12*q_lo/(q_slope-q_mid)*1e-9'
.meas tran cp_offset_mid_ps param='-1e12*q_mid/(q_slope-q_mid)*1e-9'
.meas tran cp_offset_hi_ps param='-1e12*q_hi/(q_slope-q_mid)*1e-9'
.end
