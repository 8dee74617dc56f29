v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 180 -200 0 0 {name=p2 lab=mod_in}
C {devices/ipin.sym} 260 -200 0 0 {name=p3 lab=p}
C {devices/opin.sym} 340 -200 0 0 {name=p4 lab=out}
C {devices/opin.sym} 420 -200 0 0 {name=p5 lab=mod_out}
C {devices/ipin.sym} 500 -200 0 0 {name=p6 lab=rst_n}
C {devices/iopin.sym} 580 -200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 660 -200 0 0 {name=p8 lab=vss}
T {INPUT, CLOCKS AND RESET} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MI1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=clkb}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {W 1.2/0.6: input load of one small inverter on the ring tap} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MI2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MI3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l11 lab=clkb}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l12 lab=vdd}
T {W 3/1.5: seven clock gates, sharp edges for TSPC} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MI4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l15 lab=clkb}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MI5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 120 350 0 0 {name=l18 lab=clk1}
C {devices/lab_pin.sym} 80 320 0 0 {name=l19 lab=clkb}
C {devices/lab_pin.sym} 120 320 0 0 {name=l20 lab=vdd}
T {clk1 = clk or reset, gates the xo pull-up only} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MI6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 350 0 0 {name=l22 lab=clk1}
C {devices/lab_pin.sym} 580 320 0 0 {name=l23 lab=rst_n}
C {devices/lab_pin.sym} 620 320 0 0 {name=l24 lab=vdd}
T {W 1: drives one 2 um gate} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MI7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l25 lab=clk1}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l26 lab=ki1}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l27 lab=clkb}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l28 lab=vss}
T {W 1: two in series} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MI8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l29 lab=ki1}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l31 lab=rst_n}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MI9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 120 570 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 80 540 0 0 {name=l35 lab=rst_n}
C {devices/lab_pin.sym} 120 540 0 0 {name=l36 lab=vdd}
T {minimum, static} 140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MI10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l37 lab=rst}
C {devices/lab_pin.sym} 620 570 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 540 0 0 {name=l39 lab=rst_n}
C {devices/lab_pin.sym} 620 540 0 0 {name=l40 lab=vss}
T {OUTPUT FLOP  o' = nor(o, mod_in and p and sb)} 40 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 120 790 0 0 {name=l42 lab=ou1}
C {devices/lab_pin.sym} 80 760 0 0 {name=l43 lab=mod_in}
C {devices/lab_pin.sym} 120 760 0 0 {name=l44 lab=vdd}
T {W 2: three in series must lift xo within half an input cycle} 140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 760 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 620 790 0 0 {name=l46 lab=ou1}
C {devices/lab_pin.sym} 580 760 0 0 {name=l47 lab=p}
C {devices/lab_pin.sym} 620 760 0 0 {name=l48 lab=vdd}
T {W 2: alone in the pull-up when mod_in and sb are high} 640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 760 0 0 {name=MO3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1120 790 0 0 {name=l50 lab=ou1}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l51 lab=sb}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l52 lab=vdd}
T {W 2: ends a swallow} 1140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 760 0 0 {name=MO4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l53 lab=ou1}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l54 lab=ou2}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l55 lab=o}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l56 lab=vdd}
T {W 2: toggle} 1640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MO5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 950 0 0 {name=l57 lab=ou2}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l58 lab=xo}
C {devices/lab_pin.sym} 80 980 0 0 {name=l59 lab=clk1}
C {devices/lab_pin.sym} 120 980 0 0 {name=l60 lab=vdd}
T {W 2: clock next to xo} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=MO6 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 0 {name=l61 lab=xo}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 580 980 0 0 {name=l63 lab=o}
C {devices/lab_pin.sym} 620 980 0 0 {name=l64 lab=vss}
T {W 0.6: a full cycle to discharge xo} 640 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 980 0 0 {name=MO7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l65 lab=xo}
C {devices/lab_pin.sym} 1120 1010 0 0 {name=l66 lab=od1}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l67 lab=mod_in}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l68 lab=vss}
T {W 1: swallow stack, mod_in arrives last} 1140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=MO8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l69 lab=od1}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l70 lab=od2}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l71 lab=sb}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l72 lab=vss}
T {W 1} 1640 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MO9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l73 lab=od2}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l75 lab=p}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l76 lab=vss}
T {W 1} 140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MO10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l77 lab=xo}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l79 lab=rst}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l80 lab=vss}
T {minimum, holds xo low in reset} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MO11 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l82 lab=yo}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l83 lab=clk}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l84 lab=vdd}
T {W 0.8: precharge within half a cycle} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MO12 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l85 lab=yo}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l86 lab=od3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l87 lab=xo}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l88 lab=vss}
T {W 1.2: xo above the clock device against charge sharing} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=MO13 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l89 lab=od3}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l91 lab=clk}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l92 lab=vss}
T {W 1.2: evaluate, sets out's rising edge} 140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1420 0 0 {name=MO14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 620 1450 0 0 {name=l94 lab=o}
C {devices/lab_pin.sym} 580 1420 0 0 {name=l95 lab=yo}
C {devices/lab_pin.sym} 620 1420 0 0 {name=l96 lab=vdd}
T {W 1.5: rising edge of o} 640 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1420 0 0 {name=MO15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1390 0 0 {name=l97 lab=o}
C {devices/lab_pin.sym} 1120 1450 0 0 {name=l98 lab=od4}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l99 lab=clk}
C {devices/lab_pin.sym} 1120 1420 0 0 {name=l100 lab=vss}
T {W 1} 1140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1420 0 0 {name=MO16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1390 0 0 {name=l101 lab=od4}
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1580 1420 0 0 {name=l103 lab=yo}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l104 lab=vss}
T {W 1} 1640 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1640 0 0 {name=MO17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1610 0 0 {name=l105 lab=o}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l107 lab=rst}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l108 lab=vss}
T {minimum, holds o low in reset} 140 1580 0 0 0.2 0.2 {}
T {DELAY FLOP  sb' = o} 40 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 120 1890 0 0 {name=l110 lab=du1}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l111 lab=ob}
C {devices/lab_pin.sym} 120 1860 0 0 {name=l112 lab=vdd}
T {W 1: xd has the whole low phase} 140 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1860 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l113 lab=du1}
C {devices/lab_pin.sym} 620 1890 0 0 {name=l114 lab=xd}
C {devices/lab_pin.sym} 580 1860 0 0 {name=l115 lab=clk}
C {devices/lab_pin.sym} 620 1860 0 0 {name=l116 lab=vdd}
T {W 1} 640 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1860 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1830 0 0 {name=l117 lab=xd}
C {devices/lab_pin.sym} 1120 1890 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1080 1860 0 0 {name=l119 lab=ob}
C {devices/lab_pin.sym} 1120 1860 0 0 {name=l120 lab=vss}
T {minimum} 1140 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1860 0 0 {name=MD4 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1620 1890 0 0 {name=l122 lab=yd}
C {devices/lab_pin.sym} 1580 1860 0 0 {name=l123 lab=clk}
C {devices/lab_pin.sym} 1620 1860 0 0 {name=l124 lab=vdd}
T {W 0.8: precharge} 1640 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2080 0 0 {name=MD5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 0 {name=l125 lab=yd}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l126 lab=dd1}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l127 lab=xd}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l128 lab=vss}
T {W 1.2: evaluate} 140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=MD6 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l129 lab=dd1}
C {devices/lab_pin.sym} 620 2110 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l131 lab=clk}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l132 lab=vss}
T {W 1.2} 640 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2080 0 0 {name=MD7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2050 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1120 2110 0 0 {name=l134 lab=sb}
C {devices/lab_pin.sym} 1080 2080 0 0 {name=l135 lab=yd}
C {devices/lab_pin.sym} 1120 2080 0 0 {name=l136 lab=vdd}
T {W 1.5: rising sb starts mod_out} 1140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2080 0 0 {name=MD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2050 0 0 {name=l137 lab=sb}
C {devices/lab_pin.sym} 1620 2110 0 0 {name=l138 lab=dd2}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l139 lab=clk}
C {devices/lab_pin.sym} 1620 2080 0 0 {name=l140 lab=vss}
T {W 1: falling sb ends a swallow, early in the high phase} 1640 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2300 0 0 {name=MD9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l141 lab=dd2}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l143 lab=yd}
C {devices/lab_pin.sym} 120 2300 0 0 {name=l144 lab=vss}
T {W 1} 140 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=MD10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l145 lab=sb}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l147 lab=rst}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l148 lab=vss}
T {minimum, holds sb low in reset} 640 2240 0 0 0.2 0.2 {}
T {MODULUS GATE  mod_out = mod_in and sb (sb high implies o low)} 40 2410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2520 0 0 {name=MG1 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2490 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 120 2550 0 0 {name=l150 lab=mb}
C {devices/lab_pin.sym} 80 2520 0 0 {name=l151 lab=mod_in}
C {devices/lab_pin.sym} 120 2520 0 0 {name=l152 lab=vdd}
T {W 0.8: the pull-up is not critical} 140 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2520 0 0 {name=MG2 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2490 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 620 2550 0 0 {name=l154 lab=mb}
C {devices/lab_pin.sym} 580 2520 0 0 {name=l155 lab=sb}
C {devices/lab_pin.sym} 620 2520 0 0 {name=l156 lab=vdd}
T {W 0.8} 640 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2520 0 0 {name=MG3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2490 0 0 {name=l157 lab=mb}
C {devices/lab_pin.sym} 1120 2550 0 0 {name=l158 lab=gd1}
C {devices/lab_pin.sym} 1080 2520 0 0 {name=l159 lab=sb}
C {devices/lab_pin.sym} 1120 2520 0 0 {name=l160 lab=vss}
T {W 1.2: two in series, sb arrives last} 1140 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2520 0 0 {name=MG4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2490 0 0 {name=l161 lab=gd1}
C {devices/lab_pin.sym} 1620 2550 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1580 2520 0 0 {name=l163 lab=mod_in}
C {devices/lab_pin.sym} 1620 2520 0 0 {name=l164 lab=vss}
T {W 1.2} 1640 2460 0 0 0.2 0.2 {}
T {OUTPUT DRIVERS} 40 2630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2740 0 0 {name=MB1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2710 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 120 2770 0 0 {name=l166 lab=ob}
C {devices/lab_pin.sym} 80 2740 0 0 {name=l167 lab=o}
C {devices/lab_pin.sym} 120 2740 0 0 {name=l168 lab=vdd}
T {W 1.2/0.6: feeds the delay flop} 140 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2740 0 0 {name=MB2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2710 0 0 {name=l169 lab=ob}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 580 2740 0 0 {name=l171 lab=o}
C {devices/lab_pin.sym} 620 2740 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2740 0 0 {name=MB3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2710 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1120 2770 0 0 {name=l174 lab=out}
C {devices/lab_pin.sym} 1080 2740 0 0 {name=l175 lab=yo}
C {devices/lab_pin.sym} 1120 2740 0 0 {name=l176 lab=vdd}
T {out follows yo, two gates ahead of o} 1140 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2740 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2710 0 0 {name=l177 lab=out}
C {devices/lab_pin.sym} 1620 2770 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1580 2740 0 0 {name=l179 lab=yo}
C {devices/lab_pin.sym} 1620 2740 0 0 {name=l180 lab=vss}
T {W 1.5/1: next cell input and wire} 1640 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2960 0 0 {name=MB5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2930 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 120 2990 0 0 {name=l182 lab=mod_out}
C {devices/lab_pin.sym} 80 2960 0 0 {name=l183 lab=mb}
C {devices/lab_pin.sym} 120 2960 0 0 {name=l184 lab=vdd}
T {W 2/1: fdiv into 5 fF and a flip-flop clock} 140 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2960 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2930 0 0 {name=l185 lab=mod_out}
C {devices/lab_pin.sym} 620 2990 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 580 2960 0 0 {name=l187 lab=mb}
C {devices/lab_pin.sym} 620 2960 0 0 {name=l188 lab=vss}
T {WIRE LOADS} 40 3070 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 3180 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 3150 0 0 {name=l189 lab=clk}
C {devices/lab_pin.sym} 100 3210 0 0 {name=l190 lab=vss}
T {wire load estimate} 130 3120 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3180 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 3150 0 0 {name=l191 lab=out}
C {devices/lab_pin.sym} 600 3210 0 0 {name=l192 lab=vss}
T {wire load estimate} 630 3120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 3180 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 3150 0 0 {name=l193 lab=mod_out}
C {devices/lab_pin.sym} 1100 3210 0 0 {name=l194 lab=vss}
T {wire load estimate} 1130 3120 0 0 0.2 0.2 {}
