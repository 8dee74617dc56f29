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
C {devices/ipin.sym} 580 -200 0 0 {name=p7 lab=pd}
C {devices/opin.sym} 660 -200 0 0 {name=p8 lab=p1}
C {devices/opin.sym} 740 -200 0 0 {name=p9 lab=p2}
C {devices/opin.sym} 820 -200 0 0 {name=p10 lab=p3}
C {devices/iopin.sym} 900 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 980 -200 0 0 {name=p12 lab=vss}
T {STAGE 1} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MPS1 L=0.35 W=3.5 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=sp1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=istarve_p}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {starve, 18 copies of the v2i pfet diode. lvt: headroom at ss cold} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 0 {name=MPI1 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=sp1}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=n3}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vdd}
T {switch. lvt W 16: on early in the input edge, so the stage stays starved} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=MNI1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 lab=sn1}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=n3}
C {devices/lab_pin.sym} 760 100 0 0 {name=l12 lab=vss}
T {switch. lvt W 8: speed} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MNS1 L=0.3 W=1.25 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=sn1}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 lab=istarve_n}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l16 lab=vss}
T {starve, 18 copies of the v2i nfet diode. L 0.3: flicker} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 100 0 0 {name=CB10 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l18 lab=b10}
T {bank unit, about 15 fF. Sets band 0 to band 15 near 4.5 in frequency} 1410 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MB10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l19 lab=b10}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l21 lab=band0}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l22 lab=vss}
T {W 1 a unit: Ron times Cu about 10 ps} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 100 0 0 {name=CB11 model=cap_mim_m3_1 W=2.6 L=2.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l24 lab=b11}
T {2 units} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 100 0 0 {name=MB11 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 70 0 0 {name=l25 lab=b11}
C {devices/lab_pin.sym} 2360 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l27 lab=band1}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=CB12 model=cap_mim_m3_1 W=2.6 L=2.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 100 350 0 0 {name=l30 lab=b12}
T {4 units} 130 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MB12 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l31 lab=b12}
C {devices/lab_pin.sym} 440 350 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 400 320 0 0 {name=l33 lab=band2}
C {devices/lab_pin.sym} 440 320 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 320 0 0 {name=CB13 model=cap_mim_m3_1 W=2.6 L=2.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 740 350 0 0 {name=l36 lab=b13}
T {8 units} 770 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 320 0 0 {name=MB13 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l37 lab=b13}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l39 lab=band3}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 320 0 0 {name=MTP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l42 lab=p1}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l44 lab=vdd}
T {tap inverter, equal on every stage} 1420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MTN1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l45 lab=p1}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 320 0 0 {name=MKN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 290 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 2040 350 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l51 lab=pd}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l52 lab=vss}
T {park low in pd} 2060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 320 0 0 {name=MKP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 290 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2360 350 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2360 320 0 0 {name=l56 lab=vdd}
T {dummy for equal load} 2380 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 540 0 0 {name=CW1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 510 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l58 lab=vss}
T {wire load estimate} 130 480 0 0 0.2 0.2 {}
T {STAGE 2} 40 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 760 0 0 {name=MPS2 L=0.35 W=3.5 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 120 790 0 0 {name=l60 lab=sp2}
C {devices/lab_pin.sym} 80 760 0 0 {name=l61 lab=istarve_p}
C {devices/lab_pin.sym} 120 760 0 0 {name=l62 lab=vdd}
T {starve, 18 copies of the v2i pfet diode. lvt: headroom at ss cold} 140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 760 0 0 {name=MPI2 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l63 lab=sp2}
C {devices/lab_pin.sym} 440 790 0 0 {name=l64 lab=n2}
C {devices/lab_pin.sym} 400 760 0 0 {name=l65 lab=n1}
C {devices/lab_pin.sym} 440 760 0 0 {name=l66 lab=vdd}
T {switch. lvt W 16: on early in the input edge, so the stage stays starved} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 760 0 0 {name=MNI2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 730 0 0 {name=l67 lab=n2}
C {devices/lab_pin.sym} 760 790 0 0 {name=l68 lab=sn2}
C {devices/lab_pin.sym} 720 760 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 760 760 0 0 {name=l70 lab=vss}
T {switch. lvt W 8: speed} 780 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 760 0 0 {name=MNS2 L=0.3 W=1.25 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l71 lab=sn2}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l73 lab=istarve_n}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l74 lab=vss}
T {starve, 18 copies of the v2i nfet diode. L 0.3: flicker} 1100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 760 0 0 {name=CB20 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l75 lab=n2}
C {devices/lab_pin.sym} 1380 790 0 0 {name=l76 lab=b20}
T {bank unit, about 15 fF. Sets band 0 to band 15 near 4.5 in frequency} 1410 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=MB20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l77 lab=b20}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l79 lab=band0}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l80 lab=vss}
T {W 1 a unit: Ron times Cu about 10 ps} 1740 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 760 0 0 {name=CB21 model=cap_mim_m3_1 W=2.6 L=2.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l81 lab=n2}
C {devices/lab_pin.sym} 2020 790 0 0 {name=l82 lab=b21}
T {2 units} 2050 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 760 0 0 {name=MB21 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 730 0 0 {name=l83 lab=b21}
C {devices/lab_pin.sym} 2360 790 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l85 lab=band1}
C {devices/lab_pin.sym} 2360 760 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 980 0 0 {name=CB22 model=cap_mim_m3_1 W=2.6 L=2.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 950 0 0 {name=l87 lab=n2}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l88 lab=b22}
T {4 units} 130 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 980 0 0 {name=MB22 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 0 {name=l89 lab=b22}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 400 980 0 0 {name=l91 lab=band2}
C {devices/lab_pin.sym} 440 980 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 980 0 0 {name=CB23 model=cap_mim_m3_1 W=2.6 L=2.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 0 {name=l93 lab=n2}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l94 lab=b23}
T {8 units} 770 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 980 0 0 {name=MB23 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l95 lab=b23}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l97 lab=band3}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 980 0 0 {name=MTP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l100 lab=p2}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l101 lab=n2}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l102 lab=vdd}
T {tap inverter, equal on every stage} 1420 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 980 0 0 {name=MTN2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l103 lab=p2}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l105 lab=n2}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 980 0 0 {name=MKN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 950 0 0 {name=l107 lab=n2}
C {devices/lab_pin.sym} 2040 1010 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2040 980 0 0 {name=l110 lab=vss}
T {dummy for equal load} 2060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 980 0 0 {name=MKP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 950 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2360 1010 0 0 {name=l112 lab=n2}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l113 lab=pd_b}
C {devices/lab_pin.sym} 2360 980 0 0 {name=l114 lab=vdd}
T {park high in pd} 2380 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1200 0 0 {name=CW2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l115 lab=n2}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l116 lab=vss}
T {wire load estimate} 130 1140 0 0 0.2 0.2 {}
T {STAGE 3} 40 1310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1420 0 0 {name=MPS3 L=0.35 W=3.5 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l118 lab=sp3}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l119 lab=istarve_p}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l120 lab=vdd}
T {starve, 18 copies of the v2i pfet diode. lvt: headroom at ss cold} 140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1420 0 0 {name=MPI3 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l121 lab=sp3}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l122 lab=n3}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l123 lab=n2}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l124 lab=vdd}
T {switch. lvt W 16: on early in the input edge, so the stage stays starved} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1420 0 0 {name=MNI3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l125 lab=n3}
C {devices/lab_pin.sym} 760 1450 0 0 {name=l126 lab=sn3}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l127 lab=n2}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l128 lab=vss}
T {switch. lvt W 8: speed} 780 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1420 0 0 {name=MNS3 L=0.3 W=1.25 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1390 0 0 {name=l129 lab=sn3}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l131 lab=istarve_n}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l132 lab=vss}
T {starve, 18 copies of the v2i nfet diode. L 0.3: flicker} 1100 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1420 0 0 {name=CB30 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1390 0 0 {name=l133 lab=n3}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l134 lab=b30}
T {bank unit, about 15 fF. Sets band 0 to band 15 near 4.5 in frequency} 1410 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1420 0 0 {name=MB30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1390 0 0 {name=l135 lab=b30}
C {devices/lab_pin.sym} 1720 1450 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l137 lab=band0}
C {devices/lab_pin.sym} 1720 1420 0 0 {name=l138 lab=vss}
T {W 1 a unit: Ron times Cu about 10 ps} 1740 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1420 0 0 {name=CB31 model=cap_mim_m3_1 W=2.6 L=2.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1390 0 0 {name=l139 lab=n3}
C {devices/lab_pin.sym} 2020 1450 0 0 {name=l140 lab=b31}
T {2 units} 2050 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1420 0 0 {name=MB31 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1390 0 0 {name=l141 lab=b31}
C {devices/lab_pin.sym} 2360 1450 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2320 1420 0 0 {name=l143 lab=band1}
C {devices/lab_pin.sym} 2360 1420 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1640 0 0 {name=CB32 model=cap_mim_m3_1 W=2.6 L=2.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 1610 0 0 {name=l145 lab=n3}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l146 lab=b32}
T {4 units} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1640 0 0 {name=MB32 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l147 lab=b32}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l149 lab=band2}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1640 0 0 {name=CB33 model=cap_mim_m3_1 W=2.6 L=2.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1610 0 0 {name=l151 lab=n3}
C {devices/lab_pin.sym} 740 1670 0 0 {name=l152 lab=b33}
T {8 units} 770 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1640 0 0 {name=MB33 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1610 0 0 {name=l153 lab=b33}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l155 lab=band3}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1640 0 0 {name=MTP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1610 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l158 lab=p3}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l159 lab=n3}
C {devices/lab_pin.sym} 1400 1640 0 0 {name=l160 lab=vdd}
T {tap inverter, equal on every stage} 1420 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1640 0 0 {name=MTN3 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1610 0 0 {name=l161 lab=p3}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l163 lab=n3}
C {devices/lab_pin.sym} 1720 1640 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1640 0 0 {name=MKN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1610 0 0 {name=l165 lab=n3}
C {devices/lab_pin.sym} 2040 1670 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2000 1640 0 0 {name=l167 lab=pd}
C {devices/lab_pin.sym} 2040 1640 0 0 {name=l168 lab=vss}
T {park low in pd} 2060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1640 0 0 {name=MKP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1610 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2360 1670 0 0 {name=l170 lab=n3}
C {devices/lab_pin.sym} 2320 1640 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2360 1640 0 0 {name=l172 lab=vdd}
T {dummy for equal load} 2380 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1860 0 0 {name=CW3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l173 lab=n3}
C {devices/lab_pin.sym} 100 1890 0 0 {name=l174 lab=vss}
T {wire load estimate} 130 1800 0 0 0.2 0.2 {}
T {POWER DOWN} 40 1970 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l176 lab=pd_b}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l177 lab=pd}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l178 lab=vdd}
T {minimum pd inverter, static} 140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 0 {name=MPD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l179 lab=pd_b}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l181 lab=pd}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l182 lab=vss}
