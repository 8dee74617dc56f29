power_window_comparators: supply power of the tracking and range comparators at mid-rail
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES
* The comparators alone sit on vdd. Their tail currents come from the bias cell on vbias, so the
* reference current of each is drawn through its own diode from vdd.
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vladder vladder 0 {vdd}
vbench bench 0 {vdd}

* BIAS, THE OTHER RECEIVERS INTO DIODES
vbias_pd bias_pd 0 0
xbias bias_pd iref_cp iref_v2i iref_track iref_range vbias 0 bias
xcp_load iref_cp iref_cp vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xv2i_load iref_v2i iref_v2i vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* THRESHOLDS FROM THE LADDER, PRESET RELEASED
vpreset preset 0 0
vvctrl vctrl 0 {@VCTRL@*vdd}
vvc1 vc1 0 {@VCTRL@*vdd}
xref preset vctrl vc1 range_lo track_lo track_hi range_hi vladder 0 control_ref

* COMPARATORS
vpd pd 0 0
xtrack vctrl track_lo track_hi iref_track pd tlo thi vdd 0 window_comparator
xrange vctrl range_lo range_hi iref_range pd rlo rhi vdd 0 window_comparator

* LOGIC LOADS, ONE GATE EACH
.subckt gate a y bench
xp y a bench bench sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn y a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xl1 tlo l1 bench gate
xl2 thi l2 bench gate
xl3 rlo l3 bench gate
xl4 rhi l4 bench gate

.control
op
let power_uw = -i(vdd) * @vdd[dc] * 1e6
let power_ladder_uw = -i(vladder) * @vladder[dc] * 1e6
let out_max_v = max(max(v(tlo), v(thi)), max(v(rlo), v(rhi)))
echo "power_uw = $&power_uw"
echo "power_ladder_uw = $&power_ladder_uw"
echo "out_max_v = $&out_max_v"
.endc
.end
