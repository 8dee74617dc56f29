v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=preset_mid}
C {devices/iopin.sym} 180 -200 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} 260 -200 0 0 {name=p3 lab=vc1}
C {devices/opin.sym} 340 -200 0 0 {name=p4 lab=v_range_lo}
C {devices/opin.sym} 420 -200 0 0 {name=p5 lab=v_track_lo}
C {devices/opin.sym} 500 -200 0 0 {name=p6 lab=v_track_hi}
C {devices/opin.sym} 580 -200 0 0 {name=p7 lab=v_range_hi}
C {devices/iopin.sym} 660 -200 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 740 -200 0 0 {name=p9 lab=vss}
T {THRESHOLD LADDER} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 100 0 0 {name=RL1 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 lab=lad1}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=vss}
T {60 equal units of about 6 kOhm: taps at 20, 27, 30, 33 and 40 units, 5 uA at 1.8 V} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 100 0 0 {name=RL2 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l4 lab=lad2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l5 lab=lad1}
C {devices/lab_pin.sym} 400 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 100 0 0 {name=RL3 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 70 0 0 {name=l7 lab=lad3}
C {devices/lab_pin.sym} 740 130 0 0 {name=l8 lab=lad2}
C {devices/lab_pin.sym} 720 100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 100 0 0 {name=RL4 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l10 lab=lad4}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l11 lab=lad3}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 100 0 0 {name=RL5 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l13 lab=lad5}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l14 lab=lad4}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 100 0 0 {name=RL6 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l16 lab=lad6}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l17 lab=lad5}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 100 0 0 {name=RL7 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l19 lab=lad7}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l20 lab=lad6}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 100 0 0 {name=RL8 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 70 0 0 {name=l22 lab=lad8}
C {devices/lab_pin.sym} 2340 130 0 0 {name=l23 lab=lad7}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2660 100 0 0 {name=RL9 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 70 0 0 {name=l25 lab=lad9}
C {devices/lab_pin.sym} 2660 130 0 0 {name=l26 lab=lad8}
C {devices/lab_pin.sym} 2640 100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2980 100 0 0 {name=RL10 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 70 0 0 {name=l28 lab=lad10}
C {devices/lab_pin.sym} 2980 130 0 0 {name=l29 lab=lad9}
C {devices/lab_pin.sym} 2960 100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 320 0 0 {name=RL11 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 290 0 0 {name=l31 lab=lad11}
C {devices/lab_pin.sym} 100 350 0 0 {name=l32 lab=lad10}
C {devices/lab_pin.sym} 80 320 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 320 0 0 {name=RL12 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 290 0 0 {name=l34 lab=lad12}
C {devices/lab_pin.sym} 420 350 0 0 {name=l35 lab=lad11}
C {devices/lab_pin.sym} 400 320 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 320 0 0 {name=RL13 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 290 0 0 {name=l37 lab=lad13}
C {devices/lab_pin.sym} 740 350 0 0 {name=l38 lab=lad12}
C {devices/lab_pin.sym} 720 320 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 320 0 0 {name=RL14 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l40 lab=lad14}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l41 lab=lad13}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 320 0 0 {name=RL15 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l43 lab=lad15}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l44 lab=lad14}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 320 0 0 {name=RL16 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l46 lab=lad16}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l47 lab=lad15}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 320 0 0 {name=RL17 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l49 lab=lad17}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l50 lab=lad16}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 320 0 0 {name=RL18 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 290 0 0 {name=l52 lab=lad18}
C {devices/lab_pin.sym} 2340 350 0 0 {name=l53 lab=lad17}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2660 320 0 0 {name=RL19 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 290 0 0 {name=l55 lab=lad19}
C {devices/lab_pin.sym} 2660 350 0 0 {name=l56 lab=lad18}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2980 320 0 0 {name=RL20 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 290 0 0 {name=l58 lab=v_range_lo}
C {devices/lab_pin.sym} 2980 350 0 0 {name=l59 lab=lad19}
C {devices/lab_pin.sym} 2960 320 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 540 0 0 {name=RL21 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 510 0 0 {name=l61 lab=lad21}
C {devices/lab_pin.sym} 100 570 0 0 {name=l62 lab=v_range_lo}
C {devices/lab_pin.sym} 80 540 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 540 0 0 {name=RL22 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l64 lab=lad22}
C {devices/lab_pin.sym} 420 570 0 0 {name=l65 lab=lad21}
C {devices/lab_pin.sym} 400 540 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 540 0 0 {name=RL23 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l67 lab=lad23}
C {devices/lab_pin.sym} 740 570 0 0 {name=l68 lab=lad22}
C {devices/lab_pin.sym} 720 540 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 540 0 0 {name=RL24 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l70 lab=lad24}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l71 lab=lad23}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 540 0 0 {name=RL25 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l73 lab=lad25}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l74 lab=lad24}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 540 0 0 {name=RL26 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l76 lab=lad26}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l77 lab=lad25}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 540 0 0 {name=RL27 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l79 lab=v_track_lo}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l80 lab=lad26}
C {devices/lab_pin.sym} 2000 540 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 540 0 0 {name=RL28 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 510 0 0 {name=l82 lab=lad28}
C {devices/lab_pin.sym} 2340 570 0 0 {name=l83 lab=v_track_lo}
C {devices/lab_pin.sym} 2320 540 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2660 540 0 0 {name=RL29 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 510 0 0 {name=l85 lab=lad29}
C {devices/lab_pin.sym} 2660 570 0 0 {name=l86 lab=lad28}
C {devices/lab_pin.sym} 2640 540 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2980 540 0 0 {name=RL30 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 510 0 0 {name=l88 lab=vmid}
C {devices/lab_pin.sym} 2980 570 0 0 {name=l89 lab=lad29}
C {devices/lab_pin.sym} 2960 540 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 760 0 0 {name=RL31 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 730 0 0 {name=l91 lab=lad31}
C {devices/lab_pin.sym} 100 790 0 0 {name=l92 lab=vmid}
C {devices/lab_pin.sym} 80 760 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 760 0 0 {name=RL32 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 730 0 0 {name=l94 lab=lad32}
C {devices/lab_pin.sym} 420 790 0 0 {name=l95 lab=lad31}
C {devices/lab_pin.sym} 400 760 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 760 0 0 {name=RL33 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 730 0 0 {name=l97 lab=v_track_hi}
C {devices/lab_pin.sym} 740 790 0 0 {name=l98 lab=lad32}
C {devices/lab_pin.sym} 720 760 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 760 0 0 {name=RL34 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l100 lab=lad34}
C {devices/lab_pin.sym} 1060 790 0 0 {name=l101 lab=v_track_hi}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 760 0 0 {name=RL35 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l103 lab=lad35}
C {devices/lab_pin.sym} 1380 790 0 0 {name=l104 lab=lad34}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 760 0 0 {name=RL36 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l106 lab=lad36}
C {devices/lab_pin.sym} 1700 790 0 0 {name=l107 lab=lad35}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 760 0 0 {name=RL37 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l109 lab=lad37}
C {devices/lab_pin.sym} 2020 790 0 0 {name=l110 lab=lad36}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 760 0 0 {name=RL38 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 730 0 0 {name=l112 lab=lad38}
C {devices/lab_pin.sym} 2340 790 0 0 {name=l113 lab=lad37}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2660 760 0 0 {name=RL39 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 730 0 0 {name=l115 lab=lad39}
C {devices/lab_pin.sym} 2660 790 0 0 {name=l116 lab=lad38}
C {devices/lab_pin.sym} 2640 760 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2980 760 0 0 {name=RL40 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 730 0 0 {name=l118 lab=v_range_hi}
C {devices/lab_pin.sym} 2980 790 0 0 {name=l119 lab=lad39}
C {devices/lab_pin.sym} 2960 760 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 980 0 0 {name=RL41 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 950 0 0 {name=l121 lab=lad41}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l122 lab=v_range_hi}
C {devices/lab_pin.sym} 80 980 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 980 0 0 {name=RL42 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 950 0 0 {name=l124 lab=lad42}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l125 lab=lad41}
C {devices/lab_pin.sym} 400 980 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 980 0 0 {name=RL43 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 950 0 0 {name=l127 lab=lad43}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l128 lab=lad42}
C {devices/lab_pin.sym} 720 980 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 980 0 0 {name=RL44 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l130 lab=lad44}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l131 lab=lad43}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 980 0 0 {name=RL45 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l133 lab=lad45}
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l134 lab=lad44}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 980 0 0 {name=RL46 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l136 lab=lad46}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l137 lab=lad45}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 980 0 0 {name=RL47 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l139 lab=lad47}
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l140 lab=lad46}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 980 0 0 {name=RL48 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 950 0 0 {name=l142 lab=lad48}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l143 lab=lad47}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2660 980 0 0 {name=RL49 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 950 0 0 {name=l145 lab=lad49}
C {devices/lab_pin.sym} 2660 1010 0 0 {name=l146 lab=lad48}
C {devices/lab_pin.sym} 2640 980 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2980 980 0 0 {name=RL50 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 950 0 0 {name=l148 lab=lad50}
C {devices/lab_pin.sym} 2980 1010 0 0 {name=l149 lab=lad49}
C {devices/lab_pin.sym} 2960 980 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 1200 0 0 {name=RL51 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l151 lab=lad51}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l152 lab=lad50}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1200 0 0 {name=RL52 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l154 lab=lad52}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l155 lab=lad51}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 1200 0 0 {name=RL53 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l157 lab=lad53}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l158 lab=lad52}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 1200 0 0 {name=RL54 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l160 lab=lad54}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l161 lab=lad53}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 1200 0 0 {name=RL55 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l163 lab=lad55}
C {devices/lab_pin.sym} 1380 1230 0 0 {name=l164 lab=lad54}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 1200 0 0 {name=RL56 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l166 lab=lad56}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l167 lab=lad55}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 1200 0 0 {name=RL57 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l169 lab=lad57}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l170 lab=lad56}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 1200 0 0 {name=RL58 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 1170 0 0 {name=l172 lab=lad58}
C {devices/lab_pin.sym} 2340 1230 0 0 {name=l173 lab=lad57}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2660 1200 0 0 {name=RL59 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 1170 0 0 {name=l175 lab=lad59}
C {devices/lab_pin.sym} 2660 1230 0 0 {name=l176 lab=lad58}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2980 1200 0 0 {name=RL60 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 1170 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2980 1230 0 0 {name=l179 lab=lad59}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l180 lab=vss}
T {PRESET ENABLE} 40 1310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=MD1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l182 lab=pre_b}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l183 lab=preset_mid}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l184 lab=vdd}
T {D1 minimum: one gate load on preset_mid, D2 W 2/4} 140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1420 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l185 lab=pre_b}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l187 lab=preset_mid}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 1420 0 0 {name=MD2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 760 1450 0 0 {name=l190 lab=pre_buf}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l191 lab=pre_b}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1420 0 0 {name=MD2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1390 0 0 {name=l193 lab=pre_buf}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l195 lab=pre_b}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1420 0 0 {name=MD3P L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1400 1450 0 0 {name=l198 lab=en_b}
C {devices/lab_pin.sym} 1360 1420 0 0 {name=l199 lab=pre_buf}
C {devices/lab_pin.sym} 1400 1420 0 0 {name=l200 lab=vdd}
T {D3, D4 W 10/20: switch gates of 1 to 3 pF, edges of a few ns} 1420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1420 0 0 {name=MD3N L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1390 0 0 {name=l201 lab=en_b}
C {devices/lab_pin.sym} 1720 1450 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l203 lab=pre_buf}
C {devices/lab_pin.sym} 1720 1420 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 1420 0 0 {name=MD4P L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 1390 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2040 1450 0 0 {name=l206 lab=en}
C {devices/lab_pin.sym} 2000 1420 0 0 {name=l207 lab=en_b}
C {devices/lab_pin.sym} 2040 1420 0 0 {name=l208 lab=vdd}
T {D2, D4 pfets hvt: they are off while preset is released, and pfet_01v8 leaks 3 uA here at ff 125 C} 2060 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1420 0 0 {name=MD4N L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1390 0 0 {name=l209 lab=en}
C {devices/lab_pin.sym} 2360 1450 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 2320 1420 0 0 {name=l211 lab=en_b}
C {devices/lab_pin.sym} 2360 1420 0 0 {name=l212 lab=vss}
T {MID-RAIL DIVIDER} 40 1530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1640 0 0 {name=MSP1 L=0.18 W=714 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1610 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l214 lab=rail_hi}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l215 lab=en_b}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l216 lab=vdd}
T {MSP1 to MSP3 hvt W 3 x 714 L 0.18: drop equal to MSN's near 40 C, and off leakage about 7 nA at ff 125 C, which the keeper passes into the ladder} 140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 1640 0 0 {name=MSP2 L=0.18 W=714 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l218 lab=rail_hi}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l219 lab=en_b}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 1640 0 0 {name=MSP3 L=0.18 W=714 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1610 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 760 1670 0 0 {name=l222 lab=rail_hi}
C {devices/lab_pin.sym} 720 1640 0 0 {name=l223 lab=en_b}
C {devices/lab_pin.sym} 760 1640 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1640 0 0 {name=MSN L=0.15 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1610 0 0 {name=l225 lab=rail_lo}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l227 lab=en}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l228 lab=vss}
T {W 400: under 3 Ohm at full drive} 1100 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1380 1640 0 0 {name=RT1 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1610 0 0 {name=l229 lab=rail_hi}
C {devices/lab_pin.sym} 1380 1670 0 0 {name=l230 lab=mid}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l231 lab=vss}
T {RT, RB: five 3.2 kOhm units each, 0.32 kOhm source into 38 pF, 1.4 mA only in preset} 1410 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 1640 0 0 {name=RB1 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1610 0 0 {name=l232 lab=mid}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l233 lab=rail_lo}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2020 1640 0 0 {name=RT2 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 1610 0 0 {name=l235 lab=rail_hi}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l236 lab=mid}
C {devices/lab_pin.sym} 2000 1640 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2340 1640 0 0 {name=RB2 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 1610 0 0 {name=l238 lab=mid}
C {devices/lab_pin.sym} 2340 1670 0 0 {name=l239 lab=rail_lo}
C {devices/lab_pin.sym} 2320 1640 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2660 1640 0 0 {name=RT3 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2660 1610 0 0 {name=l241 lab=rail_hi}
C {devices/lab_pin.sym} 2660 1670 0 0 {name=l242 lab=mid}
C {devices/lab_pin.sym} 2640 1640 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2980 1640 0 0 {name=RB3 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 1610 0 0 {name=l244 lab=mid}
C {devices/lab_pin.sym} 2980 1670 0 0 {name=l245 lab=rail_lo}
C {devices/lab_pin.sym} 2960 1640 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 1860 0 0 {name=RT4 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l247 lab=rail_hi}
C {devices/lab_pin.sym} 100 1890 0 0 {name=l248 lab=mid}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 1860 0 0 {name=RB4 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l250 lab=mid}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l251 lab=rail_lo}
C {devices/lab_pin.sym} 400 1860 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 740 1860 0 0 {name=RT5 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l253 lab=rail_hi}
C {devices/lab_pin.sym} 740 1890 0 0 {name=l254 lab=mid}
C {devices/lab_pin.sym} 720 1860 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 1860 0 0 {name=RB5 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l256 lab=mid}
C {devices/lab_pin.sym} 1060 1890 0 0 {name=l257 lab=rail_lo}
C {devices/lab_pin.sym} 1040 1860 0 0 {name=l258 lab=vss}
T {FILTER SWITCHES} 40 1970 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2080 0 0 {name=MC1N L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 0 {name=l259 lab=vc1}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l260 lab=mid}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l261 lab=en}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l262 lab=vss}
T {lvt: conducts at mid-rail at ss -40 C, and is off with |Vgs| of 0.6 V or more when open} 140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2080 0 0 {name=MC1P L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l263 lab=mid}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l264 lab=vc1}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l265 lab=en_b}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l266 lab=vdd}
T {MC1 W 12/60: about 100 Ohm into 38 pF, nfet drain kept small because its junction leaks 3 pA/um at 125 C} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 2080 0 0 {name=MC1D L=0.35 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 2050 0 0 {name=l267 lab=vc1}
C {devices/lab_pin.sym} 760 2110 0 0 {name=l268 lab=vc1}
C {devices/lab_pin.sym} 720 2080 0 0 {name=l269 lab=en}
C {devices/lab_pin.sym} 760 2080 0 0 {name=l270 lab=vdd}
T {MC1D dummy, half of MC1P: takes back its channel charge at release} 780 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2080 0 0 {name=MCTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2050 0 0 {name=l271 lab=vctrl}
C {devices/lab_pin.sym} 1080 2110 0 0 {name=l272 lab=mid}
C {devices/lab_pin.sym} 1040 2080 0 0 {name=l273 lab=en}
C {devices/lab_pin.sym} 1080 2080 0 0 {name=l274 lab=vss}
T {MCT small: 1.9 pF only, small release step} 1100 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2080 0 0 {name=MCTP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 2050 0 0 {name=l275 lab=mid}
C {devices/lab_pin.sym} 1400 2110 0 0 {name=l276 lab=vctrl}
C {devices/lab_pin.sym} 1360 2080 0 0 {name=l277 lab=en_b}
C {devices/lab_pin.sym} 1400 2080 0 0 {name=l278 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2080 0 0 {name=MK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2050 0 0 {name=l279 lab=mid}
C {devices/lab_pin.sym} 1720 2110 0 0 {name=l280 lab=vmid}
C {devices/lab_pin.sym} 1680 2080 0 0 {name=l281 lab=en_b}
C {devices/lab_pin.sym} 1720 2080 0 0 {name=l282 lab=vss}
T {MK holds mid at the ladder's vdd/2 when open, so the filter switches see under 0.3 V} 1740 2020 0 0 0.2 0.2 {}
