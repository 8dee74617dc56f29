v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 180 -200 0 0 {name=p2 lab=th_lo}
C {devices/ipin.sym} 260 -200 0 0 {name=p3 lab=th_hi}
C {devices/iopin.sym} 340 -200 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} 420 -200 0 0 {name=p5 lab=pd}
C {devices/opin.sym} 500 -200 0 0 {name=p6 lab=out_lo}
C {devices/opin.sym} 580 -200 0 0 {name=p7 lab=out_hi}
C {devices/iopin.sym} 660 -200 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 740 -200 0 0 {name=p9 lab=vss}
T {BIAS} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPD L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {MPD 20 units of W 2 L 1: diode for the 5 uA sink of the bias cell, low overdrive so the lower pair keeps its tails saturated} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MPDIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=pd_b}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=MPDIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l9 lab=pd_b}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=pd}
C {devices/lab_pin.sym} 760 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=pbs}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 lab=pd_b}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=MBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l18 lab=pbs}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l19 lab=pd}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MBU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l22 lab=pbs}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l23 lab=pd_b}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vdd}
T {MBN, MBP pass the mirror gate, MBU parks it at vdd in power-down} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=MPN L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l27 lab=pbs}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l28 lab=vdd}
T {MPN, MND 2 units: 0.5 uA feed for the nfet bias} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 100 0 0 {name=MND L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 70 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 2360 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l31 lab=nb}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l32 lab=vss}
T {unit currents 0.25 uA: tails 10 units, hysteresis 2 units, second stage 10 units} 2380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 120 350 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 80 320 0 0 {name=l35 lab=pd}
C {devices/lab_pin.sym} 120 320 0 0 {name=l36 lab=vss}
T {UPPER THRESHOLD (out_hi), NFET LVT PAIR FOR 0.55 TO 0.67 VDD} 40 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 540 0 0 {name=MH1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l37 lab=ho1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l38 lab=hs_t}
C {devices/lab_pin.sym} 80 540 0 0 {name=l39 lab=th_hi}
C {devices/lab_pin.sym} 120 540 0 0 {name=l40 lab=vss}
T {lvt W 4 L 1: tails keep 0.28 V at 0.55 vdd, ss -40 C, and small gates on vctrl} 140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 540 0 0 {name=MH2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l41 lab=hd}
C {devices/lab_pin.sym} 440 570 0 0 {name=l42 lab=hs_v}
C {devices/lab_pin.sym} 400 540 0 0 {name=l43 lab=vctrl}
C {devices/lab_pin.sym} 440 540 0 0 {name=l44 lab=vss}
T {vctrl on the diode side: its drain barely moves, so little kickback} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 540 0 0 {name=RH L=10.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l45 lab=hs_v}
C {devices/lab_pin.sym} 740 570 0 0 {name=l46 lab=hs_t}
C {devices/lab_pin.sym} 720 540 0 0 {name=l47 lab=vss}
T {RH 11.5 kOhm with 0.5 uA steered: hysteresis set by a resistor ratio with the bias} 770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 540 0 0 {name=MHT1 L=2 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l48 lab=hs_t}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 540 0 0 {name=MHT2 L=2 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l52 lab=hs_v}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 540 0 0 {name=MHI L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l56 lab=hx}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l59 lab=vss}
T {MHI, MLI 2 units: 0.5 uA of hysteresis current} 1740 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 540 0 0 {name=MHS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 510 0 0 {name=l60 lab=hs_t}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l61 lab=hx}
C {devices/lab_pin.sym} 2000 540 0 0 {name=l62 lab=hyb2}
C {devices/lab_pin.sym} 2040 540 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 540 0 0 {name=MHS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 510 0 0 {name=l64 lab=hs_v}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l65 lab=hx}
C {devices/lab_pin.sym} 2320 540 0 0 {name=l66 lab=hyb}
C {devices/lab_pin.sym} 2360 540 0 0 {name=l67 lab=vss}
T {minimum switches: the hysteresis current goes to the side that holds the present state} 2380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MHL2 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 120 790 0 0 {name=l69 lab=ho1}
C {devices/lab_pin.sym} 80 760 0 0 {name=l70 lab=hd}
C {devices/lab_pin.sym} 120 760 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 760 0 0 {name=MHL1 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 440 790 0 0 {name=l73 lab=hd}
C {devices/lab_pin.sym} 400 760 0 0 {name=l74 lab=hd}
C {devices/lab_pin.sym} 440 760 0 0 {name=l75 lab=vdd}
T {loads L 0.5, 11 fingers of 0.75: the W 5.5 bins fail the BSIM4 parameter check} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 760 0 0 {name=MH7 L=0.5 W=7.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 730 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 760 790 0 0 {name=l77 lab=hy}
C {devices/lab_pin.sym} 720 760 0 0 {name=l78 lab=ho1}
C {devices/lab_pin.sym} 760 760 0 0 {name=l79 lab=vdd}
T {MH7 10/11 of the load: carries the 2.5 uA sink at the trip point, L 0.5 keeps ho1 light} 780 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 760 0 0 {name=MH8 L=2 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l80 lab=hy}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l82 lab=nb}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 760 0 0 {name=MHU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1400 790 0 0 {name=l85 lab=ho1}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l86 lab=pd_b}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=MHD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l88 lab=hy}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l91 lab=vss}
T {power-down clamps and logic at minimum size} 1740 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 760 0 0 {name=MHI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2040 790 0 0 {name=l93 lab=hyb}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l94 lab=hy}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 760 0 0 {name=MHI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 730 0 0 {name=l96 lab=hyb}
C {devices/lab_pin.sym} 2360 790 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l98 lab=hy}
C {devices/lab_pin.sym} 2360 760 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MHI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 950 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l101 lab=hyb2}
C {devices/lab_pin.sym} 80 980 0 0 {name=l102 lab=hyb}
C {devices/lab_pin.sym} 120 980 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 980 0 0 {name=MHI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 0 {name=l104 lab=hyb2}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 400 980 0 0 {name=l106 lab=hyb}
C {devices/lab_pin.sym} 440 980 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 980 0 0 {name=MHNPA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 950 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 760 1010 0 0 {name=l109 lab=HN_x}
C {devices/lab_pin.sym} 720 980 0 0 {name=l110 lab=hyb2}
C {devices/lab_pin.sym} 760 980 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 980 0 0 {name=MHNPB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l112 lab=HN_x}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=l113 lab=out_hi}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 980 0 0 {name=MHNNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l116 lab=out_hi}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l118 lab=hyb2}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 980 0 0 {name=MHNNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l120 lab=out_hi}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l122 lab=pd}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l123 lab=vss}
T {LOWER THRESHOLD (out_lo), PFET LVT PAIR FOR 0.33 TO 0.45 VDD} 40 1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MLT1 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l125 lab=ls_t}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l126 lab=pbs}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MLT2 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l129 lab=ls_v}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l130 lab=pbs}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 1200 0 0 {name=MLI L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1170 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l133 lab=lx}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l134 lab=pbs}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1200 0 0 {name=MLS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l136 lab=lx}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l137 lab=ls_t}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l138 lab=ly2}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=MLS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l140 lab=lx}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l141 lab=ls_v}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l142 lab=lyb}
C {devices/lab_pin.sym} 1400 1200 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1200 0 0 {name=RL L=10.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l144 lab=ls_v}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l145 lab=ls_t}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1200 0 0 {name=ML1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 1170 0 0 {name=l147 lab=ls_t}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l148 lab=lo1}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l149 lab=th_lo}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l150 lab=vdd}
T {lvt W 16 L 1: tails keep 0.19 V at 0.45 vdd, ss -40 C, wider adds kickback} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1200 0 0 {name=ML2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 0 {name=l151 lab=ls_v}
C {devices/lab_pin.sym} 2360 1230 0 0 {name=l152 lab=ld}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l153 lab=vctrl}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=MLL2 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l155 lab=lo1}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l157 lab=ld}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1420 0 0 {name=MLL1 L=0.5 W=8.25 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l159 lab=ld}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l161 lab=ld}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l162 lab=vss}
T {mirror of the upper comparator: nfet loads, nfet second stage, pfet 2.5 uA load} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1420 0 0 {name=ML7 L=0.5 W=7.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l163 lab=ly}
C {devices/lab_pin.sym} 760 1450 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l165 lab=lo1}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1420 0 0 {name=ML8 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1390 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l168 lab=ly}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l169 lab=pbs}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1420 0 0 {name=MLD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l171 lab=lo1}
C {devices/lab_pin.sym} 1400 1450 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1360 1420 0 0 {name=l173 lab=pd}
C {devices/lab_pin.sym} 1400 1420 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1420 0 0 {name=MLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1390 0 0 {name=l175 lab=ly}
C {devices/lab_pin.sym} 1720 1450 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l177 lab=pd}
C {devices/lab_pin.sym} 1720 1420 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1420 0 0 {name=MLI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1390 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2040 1450 0 0 {name=l180 lab=lyb}
C {devices/lab_pin.sym} 2000 1420 0 0 {name=l181 lab=ly}
C {devices/lab_pin.sym} 2040 1420 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1420 0 0 {name=MLI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1390 0 0 {name=l183 lab=lyb}
C {devices/lab_pin.sym} 2360 1450 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 2320 1420 0 0 {name=l185 lab=ly}
C {devices/lab_pin.sym} 2360 1420 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=MLI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1610 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l188 lab=ly2}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l189 lab=lyb}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1640 0 0 {name=MLI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l191 lab=ly2}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l193 lab=lyb}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1640 0 0 {name=MLNPA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1610 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 760 1670 0 0 {name=l196 lab=LN_x}
C {devices/lab_pin.sym} 720 1640 0 0 {name=l197 lab=lyb}
C {devices/lab_pin.sym} 760 1640 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1640 0 0 {name=MLNPB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1610 0 0 {name=l199 lab=LN_x}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l200 lab=out_lo}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l201 lab=pd}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1640 0 0 {name=MLNNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1610 0 0 {name=l203 lab=out_lo}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l205 lab=lyb}
C {devices/lab_pin.sym} 1400 1640 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1640 0 0 {name=MLNNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1610 0 0 {name=l207 lab=out_lo}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l209 lab=pd}
C {devices/lab_pin.sym} 1720 1640 0 0 {name=l210 lab=vss}
