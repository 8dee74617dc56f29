cp_noise: pump output current noise with up and down both on, as in the reset overlap in lock
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 dc {vdd} ac 0
vup up 0 {vdd}
vupb up_b 0 0
vdn dn 0 {vdd}
vdnb dn_b 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vcpen cp_en 0 {vdd}
@IREF@
xpump up up_b dn dn_b icp0 icp1 cp_en iref out vdd 0 charge_pump

* OUTPUT HELD AT MID-RAIL
vout out 0 {vdd/2}
hsense sense 0 vout 1

.control
set filetype=ascii
op
let mismatch_ua = 1e6*i(vout)
echo "cp_on_mismatch_ua = $&mismatch_ua"
noise v(sense) vdd dec 10 1k 100meg 1
setplot noise1
write cp_noise.raw
.endc
.end
