charge pump up and down currents at code 1 and mid-rail, fed by the bias cell
.include "@HEADER@"
.include "@NETLIST@"
* The loop's pump current: two operating points, where cp_dc sweeps the window and the codes.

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
op
let cp_iup_code1_ua = 1e6*i(vout)
print cp_iup_code1_ua
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = $&vsup
alter vdnb dc = 0
op
let cp_idn_code1_ua = -1e6*i(vout)
print cp_idn_code1_ua
.endc
.end
