v2i_dc: transfer, input gm*Rd, clamp and input capacitance of the v2i
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias iref vss {20u*vdd/1.8}
vctrl vctrl 0 dc {vdd/2} ac 1

* CODES
.param trim=@TRIM@
vt0 trim0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt5 trim5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vt6 trim6 0 {vdd*(floor(trim/64)-2*floor(trim/128))}
vpd pd 0 0
vst settle 0 0

* DEVICE UNDER TEST, WITH ONE RING STAGE OF N STARVE UNITS AS PROBE
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss v2i
xprobe_fast probe istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=11 m=11
xprobe_static probe istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=10 m=10
vprobe vdd probe 0

.control
op
let supply = v(vdd)
let i_supply_ua = -i(vdd)*1e6
echo i_supply_ua = $&i_supply_ua
let third = supply/3
let low = 0.45*supply
let half = supply/2
let high = 0.55*supply
set v_supply = "$&supply"
let stop = supply + 0.02
set v_stop = "$&stop"
set v_third = "$&third"
set v_low = "$&low"
set v_half = "$&half"
set v_high = "$&high"
save all @m.xv2i.xmni.msky130_fd_pr__nfet_01v8[gm] @m.xv2i.xmni.msky130_fd_pr__nfet_01v8[id]
dc vctrl 0 $v_stop 0.005
let i_out = i(vprobe)
let gm_rd_all = @m.xv2i.xmni.msky130_fd_pr__nfet_01v8[gm]*(v(xv2i.src)-v(xv2i.rb))/@m.xv2i.xmni.msky130_fd_pr__nfet_01v8[id]
meas dc gm_rd find gm_rd_all at=$v_third
meas dc i_mid find i_out at=$v_half
meas dc i_low find i_out at=$v_low
meas dc i_high find i_out at=$v_high
meas dc i_top find i_out at=$v_supply
let gain = (i_high-i_low)/(0.1*$v_supply)/i_mid
let clamp_ratio = i_top/i_mid
echo gm_rd = $&gm_rd
let i_mid_ua = i_mid*1e6
echo i_mid_ua = $&i_mid_ua
echo gain = $&gain
echo clamp_ratio = $&clamp_ratio
ac lin 1 1meg 1meg
let c_in = -imag(i(vctrl))/(2*pi*1e6)
let c_in_pf = c_in*1e12
echo c_in_pf = $&c_in_pf
.endc
.end
