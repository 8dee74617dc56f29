ref_noise: the reference driver at its switching point into the detector, and its edge rate
.include "@HEADER@"
.include "@NETLIST@"
.include "@KITCELLS@"

vdd vdd 0 {vdd}
vbias a b dc 0 ac 0
vedge b 0 pulse(0 {vdd} 2n 100p 100p 15.5n 31.25n)
xdriver a 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xpfd ref fdiv pfd_en up up_b dn dn_b phase_ok vdd 0 pfd
vfdiv fdiv 0 0
vpfden pfd_en 0 {vdd}
.csparam half={vdd/2}
.csparam supply={vdd}

.control
set filetype=ascii

* SWITCHING POINT
* Three sweeps close in on it, each over a little more than two steps of the one before, so that the last
* reads the trip on a 2 uV grid. Every point of a sweep through the detector's input stage needs gmin stepping
* (at ff and -40 C about 0.13 s a point), so the points are kept few: about 640 in all.
dc vbias 0 $&supply 10m
meas dc coarse when v(ref)=$&half
let low = coarse - 12m
let high = coarse + 12m
dc vbias $&low $&high 100u
meas dc medium when v(ref)=$&half
let low = medium - 200u
let high = medium + 200u
dc vbias $&low $&high 2u
meas dc trip when v(ref)=$&half
set trip_value = $&trip
alter vbias dc = $trip_value
op
let ref_bias = v(ref)
echo "ref_trip_v = $trip_value"
echo "ref_bias_v = $&ref_bias"
destroy all

* NOISE AT THAT POINT
noise v(ref) vbias dec 10 1k 100g 1
setplot noise1
write ref_noise.raw
destroy all

* EDGE RATE
alter vbias dc = 0
tran 2p 4n
meas tran t_mid when v(ref)=$&half rise=1
let rate = deriv(v(ref))
meas tran ref_slope_v_per_s find rate at=t_mid
meas tran t_trip when v(a)=$trip_value rise=1
let input_rate = deriv(v(a))
meas tran ref_input_slope_v_per_s find input_rate at=t_trip
.endc
.end
