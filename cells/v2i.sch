v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 120 -100 0 0 {name=p2 lab=trim0}
C {devices/ipin.sym} 240 -100 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} 360 -100 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 480 -100 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} 600 -100 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} 720 -100 0 0 {name=p7 lab=trim5}
C {devices/ipin.sym} 840 -100 0 0 {name=p8 lab=trim6}
C {devices/ipin.sym} 960 -100 0 0 {name=p9 lab=pd}
C {devices/ipin.sym} 1080 -100 0 0 {name=p10 lab=settle}
C {devices/iopin.sym} 1200 -100 0 0 {name=p11 lab=iref}
C {devices/opin.sym} 1320 -100 0 0 {name=p12 lab=istarve_p}
C {devices/opin.sym} 1440 -100 0 0 {name=p13 lab=istarve_n}
C {devices/iopin.sym} 1560 -100 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} 1680 -100 0 0 {name=p15 lab=vss}
T {REFERENCE AND FILTER} -60 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPR L=4 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 170 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {iref diode, 20 units of W 1 L 4. lvt: headroom at ss cold} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MPC L=4 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 200 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 280 170 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 230 0 0 {name=l7 lab=cp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
T {copy} 300 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPE L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 200 0 0 {name=l9 lab=pd}
C {devices/lab_pin.sym} 540 170 0 0 {name=l10 lab=cp}
C {devices/lab_pin.sym} 540 230 0 0 {name=l11 lab=nbr}
C {devices/lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
T {off in pd} 560 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MND L=4 W=0.5 nf=1 mult=190 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 200 0 0 {name=l13 lab=nbr}
C {devices/lab_pin.sym} 800 170 0 0 {name=l14 lab=nbr}
C {devices/lab_pin.sym} 800 230 0 0 {name=l15 lab=sd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {190 units carry 20 uA, so one unit is one trim LSB} 820 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MSD L=0.15 W=0.5 nf=1 mult=190 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l18 lab=sd}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l20 lab=vss}
T {always on, same drop as the trim switches} 1080 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=RF L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l21 lab=nbr}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l23 lab=vss}
T {filter R, about 0.93 MOhm. With CF and the unit gates near 20 kHz} 1340 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l25 lab=vss}
T {filter C, about 1.8 pF} 1600 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l26 lab=settle}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l28 lab=nbr}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l29 lab=vss}
T {settle bypass} 1860 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNP1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l31 lab=nbr}
C {devices/lab_pin.sym} 20 390 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 360 0 0 {name=l33 lab=vss}
T {pd pulldown} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MNP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 360 0 0 {name=l34 lab=pd}
C {devices/lab_pin.sym} 280 330 0 0 {name=l35 lab=nb}
C {devices/lab_pin.sym} 280 390 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 280 360 0 0 {name=l37 lab=vss}
T {OFFSET AND TRIM} -60 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNO L=4 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 20 490 0 0 {name=l39 lab=istarve_p}
C {devices/lab_pin.sym} 20 550 0 0 {name=l40 lab=so}
C {devices/lab_pin.sym} 20 520 0 0 {name=l41 lab=vss}
T {offset units} 40 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MSO L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 520 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 280 490 0 0 {name=l43 lab=so}
C {devices/lab_pin.sym} 280 550 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l45 lab=vss}
T {always on} 300 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MNT0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 520 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 540 490 0 0 {name=l47 lab=istarve_p}
C {devices/lab_pin.sym} 540 550 0 0 {name=l48 lab=st0}
C {devices/lab_pin.sym} 540 520 0 0 {name=l49 lab=vss}
T {trim unit, L 4: matching and flicker} 560 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MST0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 520 0 0 {name=l50 lab=trim0}
C {devices/lab_pin.sym} 800 490 0 0 {name=l51 lab=st0}
C {devices/lab_pin.sym} 800 550 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 800 520 0 0 {name=l53 lab=vss}
T {source switch, same drop on every unit} 820 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MNT1 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l55 lab=istarve_p}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l56 lab=st1}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MST1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l58 lab=trim1}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l59 lab=st1}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MNT2 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l63 lab=istarve_p}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l64 lab=st2}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 520 0 0 {name=MST2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l66 lab=trim2}
C {devices/lab_pin.sym} 1840 490 0 0 {name=l67 lab=st2}
C {devices/lab_pin.sym} 1840 550 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MNT3 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 680 0 0 {name=l70 lab=nb}
C {devices/lab_pin.sym} 20 650 0 0 {name=l71 lab=istarve_p}
C {devices/lab_pin.sym} 20 710 0 0 {name=l72 lab=st3}
C {devices/lab_pin.sym} 20 680 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 680 0 0 {name=MST3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 680 0 0 {name=l74 lab=trim3}
C {devices/lab_pin.sym} 280 650 0 0 {name=l75 lab=st3}
C {devices/lab_pin.sym} 280 710 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 280 680 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 680 0 0 {name=MNT4 L=4 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 680 0 0 {name=l78 lab=nb}
C {devices/lab_pin.sym} 540 650 0 0 {name=l79 lab=istarve_p}
C {devices/lab_pin.sym} 540 710 0 0 {name=l80 lab=st4}
C {devices/lab_pin.sym} 540 680 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 680 0 0 {name=MST4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 680 0 0 {name=l82 lab=trim4}
C {devices/lab_pin.sym} 800 650 0 0 {name=l83 lab=st4}
C {devices/lab_pin.sym} 800 710 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 800 680 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 680 0 0 {name=MNT5 L=4 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l86 lab=nb}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l87 lab=istarve_p}
C {devices/lab_pin.sym} 1060 710 0 0 {name=l88 lab=st5}
C {devices/lab_pin.sym} 1060 680 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 680 0 0 {name=MST5 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 680 0 0 {name=l90 lab=trim5}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l91 lab=st5}
C {devices/lab_pin.sym} 1320 710 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 680 0 0 {name=MNT6 L=4 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 680 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l95 lab=istarve_p}
C {devices/lab_pin.sym} 1580 710 0 0 {name=l96 lab=st6}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 680 0 0 {name=MST6 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 680 0 0 {name=l98 lab=trim6}
C {devices/lab_pin.sym} 1840 650 0 0 {name=l99 lab=st6}
C {devices/lab_pin.sym} 1840 710 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1840 680 0 0 {name=l101 lab=vss}
T {INPUT AND CLAMP} -60 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MNI L=1 W=20 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 840 0 0 {name=l102 lab=vctrl}
C {devices/lab_pin.sym} 20 810 0 0 {name=l103 lab=istarve_p}
C {devices/lab_pin.sym} 20 870 0 0 {name=l104 lab=src}
C {devices/lab_pin.sym} 20 840 0 0 {name=l105 lab=vss}
T {input, lvt W 480 L 1: weak inversion, gm Rd above 4 at vdd/3, ss cold} 40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 840 0 0 {name=RD L=81 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 810 0 0 {name=l106 lab=src}
C {devices/lab_pin.sym} 260 870 0 0 {name=l107 lab=rb}
C {devices/lab_pin.sym} 240 840 0 0 {name=l108 lab=vss}
T {Rd, about 39 kOhm: sets kv with the offset} 300 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MNL L=4 W=5 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 840 0 0 {name=l109 lab=nb}
C {devices/lab_pin.sym} 540 810 0 0 {name=l110 lab=rb}
C {devices/lab_pin.sym} 540 870 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 540 840 0 0 {name=l112 lab=vss}
T {clamp, 28 times W 5 L 4 on the filtered bias. Triode inside the window} 560 820 0 0 0.15 0.15 {}
T {OUTPUT DIODES} -60 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPO L=0.35 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l113 lab=istarve_p}
C {devices/lab_pin.sym} 20 970 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l115 lab=istarve_p}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l116 lab=vdd}
T {output diode, one ring starve unit} 40 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1000 0 0 {name=MPM L=0.35 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l117 lab=istarve_p}
C {devices/lab_pin.sym} 280 970 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l119 lab=istarve_n}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MNO2 L=0.3 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l121 lab=istarve_n}
C {devices/lab_pin.sym} 540 970 0 0 {name=l122 lab=istarve_n}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l124 lab=vss}
T {output diode, one ring starve unit} 560 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l125 lab=pd_b}
C {devices/lab_pin.sym} 800 970 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l127 lab=istarve_p}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l128 lab=vdd}
T {pd pullup} 820 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MNP3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l129 lab=pd}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l130 lab=istarve_n}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l132 lab=vss}
T {pd pulldown} 1080 980 0 0 0.15 0.15 {}
T {POWER DOWN} -60 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l133 lab=pd}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l135 lab=pd_b}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1160 0 0 {name=MPD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l137 lab=pd}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l138 lab=pd_b}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l140 lab=vss}
