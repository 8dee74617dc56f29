v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=band0}
C {devices/ipin.sym} 120 -100 0 0 {name=p2 lab=band1}
C {devices/ipin.sym} 240 -100 0 0 {name=p3 lab=band2}
C {devices/ipin.sym} 360 -100 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} 480 -100 0 0 {name=p5 lab=istarve_p}
C {devices/ipin.sym} 600 -100 0 0 {name=p6 lab=istarve_n}
C {devices/ipin.sym} 720 -100 0 0 {name=p7 lab=pd}
C {devices/opin.sym} 840 -100 0 0 {name=p8 lab=p1}
C {devices/opin.sym} 960 -100 0 0 {name=p9 lab=p2}
C {devices/opin.sym} 1080 -100 0 0 {name=p10 lab=p3}
C {devices/iopin.sym} 1200 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 1320 -100 0 0 {name=p12 lab=vss}
T {STAGE 1} -60 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPS1 L=0.35 W=3.5 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 lab=istarve_p}
C {devices/lab_pin.sym} 20 170 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=sp1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {starve, 18 copies of the v2i pfet diode. lvt: headroom at ss cold} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MPI1 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 200 0 0 {name=l5 lab=n3}
C {devices/lab_pin.sym} 280 170 0 0 {name=l6 lab=sp1}
C {devices/lab_pin.sym} 280 230 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
T {switch. lvt W 16: on early in the input edge, so the stage stays starved} 300 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MNI1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 200 0 0 {name=l9 lab=n3}
C {devices/lab_pin.sym} 540 170 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 540 230 0 0 {name=l11 lab=sn1}
C {devices/lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {switch. lvt W 8: speed} 560 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNS1 L=0.3 W=1.25 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 200 0 0 {name=l13 lab=istarve_n}
C {devices/lab_pin.sym} 800 170 0 0 {name=l14 lab=sn1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {starve, 18 copies of the v2i nfet diode. L 0.3: flicker} 820 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CB10 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l18 lab=b10}
T {bank unit, about 15 fF. Sets band 0 to band 15 near 4.5 in frequency} 1080 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MB10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l19 lab=band0}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l20 lab=b10}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l22 lab=vss}
T {W 1 a unit: Ron times Cu about 10 ps} 1340 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CB11 model=cap_mim_m3_1 W=2.6 L=2.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l24 lab=b11}
T {2 units} 1600 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MB11 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l25 lab=band1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l26 lab=b11}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CB12 model=cap_mim_m3_1 W=2.6 L=2.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 0 390 0 0 {name=l30 lab=b12}
T {4 units} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MB12 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 360 0 0 {name=l31 lab=band2}
C {devices/lab_pin.sym} 280 330 0 0 {name=l32 lab=b12}
C {devices/lab_pin.sym} 280 390 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 280 360 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 360 0 0 {name=CB13 model=cap_mim_m3_1 W=2.6 L=2.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 520 390 0 0 {name=l36 lab=b13}
T {8 units} 560 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 360 0 0 {name=MB13 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 360 0 0 {name=l37 lab=band3}
C {devices/lab_pin.sym} 800 330 0 0 {name=l38 lab=b13}
C {devices/lab_pin.sym} 800 390 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 360 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MTP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l43 lab=p1}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l44 lab=vdd}
T {tap inverter, equal on every stage} 1080 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MTN1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l46 lab=p1}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 360 0 0 {name=MKN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l50 lab=n1}
C {devices/lab_pin.sym} 1580 390 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l52 lab=vss}
T {park low in pd} 1600 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 360 0 0 {name=MKP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 360 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1840 390 0 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 1840 360 0 0 {name=l56 lab=vdd}
T {dummy for equal load} 1860 340 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 520 0 0 {name=CW1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 490 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l58 lab=vss}
T {wire load estimate} 40 500 0 0 0.15 0.15 {}
T {STAGE 2} -60 590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 680 0 0 {name=MPS2 L=0.35 W=3.5 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 680 0 0 {name=l59 lab=istarve_p}
C {devices/lab_pin.sym} 20 650 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 20 710 0 0 {name=l61 lab=sp2}
C {devices/lab_pin.sym} 20 680 0 0 {name=l62 lab=vdd}
T {starve, 18 copies of the v2i pfet diode. lvt: headroom at ss cold} 40 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 680 0 0 {name=MPI2 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 680 0 0 {name=l63 lab=n1}
C {devices/lab_pin.sym} 280 650 0 0 {name=l64 lab=sp2}
C {devices/lab_pin.sym} 280 710 0 0 {name=l65 lab=n2}
C {devices/lab_pin.sym} 280 680 0 0 {name=l66 lab=vdd}
T {switch. lvt W 16: on early in the input edge, so the stage stays starved} 300 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 680 0 0 {name=MNI2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 680 0 0 {name=l67 lab=n1}
C {devices/lab_pin.sym} 540 650 0 0 {name=l68 lab=n2}
C {devices/lab_pin.sym} 540 710 0 0 {name=l69 lab=sn2}
C {devices/lab_pin.sym} 540 680 0 0 {name=l70 lab=vss}
T {switch. lvt W 8: speed} 560 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 680 0 0 {name=MNS2 L=0.3 W=1.25 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 680 0 0 {name=l71 lab=istarve_n}
C {devices/lab_pin.sym} 800 650 0 0 {name=l72 lab=sn2}
C {devices/lab_pin.sym} 800 710 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 800 680 0 0 {name=l74 lab=vss}
T {starve, 18 copies of the v2i nfet diode. L 0.3: flicker} 820 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 680 0 0 {name=CB20 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 650 0 0 {name=l75 lab=n2}
C {devices/lab_pin.sym} 1040 710 0 0 {name=l76 lab=b20}
T {bank unit, about 15 fF. Sets band 0 to band 15 near 4.5 in frequency} 1080 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 680 0 0 {name=MB20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 680 0 0 {name=l77 lab=band0}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l78 lab=b20}
C {devices/lab_pin.sym} 1320 710 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l80 lab=vss}
T {W 1 a unit: Ron times Cu about 10 ps} 1340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 680 0 0 {name=CB21 model=cap_mim_m3_1 W=2.6 L=2.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1560 650 0 0 {name=l81 lab=n2}
C {devices/lab_pin.sym} 1560 710 0 0 {name=l82 lab=b21}
T {2 units} 1600 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 680 0 0 {name=MB21 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 680 0 0 {name=l83 lab=band1}
C {devices/lab_pin.sym} 1840 650 0 0 {name=l84 lab=b21}
C {devices/lab_pin.sym} 1840 710 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1840 680 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=CB22 model=cap_mim_m3_1 W=2.6 L=2.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 810 0 0 {name=l87 lab=n2}
C {devices/lab_pin.sym} 0 870 0 0 {name=l88 lab=b22}
T {4 units} 40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=MB22 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 840 0 0 {name=l89 lab=band2}
C {devices/lab_pin.sym} 280 810 0 0 {name=l90 lab=b22}
C {devices/lab_pin.sym} 280 870 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 280 840 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 840 0 0 {name=CB23 model=cap_mim_m3_1 W=2.6 L=2.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 0 {name=l93 lab=n2}
C {devices/lab_pin.sym} 520 870 0 0 {name=l94 lab=b23}
T {8 units} 560 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=MB23 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 840 0 0 {name=l95 lab=band3}
C {devices/lab_pin.sym} 800 810 0 0 {name=l96 lab=b23}
C {devices/lab_pin.sym} 800 870 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 800 840 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=MTP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l99 lab=n2}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l101 lab=p2}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l102 lab=vdd}
T {tap inverter, equal on every stage} 1080 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=MTN2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l103 lab=n2}
C {devices/lab_pin.sym} 1320 810 0 0 {name=l104 lab=p2}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1320 840 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=MKN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l108 lab=n2}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l110 lab=vss}
T {dummy for equal load} 1600 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 840 0 0 {name=MKP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 840 0 0 {name=l111 lab=pd_b}
C {devices/lab_pin.sym} 1840 810 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l113 lab=n2}
C {devices/lab_pin.sym} 1840 840 0 0 {name=l114 lab=vdd}
T {park high in pd} 1860 820 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1000 0 0 {name=CW2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l115 lab=n2}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l116 lab=vss}
T {wire load estimate} 40 980 0 0 0.15 0.15 {}
T {STAGE 3} -60 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1160 0 0 {name=MPS3 L=0.35 W=3.5 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l117 lab=istarve_p}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l119 lab=sp3}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l120 lab=vdd}
T {starve, 18 copies of the v2i pfet diode. lvt: headroom at ss cold} 40 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1160 0 0 {name=MPI3 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l121 lab=n2}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l122 lab=sp3}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l123 lab=n3}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l124 lab=vdd}
T {switch. lvt W 16: on early in the input edge, so the stage stays starved} 300 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1160 0 0 {name=MNI3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 1160 0 0 {name=l125 lab=n2}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l126 lab=n3}
C {devices/lab_pin.sym} 540 1190 0 0 {name=l127 lab=sn3}
C {devices/lab_pin.sym} 540 1160 0 0 {name=l128 lab=vss}
T {switch. lvt W 8: speed} 560 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1160 0 0 {name=MNS3 L=0.3 W=1.25 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1160 0 0 {name=l129 lab=istarve_n}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l130 lab=sn3}
C {devices/lab_pin.sym} 800 1190 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l132 lab=vss}
T {starve, 18 copies of the v2i nfet diode. L 0.3: flicker} 820 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1160 0 0 {name=CB30 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1130 0 0 {name=l133 lab=n3}
C {devices/lab_pin.sym} 1040 1190 0 0 {name=l134 lab=b30}
T {bank unit, about 15 fF. Sets band 0 to band 15 near 4.5 in frequency} 1080 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1160 0 0 {name=MB30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1160 0 0 {name=l135 lab=band0}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l136 lab=b30}
C {devices/lab_pin.sym} 1320 1190 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1320 1160 0 0 {name=l138 lab=vss}
T {W 1 a unit: Ron times Cu about 10 ps} 1340 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1160 0 0 {name=CB31 model=cap_mim_m3_1 W=2.6 L=2.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1130 0 0 {name=l139 lab=n3}
C {devices/lab_pin.sym} 1560 1190 0 0 {name=l140 lab=b31}
T {2 units} 1600 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1160 0 0 {name=MB31 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=l141 lab=band1}
C {devices/lab_pin.sym} 1840 1130 0 0 {name=l142 lab=b31}
C {devices/lab_pin.sym} 1840 1190 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1840 1160 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=CB32 model=cap_mim_m3_1 W=2.6 L=2.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l145 lab=n3}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l146 lab=b32}
T {4 units} 40 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1320 0 0 {name=MB32 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l147 lab=band2}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l148 lab=b32}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1320 0 0 {name=CB33 model=cap_mim_m3_1 W=2.6 L=2.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1290 0 0 {name=l151 lab=n3}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l152 lab=b33}
T {8 units} 560 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=MB33 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l153 lab=band3}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l154 lab=b33}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MTP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l157 lab=n3}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l159 lab=p3}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l160 lab=vdd}
T {tap inverter, equal on every stage} 1080 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=MTN3 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l161 lab=n3}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l162 lab=p3}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MKN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l165 lab=pd}
C {devices/lab_pin.sym} 1580 1290 0 0 {name=l166 lab=n3}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l168 lab=vss}
T {park low in pd} 1600 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1320 0 0 {name=MKP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1320 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1840 1290 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1840 1350 0 0 {name=l171 lab=n3}
C {devices/lab_pin.sym} 1840 1320 0 0 {name=l172 lab=vdd}
T {dummy for equal load} 1860 1300 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1480 0 0 {name=CW3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1450 0 0 {name=l173 lab=n3}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l174 lab=vss}
T {wire load estimate} 40 1460 0 0 0.15 0.15 {}
T {POWER DOWN} -60 1550 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l175 lab=pd}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l177 lab=pd_b}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1640 0 0 {name=MPD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l179 lab=pd}
C {devices/lab_pin.sym} 280 1610 0 0 {name=l180 lab=pd_b}
C {devices/lab_pin.sym} 280 1670 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 280 1640 0 0 {name=l182 lab=vss}
