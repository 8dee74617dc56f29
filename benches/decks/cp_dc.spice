charge pump currents, match over the window, code steps and off leakage
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}
vup up 0 {vdd}
vupb up_b 0 0
vdn dn 0 0
vdnb dn_b 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vcpen cp_en 0 {vdd}
vout out 0 {vdd/2}
@IREF@
xpump up up_b dn dn_b icp0 icp1 cp_en iref out vdd 0 charge_pump
.csparam vsup={vdd}

.control
let lo = vsup/3
let hi = 2*vsup/3
let step = (hi - lo)/8
let vmax = vsup
let first = floor((lo + 1e-9)/0.01)
let last = floor((hi + 1e-9)/0.01)

* UP AND DN OVER THE WINDOW
dc vout 0 $&vmax 0.01
let iup = i(vout)
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
dc vout 0 $&vmax 0.01
let idn = -i(vout)
let worst = 0
let k = 0
while k le 8
  let at = lo + k*step
  let u = dc1.iup[floor((at + 1e-9)/0.01)]
  let d = dc2.idn[floor((at + 1e-9)/0.01)]
  let gap = 200*abs(u - d)/(u + d)
  if gap gt worst
    let worst = gap
  end
  let k = k + 1
end
let cp_match_pct = worst
let cp_iup_mid_ua = 1e6*dc1.iup[floor(vsup/2/0.01)]
let cp_idn_mid_ua = 1e6*dc2.idn[floor(vsup/2/0.01)]
let cp_iup_lo_ua = 1e6*dc1.iup[floor((lo + 1e-9)/0.01)]
let cp_iup_hi_ua = 1e6*dc1.iup[floor((hi + 1e-9)/0.01)]
let cp_idn_lo_ua = 1e6*dc2.idn[floor((lo + 1e-9)/0.01)]
let cp_idn_hi_ua = 1e6*dc2.idn[floor((hi + 1e-9)/0.01)]
print cp_match_pct cp_iup_mid_ua cp_idn_mid_ua cp_iup_lo_ua cp_iup_hi_ua cp_idn_lo_ua cp_idn_hi_ua

* CODE STEPS AT MID-RAIL
let half = vsup/2
alter vout dc = $&half
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
op
let cp_iup_code0_ua = 1e6*i(vout)
print cp_iup_code0_ua
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
op
let cp_idn_code0_ua = -1e6*i(vout)
print cp_idn_code0_ua

alter vicp0 dc = $&vmax
alter vicp1 dc = 0
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
op
let cp_iup_code1_ua = 1e6*i(vout)
print cp_iup_code1_ua
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
op
let cp_idn_code1_ua = -1e6*i(vout)
print cp_idn_code1_ua

alter vicp0 dc = 0
alter vicp1 dc = $&vmax
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
op
let cp_iup_code2_ua = 1e6*i(vout)
print cp_iup_code2_ua
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
op
let cp_idn_code2_ua = -1e6*i(vout)
print cp_idn_code2_ua

alter vicp0 dc = $&vmax
alter vicp1 dc = $&vmax
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
op
let cp_iup_code3_ua = 1e6*i(vout)
print cp_iup_code3_ua
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
op
let cp_idn_code3_ua = -1e6*i(vout)
print cp_idn_code3_ua

* TRI-STATE LEAKAGE, SWITCHES OPEN AND CLOSED
alter vicp0 dc = $&vmax
alter vicp1 dc = $&vmax
alter vcpen dc = 0
dc vout 0 $&vmax 0.01
let cp_leak_on_na = 1e9*vecmax(abs(i(vout))[first,last])
print cp_leak_on_na
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = 0
alter vdnb dc = $&vmax
dc vout 0 $&vmax 0.01
let cp_leak_off_na = 1e9*vecmax(abs(i(vout))[first,last])
print cp_leak_off_na
.endc
.end
