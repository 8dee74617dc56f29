v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -200 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 180 -200 0 0 {name=p2 lab=vc1}
C {devices/iopin.sym} 260 -200 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 100 0 0 {name=R1 L=12.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 lab=r1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=vss}
T {12.6 k in four 1.41 um wide segments: noise and matching. With C1 it centres the bandwidth on the oscillator's gain, which the V-to-I's expanding branch holds over the window} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 100 0 0 {name=R2 L=12.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 70 0 0 {name=l4 lab=r1}
C {devices/lab_pin.sym} 260 130 0 0 {name=l5 lab=r2}
C {devices/lab_pin.sym} 240 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 100 0 0 {name=R3 L=12.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l7 lab=r2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l8 lab=r3}
C {devices/lab_pin.sym} 400 100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 580 100 0 0 {name=R4 L=12.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 70 0 0 {name=l10 lab=r3}
C {devices/lab_pin.sym} 580 130 0 0 {name=l11 lab=vc1}
C {devices/lab_pin.sym} 560 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 100 0 0 {name=C1 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l13 lab=vc1}
C {devices/lab_pin.sym} 740 130 0 0 {name=l14 lab=vss}
T {C1 55 pF: 68 units of 808 fF. The zero stays low for the phase margin at the lower R, and relock at ss keeps its margin under 3 us} 770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C2 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l15 lab=vc1}
C {devices/lab_pin.sym} 900 130 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 100 0 0 {name=C3 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l17 lab=vc1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 100 0 0 {name=C4 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l19 lab=vc1}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 100 0 0 {name=C5 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l21 lab=vc1}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 100 0 0 {name=C6 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 70 0 0 {name=l23 lab=vc1}
C {devices/lab_pin.sym} 1540 130 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=C7 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l25 lab=vc1}
C {devices/lab_pin.sym} 100 330 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 300 0 0 {name=C8 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l27 lab=vc1}
C {devices/lab_pin.sym} 260 330 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 300 0 0 {name=C9 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=vc1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 300 0 0 {name=C10 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 0 {name=l31 lab=vc1}
C {devices/lab_pin.sym} 580 330 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 300 0 0 {name=C11 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l33 lab=vc1}
C {devices/lab_pin.sym} 740 330 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C12 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l35 lab=vc1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 300 0 0 {name=C13 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l37 lab=vc1}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 300 0 0 {name=C14 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 lab=vc1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 300 0 0 {name=C15 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l41 lab=vc1}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 300 0 0 {name=C16 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 270 0 0 {name=l43 lab=vc1}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=C17 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l45 lab=vc1}
C {devices/lab_pin.sym} 100 530 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 500 0 0 {name=C18 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 470 0 0 {name=l47 lab=vc1}
C {devices/lab_pin.sym} 260 530 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 500 0 0 {name=C19 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l49 lab=vc1}
C {devices/lab_pin.sym} 420 530 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 500 0 0 {name=C20 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 0 {name=l51 lab=vc1}
C {devices/lab_pin.sym} 580 530 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 500 0 0 {name=C21 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 0 {name=l53 lab=vc1}
C {devices/lab_pin.sym} 740 530 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C22 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l55 lab=vc1}
C {devices/lab_pin.sym} 900 530 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 500 0 0 {name=C23 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l57 lab=vc1}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 500 0 0 {name=C24 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l59 lab=vc1}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 500 0 0 {name=C25 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 470 0 0 {name=l61 lab=vc1}
C {devices/lab_pin.sym} 1380 530 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 500 0 0 {name=C26 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 470 0 0 {name=l63 lab=vc1}
C {devices/lab_pin.sym} 1540 530 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=C27 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 670 0 0 {name=l65 lab=vc1}
C {devices/lab_pin.sym} 100 730 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 700 0 0 {name=C28 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 670 0 0 {name=l67 lab=vc1}
C {devices/lab_pin.sym} 260 730 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 700 0 0 {name=C29 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l69 lab=vc1}
C {devices/lab_pin.sym} 420 730 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 700 0 0 {name=C30 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 0 {name=l71 lab=vc1}
C {devices/lab_pin.sym} 580 730 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 700 0 0 {name=C31 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 0 {name=l73 lab=vc1}
C {devices/lab_pin.sym} 740 730 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C32 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l75 lab=vc1}
C {devices/lab_pin.sym} 900 730 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 700 0 0 {name=C33 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l77 lab=vc1}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 700 0 0 {name=C34 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l79 lab=vc1}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 700 0 0 {name=C35 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l81 lab=vc1}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 700 0 0 {name=C36 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 670 0 0 {name=l83 lab=vc1}
C {devices/lab_pin.sym} 1540 730 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=C37 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l85 lab=vc1}
C {devices/lab_pin.sym} 100 930 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 900 0 0 {name=C38 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 0 {name=l87 lab=vc1}
C {devices/lab_pin.sym} 260 930 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 900 0 0 {name=C39 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l89 lab=vc1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 900 0 0 {name=C40 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 870 0 0 {name=l91 lab=vc1}
C {devices/lab_pin.sym} 580 930 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 900 0 0 {name=C41 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l93 lab=vc1}
C {devices/lab_pin.sym} 740 930 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=C42 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l95 lab=vc1}
C {devices/lab_pin.sym} 900 930 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 900 0 0 {name=C43 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l97 lab=vc1}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 900 0 0 {name=C44 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l99 lab=vc1}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 900 0 0 {name=C45 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l101 lab=vc1}
C {devices/lab_pin.sym} 1380 930 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 900 0 0 {name=C46 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 870 0 0 {name=l103 lab=vc1}
C {devices/lab_pin.sym} 1540 930 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1100 0 0 {name=C47 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l105 lab=vc1}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1100 0 0 {name=C48 model=cap_mim_m3_1 W=21.65 L=21.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l107 lab=vctrl}
C {devices/lab_pin.sym} 260 1130 0 0 {name=l108 lab=vss}
T {C2 0.95 pF: one unit. The V-to-I's input adds about 4.5 pF on vctrl, and with the pump and comparators the node holds about 5.7 pF in all at tt} 290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=C50 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l301 lab=vc1}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1300 0 0 {name=C51 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1270 0 0 {name=l303 lab=vc1}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=C52 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l305 lab=vc1}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1300 0 0 {name=C53 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 1270 0 0 {name=l307 lab=vc1}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1300 0 0 {name=C54 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l309 lab=vc1}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=C55 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l311 lab=vc1}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1300 0 0 {name=C56 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l313 lab=vc1}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1300 0 0 {name=C57 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l315 lab=vc1}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1300 0 0 {name=C58 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1270 0 0 {name=l317 lab=vc1}
C {devices/lab_pin.sym} 1380 1330 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1300 0 0 {name=C59 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1270 0 0 {name=l319 lab=vc1}
C {devices/lab_pin.sym} 1540 1330 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1500 0 0 {name=C60 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1470 0 0 {name=l321 lab=vc1}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1500 0 0 {name=C61 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l323 lab=vc1}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1500 0 0 {name=C62 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l325 lab=vc1}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1500 0 0 {name=C63 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 1470 0 0 {name=l327 lab=vc1}
C {devices/lab_pin.sym} 580 1530 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1500 0 0 {name=C64 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l329 lab=vc1}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=C65 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l331 lab=vc1}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1500 0 0 {name=C66 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l333 lab=vc1}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1500 0 0 {name=C67 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l335 lab=vc1}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1500 0 0 {name=C68 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 0 {name=l337 lab=vc1}
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1500 0 0 {name=C69 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1470 0 0 {name=l339 lab=vc1}
C {devices/lab_pin.sym} 1540 1530 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1700 0 0 {name=C70 model=cap_mim_m3_1 W=19.95 L=19.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l341 lab=vc1}
C {devices/lab_pin.sym} 100 1730 0 0 {name=l342 lab=vss}
