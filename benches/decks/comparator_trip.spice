* window_comparator trip points, hysteresis, kickback on vctrl, power and power-down
.include "@HEADER@"
.include "@NETLIST@"

.option method=trap
.option klu
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* THRESHOLDS FROM THE LADDER, PRESET HELD OFF
Vpre pre_in 0 {vdd}
Xdp preset pre_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xdn preset pre_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
Xref preset vctrl vc1 range_lo track_lo track_hi range_hi vdd 0 control_ref
Xlf vctrl vc1 0 loop_filter

* VCTRL SWEEP: 0.30 to 0.70 vdd and back, about 2 mV/us, through 100 kOhm
Vsweep sweep 0 pwl(0 {0.30*vdd} 20u {0.30*vdd} 360u {0.70*vdd} 380u {0.70*vdd} 720u {0.30*vdd})
Rsweep sweep vctrl 100k

* TWIN FILTER WITHOUT COMPARATORS, FOR KICKBACK
Xref2 preset vctrl2 vc1_2 r2a r2b r2c r2d vdd 0 control_ref
Xlf2 vctrl2 vc1_2 0 loop_filter
Rsweep2 sweep vctrl2 100k

* COMPARATORS, BIAS CELL SINK STANDS IN AT IBIAS
Vpd pd_in 0 pulse(0 {vdd} 740u 1n 1n 1 2)
Xpp pd_drv pd_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xpn pd_drv pd_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
Xqp pd pd_drv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xqn pd pd_drv 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
Ibt ibias_t 0 {5u*vdd/1.8}
Ibr ibias_r 0 {5u*vdd/1.8}
Xtrack vctrl track_lo track_hi ibias_t pd tlo thi vddc 0 window_comparator
Xrange vctrl range_lo range_hi ibias_r pd rlo rhi vddc 0 window_comparator

* LOGIC LOADS, ONE GATE EACH
Xl1p l1 tlo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl1n l1 tlo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1
Xl2p l2 thi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl2n l2 thi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1
Xl3p l3 rlo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl3n l3 rlo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1
Xl4p l4 rhi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xl4n l4 rhi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1

Bkick kick 0 v='abs(v(vctrl)-v(vctrl2))'

.tran 20n 760u 0 50n

* TRIP POINTS AS VCTRL AT THE OUTPUT EDGE
.meas tran range_lo_up find v(vctrl) when v(rlo)='vdd/2' fall=1
.meas tran range_lo_dn find v(vctrl) when v(rlo)='vdd/2' rise=1 td=380u
.meas tran track_lo_up find v(vctrl) when v(tlo)='vdd/2' fall=1
.meas tran track_lo_dn find v(vctrl) when v(tlo)='vdd/2' rise=1 td=380u
.meas tran track_hi_up find v(vctrl) when v(thi)='vdd/2' rise=1
.meas tran track_hi_dn find v(vctrl) when v(thi)='vdd/2' fall=1 td=380u
.meas tran range_hi_up find v(vctrl) when v(rhi)='vdd/2' rise=1
.meas tran range_hi_dn find v(vctrl) when v(rhi)='vdd/2' fall=1 td=380u

* LADDER TAPS
.meas tran tap_range_lo find v(range_lo) at=20u
.meas tran tap_track_lo find v(track_lo) at=20u
.meas tran tap_track_hi find v(track_hi) at=20u
.meas tran tap_range_hi find v(range_hi) at=20u

* EDGE TIMES: ONE EDGE A RAMP, THEN POWER-DOWN AT 740 US
.meas tran edge2_rlo when v(rlo)='vdd/2' cross=2
.meas tran edge2_tlo when v(tlo)='vdd/2' cross=2
.meas tran edge2_thi when v(thi)='vdd/2' cross=2
.meas tran edge2_rhi when v(rhi)='vdd/2' cross=2
.meas tran edge3_rlo when v(rlo)='vdd/2' cross=3
.meas tran edge3_tlo when v(tlo)='vdd/2' cross=3
.meas tran kick_max max v(kick) from=20u to=735u
.meas tran icmp avg i(vddc) from=20u to=735u
.meas tran icmp_pd avg i(vddc) from=745u to=760u
.meas tran out_pd max par('max(max(v(tlo),v(thi)),max(v(rlo),v(rhi)))') from=745u to=760u
.end
