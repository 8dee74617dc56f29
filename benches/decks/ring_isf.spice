ring_isf: charge kicks into one node of the free-running ring at 992 MHz, one transient
.include "@HEADER@"
.include "@NETLIST@"
.include "@PROBE@"
.option method=trap
.option klu

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vaux aux 0 {vdd}
xbias 0 iref_cp iref iref_track iref_range vdd vss bias
xcp_load iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtrack_load iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrange_load iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vctrl vctrl 0 @VCTRL@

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
vpd pdl 0 0
vst stl 0 0
xdp pdl pd aux drive
xds stl settle aux drive

* DEVICE UNDER TEST
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss v2i
xring band0 band1 band2 band3 istarve_p istarve_n istatic_p istatic_n pd p1 p2 p3 vdd vss n1 n2 n3 ring_probe

* NEXT-STAGE LOADS
.subckt tapload a aux
xp y a aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn y a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
cw a 0 2f
.ends
xl1 p1 aux tapload
xl2 p2 aux tapload
xl3 p3 aux tapload

* KICKS
* Triangular pulses of a few steps each, far shorter than an edge, so each one is a charge at a phase.
ikick 0 @NODE@ pwl(@KICKS@)

.ic v(n1)=0

.control
let tstep = @TSTEP@
tran $&tstep @TSTOP@ 0 $&tstep
wrdata nodes.txt v(n1) v(n2) v(n3)
.endc
.end
