detector and pump charge per cycle against the phase of fdiv at one icp code, out held at vdd/3, vdd/2 and 2vdd/3
.include "@HEADER@"
.include "@NETLIST@"
* The detector and pump are enabled 20 ns before the first edge, as in the loop, and then take one error a
* cycle, in rising order. Each cycle is the loop's own period: with 10 ns cycles the pump had not recovered
* between pulses and a 1.5 ns pulse carried 3 % less charge. A pulse still remembers the ones before it, so
* the first error runs twice: after zero-error cycles a 1.5 ns pulse carries 1.1 fC less than after another.
.param tcyc=31.25n ten=2n t0=22n
.param e0=0 e1=-1.5n e2=-1.5n e3=-1n e4=-500p e5=-300p e6=-200p e7=-100p e8=-60p e9=-30p e10=0
.param e11=30p e12=60p e13=100p e14=200p e15=300p e16=500p e17=1n e18=1.5n
.param ncyc=19
* icp1 icp0 = code, from 0 (10 uA) to 3 (40 uA)
.param code=@CODE@
.param icp0_level={vdd*(code-2*floor(code/2))} icp1_level={vdd*floor(code/2)}

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* BIAS, DETECTOR AND PUMP, WITH out HELD
.subckt transfer enable_src ref_src fdiv_src out vdd
xcp1 enable_src cp_en_n vdd 0 bench_inv
xcp2 cp_en_n cp_en vdd 0 bench_inv
xen1 enable_src en_n vdd 0 bench_inv
xen2 en_n en vdd 0 bench_inv
vicp0 icp0 0 {icp0_level}
vicp1 icp1 0 {icp1_level}
vbias_pd bias_pd 0 0
xbias bias_pd iref iref_v2i iref_track iref_range vdd 0 bias
xload_v2i iref_v2i iref_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_track iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_range iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xr1 ref_src ref_n vdd 0 bench_inv
xr2 ref_n ref vdd 0 bench_inv
xf1 fdiv_src fdiv_n vdd 0 bench_inv
xf2 fdiv_n fdiv vdd 0 bench_inv
xpfd ref fdiv en up up_b dn dn_b phase_ok vdd 0 pfd
* Route from a detector placed beside the pump's drive-port edge: 50 um of minimum-width metal2
* (0.14 um) at 17.5 aF/um2 of area and 37.76 aF/um of fringe a side, about 4 fF on each drive.
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
xpump up up_b dn dn_b icp0 icp1 cp_en iref out vdd 0 charge_pump
.ends

* EDGES
vdd vdd 0 {vdd}
venable enable_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vref ref_src 0 pulse(0 {vdd} {t0} 50p 50p {tcyc/2-50p} {tcyc})
vfdiv fdiv_src 0 pwl(
+ 0 0
+ {t0+0*tcyc+e0} 0 {t0+0*tcyc+e0+50p} {vdd} {t0+0*tcyc+tcyc/2} {vdd} {t0+0*tcyc+tcyc/2+50p} 0
+ {t0+1*tcyc+e1} 0 {t0+1*tcyc+e1+50p} {vdd} {t0+1*tcyc+tcyc/2} {vdd} {t0+1*tcyc+tcyc/2+50p} 0
+ {t0+2*tcyc+e2} 0 {t0+2*tcyc+e2+50p} {vdd} {t0+2*tcyc+tcyc/2} {vdd} {t0+2*tcyc+tcyc/2+50p} 0
+ {t0+3*tcyc+e3} 0 {t0+3*tcyc+e3+50p} {vdd} {t0+3*tcyc+tcyc/2} {vdd} {t0+3*tcyc+tcyc/2+50p} 0
+ {t0+4*tcyc+e4} 0 {t0+4*tcyc+e4+50p} {vdd} {t0+4*tcyc+tcyc/2} {vdd} {t0+4*tcyc+tcyc/2+50p} 0
+ {t0+5*tcyc+e5} 0 {t0+5*tcyc+e5+50p} {vdd} {t0+5*tcyc+tcyc/2} {vdd} {t0+5*tcyc+tcyc/2+50p} 0
+ {t0+6*tcyc+e6} 0 {t0+6*tcyc+e6+50p} {vdd} {t0+6*tcyc+tcyc/2} {vdd} {t0+6*tcyc+tcyc/2+50p} 0
+ {t0+7*tcyc+e7} 0 {t0+7*tcyc+e7+50p} {vdd} {t0+7*tcyc+tcyc/2} {vdd} {t0+7*tcyc+tcyc/2+50p} 0
+ {t0+8*tcyc+e8} 0 {t0+8*tcyc+e8+50p} {vdd} {t0+8*tcyc+tcyc/2} {vdd} {t0+8*tcyc+tcyc/2+50p} 0
+ {t0+9*tcyc+e9} 0 {t0+9*tcyc+e9+50p} {vdd} {t0+9*tcyc+tcyc/2} {vdd} {t0+9*tcyc+tcyc/2+50p} 0
+ {t0+10*tcyc+e10} 0 {t0+10*tcyc+e10+50p} {vdd} {t0+10*tcyc+tcyc/2} {vdd} {t0+10*tcyc+tcyc/2+50p} 0
+ {t0+11*tcyc+e11} 0 {t0+11*tcyc+e11+50p} {vdd} {t0+11*tcyc+tcyc/2} {vdd} {t0+11*tcyc+tcyc/2+50p} 0
+ {t0+12*tcyc+e12} 0 {t0+12*tcyc+e12+50p} {vdd} {t0+12*tcyc+tcyc/2} {vdd} {t0+12*tcyc+tcyc/2+50p} 0
+ {t0+13*tcyc+e13} 0 {t0+13*tcyc+e13+50p} {vdd} {t0+13*tcyc+tcyc/2} {vdd} {t0+13*tcyc+tcyc/2+50p} 0
+ {t0+14*tcyc+e14} 0 {t0+14*tcyc+e14+50p} {vdd} {t0+14*tcyc+tcyc/2} {vdd} {t0+14*tcyc+tcyc/2+50p} 0
+ {t0+15*tcyc+e15} 0 {t0+15*tcyc+e15+50p} {vdd} {t0+15*tcyc+tcyc/2} {vdd} {t0+15*tcyc+tcyc/2+50p} 0
+ {t0+16*tcyc+e16} 0 {t0+16*tcyc+e16+50p} {vdd} {t0+16*tcyc+tcyc/2} {vdd} {t0+16*tcyc+tcyc/2+50p} 0
+ {t0+17*tcyc+e17} 0 {t0+17*tcyc+e17+50p} {vdd} {t0+17*tcyc+tcyc/2} {vdd} {t0+17*tcyc+tcyc/2+50p} 0
+ {t0+18*tcyc+e18} 0 {t0+18*tcyc+e18+50p} {vdd} {t0+18*tcyc+tcyc/2} {vdd} {t0+18*tcyc+tcyc/2+50p} 0
+ )

* THREE CONTROL VOLTAGES
vlo lo 0 {vdd/3}
vmid mid 0 {vdd/2}
vhi hi 0 {2*vdd/3}
xlo enable_src ref_src fdiv_src lo vdd transfer
xmid enable_src ref_src fdiv_src mid vdd transfer
xhi enable_src ref_src fdiv_src hi vdd transfer

.option method=trap minbreak=1e-15 reltol=1e-4
.option klu
.tran 5p {t0+ncyc*tcyc} 0 200p
.csparam period={tcyc} code={code} enable={ten} start={t0} ncycles={ncyc} half={vdd/2}

* CHARGE INTO out AT ENABLE AND PER CYCLE
* Each window runs from half a cycle before its reference edge to half a cycle after, so it holds the whole
* pulse of either sign. The error is taken at the detector's inputs, and positive charge raises vctrl.
.control
run

* kick, from before the enable to before the first edge
let from = enable - 1e-9
let to = start - 1e-9
meas tran qlo integ i(vlo) from=$&from to=$&to
meas tran qmid integ i(vmid) from=$&from to=$&to
meas tran qhi integ i(vhi) from=$&from to=$&to
let lo_fc = 1e15 * qlo
let mid_fc = 1e15 * qmid
let hi_fc = 1e15 * qhi
meas tran bit0 avg v(xmid.icp0) from=$&from to=$&to
meas tran bit1 avg v(xmid.icp1) from=$&from to=$&to
echo "transfer_code = $&code"
echo "transfer_icp0_v = $&bit0"
echo "transfer_icp1_v = $&bit1"
echo "transfer_kick_lo_fc = $&lo_fc"
echo "transfer_kick_mid_fc = $&mid_fc"
echo "transfer_kick_hi_fc = $&hi_fc"

* one error a cycle
let k = 2
while k < ncycles
  let from = start + (k - 0.5) * period
  let to = start + (k + 0.5) * period
  meas tran ref_at when v(xmid.ref)=$&half rise=1 td=$&from
  meas tran fdiv_at when v(xmid.fdiv)=$&half rise=1 td=$&from
  meas tran qlo integ i(vlo) from=$&from to=$&to
  meas tran qmid integ i(vmid) from=$&from to=$&to
  meas tran qhi integ i(vhi) from=$&from to=$&to
  let error_ps = 1e12 * (fdiv_at - ref_at)
  let lo_fc = 1e15 * qlo
  let mid_fc = 1e15 * qmid
  let hi_fc = 1e15 * qhi
  echo "transfer_error_ps_$&k = $&error_ps"
  echo "transfer_lo_fc_$&k = $&lo_fc"
  echo "transfer_mid_fc_$&k = $&mid_fc"
  echo "transfer_hi_fc_$&k = $&hi_fc"
  let k = k + 1
end
.endc
.end
