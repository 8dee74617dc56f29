pump and detector enable on idle inputs, vctrl step with the loop's filter and loads
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/divider.spice"
.param ten=30n tread=20n idle=0
.csparam enable={ten}
.csparam settle={tread}

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* SUPPLIES AND CODES
vdd vdd 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* ENABLE, ONE DRIVER EACH AS IN THE LOOP
ven enable_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
xcp1 enable_src cp_en_n vdd 0 bench_inv
xcp2 cp_en_n cp_en vdd 0 bench_inv
xpe1 enable_src pfd_en_n vdd 0 bench_inv
xpe2 pfd_en_n pfd_en vdd 0 bench_inv

* IDLE REFERENCE AND DIVIDED CLOCK
* both held at one level, so the detector never sees an edge
videl idle_src 0 {idle*vdd}
xr1 idle_src ref_n vdd 0 bench_inv
xr2 ref_n ref vdd 0 bench_inv
xf1 idle_src fdiv_n vdd 0 bench_inv
xf2 fdiv_n fdiv vdd 0 bench_inv

* BIAS
xbias 0 iref_cp iref_v2i iref_track iref_range vdd 0 bias

* DETECTOR, PUMP AND FILTER
* vpump and vfilter carry the charge that leaves the pump and the charge that enters the filter
xpfd ref fdiv pfd_en up up_b dn dn_b phase_ok vdd 0 pfd
xpump up up_b dn dn_b icp0 icp1 cp_en iref_cp pump_out vdd 0 charge_pump
* route from the detector, 4 fF on each drive as the top level carries it
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
vpump pump_out vctrl 0
vfilter vctrl filter_in 0
xfilter filter_in vc1 0 loop_filter

* BLOCKS ON vctrl, CONNECTED AS IN THE LOOP
xpreset 0 vctrl vc1 v_range_lo v_track_lo v_track_hi v_range_hi vdd 0 control_ref
xtrack vctrl v_track_lo v_track_hi iref_track 0 track_lo track_hi vdd 0 window_comparator
xrange vctrl v_range_lo v_range_hi iref_range 0 range_lo range_hi vdd 0 window_comparator
xv2i vctrl 0 0 0 0 0 0 vdd 0 0 iref_v2i istarve_p istarve_n istatic_p istatic_n vdd 0 v2i

* RING RUNNING, WITH ITS OWN LOADS
* The V-to-I is only stable as the loop runs it, with the ring on, so the ring runs here too.
xring 0 0 0 0 istarve_p istarve_n istatic_p istatic_n 0 p1 p2 p3 vdd 0 ring
xdivider p1 vdd vdd vdd vdd 0 fdiv_ring vdd 0 divider
xbuffer p2 clk_out 0 vdd 0 out_buffer
xdummy p3 dummy_out vdd vdd 0 out_buffer
cload clk_out 0 100f

.ic v(vctrl)={vdd/2} v(vc1)={vdd/2} v(xring.n1)=0
.option method=trap
.option klu
.tran 10p {ten+tread} 0 50p

.control
run

* STEP ON vctrl, 5 ns AVERAGES OVER SEVERAL RING PERIODS
let before_from = enable - 5.5e-9
let before_to = enable - 0.5e-9
let after_from = enable + settle - 5e-9
let after_to = enable + settle
meas tran v_before avg v(vctrl) from=$&before_from to=$&before_to
meas tran v_after avg v(vctrl) from=$&after_from to=$&after_to
let cp_kick_mv = 1e3 * (v_after - v_before)

* CHARGE, POSITIVE INTO vctrl
* The running integral is averaged at both ends too, so the ring ripple cancels.
let q_filter = integ(i(vfilter))
let q_pump = integ(i(vpump))
meas tran qf_before avg q_filter from=$&before_from to=$&before_to
meas tran qf_after avg q_filter from=$&after_from to=$&after_to
meas tran qp_before avg q_pump from=$&before_from to=$&before_to
meas tran qp_after avg q_pump from=$&after_from to=$&after_to
let cp_kick_fc = 1e15 * (qf_after - qf_before)
let cp_kick_pump_fc = 1e15 * (qp_after - qp_before)

* NO DETECTOR PULSE IN THE WINDOW
meas tran kick_up_max max v(up) from=$&enable to=$&after_to
meas tran kick_dn_max max v(dn) from=$&enable to=$&after_to
echo "cp_kick_mv = $&cp_kick_mv"
echo "cp_kick_fc = $&cp_kick_fc"
echo "cp_kick_pump_fc = $&cp_kick_pump_fc"
.endc
.end
