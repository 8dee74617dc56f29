capacitance that the blocks on vctrl add to C2
.include "@HEADER@"
.include "@NETLIST@"
* the V-to-I input, the comparators, the preset switches and the pump output, without the filter
vdd vdd 0 {vdd}
vtop vctrl 0 dc {vdd/2} ac 1

* LOADS
vvc1 vc1 0 dc {vdd/2}
xbias 0 iref_cp iref_v2i iref_track iref_range vdd 0 bias
xpump 0 vdd 0 vdd vdd 0 vdd iref_cp vctrl vdd 0 charge_pump
xpreset 0 vctrl vc1 range_lo track_lo track_hi range_hi vdd 0 control_ref
xtrack vctrl track_lo track_hi iref_track 0 out1 out2 vdd 0 window_comparator
xrange vctrl range_lo range_hi iref_range 0 out3 out4 vdd 0 window_comparator
xv2i vctrl 0 0 0 0 0 0 vdd 0 0 iref_v2i istarve_p istarve_n istatic_p istatic_n vdd 0 v2i
xring 0 0 0 0 istarve_p istarve_n istatic_p istatic_n vdd p1 p2 p3 vdd 0 ring

.control
ac lin 1 1meg 1meg
let cload = imag(-i(vtop)) / (2 * pi * 1e6)
echo "vctrl_load_f = $&cload"
.endc
.end
