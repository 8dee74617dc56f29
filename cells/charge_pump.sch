v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 180 -200 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} 260 -200 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 340 -200 0 0 {name=p4 lab=dn_b}
C {devices/ipin.sym} 420 -200 0 0 {name=p5 lab=icp0}
C {devices/ipin.sym} 500 -200 0 0 {name=p6 lab=icp1}
C {devices/ipin.sym} 580 -200 0 0 {name=p7 lab=cp_en}
C {devices/iopin.sym} 660 -200 0 0 {name=p8 lab=iref}
C {devices/opin.sym} 740 -200 0 0 {name=p9 lab=out}
C {devices/iopin.sym} 820 -200 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 900 -200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=pin_s}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {two source units, W 16 L 2: area for matching} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=M2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=pin_s}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l9 lab=pin_s}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=vbpc}
C {devices/lab_pin.sym} 760 100 0 0 {name=l12 lab=vdd}
T {low-voltage cascode, the units' gate taken below it} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=pn_s}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l16 lab=vdd}
T {one unit feeds the n mirror} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=M5 L=0.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l17 lab=pn_s}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l19 lab=vbpc}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l20 lab=vdd}
T {half width at half the current} 1420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M6 L=0.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l22 lab=nn_s}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {low-voltage cascode, as on the p side} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l25 lab=nn_s}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l28 lab=vss}
T {n source unit, W 8 L 2} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 100 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 70 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2360 130 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l32 lab=vdd}
T {p cascode bias, L 4: leaves 0.3 V across the units} 2380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 100 0 0 {name=M9 L=2 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 70 0 0 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 2680 130 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2640 100 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 100 0 0 {name=M10 L=2 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l38 lab=vbnc}
C {devices/lab_pin.sym} 2960 100 0 0 {name=l39 lab=iref}
C {devices/lab_pin.sym} 3000 100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M11 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 120 350 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 80 320 0 0 {name=l43 lab=vbnc}
C {devices/lab_pin.sym} 120 320 0 0 {name=l44 lab=vss}
T {n cascode bias, L 4} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l45 lab=vbpc}
C {devices/lab_pin.sym} 440 350 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 400 320 0 0 {name=l47 lab=vbpc}
C {devices/lab_pin.sym} 440 320 0 0 {name=l48 lab=vss}
T {start-up} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 320 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 290 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 760 350 0 0 {name=l50 lab=cp_off}
C {devices/lab_pin.sym} 720 320 0 0 {name=l51 lab=cp_en}
C {devices/lab_pin.sym} 760 320 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 320 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l53 lab=cp_off}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l55 lab=cp_en}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 320 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l62 lab=bit0_off}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l63 lab=icp0}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 320 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 290 0 0 {name=l69 lab=bit0_off}
C {devices/lab_pin.sym} 2360 350 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l71 lab=icp0}
C {devices/lab_pin.sym} 2360 320 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 320 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 290 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 3000 350 0 0 {name=l78 lab=bit1_off}
C {devices/lab_pin.sym} 2960 320 0 0 {name=l79 lab=icp1}
C {devices/lab_pin.sym} 3000 320 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l85 lab=bit1_off}
C {devices/lab_pin.sym} 440 570 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 400 540 0 0 {name=l87 lab=icp1}
C {devices/lab_pin.sym} 440 540 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 120 790 0 0 {name=l122 lab=b_on}
C {devices/lab_pin.sym} 80 760 0 0 {name=l123 lab=bit0_off}
C {devices/lab_pin.sym} 120 760 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 760 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l125 lab=b_on}
C {devices/lab_pin.sym} 440 790 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 400 760 0 0 {name=l127 lab=bit0_off}
C {devices/lab_pin.sym} 440 760 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 730 0 0 {name=l129 lab=gp_b}
C {devices/lab_pin.sym} 760 790 0 0 {name=l130 lab=iref}
C {devices/lab_pin.sym} 720 760 0 0 {name=l131 lab=b_on}
C {devices/lab_pin.sym} 760 760 0 0 {name=l132 lab=vss}
T {group b gates: bias when on, rail when off} 780 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 760 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l133 lab=iref}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l134 lab=gp_b}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l135 lab=bit0_off}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 760 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1400 790 0 0 {name=l138 lab=gp_b}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l139 lab=b_on}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l141 lab=gn_b}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l142 lab=vbn}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l143 lab=b_on}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 760 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 2040 790 0 0 {name=l146 lab=gn_b}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l147 lab=bit0_off}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 760 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 730 0 0 {name=l149 lab=gn_b}
C {devices/lab_pin.sym} 2360 790 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l151 lab=bit0_off}
C {devices/lab_pin.sym} 2360 760 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 760 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 730 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2680 790 0 0 {name=l154 lab=c_on}
C {devices/lab_pin.sym} 2640 760 0 0 {name=l155 lab=bit1_off}
C {devices/lab_pin.sym} 2680 760 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2980 760 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l157 lab=c_on}
C {devices/lab_pin.sym} 3000 790 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2960 760 0 0 {name=l159 lab=bit1_off}
C {devices/lab_pin.sym} 3000 760 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 950 0 0 {name=l161 lab=gp_c}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l162 lab=iref}
C {devices/lab_pin.sym} 80 980 0 0 {name=l163 lab=c_on}
C {devices/lab_pin.sym} 120 980 0 0 {name=l164 lab=vss}
T {group c gates: bias when on, rail when off} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 980 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 0 {name=l165 lab=iref}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l166 lab=gp_c}
C {devices/lab_pin.sym} 400 980 0 0 {name=l167 lab=bit1_off}
C {devices/lab_pin.sym} 440 980 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 980 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 950 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 760 1010 0 0 {name=l170 lab=gp_c}
C {devices/lab_pin.sym} 720 980 0 0 {name=l171 lab=c_on}
C {devices/lab_pin.sym} 760 980 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 980 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l173 lab=gn_c}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l175 lab=c_on}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 980 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l177 lab=vbn}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l178 lab=gn_c}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l179 lab=bit1_off}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 980 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l181 lab=gn_c}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l183 lab=bit1_off}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1200 0 0 {name=M53 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1170 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l210 lab=up_sa}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l211 lab=iref}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l212 lab=vdd}
T {10 uA units: one always on, icp0, icp1 twice} 780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1200 0 0 {name=M54 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l214 lab=up_sb}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l215 lab=gp_b}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=M55 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l218 lab=up_sc}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l219 lab=gp_c}
C {devices/lab_pin.sym} 1400 1200 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=M56 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l222 lab=up_sc}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l223 lab=gp_c}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1200 0 0 {name=M57 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1170 0 0 {name=l225 lab=up_sa}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l226 lab=up_k}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l227 lab=vbpc}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l228 lab=vdd}
T {cascode of each unit group, W 2 a unit: 10 uA a unit at every code, as in the mirror input} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1200 0 0 {name=M58 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l229 lab=up_k}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l230 lab=out}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l231 lab=g_up_b}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l232 lab=vdd}
T {steering pair, lvt W 2 L 0.35: the current only changes path, so up_k hardly moves} 2380 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1200 0 0 {name=M59 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 1170 0 0 {name=l233 lab=up_k}
C {devices/lab_pin.sym} 2680 1230 0 0 {name=l234 lab=dump}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l235 lab=g_up}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1200 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l237 lab=out}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l238 lab=dn_k}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l239 lab=g_dn}
C {devices/lab_pin.sym} 3000 1200 0 0 {name=l240 lab=vss}
T {steering pair, W 1: small, little charge at dn_k} 3020 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l241 lab=dump}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l242 lab=dn_k}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l243 lab=g_dn_b}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1420 0 0 {name=M62 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l245 lab=dn_k}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l246 lab=dn_sa}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l247 lab=vbnc}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l248 lab=vss}
T {cascode of each unit group, W 2 a unit, as on the p side} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1420 0 0 {name=M63 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l249 lab=dn_sa}
C {devices/lab_pin.sym} 760 1450 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l251 lab=vbn}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l252 lab=vss}
T {10 uA units} 780 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1420 0 0 {name=M64 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1390 0 0 {name=l253 lab=dn_sb}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l255 lab=gn_b}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1420 0 0 {name=M65 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l257 lab=dn_sc}
C {devices/lab_pin.sym} 1400 1450 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 1360 1420 0 0 {name=l259 lab=gn_c}
C {devices/lab_pin.sym} 1400 1420 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1420 0 0 {name=M66 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1390 0 0 {name=l261 lab=dn_sc}
C {devices/lab_pin.sym} 1720 1450 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l263 lab=gn_c}
C {devices/lab_pin.sym} 1720 1420 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1420 0 0 {name=M67 L=2 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1390 0 0 {name=l265 lab=buf_t}
C {devices/lab_pin.sym} 2040 1450 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 2000 1420 0 0 {name=l267 lab=vbn}
C {devices/lab_pin.sym} 2040 1420 0 0 {name=l268 lab=vss}
T {first stage tail, 2.5 uA} 2060 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1420 0 0 {name=M68 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 1390 0 0 {name=l269 lab=buf_d}
C {devices/lab_pin.sym} 2360 1450 0 0 {name=l270 lab=buf_t}
C {devices/lab_pin.sym} 2320 1420 0 0 {name=l271 lab=dump}
C {devices/lab_pin.sym} 2360 1420 0 0 {name=l272 lab=vss}
T {lvt pair, W 16 L 2: follows vctrl down to vdd/3 at ss, 2 mV offset (sigma)} 2380 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 1420 0 0 {name=M69 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 1390 0 0 {name=l273 lab=buf_o}
C {devices/lab_pin.sym} 2680 1450 0 0 {name=l274 lab=buf_t}
C {devices/lab_pin.sym} 2640 1420 0 0 {name=l275 lab=out}
C {devices/lab_pin.sym} 2680 1420 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 1420 0 0 {name=M70 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3000 1390 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 3000 1450 0 0 {name=l278 lab=buf_d}
C {devices/lab_pin.sym} 2960 1420 0 0 {name=l279 lab=buf_d}
C {devices/lab_pin.sym} 3000 1420 0 0 {name=l280 lab=vdd}
T {lvt load, W 2 L 4: high overdrive, so its mismatch counts little} 3020 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1640 0 0 {name=M71 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1610 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l282 lab=buf_o}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l283 lab=buf_d}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1640 0 0 {name=M72 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l286 lab=dump}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l287 lab=buf_o}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l288 lab=vdd}
T {second stage, 10 uA} 460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1640 0 0 {name=M73 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1610 0 0 {name=l289 lab=dump}
C {devices/lab_pin.sym} 760 1670 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 720 1640 0 0 {name=l291 lab=vbn}
C {devices/lab_pin.sym} 760 1640 0 0 {name=l292 lab=vss}
T {second stage sink, 10 uA} 780 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1640 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1610 0 0 {name=l293 lab=buf_o}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=l294 lab=buf_z}
T {Miller capacitor 1 pF: 4 MHz unity gain, 70 deg margin at every corner} 1090 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 1640 0 0 {name=R1 L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1610 0 0 {name=l295 lab=buf_z}
C {devices/lab_pin.sym} 1380 1670 0 0 {name=l296 lab=dump}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l297 lab=vss}
T {15 k moves the right-half-plane zero out} 1410 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1640 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1610 0 0 {name=l298 lab=dump}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l299 lab=vss}
T {dump reservoir, 0.5 pF} 1730 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l304 lab=g_up_b}
C {devices/lab_pin.sym} 120 1890 0 0 {name=l305 lab=up_b}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l306 lab=cp_en}
C {devices/lab_pin.sym} 120 1860 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1860 0 0 {name=M75 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1830 0 0 {name=l308 lab=g_up_b}
C {devices/lab_pin.sym} 440 1890 0 0 {name=l309 lab=up_b}
C {devices/lab_pin.sym} 400 1860 0 0 {name=l310 lab=cp_off}
C {devices/lab_pin.sym} 440 1860 0 0 {name=l311 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 1860 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1830 0 0 {name=l312 lab=g_up_b}
C {devices/lab_pin.sym} 760 1890 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 720 1860 0 0 {name=l314 lab=cp_en}
C {devices/lab_pin.sym} 760 1860 0 0 {name=l315 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1860 0 0 {name=M77 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1830 0 0 {name=l316 lab=g_up}
C {devices/lab_pin.sym} 1080 1890 0 0 {name=l317 lab=up}
C {devices/lab_pin.sym} 1040 1860 0 0 {name=l318 lab=cp_en}
C {devices/lab_pin.sym} 1080 1860 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1860 0 0 {name=M78 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l320 lab=g_up}
C {devices/lab_pin.sym} 1400 1890 0 0 {name=l321 lab=up}
C {devices/lab_pin.sym} 1360 1860 0 0 {name=l322 lab=cp_off}
C {devices/lab_pin.sym} 1400 1860 0 0 {name=l323 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1860 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1830 0 0 {name=l324 lab=g_up}
C {devices/lab_pin.sym} 1720 1890 0 0 {name=l325 lab=vss}
C {devices/lab_pin.sym} 1680 1860 0 0 {name=l326 lab=cp_off}
C {devices/lab_pin.sym} 1720 1860 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1860 0 0 {name=M80 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1830 0 0 {name=l328 lab=g_dn}
C {devices/lab_pin.sym} 2040 1890 0 0 {name=l329 lab=dn}
C {devices/lab_pin.sym} 2000 1860 0 0 {name=l330 lab=cp_en}
C {devices/lab_pin.sym} 2040 1860 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1860 0 0 {name=M81 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1830 0 0 {name=l332 lab=g_dn}
C {devices/lab_pin.sym} 2360 1890 0 0 {name=l333 lab=dn}
C {devices/lab_pin.sym} 2320 1860 0 0 {name=l334 lab=cp_off}
C {devices/lab_pin.sym} 2360 1860 0 0 {name=l335 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1860 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1830 0 0 {name=l336 lab=g_dn}
C {devices/lab_pin.sym} 2680 1890 0 0 {name=l337 lab=vss}
C {devices/lab_pin.sym} 2640 1860 0 0 {name=l338 lab=cp_off}
C {devices/lab_pin.sym} 2680 1860 0 0 {name=l339 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1860 0 0 {name=M83 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1830 0 0 {name=l340 lab=g_dn_b}
C {devices/lab_pin.sym} 3000 1890 0 0 {name=l341 lab=dn_b}
C {devices/lab_pin.sym} 2960 1860 0 0 {name=l342 lab=cp_en}
C {devices/lab_pin.sym} 3000 1860 0 0 {name=l343 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=M84 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 0 {name=l344 lab=g_dn_b}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l345 lab=dn_b}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l346 lab=cp_off}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l347 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 2080 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l348 lab=g_dn_b}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l350 lab=cp_en}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l351 lab=vdd}
T {switch gates pass the drives while cp_en is high. Low, they park in the dump state, so out is tri-stated and the units, cascodes and bias never move} 140 1790 0 0 0.2 0.2 {}
T {pass gates W 1 and 2, L 0.15: a few ps against 15 fF of gate} 140 1810 0 0 0.2 0.2 {}
T {minimum clamps, unloaded once the drives are parked} 780 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2300 0 0 {name=M86 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 2270 0 0 {name=l352 lab=up_sb}
C {devices/lab_pin.sym} 2040 2330 0 0 {name=l353 lab=up_k}
C {devices/lab_pin.sym} 2000 2300 0 0 {name=l354 lab=vbpc}
C {devices/lab_pin.sym} 2040 2300 0 0 {name=l355 lab=vdd}
T {icp0 group cascode, W 2} 2060 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2300 0 0 {name=M87 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2270 0 0 {name=l356 lab=up_sc}
C {devices/lab_pin.sym} 2360 2330 0 0 {name=l357 lab=up_k}
C {devices/lab_pin.sym} 2320 2300 0 0 {name=l358 lab=vbpc}
C {devices/lab_pin.sym} 2360 2300 0 0 {name=l359 lab=vdd}
T {icp1 group cascode, W 4 for its two units} 2380 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 2300 0 0 {name=M88 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 2270 0 0 {name=l360 lab=dn_k}
C {devices/lab_pin.sym} 2680 2330 0 0 {name=l361 lab=dn_sb}
C {devices/lab_pin.sym} 2640 2300 0 0 {name=l362 lab=vbnc}
C {devices/lab_pin.sym} 2680 2300 0 0 {name=l363 lab=vss}
T {icp0 group cascode, W 2} 2700 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 2300 0 0 {name=M89 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2270 0 0 {name=l364 lab=dn_k}
C {devices/lab_pin.sym} 3000 2330 0 0 {name=l365 lab=dn_sc}
C {devices/lab_pin.sym} 2960 2300 0 0 {name=l366 lab=vbnc}
C {devices/lab_pin.sym} 3000 2300 0 0 {name=l367 lab=vss}
T {icp1 group cascode, W 4 for its two units} 3020 2240 0 0 0.2 0.2 {}
