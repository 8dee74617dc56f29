v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=band0}
C {devices/ipin.sym} 180 -200 0 0 {name=p2 lab=band1}
C {devices/ipin.sym} 260 -200 0 0 {name=p3 lab=band2}
C {devices/ipin.sym} 340 -200 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} 420 -200 0 0 {name=p5 lab=istarve_p}
C {devices/ipin.sym} 500 -200 0 0 {name=p6 lab=istarve_n}
C {devices/ipin.sym} 1060 -200 0 0 {name=p13 lab=istatic_p}
C {devices/ipin.sym} 1140 -200 0 0 {name=p14 lab=istatic_n}
C {devices/ipin.sym} 580 -200 0 0 {name=p7 lab=pd}
C {devices/opin.sym} 660 -200 0 0 {name=p8 lab=p1}
C {devices/opin.sym} 740 -200 0 0 {name=p9 lab=p2}
C {devices/opin.sym} 820 -200 0 0 {name=p10 lab=p3}
C {devices/iopin.sym} 900 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 980 -200 0 0 {name=p12 lab=vss}
T {STAGE 1} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MPF1 L=1 W=3.5 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=sp1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=istarve_p}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {fast starve, 11 copies of the v2i's fast pfet diode: the input's share of the current. L 1 for flicker. W 3.5 keeps the drain load of the shorter unit, since a wider unit holds its node up and the stage stops being starved. lvt: headroom at ss cold} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 0 {name=MPI1 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=sp1}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=n3}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vdd}
T {switch. lvt W 12: its gate is much of a node's fixed load. Smaller widens the band ratio but lowers kv and the band overlap at ss} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=MNI1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 lab=sn1}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=n3}
C {devices/lab_pin.sym} 760 100 0 0 {name=l12 lab=vss}
T {switch. lvt W 10: speed} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MNF1 L=0.7 W=1.25 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=sn1}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 lab=istarve_n}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l16 lab=vss}
T {fast starve, 11 copies of the v2i's fast nfet diode. L 0.7 for flicker. Longer lowers band 0 at ss} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=MTP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l19 lab=n1}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l20 lab=vdd}
T {tap inverter, equal on every stage} 1420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MTN1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=MKN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l27 lab=pd}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l28 lab=vss}
T {park low in pd} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 100 0 0 {name=MKP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 70 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2360 130 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l32 lab=vdd}
T {dummy for equal load} 2380 40 0 0 0.2 0.2 {}
T {BANK 1, BIT 0} 40 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=CB100 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 100 350 0 0 {name=l34 lab=b10}
T {bank unit 2.9 um square, about 19 fF: band 15 of the drawn ring under 465 MHz at vdd/3 at ff} 130 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MB10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l35 lab=b10}
C {devices/lab_pin.sym} 440 350 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 400 320 0 0 {name=l37 lab=band0}
C {devices/lab_pin.sym} 440 320 0 0 {name=l38 lab=vss}
T {W 1 a unit: Ron times Cu about 10 ps} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 320 0 0 {name=MF10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 290 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 760 350 0 0 {name=l40 lab=b10}
C {devices/lab_pin.sym} 720 320 0 0 {name=l41 lab=band0}
C {devices/lab_pin.sym} 760 320 0 0 {name=l42 lab=vdd}
T {follower: an off group's plate is tied to its node, never left floating, so the ring starts at its final frequency. One minimum device a group, since its gate loads the node} 780 260 0 0 0.2 0.2 {}
T {BANK 1, BIT 1} 40 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=CB110 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l48 lab=b11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 540 0 0 {name=CB111 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l50 lab=b11}
C {sky130_fd_pr/nfet_01v8.sym} 740 540 0 0 {name=MB11 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 510 0 0 {name=l51 lab=b11}
C {devices/lab_pin.sym} 760 570 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 720 540 0 0 {name=l53 lab=band1}
C {devices/lab_pin.sym} 760 540 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 540 0 0 {name=MF11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l56 lab=b11}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l57 lab=band1}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l58 lab=vdd}
T {BANK 1, BIT 2} 40 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 760 0 0 {name=CB120 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 730 0 0 {name=l61 lab=n1}
C {devices/lab_pin.sym} 100 790 0 0 {name=l62 lab=b12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 760 0 0 {name=CB121 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 0 {name=l63 lab=n1}
C {devices/lab_pin.sym} 420 790 0 0 {name=l64 lab=b12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 760 0 0 {name=CB122 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 730 0 0 {name=l65 lab=n1}
C {devices/lab_pin.sym} 740 790 0 0 {name=l66 lab=b12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 760 0 0 {name=CB123 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l67 lab=n1}
C {devices/lab_pin.sym} 1060 790 0 0 {name=l68 lab=b12}
C {sky130_fd_pr/nfet_01v8.sym} 1380 760 0 0 {name=MB12 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l69 lab=b12}
C {devices/lab_pin.sym} 1400 790 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l71 lab=band2}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 760 0 0 {name=MF12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l73 lab=n1}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l74 lab=b12}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l75 lab=band2}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l76 lab=vdd}
T {BANK 1, BIT 3} 40 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 980 0 0 {name=CB130 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 950 0 0 {name=l79 lab=n1}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l80 lab=b13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 980 0 0 {name=CB131 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 0 {name=l81 lab=n1}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l82 lab=b13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 980 0 0 {name=CB132 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 0 {name=l83 lab=n1}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l84 lab=b13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 980 0 0 {name=CB133 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l85 lab=n1}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l86 lab=b13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 980 0 0 {name=CB134 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l87 lab=n1}
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l88 lab=b13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 980 0 0 {name=CB135 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l89 lab=n1}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l90 lab=b13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 980 0 0 {name=CB136 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l91 lab=n1}
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l92 lab=b13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 980 0 0 {name=CB137 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 950 0 0 {name=l93 lab=n1}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l94 lab=b13}
C {sky130_fd_pr/nfet_01v8.sym} 2660 980 0 0 {name=MB13 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 950 0 0 {name=l95 lab=b13}
C {devices/lab_pin.sym} 2680 1010 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2640 980 0 0 {name=l97 lab=band3}
C {devices/lab_pin.sym} 2680 980 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 980 0 0 {name=MF13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 950 0 0 {name=l99 lab=n1}
C {devices/lab_pin.sym} 3000 1010 0 0 {name=l100 lab=b13}
C {devices/lab_pin.sym} 2960 980 0 0 {name=l101 lab=band3}
C {devices/lab_pin.sym} 3000 980 0 0 {name=l102 lab=vdd}
T {STAGE 2} 40 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1300 0 0 {name=MPF2 L=1 W=3.5 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l106 lab=sp2}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l107 lab=istarve_p}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=MPI2 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l109 lab=sp2}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l110 lab=n2}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l111 lab=n1}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1300 0 0 {name=MNI2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1270 0 0 {name=l113 lab=n2}
C {devices/lab_pin.sym} 760 1330 0 0 {name=l114 lab=sn2}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l115 lab=n1}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1300 0 0 {name=MNF2 L=0.7 W=1.25 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1270 0 0 {name=l117 lab=sn2}
C {devices/lab_pin.sym} 1080 1330 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1040 1300 0 0 {name=l119 lab=istarve_n}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1300 0 0 {name=MTP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l122 lab=p2}
C {devices/lab_pin.sym} 1360 1300 0 0 {name=l123 lab=n2}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=MTN2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l125 lab=p2}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l127 lab=n2}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1300 0 0 {name=MKN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1270 0 0 {name=l129 lab=n2}
C {devices/lab_pin.sym} 2040 1330 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2000 1300 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2040 1300 0 0 {name=l132 lab=vss}
T {dummy for equal load} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1300 0 0 {name=MKP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1270 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2360 1330 0 0 {name=l134 lab=n2}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l135 lab=pd_b}
C {devices/lab_pin.sym} 2360 1300 0 0 {name=l136 lab=vdd}
T {park high in pd} 2380 1240 0 0 0.2 0.2 {}
T {BANK 2, BIT 0} 40 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1520 0 0 {name=CB200 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1490 0 0 {name=l137 lab=n2}
C {devices/lab_pin.sym} 100 1550 0 0 {name=l138 lab=b20}
C {sky130_fd_pr/nfet_01v8.sym} 420 1520 0 0 {name=MB20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1490 0 0 {name=l139 lab=b20}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 400 1520 0 0 {name=l141 lab=band0}
C {devices/lab_pin.sym} 440 1520 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1520 0 0 {name=MF20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1490 0 0 {name=l143 lab=n2}
C {devices/lab_pin.sym} 760 1550 0 0 {name=l144 lab=b20}
C {devices/lab_pin.sym} 720 1520 0 0 {name=l145 lab=band0}
C {devices/lab_pin.sym} 760 1520 0 0 {name=l146 lab=vdd}
T {BANK 2, BIT 1} 40 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1740 0 0 {name=CB210 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1710 0 0 {name=l151 lab=n2}
C {devices/lab_pin.sym} 100 1770 0 0 {name=l152 lab=b21}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1740 0 0 {name=CB211 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l153 lab=n2}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l154 lab=b21}
C {sky130_fd_pr/nfet_01v8.sym} 740 1740 0 0 {name=MB21 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1710 0 0 {name=l155 lab=b21}
C {devices/lab_pin.sym} 760 1770 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 720 1740 0 0 {name=l157 lab=band1}
C {devices/lab_pin.sym} 760 1740 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1740 0 0 {name=MF21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1710 0 0 {name=l159 lab=n2}
C {devices/lab_pin.sym} 1080 1770 0 0 {name=l160 lab=b21}
C {devices/lab_pin.sym} 1040 1740 0 0 {name=l161 lab=band1}
C {devices/lab_pin.sym} 1080 1740 0 0 {name=l162 lab=vdd}
T {BANK 2, BIT 2} 40 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1960 0 0 {name=CB220 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1930 0 0 {name=l165 lab=n2}
C {devices/lab_pin.sym} 100 1990 0 0 {name=l166 lab=b22}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1960 0 0 {name=CB221 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l167 lab=n2}
C {devices/lab_pin.sym} 420 1990 0 0 {name=l168 lab=b22}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1960 0 0 {name=CB222 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l169 lab=n2}
C {devices/lab_pin.sym} 740 1990 0 0 {name=l170 lab=b22}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1960 0 0 {name=CB223 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1930 0 0 {name=l171 lab=n2}
C {devices/lab_pin.sym} 1060 1990 0 0 {name=l172 lab=b22}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1960 0 0 {name=MB22 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1930 0 0 {name=l173 lab=b22}
C {devices/lab_pin.sym} 1400 1990 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1360 1960 0 0 {name=l175 lab=band2}
C {devices/lab_pin.sym} 1400 1960 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1960 0 0 {name=MF22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1930 0 0 {name=l177 lab=n2}
C {devices/lab_pin.sym} 1720 1990 0 0 {name=l178 lab=b22}
C {devices/lab_pin.sym} 1680 1960 0 0 {name=l179 lab=band2}
C {devices/lab_pin.sym} 1720 1960 0 0 {name=l180 lab=vdd}
T {BANK 2, BIT 3} 40 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2180 0 0 {name=CB230 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2150 0 0 {name=l183 lab=n2}
C {devices/lab_pin.sym} 100 2210 0 0 {name=l184 lab=b23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2180 0 0 {name=CB231 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2150 0 0 {name=l185 lab=n2}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l186 lab=b23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 2180 0 0 {name=CB232 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 2150 0 0 {name=l187 lab=n2}
C {devices/lab_pin.sym} 740 2210 0 0 {name=l188 lab=b23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 2180 0 0 {name=CB233 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2150 0 0 {name=l189 lab=n2}
C {devices/lab_pin.sym} 1060 2210 0 0 {name=l190 lab=b23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 2180 0 0 {name=CB234 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2150 0 0 {name=l191 lab=n2}
C {devices/lab_pin.sym} 1380 2210 0 0 {name=l192 lab=b23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2180 0 0 {name=CB235 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2150 0 0 {name=l193 lab=n2}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l194 lab=b23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 2180 0 0 {name=CB236 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2150 0 0 {name=l195 lab=n2}
C {devices/lab_pin.sym} 2020 2210 0 0 {name=l196 lab=b23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 2180 0 0 {name=CB237 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 2150 0 0 {name=l197 lab=n2}
C {devices/lab_pin.sym} 2340 2210 0 0 {name=l198 lab=b23}
C {sky130_fd_pr/nfet_01v8.sym} 2660 2180 0 0 {name=MB23 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 2150 0 0 {name=l199 lab=b23}
C {devices/lab_pin.sym} 2680 2210 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 2640 2180 0 0 {name=l201 lab=band3}
C {devices/lab_pin.sym} 2680 2180 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 2180 0 0 {name=MF23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2150 0 0 {name=l203 lab=n2}
C {devices/lab_pin.sym} 3000 2210 0 0 {name=l204 lab=b23}
C {devices/lab_pin.sym} 2960 2180 0 0 {name=l205 lab=band3}
C {devices/lab_pin.sym} 3000 2180 0 0 {name=l206 lab=vdd}
T {STAGE 3} 40 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2500 0 0 {name=MPF3 L=1 W=3.5 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2470 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 120 2530 0 0 {name=l210 lab=sp3}
C {devices/lab_pin.sym} 80 2500 0 0 {name=l211 lab=istarve_p}
C {devices/lab_pin.sym} 120 2500 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2500 0 0 {name=MPI3 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2470 0 0 {name=l213 lab=sp3}
C {devices/lab_pin.sym} 440 2530 0 0 {name=l214 lab=n3}
C {devices/lab_pin.sym} 400 2500 0 0 {name=l215 lab=n2}
C {devices/lab_pin.sym} 440 2500 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 2500 0 0 {name=MNI3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 2470 0 0 {name=l217 lab=n3}
C {devices/lab_pin.sym} 760 2530 0 0 {name=l218 lab=sn3}
C {devices/lab_pin.sym} 720 2500 0 0 {name=l219 lab=n2}
C {devices/lab_pin.sym} 760 2500 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2500 0 0 {name=MNF3 L=0.7 W=1.25 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2470 0 0 {name=l221 lab=sn3}
C {devices/lab_pin.sym} 1080 2530 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1040 2500 0 0 {name=l223 lab=istarve_n}
C {devices/lab_pin.sym} 1080 2500 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2500 0 0 {name=MTP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2470 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1400 2530 0 0 {name=l226 lab=p3}
C {devices/lab_pin.sym} 1360 2500 0 0 {name=l227 lab=n3}
C {devices/lab_pin.sym} 1400 2500 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2500 0 0 {name=MTN3 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2470 0 0 {name=l229 lab=p3}
C {devices/lab_pin.sym} 1720 2530 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1680 2500 0 0 {name=l231 lab=n3}
C {devices/lab_pin.sym} 1720 2500 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2500 0 0 {name=MKN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 2470 0 0 {name=l233 lab=n3}
C {devices/lab_pin.sym} 2040 2530 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 2000 2500 0 0 {name=l235 lab=pd}
C {devices/lab_pin.sym} 2040 2500 0 0 {name=l236 lab=vss}
T {park low in pd} 2060 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2500 0 0 {name=MKP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2470 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2360 2530 0 0 {name=l238 lab=n3}
C {devices/lab_pin.sym} 2320 2500 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 2360 2500 0 0 {name=l240 lab=vdd}
T {dummy for equal load} 2380 2440 0 0 0.2 0.2 {}
T {BANK 3, BIT 0} 40 2610 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2720 0 0 {name=CB300 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2690 0 0 {name=l241 lab=n3}
C {devices/lab_pin.sym} 100 2750 0 0 {name=l242 lab=b30}
C {sky130_fd_pr/nfet_01v8.sym} 420 2720 0 0 {name=MB30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2690 0 0 {name=l243 lab=b30}
C {devices/lab_pin.sym} 440 2750 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 400 2720 0 0 {name=l245 lab=band0}
C {devices/lab_pin.sym} 440 2720 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 2720 0 0 {name=MF30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2690 0 0 {name=l247 lab=n3}
C {devices/lab_pin.sym} 760 2750 0 0 {name=l248 lab=b30}
C {devices/lab_pin.sym} 720 2720 0 0 {name=l249 lab=band0}
C {devices/lab_pin.sym} 760 2720 0 0 {name=l250 lab=vdd}
T {BANK 3, BIT 1} 40 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2940 0 0 {name=CB310 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2910 0 0 {name=l255 lab=n3}
C {devices/lab_pin.sym} 100 2970 0 0 {name=l256 lab=b31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2940 0 0 {name=CB311 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2910 0 0 {name=l257 lab=n3}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l258 lab=b31}
C {sky130_fd_pr/nfet_01v8.sym} 740 2940 0 0 {name=MB31 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2910 0 0 {name=l259 lab=b31}
C {devices/lab_pin.sym} 760 2970 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 720 2940 0 0 {name=l261 lab=band1}
C {devices/lab_pin.sym} 760 2940 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2940 0 0 {name=MF31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2910 0 0 {name=l263 lab=n3}
C {devices/lab_pin.sym} 1080 2970 0 0 {name=l264 lab=b31}
C {devices/lab_pin.sym} 1040 2940 0 0 {name=l265 lab=band1}
C {devices/lab_pin.sym} 1080 2940 0 0 {name=l266 lab=vdd}
T {BANK 3, BIT 2} 40 3050 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3160 0 0 {name=CB320 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3130 0 0 {name=l269 lab=n3}
C {devices/lab_pin.sym} 100 3190 0 0 {name=l270 lab=b32}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3160 0 0 {name=CB321 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3130 0 0 {name=l271 lab=n3}
C {devices/lab_pin.sym} 420 3190 0 0 {name=l272 lab=b32}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 3160 0 0 {name=CB322 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 3130 0 0 {name=l273 lab=n3}
C {devices/lab_pin.sym} 740 3190 0 0 {name=l274 lab=b32}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 3160 0 0 {name=CB323 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3130 0 0 {name=l275 lab=n3}
C {devices/lab_pin.sym} 1060 3190 0 0 {name=l276 lab=b32}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3160 0 0 {name=MB32 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3130 0 0 {name=l277 lab=b32}
C {devices/lab_pin.sym} 1400 3190 0 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} 1360 3160 0 0 {name=l279 lab=band2}
C {devices/lab_pin.sym} 1400 3160 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3160 0 0 {name=MF32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3130 0 0 {name=l281 lab=n3}
C {devices/lab_pin.sym} 1720 3190 0 0 {name=l282 lab=b32}
C {devices/lab_pin.sym} 1680 3160 0 0 {name=l283 lab=band2}
C {devices/lab_pin.sym} 1720 3160 0 0 {name=l284 lab=vdd}
T {BANK 3, BIT 3} 40 3270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3380 0 0 {name=CB330 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3350 0 0 {name=l287 lab=n3}
C {devices/lab_pin.sym} 100 3410 0 0 {name=l288 lab=b33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3380 0 0 {name=CB331 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3350 0 0 {name=l289 lab=n3}
C {devices/lab_pin.sym} 420 3410 0 0 {name=l290 lab=b33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 3380 0 0 {name=CB332 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 3350 0 0 {name=l291 lab=n3}
C {devices/lab_pin.sym} 740 3410 0 0 {name=l292 lab=b33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 3380 0 0 {name=CB333 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3350 0 0 {name=l293 lab=n3}
C {devices/lab_pin.sym} 1060 3410 0 0 {name=l294 lab=b33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 3380 0 0 {name=CB334 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3350 0 0 {name=l295 lab=n3}
C {devices/lab_pin.sym} 1380 3410 0 0 {name=l296 lab=b33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 3380 0 0 {name=CB335 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3350 0 0 {name=l297 lab=n3}
C {devices/lab_pin.sym} 1700 3410 0 0 {name=l298 lab=b33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 3380 0 0 {name=CB336 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3350 0 0 {name=l299 lab=n3}
C {devices/lab_pin.sym} 2020 3410 0 0 {name=l300 lab=b33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 3380 0 0 {name=CB337 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 3350 0 0 {name=l301 lab=n3}
C {devices/lab_pin.sym} 2340 3410 0 0 {name=l302 lab=b33}
C {sky130_fd_pr/nfet_01v8.sym} 2660 3380 0 0 {name=MB33 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 3350 0 0 {name=l303 lab=b33}
C {devices/lab_pin.sym} 2680 3410 0 0 {name=l304 lab=vss}
C {devices/lab_pin.sym} 2640 3380 0 0 {name=l305 lab=band3}
C {devices/lab_pin.sym} 2680 3380 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 3380 0 0 {name=MF33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 3350 0 0 {name=l307 lab=n3}
C {devices/lab_pin.sym} 3000 3410 0 0 {name=l308 lab=b33}
C {devices/lab_pin.sym} 2960 3380 0 0 {name=l309 lab=band3}
C {devices/lab_pin.sym} 3000 3380 0 0 {name=l310 lab=vdd}
T {POWER DOWN} 40 3590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3700 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3670 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 120 3730 0 0 {name=l314 lab=pd_b}
C {devices/lab_pin.sym} 80 3700 0 0 {name=l315 lab=pd}
C {devices/lab_pin.sym} 120 3700 0 0 {name=l316 lab=vdd}
T {minimum pd inverter, static} 140 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3700 0 0 {name=MPD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3670 0 0 {name=l317 lab=pd_b}
C {devices/lab_pin.sym} 440 3730 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 400 3700 0 0 {name=l319 lab=pd}
C {devices/lab_pin.sym} 440 3700 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 100 0 0 {name=MPS1 L=1 W=3.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 70 0 0 {name=l920 lab=vdd}
C {devices/lab_pin.sym} 2680 130 0 0 {name=l921 lab=sp1}
C {devices/lab_pin.sym} 2640 100 0 0 {name=l922 lab=istatic_p}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l923 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2980 100 0 0 {name=MNS1 L=0.7 W=1.25 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l924 lab=sn1}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l925 lab=vss}
C {devices/lab_pin.sym} 2960 100 0 0 {name=l926 lab=istatic_n}
C {devices/lab_pin.sym} 3000 100 0 0 {name=l927 lab=vss}
T {static starve, 10 copies of the v2i's filtered static diodes: the offset and trim share of the current. Same units as the fast side} 2700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1300 0 0 {name=MPS2 L=1 W=3.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 1270 0 0 {name=l940 lab=vdd}
C {devices/lab_pin.sym} 2680 1330 0 0 {name=l941 lab=sp2}
C {devices/lab_pin.sym} 2640 1300 0 0 {name=l942 lab=istatic_p}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l943 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1300 0 0 {name=MNS2 L=0.7 W=1.25 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1270 0 0 {name=l944 lab=sn2}
C {devices/lab_pin.sym} 3000 1330 0 0 {name=l945 lab=vss}
C {devices/lab_pin.sym} 2960 1300 0 0 {name=l946 lab=istatic_n}
C {devices/lab_pin.sym} 3000 1300 0 0 {name=l947 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 2500 0 0 {name=MPS3 L=1 W=3.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 2470 0 0 {name=l960 lab=vdd}
C {devices/lab_pin.sym} 2680 2530 0 0 {name=l961 lab=sp3}
C {devices/lab_pin.sym} 2640 2500 0 0 {name=l962 lab=istatic_p}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=l963 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2980 2500 0 0 {name=MNS3 L=0.7 W=1.25 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2470 0 0 {name=l964 lab=sn3}
C {devices/lab_pin.sym} 3000 2530 0 0 {name=l965 lab=vss}
C {devices/lab_pin.sym} 2960 2500 0 0 {name=l966 lab=istatic_n}
C {devices/lab_pin.sym} 3000 2500 0 0 {name=l967 lab=vss}
