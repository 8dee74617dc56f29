starve_table: ring starve current of the v2i against vctrl at trim 0 and 127, and the mirror filter corner
.include "@HEADER@"
.include "@NETLIST@"
.option klu

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias 0 iref_cp iref iref_track iref_range vdd vss bias
* the bias cell's other outputs into their receivers' diodes
xcp_load iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtrack_load iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrange_load iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* small-signal test current on iref for the mirror filter corner
iac iref vss dc 0 ac 0.1u
vctrl vctrl 0 dc {vdd/2}

* CODES
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
vt6 trim6 0 0
vpd pd 0 0
vst settle 0 0

* DEVICE UNDER TEST, THE RING PARKED AS LOAD, ONE RING STAGE OF N STARVE UNITS AS PROBE
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss v2i
vring ringpd 0 {vdd}
xring vdd vdd vdd vdd istarve_p istarve_n istatic_p istatic_n ringpd p1 p2 p3 vdd vss ring
xprobe_fast probe istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=11 m=11
xprobe_static probe istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=10 m=10
vprobe vdd probe 0

.control
op
let supply = v(vdd)
let top = supply + 0.001
set v_top = "$&top"
set v_supply = "$&supply"
dc vctrl 0 $v_top 0.025
wrdata starve_code0.txt i(vprobe)
alter vt0 dc = $v_supply
alter vt1 dc = $v_supply
alter vt2 dc = $v_supply
alter vt3 dc = $v_supply
alter vt4 dc = $v_supply
alter vt5 dc = $v_supply
alter vt6 dc = $v_supply
dc vctrl 0 $v_top 0.025
wrdata starve_code127.txt i(vprobe)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
ac dec 20 100 100meg
let gain = abs(i(vprobe))
let flat = gain[0]
let corner = flat/sqrt(2)
meas ac f_corner when gain=$&corner fall=1
echo mirror_corner_hz = $&f_corner
.endc
.end
