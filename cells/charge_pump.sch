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
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=1.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=iref_m}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {iref mirror input, two source units at 20 uA} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=M2 L=0.15 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=iref_m}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=iref_c}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vdd}
T {replica of the up switch, same drop at 20 uA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=M3 L=0.5 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l9 lab=iref_c}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=vbpc}
C {devices/lab_pin.sym} 760 100 0 0 {name=l12 lab=vdd}
T {cascode sets the same drain voltage as the units} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=M4 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=nref_m}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l16 lab=vdd}
T {one unit, 10 uA into the n mirror} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=M5 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l17 lab=nref_m}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l18 lab=nref_c}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M6 L=0.5 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=nref_c}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l23 lab=vbpc}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=M7 L=0.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l26 lab=nref_k}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l27 lab=vbnc}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l28 lab=vss}
T {cascode sets the same drain voltage as the units} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 100 0 0 {name=M8 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 70 0 0 {name=l29 lab=nref_k}
C {devices/lab_pin.sym} 2360 130 0 0 {name=l30 lab=nref_n}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l32 lab=vss}
T {replica of the dn switch at half current} 2380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 100 0 0 {name=M9 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 70 0 0 {name=l33 lab=nref_n}
C {devices/lab_pin.sym} 2680 130 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2640 100 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l36 lab=vss}
T {n mirror input, one source unit at 10 uA} 2700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 100 0 0 {name=M10 L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 2960 100 0 0 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 3000 100 0 0 {name=l40 lab=vdd}
T {p cascode bias, W 0.42 L 4.0: keeps the sources saturated} 3020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M11 L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l41 lab=vbpc}
C {devices/lab_pin.sym} 120 350 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 80 320 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 120 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=M12 L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 440 350 0 0 {name=l46 lab=vbnc}
C {devices/lab_pin.sym} 400 320 0 0 {name=l47 lab=iref}
C {devices/lab_pin.sym} 440 320 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 320 0 0 {name=M13 L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 290 0 0 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} 760 350 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 720 320 0 0 {name=l51 lab=vbnc}
C {devices/lab_pin.sym} 760 320 0 0 {name=l52 lab=vss}
T {n cascode bias, W 0.42 L 4.0} 780 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 320 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l54 lab=unit_off}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l55 lab=cp_en}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l57 lab=unit_off}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l59 lab=cp_en}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 320 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l62 lab=bit0_off}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l63 lab=cp_en}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 320 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 290 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2040 350 0 0 {name=l66 lab=bit0_off}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l67 lab=icp0}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 320 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 290 0 0 {name=l69 lab=bit0_off}
C {devices/lab_pin.sym} 2360 350 0 0 {name=l70 lab=bit0_off_n1}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l71 lab=cp_en}
C {devices/lab_pin.sym} 2360 320 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2660 320 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 290 0 0 {name=l73 lab=bit0_off_n1}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l75 lab=icp0}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 320 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 290 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 3000 350 0 0 {name=l78 lab=bit1_off}
C {devices/lab_pin.sym} 2960 320 0 0 {name=l79 lab=cp_en}
C {devices/lab_pin.sym} 3000 320 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 120 570 0 0 {name=l82 lab=bit1_off}
C {devices/lab_pin.sym} 80 540 0 0 {name=l83 lab=icp1}
C {devices/lab_pin.sym} 120 540 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l85 lab=bit1_off}
C {devices/lab_pin.sym} 440 570 0 0 {name=l86 lab=bit1_off_n1}
C {devices/lab_pin.sym} 400 540 0 0 {name=l87 lab=cp_en}
C {devices/lab_pin.sym} 440 540 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 540 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 510 0 0 {name=l89 lab=bit1_off_n1}
C {devices/lab_pin.sym} 760 570 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 720 540 0 0 {name=l91 lab=icp1}
C {devices/lab_pin.sym} 760 540 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 540 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l94 lab=a_on}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l95 lab=unit_off}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 540 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l97 lab=a_on}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l99 lab=unit_off}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 540 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l101 lab=gp_a}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l102 lab=iref}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l103 lab=a_on}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l104 lab=vss}
T {group a gates: bias when on, rail when off} 1740 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 540 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 510 0 0 {name=l105 lab=iref}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l106 lab=gp_a}
C {devices/lab_pin.sym} 2000 540 0 0 {name=l107 lab=unit_off}
C {devices/lab_pin.sym} 2040 540 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 540 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 510 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l110 lab=gp_a}
C {devices/lab_pin.sym} 2320 540 0 0 {name=l111 lab=a_on}
C {devices/lab_pin.sym} 2360 540 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 540 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 510 0 0 {name=l113 lab=gn_a}
C {devices/lab_pin.sym} 2680 570 0 0 {name=l114 lab=vbn}
C {devices/lab_pin.sym} 2640 540 0 0 {name=l115 lab=a_on}
C {devices/lab_pin.sym} 2680 540 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 540 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 510 0 0 {name=l117 lab=vbn}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l118 lab=gn_a}
C {devices/lab_pin.sym} 2960 540 0 0 {name=l119 lab=unit_off}
C {devices/lab_pin.sym} 3000 540 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l121 lab=gn_a}
C {devices/lab_pin.sym} 120 790 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 80 760 0 0 {name=l123 lab=unit_off}
C {devices/lab_pin.sym} 120 760 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 760 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 440 790 0 0 {name=l126 lab=b_on}
C {devices/lab_pin.sym} 400 760 0 0 {name=l127 lab=bit0_off}
C {devices/lab_pin.sym} 440 760 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 730 0 0 {name=l129 lab=b_on}
C {devices/lab_pin.sym} 760 790 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 720 760 0 0 {name=l131 lab=bit0_off}
C {devices/lab_pin.sym} 760 760 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 760 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l133 lab=gp_b}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l134 lab=iref}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l135 lab=b_on}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l136 lab=vss}
T {group b gates: bias when on, rail when off} 1100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 760 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l137 lab=iref}
C {devices/lab_pin.sym} 1400 790 0 0 {name=l138 lab=gp_b}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l139 lab=bit0_off}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 760 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l142 lab=gp_b}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l143 lab=b_on}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 760 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l145 lab=gn_b}
C {devices/lab_pin.sym} 2040 790 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l147 lab=b_on}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 760 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 730 0 0 {name=l149 lab=vbn}
C {devices/lab_pin.sym} 2360 790 0 0 {name=l150 lab=gn_b}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l151 lab=bit0_off}
C {devices/lab_pin.sym} 2360 760 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 760 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 730 0 0 {name=l153 lab=gn_b}
C {devices/lab_pin.sym} 2680 790 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2640 760 0 0 {name=l155 lab=bit0_off}
C {devices/lab_pin.sym} 2680 760 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 760 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3000 790 0 0 {name=l158 lab=c_on}
C {devices/lab_pin.sym} 2960 760 0 0 {name=l159 lab=bit1_off}
C {devices/lab_pin.sym} 3000 760 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 950 0 0 {name=l161 lab=c_on}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 80 980 0 0 {name=l163 lab=bit1_off}
C {devices/lab_pin.sym} 120 980 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 980 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 0 {name=l165 lab=gp_c}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l166 lab=iref}
C {devices/lab_pin.sym} 400 980 0 0 {name=l167 lab=c_on}
C {devices/lab_pin.sym} 440 980 0 0 {name=l168 lab=vss}
T {group c gates: bias when on, rail when off} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 980 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 950 0 0 {name=l169 lab=iref}
C {devices/lab_pin.sym} 760 1010 0 0 {name=l170 lab=gp_c}
C {devices/lab_pin.sym} 720 980 0 0 {name=l171 lab=bit1_off}
C {devices/lab_pin.sym} 760 980 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 980 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=l174 lab=gp_c}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l175 lab=c_on}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 980 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l177 lab=gn_c}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l178 lab=vbn}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l179 lab=c_on}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 980 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l181 lab=vbn}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l182 lab=gn_c}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l183 lab=bit1_off}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 980 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 950 0 0 {name=l185 lab=gn_c}
C {devices/lab_pin.sym} 2040 1010 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l187 lab=bit1_off}
C {devices/lab_pin.sym} 2040 980 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 980 0 0 {name=M48 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 950 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2360 1010 0 0 {name=l190 lab=up_s}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l191 lab=gp_a}
C {devices/lab_pin.sym} 2360 980 0 0 {name=l192 lab=vdd}
T {10 uA units, W 8.0 L 1.0: matching and low overdrive} 2380 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 980 0 0 {name=M49 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 950 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2680 1010 0 0 {name=l194 lab=up_s}
C {devices/lab_pin.sym} 2640 980 0 0 {name=l195 lab=gp_b}
C {devices/lab_pin.sym} 2680 980 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2980 980 0 0 {name=M50 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 950 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 3000 1010 0 0 {name=l198 lab=up_s}
C {devices/lab_pin.sym} 2960 980 0 0 {name=l199 lab=gp_c}
C {devices/lab_pin.sym} 3000 980 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=M51 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l202 lab=up_s}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l203 lab=gp_c}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=M52 L=0.15 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l205 lab=up_s}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l206 lab=up_c}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l207 lab=up_b}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l208 lab=vdd}
T {up switch between source and cascode, W 16.0: the source gates never discharge} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1200 0 0 {name=M53 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1170 0 0 {name=l209 lab=up_c}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l210 lab=up_c}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l211 lab=up}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l212 lab=vdd}
T {half-size dummy cancels the switch charge} 780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1200 0 0 {name=M54 L=0.5 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l213 lab=up_c}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l214 lab=out}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l215 lab=vbpc}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l216 lab=vdd}
T {shared cascode, W 16.0 L 0.5} 1100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1200 0 0 {name=M55 L=0.5 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l217 lab=out}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l218 lab=dn_c}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l219 lab=vbnc}
C {devices/lab_pin.sym} 1400 1200 0 0 {name=l220 lab=vss}
T {shared cascode, W 4.0 L 0.5} 1420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=M56 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l221 lab=dn_c}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l222 lab=dn_c}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l223 lab=dn_b}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l224 lab=vss}
T {half-size dummy cancels the switch charge} 1740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1200 0 0 {name=M57 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1170 0 0 {name=l225 lab=dn_c}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l226 lab=dn_s}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l227 lab=dn}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l228 lab=vss}
T {dn switch between cascode and source, W 6.0} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1200 0 0 {name=M58 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l229 lab=dn_s}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l231 lab=gn_a}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l232 lab=vss}
T {10 uA units, W 4.0 L 1.0} 2380 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1200 0 0 {name=M59 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1170 0 0 {name=l233 lab=dn_s}
C {devices/lab_pin.sym} 2680 1230 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l235 lab=gn_b}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1200 0 0 {name=M60 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l237 lab=dn_s}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l239 lab=gn_c}
C {devices/lab_pin.sym} 3000 1200 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=M61 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l241 lab=dn_s}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l243 lab=gn_c}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l244 lab=vss}
