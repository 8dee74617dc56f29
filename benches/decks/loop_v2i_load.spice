loop_v2i_load: v2i current into the fitted ring's starve load against vctrl
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/behavioural/ring_starve_load.spice"

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias 0 iref_cp iref iref_track iref_range vdd vss bias
* the bias cell's other outputs into their receivers' diodes
xcp_load iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtrack_load iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrange_load iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vctrl vctrl 0 {vdd/2}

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

* DEVICE UNDER TEST
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss v2i
xload istarve_p istarve_n istatic_p istatic_n current vdd vss ring_starve_load

.control
op
let supply = v(vdd)
let stop = supply + 0.001
set v_stop = "$&stop"
dc vctrl 0 $v_stop 0.01
wrdata v2i_load.txt v(current)
.endc
.end
