v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 100 -400 0 0 {name=p2 lab=th_lo}
C {devices/ipin.sym} 200 -400 0 0 {name=p3 lab=th_hi}
C {devices/iopin.sym} 300 -400 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} 400 -400 0 0 {name=p5 lab=pd}
C {devices/opin.sym} 500 -400 0 0 {name=p6 lab=out_lo}
C {devices/opin.sym} 600 -400 0 0 {name=p7 lab=out_hi}
C {devices/iopin.sym} 700 -400 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 800 -400 0 0 {name=p9 lab=vss}
T {BIAS} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {MPD 20 units of W 2 L 1: diode for the 5 uA sink of the bias cell, low overdrive so the lower pair keeps its tails saturated} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPDIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l5 lab=pd_b}
C {devices/lab_pin.sym} 20 170 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 20 200 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MPDIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 2 0 {name=l9 lab=pd_b}
C {devices/lab_pin.sym} 20 380 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 350 0 0 {name=l11 lab=pd}
C {devices/lab_pin.sym} 20 350 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l13 lab=pbs}
C {devices/lab_pin.sym} 320 30 2 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=pd_b}
C {devices/lab_pin.sym} 320 0 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 2 0 {name=l17 lab=pbs}
C {devices/lab_pin.sym} 320 170 2 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 280 200 0 0 {name=l19 lab=pd}
C {devices/lab_pin.sym} 320 200 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MBU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 2 0 {name=l21 lab=pbs}
C {devices/lab_pin.sym} 320 370 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l23 lab=pd_b}
C {devices/lab_pin.sym} 320 400 2 0 {name=l24 lab=vdd}
T {MBN, MBP pass the mirror gate, MBU parks it at vdd in power-down} 360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPN L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 2 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 lab=pbs}
C {devices/lab_pin.sym} 620 0 2 0 {name=l28 lab=vdd}
T {MPN, MND 2 units: 0.5 uA feed for the nfet bias} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MND L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 2 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 620 280 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l31 lab=nb}
C {devices/lab_pin.sym} 620 250 2 0 {name=l32 lab=vss}
T {unit currents 0.25 uA: tails 10 units, hysteresis 2 units, second stage 10 units} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 2 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 620 480 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 580 450 0 0 {name=l35 lab=pd}
C {devices/lab_pin.sym} 620 450 2 0 {name=l36 lab=vss}
T {UPPER THRESHOLD (out_hi), NFET LVT PAIR FOR 0.55 TO 0.67 VDD} 1000 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MH1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 2 0 {name=l37 lab=ho1}
C {devices/lab_pin.sym} 1020 330 2 0 {name=l38 lab=hs_t}
C {devices/lab_pin.sym} 980 300 0 0 {name=l39 lab=th_hi}
C {devices/lab_pin.sym} 1020 300 2 0 {name=l40 lab=vss}
T {lvt W 4 L 1: tails keep 0.28 V at 0.55 vdd, ss -40 C, and small gates on vctrl} 1060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MH2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 2 0 {name=l41 lab=hd}
C {devices/lab_pin.sym} 1320 330 2 0 {name=l42 lab=hs_v}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l43 lab=vctrl}
C {devices/lab_pin.sym} 1320 300 2 0 {name=l44 lab=vss}
T {vctrl on the diode side: its drain barely moves, so little kickback} 1360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 500 0 0 {name=RH L=10.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 470 2 0 {name=l45 lab=hs_v}
C {devices/lab_pin.sym} 1150 530 2 0 {name=l46 lab=hs_t}
C {devices/lab_pin.sym} 1130 500 0 0 {name=l47 lab=vss}
T {RH 11.5 kOhm with 0.5 uA steered: hysteresis set by a resistor ratio with the bias} 1210 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MHT1 L=2 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 2 0 {name=l48 lab=hs_t}
C {devices/lab_pin.sym} 1020 730 2 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 980 700 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 1020 700 2 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MHT2 L=2 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 2 0 {name=l52 lab=hs_v}
C {devices/lab_pin.sym} 1320 730 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1320 700 2 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MHI L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 2 0 {name=l56 lab=hx}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l59 lab=vss}
T {MHI, MLI 2 units: 0.5 uA of hysteresis current} 1660 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MHS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 2 0 {name=l60 lab=hs_t}
C {devices/lab_pin.sym} 1620 530 2 0 {name=l61 lab=hx}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l62 lab=hyb2}
C {devices/lab_pin.sym} 1620 500 2 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MHS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 2 0 {name=l64 lab=hs_v}
C {devices/lab_pin.sym} 1820 530 2 0 {name=l65 lab=hx}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l66 lab=hyb}
C {devices/lab_pin.sym} 1820 500 2 0 {name=l67 lab=vss}
T {minimum switches: the hysteresis current goes to the side that holds the present state} 1860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MHL2 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l68 lab=ho1}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l70 lab=hd}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MHL1 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l72 lab=hd}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l74 lab=hd}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l75 lab=vdd}
T {loads L 0.5, 11 fingers of 0.75: the W 5.5 bins fail the BSIM4 parameter check} 1360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MH7 L=0.5 W=7.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l76 lab=hy}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l78 lab=ho1}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l79 lab=vdd}
T {MH7 10/11 of the load: carries the 2.5 uA sink at the trip point, L 0.5 keeps ho1 light} 1660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MH8 L=2 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 2 0 {name=l80 lab=hy}
C {devices/lab_pin.sym} 1620 280 2 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l82 lab=nb}
C {devices/lab_pin.sym} 1620 250 2 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MHU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 2 0 {name=l84 lab=ho1}
C {devices/lab_pin.sym} 1920 -30 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l86 lab=pd_b}
C {devices/lab_pin.sym} 1920 0 2 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 250 0 0 {name=MHD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 2 0 {name=l88 lab=hy}
C {devices/lab_pin.sym} 1920 280 2 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 1920 250 2 0 {name=l91 lab=vss}
T {power-down clamps and logic at minimum size} 1960 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MHI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 2 0 {name=l92 lab=hyb}
C {devices/lab_pin.sym} 2220 -30 2 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l94 lab=hy}
C {devices/lab_pin.sym} 2220 0 2 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=MHI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 120 2 0 {name=l96 lab=hyb}
C {devices/lab_pin.sym} 2220 180 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l98 lab=hy}
C {devices/lab_pin.sym} 2220 150 2 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MHI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l100 lab=hyb2}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l102 lab=hyb}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MHI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 2 0 {name=l104 lab=hyb2}
C {devices/lab_pin.sym} 2420 180 2 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l106 lab=hyb}
C {devices/lab_pin.sym} 2420 150 2 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MHNPA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 30 2 0 {name=l108 lab=HN_x}
C {devices/lab_pin.sym} 2920 -30 2 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l110 lab=hyb2}
C {devices/lab_pin.sym} 2920 0 2 0 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 150 0 0 {name=MHNPB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 180 2 0 {name=l112 lab=out_hi}
C {devices/lab_pin.sym} 2920 120 2 0 {name=l113 lab=HN_x}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 2920 150 2 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MHNNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 270 2 0 {name=l116 lab=out_hi}
C {devices/lab_pin.sym} 2920 330 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l118 lab=hyb2}
C {devices/lab_pin.sym} 2920 300 2 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MHNNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 270 2 0 {name=l120 lab=out_hi}
C {devices/lab_pin.sym} 3120 330 2 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l122 lab=pd}
C {devices/lab_pin.sym} 3120 300 2 0 {name=l123 lab=vss}
T {LOWER THRESHOLD (out_lo), PFET LVT PAIR FOR 0.33 TO 0.45 VDD} 1000 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MLT1 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1430 2 0 {name=l124 lab=ls_t}
C {devices/lab_pin.sym} 1020 1370 2 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l126 lab=pbs}
C {devices/lab_pin.sym} 1020 1400 2 0 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MLT2 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1430 2 0 {name=l128 lab=ls_v}
C {devices/lab_pin.sym} 1320 1370 2 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l130 lab=pbs}
C {devices/lab_pin.sym} 1320 1400 2 0 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MLI L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 2 0 {name=l132 lab=lx}
C {devices/lab_pin.sym} 1620 1370 2 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l134 lab=pbs}
C {devices/lab_pin.sym} 1620 1400 2 0 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MLS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 2 0 {name=l136 lab=ls_t}
C {devices/lab_pin.sym} 1620 1670 2 0 {name=l137 lab=lx}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l138 lab=ly2}
C {devices/lab_pin.sym} 1620 1700 2 0 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1700 0 0 {name=MLS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 2 0 {name=l140 lab=ls_v}
C {devices/lab_pin.sym} 1820 1670 2 0 {name=l141 lab=lx}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l142 lab=lyb}
C {devices/lab_pin.sym} 1820 1700 2 0 {name=l143 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 1600 0 0 {name=RL L=10.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 1570 2 0 {name=l144 lab=ls_v}
C {devices/lab_pin.sym} 1150 1630 2 0 {name=l145 lab=ls_t}
C {devices/lab_pin.sym} 1130 1600 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=ML1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1830 2 0 {name=l147 lab=lo1}
C {devices/lab_pin.sym} 1020 1770 2 0 {name=l148 lab=ls_t}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l149 lab=th_lo}
C {devices/lab_pin.sym} 1020 1800 2 0 {name=l150 lab=vdd}
T {lvt W 16 L 1: tails keep 0.19 V at 0.45 vdd, ss -40 C, wider adds kickback} 1060 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1800 0 0 {name=ML2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1830 2 0 {name=l151 lab=ld}
C {devices/lab_pin.sym} 1320 1770 2 0 {name=l152 lab=ls_v}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l153 lab=vctrl}
C {devices/lab_pin.sym} 1320 1800 2 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=MLL2 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2070 2 0 {name=l155 lab=lo1}
C {devices/lab_pin.sym} 1020 2130 2 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l157 lab=ld}
C {devices/lab_pin.sym} 1020 2100 2 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2100 0 0 {name=MLL1 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 2 0 {name=l159 lab=ld}
C {devices/lab_pin.sym} 1320 2130 2 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l161 lab=ld}
C {devices/lab_pin.sym} 1320 2100 2 0 {name=l162 lab=vss}
T {mirror of the upper comparator: nfet loads, nfet second stage, pfet 2.5 uA load} 1360 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=ML7 L=0.5 W=7.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 2 0 {name=l163 lab=ly}
C {devices/lab_pin.sym} 1620 2130 2 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l165 lab=lo1}
C {devices/lab_pin.sym} 1620 2100 2 0 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1950 0 0 {name=ML8 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1980 2 0 {name=l167 lab=ly}
C {devices/lab_pin.sym} 1620 1920 2 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1580 1950 0 0 {name=l169 lab=pbs}
C {devices/lab_pin.sym} 1620 1950 2 0 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2100 0 0 {name=MLD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2070 2 0 {name=l171 lab=lo1}
C {devices/lab_pin.sym} 1920 2130 2 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1880 2100 0 0 {name=l173 lab=pd}
C {devices/lab_pin.sym} 1920 2100 2 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2300 0 0 {name=MLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2270 2 0 {name=l175 lab=ly}
C {devices/lab_pin.sym} 1920 2330 2 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 1880 2300 0 0 {name=l177 lab=pd}
C {devices/lab_pin.sym} 1920 2300 2 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1400 0 0 {name=MLI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1430 2 0 {name=l179 lab=lyb}
C {devices/lab_pin.sym} 2220 1370 2 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l181 lab=ly}
C {devices/lab_pin.sym} 2220 1400 2 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1550 0 0 {name=MLI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1520 2 0 {name=l183 lab=lyb}
C {devices/lab_pin.sym} 2220 1580 2 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 2180 1550 0 0 {name=l185 lab=ly}
C {devices/lab_pin.sym} 2220 1550 2 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=MLI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1430 2 0 {name=l187 lab=ly2}
C {devices/lab_pin.sym} 2420 1370 2 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l189 lab=lyb}
C {devices/lab_pin.sym} 2420 1400 2 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1550 0 0 {name=MLI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1520 2 0 {name=l191 lab=ly2}
C {devices/lab_pin.sym} 2420 1580 2 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 2380 1550 0 0 {name=l193 lab=lyb}
C {devices/lab_pin.sym} 2420 1550 2 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1400 0 0 {name=MLNPA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1430 2 0 {name=l195 lab=LN_x}
C {devices/lab_pin.sym} 2920 1370 2 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l197 lab=lyb}
C {devices/lab_pin.sym} 2920 1400 2 0 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1550 0 0 {name=MLNPB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1580 2 0 {name=l199 lab=out_lo}
C {devices/lab_pin.sym} 2920 1520 2 0 {name=l200 lab=LN_x}
C {devices/lab_pin.sym} 2880 1550 0 0 {name=l201 lab=pd}
C {devices/lab_pin.sym} 2920 1550 2 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1700 0 0 {name=MLNNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1670 2 0 {name=l203 lab=out_lo}
C {devices/lab_pin.sym} 2920 1730 2 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 2880 1700 0 0 {name=l205 lab=lyb}
C {devices/lab_pin.sym} 2920 1700 2 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1700 0 0 {name=MLNNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1670 2 0 {name=l207 lab=out_lo}
C {devices/lab_pin.sym} 3120 1730 2 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 3080 1700 0 0 {name=l209 lab=pd}
C {devices/lab_pin.sym} 3120 1700 2 0 {name=l210 lab=vss}
