v2i_settle: release from power-down with and without the settle bypass, and the mirror filter corner
.include "@HEADER@"
.include "@NETLIST@"
.option method=trap

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vaux aux 0 {vdd}
ibias iref vss dc {20u*vdd/1.8} ac 1u
vctrl vctrl 0 {vdd/2}

* CONTROLS THROUGH INVERTER PAIRS
.subckt drive level out aux
xp1 mid level aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn1 mid level 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vpd pdl 0 dc 0 pulse({vdd} 0 200n 100p 100p 1 2)
xdp pdl pd aux drive
vst stl 0 {vdd*@SETTLE@}
xds stl settle aux drive
vtrim tl 0 0
xt0 tl trim0 aux drive
xt1 tl trim1 aux drive
xt2 tl trim2 aux drive
xt3 tl trim3 aux drive
xt4 tl trim4 aux drive
xt5 tl trim5 aux drive
vtrim6 th 0 {vdd}
xt6 th trim6 aux drive

* DEVICE UNDER TEST
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss v2i

* The ring is held parked so that it loads the starve lines with its gates without oscillating.
vring ringpd 0 {vdd}
xring aux aux aux aux istarve_p istarve_n istatic_p istatic_n ringpd p1 p2 p3 aux vss ring
xprobe_fast probe istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=11 m=11
xprobe_static probe istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=10 m=10
vprobe aux probe 0

.control
tran 1n @TSTOP@
meas tran i_supply_pd avg i(vdd) from=100n to=190n
meas tran i_final avg i(vprobe) from=@TFINAL@ to=@TSTOP@
let band_low = 0.99*i_final
let band_high = 1.01*i_final
meas tran t_rise when i(vprobe)=$&band_low rise=1
let settle_ns = (t_rise-200e-9)*1e9
let i_pd_ua = -i_supply_pd*1e6
echo i_pd_ua = $&i_pd_ua
echo settle_ns = $&settle_ns
ac dec 20 100 100meg
let gain = abs(i(vprobe))
let flat = gain[0]
let corner = flat/sqrt(2)
meas ac f_corner when gain=$&corner fall=1
let rc_corner_khz = f_corner/1e3
echo rc_corner_khz = $&rc_corner_khz
.endc
.end
