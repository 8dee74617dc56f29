trim: offset-trim steps at the major carries and the starve n to p ratio, v2i on the bias cell
.option method=trap

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vaux aux 0 {vdd}
xbias 0 iref_cp iref iref_track iref_range vdd vss bias
* the bias cell's other outputs into their receivers' diodes
xcp_load iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtrack_load iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrange_load iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* reset reloads the deck and drops an alter, so the control level is a parameter
.param level=0.5
vctrl vctrl 0 {level*vdd}

* CODE BITS THROUGH INVERTER PAIRS
.param trim=64
.subckt drive level out aux
xp1 mid level aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn1 mid level 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt5 t5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vt6 t6 0 {vdd*(floor(trim/64)-2*floor(trim/128))}
xe0 t0 trim0 aux drive
xe1 t1 trim1 aux drive
xe2 t2 trim2 aux drive
xe3 t3 trim3 aux drive
xe4 t4 trim4 aux drive
xe5 t5 trim5 aux drive
xe6 t6 trim6 aux drive
vpd pdl 0 0
vst stl 0 0
xdp pdl pd aux drive
xds stl settle aux drive

* DEVICE UNDER TEST
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss v2i

* ONE RING STAGE OF STARVE UNITS AS THE LOAD, DRAINS HELD AT MID-RAIL
xpf1 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf2 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf3 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf4 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf5 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf6 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf7 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf8 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf9 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf10 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xpf11 sink_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps1 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps2 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps3 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps4 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps5 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps6 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps7 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps8 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps9 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xps10 sink_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=1 m=1
xnf1 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf2 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf3 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf4 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf5 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf6 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf7 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf8 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf9 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf10 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xnf11 sink_n istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns1 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns2 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns3 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns4 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns5 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns6 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns7 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns8 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns9 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xns10 sink_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
vsink_p sink_p 0 {vdd/2}
vsink_n aux sink_n {vdd/2}

.control
set codes = ( 15 16 31 32 47 48 63 64 79 80 95 96 111 112 )
let current = vector(28)
let k = 0
foreach fraction 0.45 0.55
  alterparam level = $fraction
  foreach code $codes
    alterparam trim = $code
    reset
    op
    let current[k] = i(vsink_p) + i(vsink_n)
    let k = k + 1
  end
end

* steps as shares of current, worst sign and size over both levels
let worst = 0
let lowest = 1
let k = 0
while k < 28
  let step = 100*(current[k+1]/current[k] - 1)
  if abs(step) > worst
    let worst = abs(step)
  end
  if step < lowest
    let lowest = step
  end
  let k = k + 2
end
echo trim_step_pct = $&worst
echo trim_step_min_pct = $&lowest

* n to p ratio at mid-code and mid-rail
alterparam level = 0.5
alterparam trim = 64
reset
op
let ratio = i(vsink_n)/i(vsink_p)
echo n_to_p_ratio = $&ratio
.endc
.end
