v2i_release: static lines and ring frequency after a release of pd with the sequencer's settle timing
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
vctrl vctrl 0 {vdd/2}

* CODE BITS
.param band=@BAND@ trim=@TRIM@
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

* SEQUENCE
* pd falls at the release and settle as long after it as the sequencer holds it; the dc values (released, no
* bypass) give the settled operating point
.param release=@START@ fall=@FALL@
vpd pdl 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vst stl 0 dc 0 pwl(0 {vdd} {fall} {vdd} {fall+100p} 0)
xdp pdl pd aux drive
xds stl settle aux drive

* DEVICE UNDER TEST
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss v2i
xring band0 band1 band2 band3 istarve_p istarve_n istatic_p istatic_n pd p1 p2 p3 vdd vss ring

* STATIC PROBES, ONE RING STAGE'S STATIC UNITS ON EACH LINE
xprobe_n probe_n istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=10 m=10
xprobe_p probe_p istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 mult=10 m=10
vprobe_n probe_n 0 {vdd/2}
vprobe_p probe_p 0 {vdd/2}

* NEXT-STAGE LOADS
.subckt tapload a aux
xp y a aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn y a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
cw a 0 2f
.ends
xl1 p1 aux tapload
xl2 p2 aux tapload
xl3 p3 aux tapload

.save v(p1) v(vdd) i(vprobe_n) i(vprobe_p)

* Frequency over 20 cycles of p1 from the fall of settle, and over the 20 cycles that end 4 us after it.
.control
op
let n_dc = -i(vprobe_n)*1e6
let p_dc = i(vprobe_p)*1e6
echo release_probe_n_dc_ua = $&n_dc
echo release_probe_p_dc_ua = $&p_dc
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata release_probe.txt -i(vprobe_n) i(vprobe_p)
let half = v(vdd)[0]/2
let t_fall = @FALL@
meas tran t_early_start when v(p1)=$&half rise=1 td=$&t_fall
meas tran t_early_stop when v(p1)=$&half rise=21 td=$&t_fall
let f_early = 20/(t_early_stop-t_early_start)
let t_late = t_fall + 4u - 21/f_early
meas tran t_late_start when v(p1)=$&half rise=1 td=$&t_late
meas tran t_late_stop when v(p1)=$&half rise=21 td=$&t_late
let f_late = 20/(t_late_stop-t_late_start)
let drift = 100*(f_late/f_early-1)
let f_early_mhz = f_early/1e6
let f_late_mhz = f_late/1e6
let late_end_ns = t_late_stop*1e9
let fall_ns = t_fall*1e9
echo release_fall_ns = $&fall_ns
echo release_f_fall_mhz = $&f_early_mhz
echo release_f_late_mhz = $&f_late_mhz
echo release_late_end_ns = $&late_end_ns
echo release_drift_pct = $&drift
.endc
.end
