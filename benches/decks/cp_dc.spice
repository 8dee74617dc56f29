charge pump currents, match over the window, code steps and off leakage
.include "@HEADER@"
.include "@NETLIST@"
.option klu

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
let from = 0.01*(first - 5)
let upto = 0.01*(last + 5)

* UP AND DN OVER THE WINDOW AT EVERY CODE
* Plots dc1 to dc8 hold up and dn of codes 0 to 3 in turn. Each sweep covers the window and 50 mV
* either side on the 10 mV grid, so index 5 is the grid point at vdd/3.
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
dc vout $&from $&upto 0.01
let iup = i(vout)
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
dc vout $&from $&upto 0.01
let idn = -i(vout)

alter vicp0 dc = $&vmax
alter vicp1 dc = 0
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
dc vout $&from $&upto 0.01
let iup = i(vout)
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
dc vout $&from $&upto 0.01
let idn = -i(vout)

alter vicp0 dc = 0
alter vicp1 dc = $&vmax
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
dc vout $&from $&upto 0.01
let iup = i(vout)
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
dc vout $&from $&upto 0.01
let idn = -i(vout)

alter vicp0 dc = $&vmax
alter vicp1 dc = $&vmax
alter vup dc = $&vmax
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vmax
dc vout $&from $&upto 0.01
let iup = i(vout)
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = $&vmax
alter vdnb dc = 0
dc vout $&from $&upto 0.01
let idn = -i(vout)

let worst = vector(4)*0
let k = 0
while k le 8
  let at = floor((lo + k*step + 1e-9)/0.01) - first + 5
  let g0 = 200*abs(dc1.iup[at] - dc2.idn[at])/(dc1.iup[at] + dc2.idn[at])
  let g1 = 200*abs(dc3.iup[at] - dc4.idn[at])/(dc3.iup[at] + dc4.idn[at])
  let g2 = 200*abs(dc5.iup[at] - dc6.idn[at])/(dc5.iup[at] + dc6.idn[at])
  let g3 = 200*abs(dc7.iup[at] - dc8.idn[at])/(dc7.iup[at] + dc8.idn[at])
  if g0 gt worst[0]
    let worst[0] = g0
  end
  if g1 gt worst[1]
    let worst[1] = g1
  end
  if g2 gt worst[2]
    let worst[2] = g2
  end
  if g3 gt worst[3]
    let worst[3] = g3
  end
  let k = k + 1
end
let cp_match_code0_pct = worst[0]
let cp_match_code1_pct = worst[1]
let cp_match_code2_pct = worst[2]
let cp_match_code3_pct = worst[3]
let cp_match_all_pct = vecmax(worst)
print cp_match_code0_pct cp_match_code1_pct cp_match_code2_pct cp_match_code3_pct cp_match_all_pct

* the match row and the window ends are at the default code, 01
let cp_match_pct = worst[1]
let cp_iup_mid_ua = 1e6*dc3.iup[floor(vsup/2/0.01) - first + 5]
let cp_idn_mid_ua = 1e6*dc4.idn[floor(vsup/2/0.01) - first + 5]
let cp_iup_lo_ua = 1e6*dc3.iup[5]
let cp_iup_hi_ua = 1e6*dc3.iup[last - first + 5]
let cp_idn_lo_ua = 1e6*dc4.idn[5]
let cp_idn_hi_ua = 1e6*dc4.idn[last - first + 5]
print cp_match_pct cp_iup_mid_ua cp_idn_mid_ua cp_iup_lo_ua cp_iup_hi_ua cp_idn_lo_ua cp_idn_hi_ua
let cp_iup_code3_hi_ua = 1e6*dc7.iup[last - first + 5]
let cp_idn_code3_hi_ua = 1e6*dc8.idn[last - first + 5]
let cp_iup_code3_lo_ua = 1e6*dc7.iup[5]
let cp_idn_code3_lo_ua = 1e6*dc8.idn[5]
print cp_iup_code3_lo_ua cp_idn_code3_lo_ua cp_iup_code3_hi_ua cp_idn_code3_hi_ua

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
