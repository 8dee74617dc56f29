v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=pd}
C {devices/opin.sym} 180 -200 0 0 {name=p2 lab=iref_cp}
C {devices/opin.sym} 260 -200 0 0 {name=p3 lab=iref_v2i}
C {devices/opin.sym} 340 -200 0 0 {name=p4 lab=iref_track}
C {devices/opin.sym} 420 -200 0 0 {name=p5 lab=iref_range}
C {devices/iopin.sym} 500 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 580 -200 0 0 {name=p7 lab=vss}
T {BETA MULTIPLIER} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} 120 130 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {L 4: beta diode, 1.7 uA} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MB2 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 440 130 0 0 {name=l6 lab=ns}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {mult 4: K = 4} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 100 0 0 {name=RS L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 lab=ns}
C {devices/lab_pin.sym} 740 130 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 lab=vss}
T {L 45: beta current 1.7 uA} 770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 100 0 0 {name=MB3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l15 lab=vdd}
T {lvt: headroom at 1.71 V, cold} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 100 0 0 {name=MB4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l19 lab=vdd}
T {matches MB3} 1420 40 0 0 0.2 0.2 {}
T {START-UP AND POWER-DOWN} 40 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MS1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 120 350 0 0 {name=l21 lab=su}
C {devices/lab_pin.sym} 80 320 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 120 320 0 0 {name=l23 lab=vdd}
T {start-up off in power-down} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=MS4 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l24 lab=su}
C {devices/lab_pin.sym} 440 350 0 0 {name=l25 lab=st}
C {devices/lab_pin.sym} 400 320 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 440 320 0 0 {name=l27 lab=vdd}
T {L 4: under 0.2 uA once nb is up} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 320 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 290 0 0 {name=l28 lab=st}
C {devices/lab_pin.sym} 760 350 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 720 320 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 760 320 0 0 {name=l31 lab=vss}
T {W 2: outpulls MS4 to release the kick} 780 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 320 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l34 lab=st}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l35 lab=vss}
T {kick from pb into nb} 1100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=MP1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l36 lab=nb}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l39 lab=vss}
T {power-down clamps} 1420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MP2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l40 lab=st}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l42 lab=pd}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l43 lab=vss}
T {clamp} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 540 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 120 570 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 80 540 0 0 {name=l46 lab=pdb}
C {devices/lab_pin.sym} 120 540 0 0 {name=l47 lab=vdd}
T {clamp} 140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=MP4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l48 lab=vg}
C {devices/lab_pin.sym} 440 570 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 400 540 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 440 540 0 0 {name=l51 lab=vss}
T {clamp, outputs off} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 540 0 0 {name=MP5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 510 0 0 {name=l52 lab=vcas}
C {devices/lab_pin.sym} 760 570 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 540 0 0 {name=l54 lab=pd}
C {devices/lab_pin.sym} 760 540 0 0 {name=l55 lab=vss}
T {clamp} 780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 540 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l57 lab=pdb}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l59 lab=vdd}
T {pd inverter} 1100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 540 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l60 lab=pdb}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l62 lab=pd}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l63 lab=vss}
T {minimum} 1420 480 0 0 0.2 0.2 {}
T {SERVO AMPLIFIER} 40 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 0 {name=l64 lab=tail}
C {devices/lab_pin.sym} 120 790 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 80 760 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 120 760 0 0 {name=l67 lab=vss}
T {tail 1.7 uA from the beta multiplier} 140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 760 0 0 {name=MA1 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l68 lab=da}
C {devices/lab_pin.sym} 440 790 0 0 {name=l69 lab=tail}
C {devices/lab_pin.sym} 400 760 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 440 760 0 0 {name=l71 lab=vss}
T {W 6 L 2: flicker, keeps the x pole high} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=MA2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 730 0 0 {name=l72 lab=vg}
C {devices/lab_pin.sym} 760 790 0 0 {name=l73 lab=tail}
C {devices/lab_pin.sym} 720 760 0 0 {name=l74 lab=ref}
C {devices/lab_pin.sym} 760 760 0 0 {name=l75 lab=vss}
T {matches MA1} 780 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 760 0 0 {name=MA3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l76 lab=va}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l77 lab=da}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l78 lab=da}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l79 lab=vdd}
T {lvt L 4 load} 1100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 760 0 0 {name=MA4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l80 lab=va}
C {devices/lab_pin.sym} 1400 790 0 0 {name=l81 lab=vg}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l82 lab=da}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l83 lab=vdd}
T {matches MA3} 1420 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 760 0 0 {name=MA5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l85 lab=va}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l87 lab=vdd}
T {W 4: 3 mV drop, opens the path from the load through the pair into the vg clamp} 1740 700 0 0 0.2 0.2 {}
T {REFERENCE RESISTOR, DIVIDER AND REFERENCE UNITS} 40 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 980 0 0 {name=RB1 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 950 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l89 lab=x}
C {devices/lab_pin.sym} 80 980 0 0 {name=l90 lab=vss}
T {L 59.4: 60 k unit, vdd/3 across it gives 10 uA} 130 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 980 0 0 {name=RD1 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 950 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l92 lab=dv1}
C {devices/lab_pin.sym} 400 980 0 0 {name=l93 lab=vss}
T {12 units: ref at 2 vdd/3, 2.5 uA} 450 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 980 0 0 {name=RD2 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 950 0 0 {name=l94 lab=dv1}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l95 lab=dv2}
C {devices/lab_pin.sym} 720 980 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 980 0 0 {name=RD3 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l97 lab=dv2}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l98 lab=dv3}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 980 0 0 {name=RD4 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l100 lab=dv3}
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l101 lab=ref}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 980 0 0 {name=RD5 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l103 lab=ref}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l104 lab=dv5}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1200 0 0 {name=RD6 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l106 lab=dv5}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l107 lab=dv6}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 1200 0 0 {name=RD7 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l109 lab=dv6}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l110 lab=dv7}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 1200 0 0 {name=RD8 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l112 lab=dv7}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l113 lab=dv8}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 1200 0 0 {name=RD9 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l115 lab=dv8}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l116 lab=dv9}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 1200 0 0 {name=RD10 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l118 lab=dv9}
C {devices/lab_pin.sym} 1380 1230 0 0 {name=l119 lab=dv10}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1200 0 0 {name=RD11 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l121 lab=dv10}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l122 lab=dv11}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1420 0 0 {name=RD12 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l124 lab=dv11}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1420 0 0 {name=MF L=6 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l127 lab=sf}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l129 lab=vg}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l130 lab=vss}
T {2 units at 10 uA: halves their noise in the outputs} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1420 0 0 {name=MFC L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l131 lab=x}
C {devices/lab_pin.sym} 760 1450 0 0 {name=l132 lab=sf}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l133 lab=vcas}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l134 lab=vss}
T {same cascode as the outputs} 780 1360 0 0 0.2 0.2 {}
T {CASCODE BIAS} 40 1530 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1640 0 0 {name=RC1 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1610 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l136 lab=rc1}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l137 lab=vss}
T {6 units: about 2 uA, follows Rb} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 1640 0 0 {name=RC2 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1610 0 0 {name=l138 lab=rc1}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l139 lab=rc2}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 1640 0 0 {name=RC3 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1610 0 0 {name=l141 lab=rc2}
C {devices/lab_pin.sym} 740 1670 0 0 {name=l142 lab=rc3}
C {devices/lab_pin.sym} 720 1640 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 1640 0 0 {name=RC4 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1610 0 0 {name=l144 lab=rc3}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=l145 lab=rc4}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 1640 0 0 {name=RC5 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1610 0 0 {name=l147 lab=rc4}
C {devices/lab_pin.sym} 1380 1670 0 0 {name=l148 lab=rc5}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1640 0 0 {name=RC6 L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1610 0 0 {name=l150 lab=rc5}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l151 lab=vcas}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=MC2 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l153 lab=vcas}
C {devices/lab_pin.sym} 120 1890 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l155 lab=vcas}
C {devices/lab_pin.sym} 120 1860 0 0 {name=l156 lab=vss}
T {W 0.5 L 8: vcas 1.1 V, units 0.1 V above vdsat} 140 1800 0 0 0.2 0.2 {}
T {OUTPUTS} 40 1970 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2080 0 0 {name=MO_cp L=6 W=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 0 {name=l157 lab=s_cp}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l159 lab=vg}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l160 lab=vss}
T {W 3 L 6: 0.3 V overdrive, flicker, mult 4} 140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 0 {name=MK_cp L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l161 lab=iref_cp}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l162 lab=s_cp}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l163 lab=vcas}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l164 lab=vss}
T {W 4 L 1: vdsat 0.1 V, port down to 0.5 V} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 2080 0 0 {name=MO_v2i L=6 W=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2050 0 0 {name=l165 lab=s_v2i}
C {devices/lab_pin.sym} 760 2110 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 720 2080 0 0 {name=l167 lab=vg}
C {devices/lab_pin.sym} 760 2080 0 0 {name=l168 lab=vss}
T {W 3 L 6: 0.3 V overdrive, flicker, mult 4} 780 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2080 0 0 {name=MK_v2i L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2050 0 0 {name=l169 lab=iref_v2i}
C {devices/lab_pin.sym} 1080 2110 0 0 {name=l170 lab=s_v2i}
C {devices/lab_pin.sym} 1040 2080 0 0 {name=l171 lab=vcas}
C {devices/lab_pin.sym} 1080 2080 0 0 {name=l172 lab=vss}
T {W 4 L 1: vdsat 0.1 V, port down to 0.5 V} 1100 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2080 0 0 {name=MO_track L=6 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2050 0 0 {name=l173 lab=s_track}
C {devices/lab_pin.sym} 1400 2110 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1360 2080 0 0 {name=l175 lab=vg}
C {devices/lab_pin.sym} 1400 2080 0 0 {name=l176 lab=vss}
T {W 3 L 6: 0.3 V overdrive, flicker, mult 1} 1420 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2080 0 0 {name=MK_track L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2050 0 0 {name=l177 lab=iref_track}
C {devices/lab_pin.sym} 1720 2110 0 0 {name=l178 lab=s_track}
C {devices/lab_pin.sym} 1680 2080 0 0 {name=l179 lab=vcas}
C {devices/lab_pin.sym} 1720 2080 0 0 {name=l180 lab=vss}
T {W 4 L 1: vdsat 0.1 V, port down to 0.5 V} 1740 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2300 0 0 {name=MO_range L=6 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l181 lab=s_range}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l183 lab=vg}
C {devices/lab_pin.sym} 120 2300 0 0 {name=l184 lab=vss}
T {W 3 L 6: 0.3 V overdrive, flicker, mult 1} 140 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2300 0 0 {name=MK_range L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2270 0 0 {name=l185 lab=iref_range}
C {devices/lab_pin.sym} 440 2330 0 0 {name=l186 lab=s_range}
C {devices/lab_pin.sym} 400 2300 0 0 {name=l187 lab=vcas}
C {devices/lab_pin.sym} 440 2300 0 0 {name=l188 lab=vss}
T {W 4 L 1: vdsat 0.1 V, port down to 0.5 V} 460 2240 0 0 0.2 0.2 {}
T {WIRE LOADS} 40 2410 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 2520 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 2490 0 0 {name=l189 lab=vg}
C {devices/lab_pin.sym} 100 2550 0 0 {name=l190 lab=vss}
T {wire load estimate} 130 2460 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 2520 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 2490 0 0 {name=l191 lab=vcas}
C {devices/lab_pin.sym} 420 2550 0 0 {name=l192 lab=vss}
T {wire load estimate} 450 2460 0 0 0.2 0.2 {}
C {devices/capa.sym} 740 2520 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 740 2490 0 0 {name=l193 lab=x}
C {devices/lab_pin.sym} 740 2550 0 0 {name=l194 lab=vss}
T {wire load estimate} 770 2460 0 0 0.2 0.2 {}
