v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 180 -200 0 0 {name=p2 lab=trim0}
C {devices/ipin.sym} 260 -200 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} 340 -200 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 420 -200 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} 500 -200 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} 580 -200 0 0 {name=p7 lab=trim5}
C {devices/ipin.sym} 660 -200 0 0 {name=p8 lab=trim6}
C {devices/ipin.sym} 740 -200 0 0 {name=p9 lab=pd}
C {devices/ipin.sym} 820 -200 0 0 {name=p10 lab=settle}
C {devices/iopin.sym} 900 -200 0 0 {name=p11 lab=iref}
C {devices/opin.sym} 980 -200 0 0 {name=p12 lab=istarve_p}
C {devices/opin.sym} 1060 -200 0 0 {name=p13 lab=istarve_n}
C {devices/opin.sym} 1300 -200 0 0 {name=p16 lab=istatic_p}
C {devices/opin.sym} 1380 -200 0 0 {name=p17 lab=istatic_n}
C {devices/iopin.sym} 1140 -200 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} 1220 -200 0 0 {name=p15 lab=vss}
T {REFERENCE} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MPR L=4 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {iref diode, 20 units of W 1 L 4. lvt: headroom at ss cold} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 0 {name=MPC L=4 W=1 nf=1 mult=320 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=cp}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vdd}
T {copy of 16 into the reference diode: its current charges the unit gates on nb within the settle time. Its noise, like every device of the static path, is filtered before the ring} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=MPE L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l9 lab=cp}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=pd}
C {devices/lab_pin.sym} 760 100 0 0 {name=l12 lab=vdd}
T {off in pd. Four units: 320 uA} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MND L=4 W=0.5 nf=1 mult=760 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=sd}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l16 lab=vss}
T {760 units carry 320 uA, so four units are one trim LSB} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MSD L=0.15 W=0.5 nf=1 mult=760 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l17 lab=sd}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l20 lab=vss}
T {always on, same drop as the trim switches} 1420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MNP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 440 350 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 400 320 0 0 {name=l36 lab=pd}
C {devices/lab_pin.sym} 440 320 0 0 {name=l37 lab=vss}
T {OFFSET AND TRIM} 40 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MNO L=4 W=0.5 nf=1 mult=520 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l38 lab=sdp}
C {devices/lab_pin.sym} 120 570 0 0 {name=l39 lab=so}
C {devices/lab_pin.sym} 80 540 0 0 {name=l40 lab=nb}
C {devices/lab_pin.sym} 120 540 0 0 {name=l41 lab=vss}
T {offset units, 520: with the regular-Vt input and seven Rd resistors they keep the stage current at mid-rail within 9 % of the lvt input with 256, so the bands stay where the search and range rows had them} 140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=MSO L=0.15 W=0.5 nf=1 mult=520 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l42 lab=so}
C {devices/lab_pin.sym} 440 570 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 400 540 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 440 540 0 0 {name=l45 lab=vss}
T {always on} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 540 0 0 {name=MNT0 L=8 W=1.1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 510 0 0 {name=l46 lab=sdp}
C {devices/lab_pin.sym} 760 570 0 0 {name=l47 lab=st0}
C {devices/lab_pin.sym} 720 540 0 0 {name=l48 lab=nb}
C {devices/lab_pin.sym} 760 540 0 0 {name=l49 lab=vss}
T {trim unit W 1.1 L 8: the current of a W 0.5 L 4 unit at half its mismatch. Four units a LSB} 780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 540 0 0 {name=MST0 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l50 lab=st0}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l52 lab=trim0}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l53 lab=vss}
T {source switch, same drop on every unit} 1100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 540 0 0 {name=MNT1 L=8 W=1.1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l54 lab=sdp}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l55 lab=st1}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 540 0 0 {name=MST1 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l58 lab=st1}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l60 lab=trim1}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 540 0 0 {name=MNT2 L=8 W=1.1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 510 0 0 {name=l62 lab=sdp}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l63 lab=st2}
C {devices/lab_pin.sym} 2000 540 0 0 {name=l64 lab=nb}
C {devices/lab_pin.sym} 2040 540 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 540 0 0 {name=MST2 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 510 0 0 {name=l66 lab=st2}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2320 540 0 0 {name=l68 lab=trim2}
C {devices/lab_pin.sym} 2360 540 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MNT3 L=8 W=1.1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l70 lab=sdp}
C {devices/lab_pin.sym} 120 790 0 0 {name=l71 lab=st3}
C {devices/lab_pin.sym} 80 760 0 0 {name=l72 lab=nb}
C {devices/lab_pin.sym} 120 760 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 760 0 0 {name=MST3 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l74 lab=st3}
C {devices/lab_pin.sym} 440 790 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 400 760 0 0 {name=l76 lab=trim3}
C {devices/lab_pin.sym} 440 760 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=MNT4 L=8 W=1.1 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 730 0 0 {name=l78 lab=sdp}
C {devices/lab_pin.sym} 760 790 0 0 {name=l79 lab=st4}
C {devices/lab_pin.sym} 720 760 0 0 {name=l80 lab=nb}
C {devices/lab_pin.sym} 760 760 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 760 0 0 {name=MST4 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l82 lab=st4}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l84 lab=trim4}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 760 0 0 {name=MNU0 L=8 W=1.1 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l86 lab=sdp}
C {devices/lab_pin.sym} 1400 790 0 0 {name=l87 lab=su0}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l88 lab=nb}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l89 lab=vss}
T {unary groups of 32 LSB for trim6 and trim5, so a major carry swaps 32 LSB for 31} 1420 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=MSU0 L=0.15 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l90 lab=su0}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l92 lab=u0}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 760 0 0 {name=MNU1 L=8 W=1.1 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l94 lab=sdp}
C {devices/lab_pin.sym} 2040 790 0 0 {name=l95 lab=su1}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l96 lab=nb}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 760 0 0 {name=MSU1 L=0.15 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 730 0 0 {name=l98 lab=su1}
C {devices/lab_pin.sym} 2360 790 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l100 lab=trim6}
C {devices/lab_pin.sym} 2360 760 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2660 760 0 0 {name=MNU2 L=8 W=1.1 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 730 0 0 {name=l200 lab=sdp}
C {devices/lab_pin.sym} 2680 790 0 0 {name=l201 lab=su2}
C {devices/lab_pin.sym} 2640 760 0 0 {name=l202 lab=nb}
C {devices/lab_pin.sym} 2680 760 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2980 760 0 0 {name=MSU2 L=0.15 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l204 lab=su2}
C {devices/lab_pin.sym} 3000 790 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 2960 760 0 0 {name=l206 lab=u2}
C {devices/lab_pin.sym} 3000 760 0 0 {name=l207 lab=vss}
T {INPUT AND CLAMP} 40 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=MNI L=0.5 W=10 nf=1 mult=144 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 950 0 0 {name=l102 lab=istarve_p}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l103 lab=src}
C {devices/lab_pin.sym} 80 980 0 0 {name=l104 lab=vctrl}
C {devices/lab_pin.sym} 120 980 0 0 {name=l105 lab=vss}
T {input, regular Vt 144 x W 10 L 0.5: its source sits lower than an lvt's, so at ss and 125 C it stays out of triode over the window. L 0.5 keeps the gate that the loop filter sees at a quarter of W 20 L 1 units. Its drain is the fast pfet diode} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 980 0 0 {name=RD L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 950 0 0 {name=l106 lab=src}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l107 lab=rb}
C {devices/lab_pin.sym} 400 980 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 510 980 0 0 {name=RD2 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 510 950 0 0 {name=l300 lab=src}
C {devices/lab_pin.sym} 510 1010 0 0 {name=l301 lab=rb}
C {devices/lab_pin.sym} 490 980 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 980 0 0 {name=RD3 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 950 0 0 {name=l303 lab=src}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l304 lab=rb}
C {devices/lab_pin.sym} 580 980 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 690 980 0 0 {name=RD4 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 690 950 0 0 {name=l306 lab=src}
C {devices/lab_pin.sym} 690 1010 0 0 {name=l307 lab=rb}
C {devices/lab_pin.sym} 670 980 0 0 {name=l308 lab=vss}
T {Rd, RD to RD7: seven of about 11 kOhm in parallel, drawn apart because the kit resistor's mult scales only its mismatch. Sets kv at the lower edge of the window with the offset; the branch adds the rest above it} 450 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 980 0 0 {name=MNL L=1 W=5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 950 0 0 {name=l109 lab=rb}
C {devices/lab_pin.sym} 760 1010 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 720 980 0 0 {name=l111 lab=nb}
C {devices/lab_pin.sym} 760 980 0 0 {name=l112 lab=vss}
T {clamp, 64 times W 5 L 1 on the unit bias: the input's current ceiling, which with the branch's clamp keeps the clamped maximum under the divider's reach at ff and -40 C} 780 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 1060 0 0 {name=RD5 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l401 lab=src}
C {devices/lab_pin.sym} 780 1090 0 0 {name=l402 lab=rb}
C {devices/lab_pin.sym} 760 1060 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 870 1060 0 0 {name=RD6 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 870 1030 0 0 {name=l404 lab=src}
C {devices/lab_pin.sym} 870 1090 0 0 {name=l405 lab=rb}
C {devices/lab_pin.sym} 850 1060 0 0 {name=l406 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1060 0 0 {name=RD7 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l407 lab=src}
C {devices/lab_pin.sym} 960 1090 0 0 {name=l408 lab=rb}
C {devices/lab_pin.sym} 940 1060 0 0 {name=l409 lab=vss}
T {EXPANDING BRANCH} 1300 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 980 0 0 {name=MNX L=0.5 W=10 nf=1 mult=200 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l502 lab=istarve_p}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l503 lab=xs1}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l504 lab=vctrl}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l505 lab=vss}
T {second input, 200 x W 10 L 0.5 into the fast pfet diode beside MNI. Over MNXS1 it needs two gate-source drops, so it adds gain in the upper part of the window, where the fast bands' own exponent falls at ss and 125 C} 1420 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 980 0 0 {name=MNXS1 L=0.5 W=10 nf=1 mult=200 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l506 lab=xs1}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l507 lab=xs2}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l508 lab=xs1}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l509 lab=vss}
T {level shift, a diode of MNX's size: the branch's onset follows the input's Vt twice over, so it conducts early at ss and 125 C and late at ff and -40 C} 1740 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 980 0 0 {name=RX1 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l510 lab=xs2}
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l511 lab=xrb}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l512 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2110 980 0 0 {name=RX2 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2110 950 0 0 {name=l513 lab=xs2}
C {devices/lab_pin.sym} 2110 1010 0 0 {name=l514 lab=xrb}
C {devices/lab_pin.sym} 2090 980 0 0 {name=l515 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 980 0 0 {name=RX3 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 950 0 0 {name=l516 lab=xs2}
C {devices/lab_pin.sym} 2200 1010 0 0 {name=l517 lab=xrb}
C {devices/lab_pin.sym} 2180 980 0 0 {name=l518 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2290 980 0 0 {name=RX4 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2290 950 0 0 {name=l519 lab=xs2}
C {devices/lab_pin.sym} 2290 1010 0 0 {name=l520 lab=xrb}
C {devices/lab_pin.sym} 2270 980 0 0 {name=l521 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2380 980 0 0 {name=RX5 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l522 lab=xs2}
C {devices/lab_pin.sym} 2380 1010 0 0 {name=l523 lab=xrb}
C {devices/lab_pin.sym} 2360 980 0 0 {name=l524 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2470 980 0 0 {name=RX6 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2470 950 0 0 {name=l525 lab=xs2}
C {devices/lab_pin.sym} 2470 1010 0 0 {name=l526 lab=xrb}
C {devices/lab_pin.sym} 2450 980 0 0 {name=l527 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 980 0 0 {name=RX7 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 950 0 0 {name=l528 lab=xs2}
C {devices/lab_pin.sym} 2560 1010 0 0 {name=l529 lab=xrb}
C {devices/lab_pin.sym} 2540 980 0 0 {name=l530 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2650 980 0 0 {name=RX8 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2650 950 0 0 {name=l531 lab=xs2}
C {devices/lab_pin.sym} 2650 1010 0 0 {name=l532 lab=xrb}
C {devices/lab_pin.sym} 2630 980 0 0 {name=l533 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2740 980 0 0 {name=RX9 L=19 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 950 0 0 {name=l534 lab=xs2}
C {devices/lab_pin.sym} 2740 1010 0 0 {name=l535 lab=xrb}
C {devices/lab_pin.sym} 2720 980 0 0 {name=l536 lab=vss}
T {Rx, RX1 to RX9: nine of about 11 kOhm in parallel, drawn apart like Rd. They set the branch's slope once it conducts} 2050 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 980 0 0 {name=MNXL L=1 W=5 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 950 0 0 {name=l540 lab=xrb}
C {devices/lab_pin.sym} 3080 1010 0 0 {name=l541 lab=vss}
C {devices/lab_pin.sym} 3040 980 0 0 {name=l542 lab=nb}
C {devices/lab_pin.sym} 3080 980 0 0 {name=l543 lab=vss}
T {branch clamp, 80 x W 5 L 1 on the unit bias: limits the branch above the window and turns it off in pd with MNL} 3100 1040 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMPS OF THE LINES} 40 1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1200 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1170 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l126 lab=istarve_p}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l127 lab=pd_b}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l128 lab=vdd}
T {pd pullup} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1200 0 0 {name=MPP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l223 lab=sdp}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l224 lab=pd_b}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l225 lab=vdd}
T {pd pullup} 2380 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1200 0 0 {name=MNP3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1170 0 0 {name=l129 lab=istarve_n}
C {devices/lab_pin.sym} 2680 1230 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l131 lab=pd}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l132 lab=vss}
T {pd pulldown} 2700 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1200 0 0 {name=MPP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l412 lab=istatic_p}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l413 lab=pd_b}
C {devices/lab_pin.sym} 3000 1200 0 0 {name=l414 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1200 0 0 {name=MNP4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1170 0 0 {name=l415 lab=sdn}
C {devices/lab_pin.sym} 3320 1230 0 0 {name=l416 lab=vss}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l417 lab=pd}
C {devices/lab_pin.sym} 3320 1200 0 0 {name=l418 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1200 0 0 {name=MNP5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3640 1170 0 0 {name=l419 lab=istatic_n}
C {devices/lab_pin.sym} 3640 1230 0 0 {name=l420 lab=vss}
C {devices/lab_pin.sym} 3600 1200 0 0 {name=l421 lab=pd}
C {devices/lab_pin.sym} 3640 1200 0 0 {name=l422 lab=vss}
T {POWER DOWN} 40 1310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l134 lab=pd_b}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l135 lab=pd}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l136 lab=vdd}
T {minimum pd inverter, static} 140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1420 0 0 {name=MPD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l137 lab=pd_b}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l139 lab=pd}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1420 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l423 lab=vdd}
C {devices/lab_pin.sym} 760 1450 0 0 {name=l424 lab=settle_b}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l425 lab=settle}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l426 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1420 0 0 {name=MPD4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1390 0 0 {name=l427 lab=settle_b}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l428 lab=vss}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l429 lab=settle}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l430 lab=vss}
T {settle inverter, for the pfet bypass} 780 1360 0 0 0.2 0.2 {}
T {UNARY DECODE} 40 1530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=MPG1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1610 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l231 lab=g1}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l232 lab=trim5}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l233 lab=vdd}
T {u0 = trim5 or trim6: nor and inverter} 140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1640 0 0 {name=MPG2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l234 lab=g1}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l235 lab=u0_b}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l236 lab=trim6}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1640 0 0 {name=MNG1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1610 0 0 {name=l238 lab=u0_b}
C {devices/lab_pin.sym} 760 1670 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 720 1640 0 0 {name=l240 lab=trim5}
C {devices/lab_pin.sym} 760 1640 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1640 0 0 {name=MNG2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1610 0 0 {name=l242 lab=u0_b}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l244 lab=trim6}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1640 0 0 {name=MPG3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1610 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l247 lab=u0}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l248 lab=u0_b}
C {devices/lab_pin.sym} 1400 1640 0 0 {name=l249 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1640 0 0 {name=MNG3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1610 0 0 {name=l250 lab=u0}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l252 lab=u0_b}
C {devices/lab_pin.sym} 1720 1640 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=MPG4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 120 1890 0 0 {name=l255 lab=u2_b}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l256 lab=trim5}
C {devices/lab_pin.sym} 120 1860 0 0 {name=l257 lab=vdd}
T {u2 = trim5 and trim6: nand and inverter} 140 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1860 0 0 {name=MPG5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1830 0 0 {name=l258 lab=vdd}
C {devices/lab_pin.sym} 440 1890 0 0 {name=l259 lab=u2_b}
C {devices/lab_pin.sym} 400 1860 0 0 {name=l260 lab=trim6}
C {devices/lab_pin.sym} 440 1860 0 0 {name=l261 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1860 0 0 {name=MNG4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1830 0 0 {name=l262 lab=u2_b}
C {devices/lab_pin.sym} 760 1890 0 0 {name=l263 lab=g2}
C {devices/lab_pin.sym} 720 1860 0 0 {name=l264 lab=trim5}
C {devices/lab_pin.sym} 760 1860 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1860 0 0 {name=MNG5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1830 0 0 {name=l266 lab=g2}
C {devices/lab_pin.sym} 1080 1890 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1040 1860 0 0 {name=l268 lab=trim6}
C {devices/lab_pin.sym} 1080 1860 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1860 0 0 {name=MPG6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 1400 1890 0 0 {name=l271 lab=u2}
C {devices/lab_pin.sym} 1360 1860 0 0 {name=l272 lab=u2_b}
C {devices/lab_pin.sym} 1400 1860 0 0 {name=l273 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1860 0 0 {name=MNG6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1830 0 0 {name=l274 lab=u2}
C {devices/lab_pin.sym} 1720 1890 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1680 1860 0 0 {name=l276 lab=u2_b}
C {devices/lab_pin.sym} 1720 1860 0 0 {name=l277 lab=vss}
T {FAST PATH} 40 1990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2100 0 0 {name=MPFD L=1 W=3.5 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2070 0 0 {name=l431 lab=vdd}
C {devices/lab_pin.sym} 120 2130 0 0 {name=l432 lab=istarve_p}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l433 lab=istarve_p}
C {devices/lab_pin.sym} 120 2100 0 0 {name=l434 lab=vdd}
T {fast pfet diode, one stage's worth of the ring's fast units. It carries only the input's current, about half of a stage's} 140 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2100 0 0 {name=MPFC L=1 W=3.5 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2070 0 0 {name=l435 lab=vdd}
C {devices/lab_pin.sym} 440 2130 0 0 {name=l436 lab=istarve_n}
C {devices/lab_pin.sym} 400 2100 0 0 {name=l437 lab=istarve_p}
C {devices/lab_pin.sym} 440 2100 0 0 {name=l438 lab=vdd}
T {copy into the fast nfet diode} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 2100 0 0 {name=MNFD L=0.7 W=1.25 nf=1 mult=33 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2070 0 0 {name=l439 lab=istarve_n}
C {devices/lab_pin.sym} 760 2130 0 0 {name=l440 lab=nfd_s1}
C {devices/lab_pin.sym} 720 2100 0 0 {name=l441 lab=istarve_n}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l442 lab=vss}
T {fast nfet diode, a stack of three, each 33 of the ring's units: one stage's W/L at nine times the area, because this diode's flicker reaches the three stages at once} 780 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2100 0 0 {name=MNFM L=0.7 W=1.25 nf=1 mult=33 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l486 lab=nfd_s1}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l487 lab=nfd_s2}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l488 lab=istarve_n}
C {devices/lab_pin.sym} 1320 2100 0 0 {name=l489 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2100 0 0 {name=MNFS L=0.7 W=1.25 nf=1 mult=33 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 2070 0 0 {name=l490 lab=nfd_s2}
C {devices/lab_pin.sym} 1640 2130 0 0 {name=l491 lab=vss}
C {devices/lab_pin.sym} 1600 2100 0 0 {name=l492 lab=istarve_n}
C {devices/lab_pin.sym} 1640 2100 0 0 {name=l493 lab=vss}
T {STATIC PATH} 40 2210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2320 0 0 {name=MPSD L=1 W=3.5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2290 0 0 {name=l443 lab=vdd}
C {devices/lab_pin.sym} 120 2350 0 0 {name=l444 lab=sdp}
C {devices/lab_pin.sym} 80 2320 0 0 {name=l445 lab=sdp}
C {devices/lab_pin.sym} 120 2320 0 0 {name=l446 lab=vdd}
T {static pfet diode, the offset and trim sum. Nine units for a ring stage's ten, which centres band 0 at ss} 140 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 2320 0 0 {name=RSP L=268 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2290 0 0 {name=l447 lab=sdp}
C {devices/lab_pin.sym} 420 2350 0 0 {name=l448 lab=istatic_p}
C {devices/lab_pin.sym} 400 2320 0 0 {name=l449 lab=vss}
T {filter R, about 0.25 MOhm after the last noisy device of the p line. The ring's inner nodes pump a few nA into the line through the unit gates, so R is kept low and C large to hold the offset that this leaves} 450 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 2320 0 0 {name=CSP L=20 W=20 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 2290 0 0 {name=l450 lab=vdd}
C {devices/lab_pin.sym} 760 2350 0 0 {name=l451 lab=vdd}
C {devices/lab_pin.sym} 720 2320 0 0 {name=l452 lab=istatic_p}
C {devices/lab_pin.sym} 760 2320 0 0 {name=l453 lab=vdd}
T {filter C, gate of 2000 um2, with the ring gates about 20 pF to vdd. Inverted at every corner} 780 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2320 0 0 {name=MBP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2290 0 0 {name=l454 lab=sdp}
C {devices/lab_pin.sym} 1080 2350 0 0 {name=l455 lab=istatic_p}
C {devices/lab_pin.sym} 1040 2320 0 0 {name=l456 lab=settle_b}
C {devices/lab_pin.sym} 1080 2320 0 0 {name=l457 lab=vdd}
T {settle bypass, a transmission gate of lvt devices with MBPN. One device alone near 0.8 V has its body effect and leaves 0.1 to 6 MOhm} 1100 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2320 0 0 {name=MPSC L=1 W=3.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 2290 0 0 {name=l458 lab=vdd}
C {devices/lab_pin.sym} 1400 2350 0 0 {name=l459 lab=sdn}
C {devices/lab_pin.sym} 1360 2320 0 0 {name=l460 lab=sdp}
C {devices/lab_pin.sym} 1400 2320 0 0 {name=l461 lab=vdd}
T {copy into the static nfet diode, four ninths of the sum: its noise is filtered, so it need not be large} 1420 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2320 0 0 {name=MNSD L=0.7 W=1.25 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2290 0 0 {name=l462 lab=sdn}
C {devices/lab_pin.sym} 1720 2350 0 0 {name=l463 lab=vss}
C {devices/lab_pin.sym} 1680 2320 0 0 {name=l464 lab=sdn}
C {devices/lab_pin.sym} 1720 2320 0 0 {name=l465 lab=vss}
T {static nfet diode} 1740 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 2320 0 0 {name=RSN L=268 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 2290 0 0 {name=l466 lab=sdn}
C {devices/lab_pin.sym} 2020 2350 0 0 {name=l467 lab=istatic_n}
C {devices/lab_pin.sym} 2000 2320 0 0 {name=l468 lab=vss}
T {filter R of the n line} 2050 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 2320 0 0 {name=CSN L=20 W=20 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 2290 0 0 {name=l469 lab=vss}
C {devices/lab_pin.sym} 2360 2350 0 0 {name=l470 lab=vss}
C {devices/lab_pin.sym} 2320 2320 0 0 {name=l471 lab=istatic_n}
C {devices/lab_pin.sym} 2360 2320 0 0 {name=l472 lab=vss}
T {filter C, lvt so that its channel is inverted at the line voltage} 2380 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 2320 0 0 {name=MBN L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 2290 0 0 {name=l473 lab=sdn}
C {devices/lab_pin.sym} 2680 2350 0 0 {name=l474 lab=istatic_n}
C {devices/lab_pin.sym} 2640 2320 0 0 {name=l475 lab=settle}
C {devices/lab_pin.sym} 2680 2320 0 0 {name=l476 lab=vss}
T {settle bypass, a transmission gate with MBNP, so that both lines settle with the diodes themselves within the sequencer's 406 ns} 2700 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 2320 0 0 {name=MBPN L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3000 2290 0 0 {name=l494 lab=sdp}
C {devices/lab_pin.sym} 3000 2350 0 0 {name=l495 lab=istatic_p}
C {devices/lab_pin.sym} 2960 2320 0 0 {name=l496 lab=settle}
C {devices/lab_pin.sym} 3000 2320 0 0 {name=l497 lab=vss}
T {nfet half of the p line's bypass, strong at the line's 0.6 to 0.9 V} 3020 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 2320 0 0 {name=MBNP L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 2290 0 0 {name=l498 lab=sdn}
C {devices/lab_pin.sym} 3320 2350 0 0 {name=l499 lab=istatic_n}
C {devices/lab_pin.sym} 3280 2320 0 0 {name=l500 lab=settle_b}
C {devices/lab_pin.sym} 3320 2320 0 0 {name=l501 lab=vdd}
T {pfet half of the n line's bypass, which carries it at ss and -40 C, where the line sits near 1 V} 3340 2260 0 0 0.2 0.2 {}
