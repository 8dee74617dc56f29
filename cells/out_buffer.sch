v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 180 -200 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 260 -200 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} 340 -200 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 420 -200 0 0 {name=p5 lab=vss}
T {POWER-DOWN GATE} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=pdb}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {pd inverter} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {minimum} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 760 100 0 0 {name=l12 lab=vdd}
T {W 1: input load of one minimum inverter} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 lab=pdb}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l16 lab=vdd}
T {pd = 1 holds a high, so out low} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MG3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 120 350 0 0 {name=l18 lab=g}
C {devices/lab_pin.sym} 80 320 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 120 320 0 0 {name=l20 lab=vss}
T {W 0.5: input next to the output node} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MG4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 440 350 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 400 320 0 0 {name=l23 lab=pdb}
C {devices/lab_pin.sym} 440 320 0 0 {name=l24 lab=vss}
T {matches MG3} 460 260 0 0 0.2 0.2 {}
T {TAPERED CHAIN} 40 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MP2 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 120 570 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 80 540 0 0 {name=l27 lab=a}
C {devices/lab_pin.sym} 120 540 0 0 {name=l28 lab=vdd}
T {W 4.5: ratio 3 offsets the slow fall of a through two series nfets} 140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 440 570 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 400 540 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 440 540 0 0 {name=l32 lab=vss}
T {W 1.5: taper 3 from the gate} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 540 0 0 {name=MP3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 510 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 760 570 0 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 720 540 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 760 540 0 0 {name=l36 lab=vdd}
T {taper about 2.5} 780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 540 0 0 {name=MN3 L=0.15 W=5.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l37 lab=c}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l39 lab=b}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l40 lab=vss}
T {W 5.5: fast fall of c, duty near 50 % at every corner} 1100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MP4 L=0.15 W=26 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 120 790 0 0 {name=l42 lab=out}
C {devices/lab_pin.sym} 80 760 0 0 {name=l43 lab=c}
C {devices/lab_pin.sym} 120 760 0 0 {name=l44 lab=vdd}
T {W 26: 40 ps edges into 100 fF} 140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 760 0 0 {name=MN4 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 440 790 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 400 760 0 0 {name=l47 lab=c}
C {devices/lab_pin.sym} 440 760 0 0 {name=l48 lab=vss}
T {W 10: 40 ps fall into 100 fF} 460 700 0 0 0.2 0.2 {}
T {WIRE LOADS} 40 870 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 980 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 950 0 0 {name=l49 lab=a}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l50 lab=vss}
T {wire load estimate} 130 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 980 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 950 0 0 {name=l51 lab=b}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l52 lab=vss}
T {wire load estimate} 450 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 740 980 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 740 950 0 0 {name=l53 lab=c}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l54 lab=vss}
T {wire load estimate} 770 920 0 0 0.2 0.2 {}
