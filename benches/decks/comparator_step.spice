* window_comparator response to 20 mV overdrive steps at every threshold
.include "@HEADER@"
.include "@NETLIST@"

.option method=trap
.option klu
Vdd vdd 0 {vdd}

* THRESHOLDS FROM THE LADDER, PRESET HELD OFF
Vpre pre_in 0 {vdd}
Xdp preset pre_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xdn preset pre_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
Xref preset vctrl vc1 range_lo track_lo track_hi range_hi vdd 0 control_ref
Xlf vctrl vc1 0 loop_filter

* STEPS FROM 20 MV BELOW THE FALLING TRIP TO 20 MV ABOVE THE RISING TRIP, 1 NS EDGES
.param a0={@RANGE_LO_DN@-0.02} b0={@RANGE_LO_UP@+0.02}
.param a1={@TRACK_LO_DN@-0.02} b1={@TRACK_LO_UP@+0.02}
.param a2={@TRACK_HI_DN@-0.02} b2={@TRACK_HI_UP@+0.02}
.param a3={@RANGE_HI_DN@-0.02} b3={@RANGE_HI_UP@+0.02}
Vstep step 0 pwl(0 {a0} 4u {a0} 4.001u {b0} 6u {b0} 6.001u {a0} 8u {a0} 8.001u {a1} 10u {a1} 10.001u {b1}
+ 12u {b1} 12.001u {a1} 14u {a1} 14.001u {a2} 16u {a2} 16.001u {b2} 18u {b2} 18.001u {a2}
+ 20u {a2} 20.001u {a3} 22u {a3} 22.001u {b3} 24u {b3} 24.001u {a3} 26u {a3})
Rstep step vctrl 50

* COMPARATORS, BIAS CELL SINK STANDS IN AT IBIAS
Vpd pd 0 0
Ibt ibias_t 0 {5u*vdd/1.8}
Ibr ibias_r 0 {5u*vdd/1.8}
Xtrack vctrl track_lo track_hi ibias_t pd tlo thi vdd 0 window_comparator
Xrange vctrl range_lo range_hi ibias_r pd rlo rhi vdd 0 window_comparator

* LOGIC LOADS, ONE GATE EACH
Xl1p l1 tlo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl1n l1 tlo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1
Xl2p l2 thi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl2n l2 thi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1
Xl3p l3 rlo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl3n l3 rlo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1
Xl4p l4 rhi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl4n l4 rhi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1

.tran 0.5n 26u 0 2n

.meas tran resp_range_lo_up trig at=4.0005u targ v(rlo) val='vdd/2' fall=1 td=4u
.meas tran resp_range_lo_dn trig at=6.0005u targ v(rlo) val='vdd/2' rise=1 td=6u
.meas tran resp_track_lo_up trig at=10.0005u targ v(tlo) val='vdd/2' fall=1 td=10u
.meas tran resp_track_lo_dn trig at=12.0005u targ v(tlo) val='vdd/2' rise=1 td=12u
.meas tran resp_track_hi_up trig at=16.0005u targ v(thi) val='vdd/2' rise=1 td=16u
.meas tran resp_track_hi_dn trig at=18.0005u targ v(thi) val='vdd/2' fall=1 td=18u
.meas tran resp_range_hi_up trig at=22.0005u targ v(rhi) val='vdd/2' rise=1 td=22u
.meas tran resp_range_hi_dn trig at=24.0005u targ v(rhi) val='vdd/2' fall=1 td=24u
.end
