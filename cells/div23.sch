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
T {INPUT AND RESET} -60 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MI1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {near a minimum inverter, driven by a ring tap} 60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MI2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 470 70 0 0 {name=l6 lab=clkb}
C {devices/lab_pin.sym} 470 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 470 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MI3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 920 70 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 920 130 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 920 100 0 0 {name=l12 lab=vdd}
T {drives eight clock gates} 960 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=MI4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 1370 70 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1370 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1370 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l17 lab=rst_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=rst}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd}
T {static, minimum} 60 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 260 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 260 0 0 {name=l21 lab=rst_n}
C {devices/lab_pin.sym} 470 230 0 0 {name=l22 lab=rst}
C {devices/lab_pin.sym} 470 290 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 470 260 0 0 {name=l24 lab=vss}
T {OUTPUT FLOP} -60 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MO1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 560 0 0 {name=l25 lab=rst}
C {devices/lab_pin.sym} 20 530 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 590 0 0 {name=l27 lab=ou1}
C {devices/lab_pin.sym} 20 560 0 0 {name=l28 lab=vdd}
T {opens the pull-up in reset} 60 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 560 0 0 {name=MO2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 560 0 0 {name=l29 lab=mod_in}
C {devices/lab_pin.sym} 470 530 0 0 {name=l30 lab=ou1}
C {devices/lab_pin.sym} 470 590 0 0 {name=l31 lab=ou2}
C {devices/lab_pin.sym} 470 560 0 0 {name=l32 lab=vdd}
T {swallow term} 510 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=MO3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 560 0 0 {name=l33 lab=p}
C {devices/lab_pin.sym} 920 530 0 0 {name=l34 lab=ou1}
C {devices/lab_pin.sym} 920 590 0 0 {name=l35 lab=ou2}
C {devices/lab_pin.sym} 920 560 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 560 0 0 {name=MO4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 560 0 0 {name=l37 lab=sb}
C {devices/lab_pin.sym} 1370 530 0 0 {name=l38 lab=ou1}
C {devices/lab_pin.sym} 1370 590 0 0 {name=l39 lab=ou2}
C {devices/lab_pin.sym} 1370 560 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MO5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l41 lab=o}
C {devices/lab_pin.sym} 20 690 0 0 {name=l42 lab=ou2}
C {devices/lab_pin.sym} 20 750 0 0 {name=l43 lab=ou3}
C {devices/lab_pin.sym} 20 720 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 720 0 0 {name=MO6 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 720 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 470 690 0 0 {name=l46 lab=ou3}
C {devices/lab_pin.sym} 470 750 0 0 {name=l47 lab=xo}
C {devices/lab_pin.sym} 470 720 0 0 {name=l48 lab=vdd}
T {clock next to xo} 510 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MO7 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 720 0 0 {name=l49 lab=o}
C {devices/lab_pin.sym} 920 690 0 0 {name=l50 lab=xo}
C {devices/lab_pin.sym} 920 750 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 720 0 0 {name=l52 lab=vss}
T {toggle} 960 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 720 0 0 {name=MO8 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 720 0 0 {name=l53 lab=mod_in}
C {devices/lab_pin.sym} 1370 690 0 0 {name=l54 lab=xo}
C {devices/lab_pin.sym} 1370 750 0 0 {name=l55 lab=od1}
C {devices/lab_pin.sym} 1370 720 0 0 {name=l56 lab=vss}
T {swallow when mod_in, p and sb} 1410 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MO9 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 880 0 0 {name=l57 lab=sb}
C {devices/lab_pin.sym} 20 850 0 0 {name=l58 lab=od1}
C {devices/lab_pin.sym} 20 910 0 0 {name=l59 lab=od2}
C {devices/lab_pin.sym} 20 880 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 880 0 0 {name=MO10 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 880 0 0 {name=l61 lab=p}
C {devices/lab_pin.sym} 470 850 0 0 {name=l62 lab=od2}
C {devices/lab_pin.sym} 470 910 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 470 880 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MO11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 880 0 0 {name=l65 lab=rst}
C {devices/lab_pin.sym} 920 850 0 0 {name=l66 lab=xo}
C {devices/lab_pin.sym} 920 910 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 880 0 0 {name=l68 lab=vss}
T {holds xo low in reset} 960 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 880 0 0 {name=MO12 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 880 0 0 {name=l69 lab=clk}
C {devices/lab_pin.sym} 1370 850 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1370 910 0 0 {name=l71 lab=yo}
C {devices/lab_pin.sym} 1370 880 0 0 {name=l72 lab=vdd}
T {precharge} 1410 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MO13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l74 lab=yo}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l75 lab=od3}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l76 lab=vss}
T {evaluate} 60 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1040 0 0 {name=MO14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 1040 0 0 {name=l77 lab=xo}
C {devices/lab_pin.sym} 470 1010 0 0 {name=l78 lab=od3}
C {devices/lab_pin.sym} 470 1070 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 470 1040 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MO15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l81 lab=yo}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l83 lab=o}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l84 lab=vdd}
T {sets the rising edge of o} 960 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1040 0 0 {name=MO16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 1040 0 0 {name=l85 lab=clk}
C {devices/lab_pin.sym} 1370 1010 0 0 {name=l86 lab=o}
C {devices/lab_pin.sym} 1370 1070 0 0 {name=l87 lab=od4}
C {devices/lab_pin.sym} 1370 1040 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MO17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l89 lab=yo}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l90 lab=od4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1200 0 0 {name=MO18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l93 lab=rst}
C {devices/lab_pin.sym} 470 1170 0 0 {name=l94 lab=o}
C {devices/lab_pin.sym} 470 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 470 1200 0 0 {name=l96 lab=vss}
T {holds o low in reset} 510 1150 0 0 0.15 0.15 {}
T {DELAY FLOP} -60 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l97 lab=ob}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l99 lab=du1}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1500 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 1500 0 0 {name=l101 lab=clk}
C {devices/lab_pin.sym} 470 1470 0 0 {name=l102 lab=du1}
C {devices/lab_pin.sym} 470 1530 0 0 {name=l103 lab=xd}
C {devices/lab_pin.sym} 470 1500 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l105 lab=ob}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l106 lab=xd}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1500 0 0 {name=MD4 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 1500 0 0 {name=l109 lab=clk}
C {devices/lab_pin.sym} 1370 1470 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1370 1530 0 0 {name=l111 lab=yd}
C {devices/lab_pin.sym} 1370 1500 0 0 {name=l112 lab=vdd}
T {precharge} 1410 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l113 lab=clk}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l114 lab=yd}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l115 lab=dd1}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l116 lab=vss}
T {evaluate} 60 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1660 0 0 {name=MD6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 1660 0 0 {name=l117 lab=xd}
C {devices/lab_pin.sym} 470 1630 0 0 {name=l118 lab=dd1}
C {devices/lab_pin.sym} 470 1690 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 470 1660 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1660 0 0 {name=MD7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1660 0 0 {name=l121 lab=yd}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l123 lab=sb}
C {devices/lab_pin.sym} 920 1660 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1660 0 0 {name=MD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 1660 0 0 {name=l125 lab=clk}
C {devices/lab_pin.sym} 1370 1630 0 0 {name=l126 lab=sb}
C {devices/lab_pin.sym} 1370 1690 0 0 {name=l127 lab=dd2}
C {devices/lab_pin.sym} 1370 1660 0 0 {name=l128 lab=vss}
T {falls fast, which ends a swallow} 1410 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MD9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l129 lab=yd}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l130 lab=dd2}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1820 0 0 {name=MD10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 1820 0 0 {name=l133 lab=rst}
C {devices/lab_pin.sym} 470 1790 0 0 {name=l134 lab=sb}
C {devices/lab_pin.sym} 470 1850 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 470 1820 0 0 {name=l136 lab=vss}
T {holds sb low in reset} 510 1770 0 0 0.15 0.15 {}
T {MODULUS GATE} -60 2020 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2120 0 0 {name=MG1 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l137 lab=mod_in}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l139 lab=mb}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l140 lab=vdd}
T {sb high implies o low} 60 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 2120 0 0 {name=MG2 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 2120 0 0 {name=l141 lab=sb}
C {devices/lab_pin.sym} 470 2090 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 470 2150 0 0 {name=l143 lab=mb}
C {devices/lab_pin.sym} 470 2120 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2120 0 0 {name=MG3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2120 0 0 {name=l145 lab=sb}
C {devices/lab_pin.sym} 920 2090 0 0 {name=l146 lab=mb}
C {devices/lab_pin.sym} 920 2150 0 0 {name=l147 lab=gd1}
C {devices/lab_pin.sym} 920 2120 0 0 {name=l148 lab=vss}
T {sb last to arrive} 960 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2120 0 0 {name=MG4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 2120 0 0 {name=l149 lab=mod_in}
C {devices/lab_pin.sym} 1370 2090 0 0 {name=l150 lab=gd1}
C {devices/lab_pin.sym} 1370 2150 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1370 2120 0 0 {name=l152 lab=vss}
T {OUTPUT DRIVERS} -60 2320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MB1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l153 lab=o}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l155 lab=ob}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 2420 0 0 {name=MB2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 2420 0 0 {name=l157 lab=o}
C {devices/lab_pin.sym} 470 2390 0 0 {name=l158 lab=ob}
C {devices/lab_pin.sym} 470 2450 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 470 2420 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2420 0 0 {name=MB3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2420 0 0 {name=l161 lab=ob}
C {devices/lab_pin.sym} 920 2390 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 920 2450 0 0 {name=l163 lab=out}
C {devices/lab_pin.sym} 920 2420 0 0 {name=l164 lab=vdd}
T {drives the next cell and its wire} 960 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2420 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 2420 0 0 {name=l165 lab=ob}
C {devices/lab_pin.sym} 1370 2390 0 0 {name=l166 lab=out}
C {devices/lab_pin.sym} 1370 2450 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1370 2420 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2580 0 0 {name=MB5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2580 0 0 {name=l169 lab=mb}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l171 lab=mod_out}
C {devices/lab_pin.sym} 20 2580 0 0 {name=l172 lab=vdd}
T {drives fdiv in the first cell} 60 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2580 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 2580 0 0 {name=l173 lab=mb}
C {devices/lab_pin.sym} 470 2550 0 0 {name=l174 lab=mod_out}
C {devices/lab_pin.sym} 470 2610 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 470 2580 0 0 {name=l176 lab=vss}
T {WIRE LOADS} -60 2780 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2880 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2850 0 0 {name=l177 lab=clk}
C {devices/lab_pin.sym} 0 2910 0 0 {name=l178 lab=vss}
T {wire load estimate} 40 2820 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 2880 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2850 0 0 {name=l179 lab=out}
C {devices/lab_pin.sym} 300 2910 0 0 {name=l180 lab=vss}
T {wire load estimate} 340 2820 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 2880 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2850 0 0 {name=l181 lab=mod_out}
C {devices/lab_pin.sym} 600 2910 0 0 {name=l182 lab=vss}
T {wire load estimate} 640 2820 0 0 0.15 0.15 {}
