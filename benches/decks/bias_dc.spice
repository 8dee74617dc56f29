bias operating point into receiver diodes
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
vmeter_range range ranged 0
xload_cp cpd cpd vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_v2i v2id v2id vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_track trackd trackd vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_range ranged ranged vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let iref_cp_ua = -i(vmeter_cp) * 1e6
let iref_v2i_ua = -i(vmeter_v2i) * 1e6
let iref_track_ua = -i(vmeter_track) * 1e6
let iref_range_ua = -i(vmeter_range) * 1e6
let power_uw = -i(vsupply) * @vsupply[dc] * 1e6
let power_total_uw = power_uw - i(vload) * @vload[dc] * 1e6
print iref_cp_ua iref_v2i_ua iref_track_ua iref_range_ua power_uw power_total_uw
print v(cp) v(v2i) v(track) v(range)
.endc
.end
