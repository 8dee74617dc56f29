bias output current over -40 to 125 C against a bare res_high_po current
.include "@HEADER@"
.include "@NETLIST@"

vsupply vdd 0 {vdd}
vload vl 0 {vdd}
vpd pd 0 0
xbias pd cp v2i track range vdd 0 bias

* RECEIVER DIODES
vmeter_cp cp cpd 0
vmeter_v2i v2i v2id 0
vmeter_track track trackd 0
xload_cp cpd cpd vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_v2i v2id v2id vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_track trackd trackd vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_range range range vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* BARE RESISTOR, vdd/3 across one unit as in the cell
vthird third 0 {vdd/3}
vmeter_res third rmid 0
xres1 rmid 0 0 sky130_fd_pr__res_high_po_0p35 L=59.4 mult=1 m=1

.control
dc temp -40 125 5
let v2i = -i(vmeter_v2i)
let track = -i(vmeter_track)
let resistor = i(vmeter_res)
let ratio = v2i / resistor
let v2i_spread = 50 * (vecmax(v2i) - vecmin(v2i)) / mean(v2i)
let track_spread = 50 * (vecmax(track) - vecmin(track)) / mean(track)
let resistor_spread = 50 * (vecmax(resistor) - vecmin(resistor)) / mean(resistor)
let ratio_spread = 50 * (vecmax(ratio) - vecmin(ratio)) / mean(ratio)
let v2i_cold = v2i[0] * 1e6
let v2i_hot = v2i[length(v2i) - 1] * 1e6
echo "temp_spread_v2i_pct = $&v2i_spread"
echo "temp_spread_track_pct = $&track_spread"
echo "temp_spread_resistor_pct = $&resistor_spread"
echo "temp_spread_ratio_pct = $&ratio_spread"
echo "iref_v2i_cold_ua = $&v2i_cold"
echo "iref_v2i_hot_ua = $&v2i_hot"
.endc
.end
