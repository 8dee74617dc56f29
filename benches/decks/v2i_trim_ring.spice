v2i_trim_ring: frequency against starve current over trim codes, ring at one band
.include "@HEADER@"
.include "@NETLIST@"
.option method=trap
.option klu

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vaux aux 0 {vdd}
xbias 0 iref_cp iref iref_track iref_range vdd vss bias
* the bias cell's other outputs into their receivers' diodes
xcp_load iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtrack_load iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrange_load iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vctrl vctrl 0 {0.45*vdd}

* CODE BITS
.param band=@BAND@ trim=64
.subckt drive level out aux
xp1 mid level aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn1 mid level 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
xd0 b0 band0 aux drive
xd1 b1 band1 aux drive
xd2 b2 band2 aux drive
xd3 b3 band3 aux drive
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
xring band0 band1 band2 band3 istarve_p istarve_n istatic_p istatic_n pd p1 p2 p3 vdd vss ring

* NEXT-STAGE LOADS
.subckt tapload a aux
xp y a aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn y a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
cw a 0 2f
.ends
xl1 p1 aux tapload
xl2 p2 aux tapload
xl3 p3 aux tapload

* From the balanced operating point the oscillation takes several cycles to grow, so one node
* is released from ground to start the ring at full swing.
.ic v(xring.n1)=0

* PROBES: ONE MORE STAGE OF STARVE UNITS, DRAINS HELD AT MID-RAIL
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
set codes = ( 48 63 64 80 )
let freq = vector(4)
let current = vector(4)
let k = 0
let tstep = 1/(50*@FMAX@)
let tstop = @TSTOP@
foreach code $codes
  alterparam trim = $code
  reset
  tran $&tstep $&tstop 0 $&tstep
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran t_start when v(p1)=$&half rise=4
  meas tran t_stop when v(p1)=$&half rise=14
  meas tran i_probe avg i(vsink_n) from=$&t_start to=$&t_stop
  let freq[k] = 10/(t_stop-t_start)
  let current[k] = i_probe
  let k = k + 1
end
print freq current
let lsb_f_pct = 100*(freq[2]/freq[1] - 1)
let lsb_i_pct = 100*(current[2]/current[1] - 1)
let exponent = log(freq[3]/freq[0])/log(current[3]/current[0])
echo lsb_f_pct = $&lsb_f_pct
echo lsb_i_pct = $&lsb_i_pct
echo exponent = $&exponent
.endc
.end
