pump half charge per pulse against drive width, the other half in dump, out held at vdd/3, vdd/2 and 2vdd/3
.include "@HEADER@"
.include "@NETLIST@"
* Each pulse is the loop's own period apart, as in cp_transfer. A pulse remembers the one before, so the
* first width runs twice and the first cycle is not read. The last cycle holds the half on for 40 ns and
* gives its settled current.
.param tcyc=31.25n ten=2n t0=22n hold=40n
.param w0=70p w1=70p w2=100p w3=150p w4=200p w5=250p w6=300p w7=400p
.param w8=500p w9=600p w10=700p w11=800p w12=1000p w13=1200p w14=1500p
.param ncyc=15

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* the detector's last inverter
.subckt drive_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
.ends

* BIAS AND PUMP, DRIVES THROUGH THE ROUTE, out HELD
.subckt half enable_src up_src up_b_src dn_src dn_b_src out vdd
xcp1 enable_src cp_en_n vdd 0 bench_inv
xcp2 cp_en_n cp_en vdd 0 bench_inv
vicp0 icp0 0 {@ICP0@*vdd}
vicp1 icp1 0 {@ICP1@*vdd}
vbias_pd bias_pd 0 0
xbias bias_pd iref iref_v2i iref_track iref_range vdd 0 bias
xload_v2i iref_v2i iref_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_track iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_range iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xu1 up_src up_n vdd 0 bench_inv
xu2 up_n up vdd 0 drive_inv
xub1 up_b_src up_b_n vdd 0 bench_inv
xub2 up_b_n up_b vdd 0 drive_inv
xd1 dn_src dn_n vdd 0 bench_inv
xd2 dn_n dn vdd 0 drive_inv
xdb1 dn_b_src dn_b_n vdd 0 bench_inv
xdb2 dn_b_n dn_b vdd 0 drive_inv
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
xpump up up_b dn dn_b icp0 icp1 cp_en iref out vdd 0 charge_pump
.ends

* PULSES
vdd vdd 0 {vdd}
vlow low 0 0
venable enable_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vpulse pulse 0 pwl(
+ 0 0
+ {t0+0*tcyc} 0 {t0+0*tcyc+30p} {vdd} {t0+0*tcyc+w0} {vdd} {t0+0*tcyc+w0+30p} 0
+ {t0+1*tcyc} 0 {t0+1*tcyc+30p} {vdd} {t0+1*tcyc+w1} {vdd} {t0+1*tcyc+w1+30p} 0
+ {t0+2*tcyc} 0 {t0+2*tcyc+30p} {vdd} {t0+2*tcyc+w2} {vdd} {t0+2*tcyc+w2+30p} 0
+ {t0+3*tcyc} 0 {t0+3*tcyc+30p} {vdd} {t0+3*tcyc+w3} {vdd} {t0+3*tcyc+w3+30p} 0
+ {t0+4*tcyc} 0 {t0+4*tcyc+30p} {vdd} {t0+4*tcyc+w4} {vdd} {t0+4*tcyc+w4+30p} 0
+ {t0+5*tcyc} 0 {t0+5*tcyc+30p} {vdd} {t0+5*tcyc+w5} {vdd} {t0+5*tcyc+w5+30p} 0
+ {t0+6*tcyc} 0 {t0+6*tcyc+30p} {vdd} {t0+6*tcyc+w6} {vdd} {t0+6*tcyc+w6+30p} 0
+ {t0+7*tcyc} 0 {t0+7*tcyc+30p} {vdd} {t0+7*tcyc+w7} {vdd} {t0+7*tcyc+w7+30p} 0
+ {t0+8*tcyc} 0 {t0+8*tcyc+30p} {vdd} {t0+8*tcyc+w8} {vdd} {t0+8*tcyc+w8+30p} 0
+ {t0+9*tcyc} 0 {t0+9*tcyc+30p} {vdd} {t0+9*tcyc+w9} {vdd} {t0+9*tcyc+w9+30p} 0
+ {t0+10*tcyc} 0 {t0+10*tcyc+30p} {vdd} {t0+10*tcyc+w10} {vdd} {t0+10*tcyc+w10+30p} 0
+ {t0+11*tcyc} 0 {t0+11*tcyc+30p} {vdd} {t0+11*tcyc+w11} {vdd} {t0+11*tcyc+w11+30p} 0
+ {t0+12*tcyc} 0 {t0+12*tcyc+30p} {vdd} {t0+12*tcyc+w12} {vdd} {t0+12*tcyc+w12+30p} 0
+ {t0+13*tcyc} 0 {t0+13*tcyc+30p} {vdd} {t0+13*tcyc+w13} {vdd} {t0+13*tcyc+w13+30p} 0
+ {t0+14*tcyc} 0 {t0+14*tcyc+30p} {vdd} {t0+14*tcyc+w14} {vdd} {t0+14*tcyc+w14+30p} 0
+ {t0+15*tcyc} 0 {t0+15*tcyc+30p} {vdd} {t0+15*tcyc+hold} {vdd} {t0+15*tcyc+hold+30p} 0
+ )
vpulse_b pulse_b 0 pwl(
+ 0 {vdd}
+ {t0+0*tcyc} {vdd} {t0+0*tcyc+30p} 0 {t0+0*tcyc+w0} 0 {t0+0*tcyc+w0+30p} {vdd}
+ {t0+1*tcyc} {vdd} {t0+1*tcyc+30p} 0 {t0+1*tcyc+w1} 0 {t0+1*tcyc+w1+30p} {vdd}
+ {t0+2*tcyc} {vdd} {t0+2*tcyc+30p} 0 {t0+2*tcyc+w2} 0 {t0+2*tcyc+w2+30p} {vdd}
+ {t0+3*tcyc} {vdd} {t0+3*tcyc+30p} 0 {t0+3*tcyc+w3} 0 {t0+3*tcyc+w3+30p} {vdd}
+ {t0+4*tcyc} {vdd} {t0+4*tcyc+30p} 0 {t0+4*tcyc+w4} 0 {t0+4*tcyc+w4+30p} {vdd}
+ {t0+5*tcyc} {vdd} {t0+5*tcyc+30p} 0 {t0+5*tcyc+w5} 0 {t0+5*tcyc+w5+30p} {vdd}
+ {t0+6*tcyc} {vdd} {t0+6*tcyc+30p} 0 {t0+6*tcyc+w6} 0 {t0+6*tcyc+w6+30p} {vdd}
+ {t0+7*tcyc} {vdd} {t0+7*tcyc+30p} 0 {t0+7*tcyc+w7} 0 {t0+7*tcyc+w7+30p} {vdd}
+ {t0+8*tcyc} {vdd} {t0+8*tcyc+30p} 0 {t0+8*tcyc+w8} 0 {t0+8*tcyc+w8+30p} {vdd}
+ {t0+9*tcyc} {vdd} {t0+9*tcyc+30p} 0 {t0+9*tcyc+w9} 0 {t0+9*tcyc+w9+30p} {vdd}
+ {t0+10*tcyc} {vdd} {t0+10*tcyc+30p} 0 {t0+10*tcyc+w10} 0 {t0+10*tcyc+w10+30p} {vdd}
+ {t0+11*tcyc} {vdd} {t0+11*tcyc+30p} 0 {t0+11*tcyc+w11} 0 {t0+11*tcyc+w11+30p} {vdd}
+ {t0+12*tcyc} {vdd} {t0+12*tcyc+30p} 0 {t0+12*tcyc+w12} 0 {t0+12*tcyc+w12+30p} {vdd}
+ {t0+13*tcyc} {vdd} {t0+13*tcyc+30p} 0 {t0+13*tcyc+w13} 0 {t0+13*tcyc+w13+30p} {vdd}
+ {t0+14*tcyc} {vdd} {t0+14*tcyc+30p} 0 {t0+14*tcyc+w14} 0 {t0+14*tcyc+w14+30p} {vdd}
+ {t0+15*tcyc} {vdd} {t0+15*tcyc+30p} 0 {t0+15*tcyc+hold} 0 {t0+15*tcyc+hold+30p} {vdd}
+ )

* EACH HALF ALONE AT THREE CONTROL VOLTAGES
vlo lo 0 {vdd/3}
vmid mid 0 {vdd/2}
vhi hi 0 {2*vdd/3}
vup_lo up_lo lo 0
vup_mid up_mid mid 0
vup_hi up_hi hi 0
vdn_lo dn_lo lo 0
vdn_mid dn_mid mid 0
vdn_hi dn_hi hi 0
xup_lo enable_src pulse pulse_b low vdd up_lo vdd half
xup_mid enable_src pulse pulse_b low vdd up_mid vdd half
xup_hi enable_src pulse pulse_b low vdd up_hi vdd half
xdn_lo enable_src low vdd pulse pulse_b dn_lo vdd half
xdn_mid enable_src low vdd pulse pulse_b dn_mid vdd half
xdn_hi enable_src low vdd pulse pulse_b dn_hi vdd half

.option method=trap minbreak=1e-15 reltol=1e-4
.option klu
.tran 5p {t0+ncyc*tcyc+hold+2n} 0 20p
.csparam period={tcyc} start={t0} ncycles={ncyc} hold={hold} half={vdd/2}

* WIDTH AND CHARGE PER PULSE
* The width is taken where the half's two drives cross, as the detector's reset pulse is. Charge is
* positive into out, so the dn half's is negative.
.control
run
let k = 1
while k < ncycles
  let from = start + (k - 0.5) * period
  let to = start + (k + 0.5) * period
  meas tran on_at when v(xup_mid.up)=v(xup_mid.up_b) cross=1 td=$&from
  meas tran off_at when v(xup_mid.up)=v(xup_mid.up_b) cross=2 td=$&from
  let width_ps = 1e12 * (off_at - on_at)
  let on_ps = 1e12 * (on_at - start - k * period)
  echo "width_up_ps_$&k = $&width_ps"
  echo "width_up_on_ps_$&k = $&on_ps"
  meas tran q integ i(vup_lo) from=$&from to=$&to
  let fc = 1e15 * q
  echo "width_up_lo_fc_$&k = $&fc"
  meas tran q integ i(vup_mid) from=$&from to=$&to
  let fc = 1e15 * q
  echo "width_up_mid_fc_$&k = $&fc"
  meas tran q integ i(vup_hi) from=$&from to=$&to
  let fc = 1e15 * q
  echo "width_up_hi_fc_$&k = $&fc"
  meas tran on_at when v(xdn_mid.dn)=v(xdn_mid.dn_b) cross=1 td=$&from
  meas tran off_at when v(xdn_mid.dn)=v(xdn_mid.dn_b) cross=2 td=$&from
  let width_ps = 1e12 * (off_at - on_at)
  let on_ps = 1e12 * (on_at - start - k * period)
  echo "width_dn_ps_$&k = $&width_ps"
  echo "width_dn_on_ps_$&k = $&on_ps"
  meas tran q integ i(vdn_lo) from=$&from to=$&to
  let fc = 1e15 * q
  echo "width_dn_lo_fc_$&k = $&fc"
  meas tran q integ i(vdn_mid) from=$&from to=$&to
  let fc = 1e15 * q
  echo "width_dn_mid_fc_$&k = $&fc"
  meas tran q integ i(vdn_hi) from=$&from to=$&to
  let fc = 1e15 * q
  echo "width_dn_hi_fc_$&k = $&fc"
  let k = k + 1
end

* settled current over the last quarter of the long pulse
let from = start + ncycles * period + 3 * hold / 4
let to = start + ncycles * period + hold
meas tran i_settled avg i(vup_lo) from=$&from to=$&to
let ua = 1e6 * i_settled
echo "width_up_lo_settled_ua = $&ua"
meas tran i_settled avg i(vup_mid) from=$&from to=$&to
let ua = 1e6 * i_settled
echo "width_up_mid_settled_ua = $&ua"
meas tran i_settled avg i(vup_hi) from=$&from to=$&to
let ua = 1e6 * i_settled
echo "width_up_hi_settled_ua = $&ua"
meas tran i_settled avg i(vdn_lo) from=$&from to=$&to
let ua = 1e6 * i_settled
echo "width_dn_lo_settled_ua = $&ua"
meas tran i_settled avg i(vdn_mid) from=$&from to=$&to
let ua = 1e6 * i_settled
echo "width_dn_mid_settled_ua = $&ua"
meas tran i_settled avg i(vdn_hi) from=$&from to=$&to
let ua = 1e6 * i_settled
echo "width_dn_hi_settled_ua = $&ua"
.endc
.end
