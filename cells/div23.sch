v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=mod_in}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=p}
C {devices/opin.sym} 360 -200 0 0 {name=p4 lab=out}
C {devices/opin.sym} 480 -200 0 0 {name=p5 lab=mod_out}
C {devices/ipin.sym} 600 -200 0 0 {name=p6 lab=rst_n}
C {devices/iopin.sym} 720 -200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 840 -200 0 0 {name=p8 lab=vss}
T {INPUT, CLOCKS AND RESET} -60 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MI1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {W 1.2/0.6: input load of one small inverter on the ring tap} 60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MI2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 520 70 0 0 {name=l6 lab=clkb}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MI3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l12 lab=vdd}
T {W 3/1.5: seven clock gates, sharp edges for TSPC} 1060 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MI4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MI5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=clk1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd}
T {clk1 = clk or reset, gates the xo pull-up only} 60 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=MI6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 260 0 0 {name=l21 lab=rst_n}
C {devices/lab_pin.sym} 520 230 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 520 290 0 0 {name=l23 lab=clk1}
C {devices/lab_pin.sym} 520 260 0 0 {name=l24 lab=vdd}
T {W 1: drives one 2 um gate} 560 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MI7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 260 0 0 {name=l25 lab=clkb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l26 lab=clk1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l27 lab=ki1}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l28 lab=vss}
T {W 1: two in series} 1060 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MI8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l29 lab=rst_n}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l30 lab=ki1}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MI9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 420 0 0 {name=l33 lab=rst_n}
C {devices/lab_pin.sym} 20 390 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 450 0 0 {name=l35 lab=rst}
C {devices/lab_pin.sym} 20 420 0 0 {name=l36 lab=vdd}
T {minimum, static} 60 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=MI10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 420 0 0 {name=l37 lab=rst_n}
C {devices/lab_pin.sym} 520 390 0 0 {name=l38 lab=rst}
C {devices/lab_pin.sym} 520 450 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 420 0 0 {name=l40 lab=vss}
T {OUTPUT FLOP  o' = nor(o, mod_in and p and sb)} -60 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l41 lab=mod_in}
C {devices/lab_pin.sym} 20 690 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l43 lab=ou1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l44 lab=vdd}
T {W 2: three in series must lift xo within half an input cycle} 60 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 720 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 720 0 0 {name=l45 lab=p}
C {devices/lab_pin.sym} 520 690 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 520 750 0 0 {name=l47 lab=ou1}
C {devices/lab_pin.sym} 520 720 0 0 {name=l48 lab=vdd}
T {W 2: alone in the pull-up when mod_in and sb are high} 560 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MO3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 720 0 0 {name=l49 lab=sb}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l51 lab=ou1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l52 lab=vdd}
T {W 2: ends a swallow} 1060 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 720 0 0 {name=MO4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l53 lab=o}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l54 lab=ou1}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l55 lab=ou2}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l56 lab=vdd}
T {W 2: toggle} 1560 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MO5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 880 0 0 {name=l57 lab=clk1}
C {devices/lab_pin.sym} 20 850 0 0 {name=l58 lab=ou2}
C {devices/lab_pin.sym} 20 910 0 0 {name=l59 lab=xo}
C {devices/lab_pin.sym} 20 880 0 0 {name=l60 lab=vdd}
T {W 2: clock next to xo} 60 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=MO6 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 880 0 0 {name=l61 lab=o}
C {devices/lab_pin.sym} 520 850 0 0 {name=l62 lab=xo}
C {devices/lab_pin.sym} 520 910 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 520 880 0 0 {name=l64 lab=vss}
T {W 0.6: a full cycle to discharge xo} 560 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MO7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 880 0 0 {name=l65 lab=mod_in}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l66 lab=xo}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l67 lab=od1}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l68 lab=vss}
T {W 1: swallow stack, mod_in arrives last} 1060 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=MO8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l69 lab=sb}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l70 lab=od1}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l71 lab=od2}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l72 lab=vss}
T {W 1} 1560 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MO9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l73 lab=p}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l74 lab=od2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l76 lab=vss}
T {W 1} 60 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1040 0 0 {name=MO10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l77 lab=rst}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l78 lab=xo}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l80 lab=vss}
T {minimum, holds xo low in reset} 560 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1040 0 0 {name=MO11 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l81 lab=clk}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l83 lab=yo}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l84 lab=vdd}
T {W 0.8: precharge within half a cycle} 1060 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=MO12 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l85 lab=xo}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l86 lab=yo}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l87 lab=od3}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l88 lab=vss}
T {W 1.2: xo above the clock device against charge sharing} 1560 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MO13 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l89 lab=clk}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l90 lab=od3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=vss}
T {W 1.2: evaluate, sets out's rising edge} 60 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MO14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l93 lab=yo}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l95 lab=o}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l96 lab=vdd}
T {W 1.5: rising edge of o} 560 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MO15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l97 lab=clk}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l98 lab=o}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l99 lab=od4}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l100 lab=vss}
T {W 1} 1060 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MO16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l101 lab=yo}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l102 lab=od4}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l104 lab=vss}
T {W 1} 1560 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MO17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l105 lab=rst}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l106 lab=o}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l108 lab=vss}
T {minimum, holds o low in reset} 60 1310 0 0 0.15 0.15 {}
T {DELAY FLOP  sb' = o} -60 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l109 lab=ob}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l111 lab=du1}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l112 lab=vdd}
T {W 1: xd has the whole low phase} 60 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1660 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1660 0 0 {name=l113 lab=clk}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l114 lab=du1}
C {devices/lab_pin.sym} 520 1690 0 0 {name=l115 lab=xd}
C {devices/lab_pin.sym} 520 1660 0 0 {name=l116 lab=vdd}
T {W 1} 560 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1660 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1660 0 0 {name=l117 lab=ob}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l118 lab=xd}
C {devices/lab_pin.sym} 1020 1690 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 1660 0 0 {name=l120 lab=vss}
T {minimum} 1060 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1660 0 0 {name=MD4 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1660 0 0 {name=l121 lab=clk}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1520 1690 0 0 {name=l123 lab=yd}
C {devices/lab_pin.sym} 1520 1660 0 0 {name=l124 lab=vdd}
T {W 0.8: precharge} 1560 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MD5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l125 lab=xd}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l126 lab=yd}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l127 lab=dd1}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l128 lab=vss}
T {W 1.2: evaluate} 60 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1820 0 0 {name=MD6 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1820 0 0 {name=l129 lab=clk}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l130 lab=dd1}
C {devices/lab_pin.sym} 520 1850 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l132 lab=vss}
T {W 1.2} 560 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1820 0 0 {name=MD7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1820 0 0 {name=l133 lab=yd}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1020 1850 0 0 {name=l135 lab=sb}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l136 lab=vdd}
T {W 1.5: rising sb starts mod_out} 1060 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=MD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l137 lab=clk}
C {devices/lab_pin.sym} 1520 1790 0 0 {name=l138 lab=sb}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=l139 lab=dd2}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l140 lab=vss}
T {W 1: falling sb ends a swallow, early in the high phase} 1560 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MD9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l141 lab=yd}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l142 lab=dd2}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l144 lab=vss}
T {W 1} 60 1930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1980 0 0 {name=MD10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1980 0 0 {name=l145 lab=rst}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l146 lab=sb}
C {devices/lab_pin.sym} 520 2010 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 520 1980 0 0 {name=l148 lab=vss}
T {minimum, holds sb low in reset} 560 1930 0 0 0.15 0.15 {}
T {MODULUS GATE  mod_out = mod_in and sb (sb high implies o low)} -60 2180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2280 0 0 {name=MG1 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2280 0 0 {name=l149 lab=mod_in}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l151 lab=mb}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l152 lab=vdd}
T {W 0.8: the pull-up is not critical} 60 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2280 0 0 {name=MG2 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2280 0 0 {name=l153 lab=sb}
C {devices/lab_pin.sym} 520 2250 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 520 2310 0 0 {name=l155 lab=mb}
C {devices/lab_pin.sym} 520 2280 0 0 {name=l156 lab=vdd}
T {W 0.8} 560 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2280 0 0 {name=MG3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2280 0 0 {name=l157 lab=sb}
C {devices/lab_pin.sym} 1020 2250 0 0 {name=l158 lab=mb}
C {devices/lab_pin.sym} 1020 2310 0 0 {name=l159 lab=gd1}
C {devices/lab_pin.sym} 1020 2280 0 0 {name=l160 lab=vss}
T {W 1.2: two in series, sb arrives last} 1060 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2280 0 0 {name=MG4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2280 0 0 {name=l161 lab=mod_in}
C {devices/lab_pin.sym} 1520 2250 0 0 {name=l162 lab=gd1}
C {devices/lab_pin.sym} 1520 2310 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1520 2280 0 0 {name=l164 lab=vss}
T {W 1.2} 1560 2230 0 0 0.15 0.15 {}
T {OUTPUT DRIVERS} -60 2480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2580 0 0 {name=MB1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2580 0 0 {name=l165 lab=o}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l167 lab=ob}
C {devices/lab_pin.sym} 20 2580 0 0 {name=l168 lab=vdd}
T {W 1.2/0.6: feeds the delay flop} 60 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2580 0 0 {name=MB2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2580 0 0 {name=l169 lab=o}
C {devices/lab_pin.sym} 520 2550 0 0 {name=l170 lab=ob}
C {devices/lab_pin.sym} 520 2610 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 520 2580 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2580 0 0 {name=MB3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2580 0 0 {name=l173 lab=yo}
C {devices/lab_pin.sym} 1020 2550 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1020 2610 0 0 {name=l175 lab=out}
C {devices/lab_pin.sym} 1020 2580 0 0 {name=l176 lab=vdd}
T {out follows yo, two gates ahead of o} 1060 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2580 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2580 0 0 {name=l177 lab=yo}
C {devices/lab_pin.sym} 1520 2550 0 0 {name=l178 lab=out}
C {devices/lab_pin.sym} 1520 2610 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1520 2580 0 0 {name=l180 lab=vss}
T {W 1.5/1: next cell input and wire} 1560 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2740 0 0 {name=MB5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2740 0 0 {name=l181 lab=mb}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l183 lab=mod_out}
C {devices/lab_pin.sym} 20 2740 0 0 {name=l184 lab=vdd}
T {W 2/1: fdiv into 5 fF and a flip-flop clock} 60 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2740 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2740 0 0 {name=l185 lab=mb}
C {devices/lab_pin.sym} 520 2710 0 0 {name=l186 lab=mod_out}
C {devices/lab_pin.sym} 520 2770 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 520 2740 0 0 {name=l188 lab=vss}
T {WIRE LOADS} -60 2940 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 3040 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3010 0 0 {name=l189 lab=clk}
C {devices/lab_pin.sym} 0 3070 0 0 {name=l190 lab=vss}
T {wire load estimate} 40 2980 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 3040 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 3010 0 0 {name=l191 lab=out}
C {devices/lab_pin.sym} 300 3070 0 0 {name=l192 lab=vss}
T {wire load estimate} 340 2980 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 3040 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 3010 0 0 {name=l193 lab=mod_out}
C {devices/lab_pin.sym} 600 3070 0 0 {name=l194 lab=vss}
T {wire load estimate} 640 2980 0 0 0.15 0.15 {}
