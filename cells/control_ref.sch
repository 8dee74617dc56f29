v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=preset_mid}
C {devices/iopin.sym} 100 -400 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} 200 -400 0 0 {name=p3 lab=vc1}
C {devices/opin.sym} 300 -400 0 0 {name=p4 lab=v_range_lo}
C {devices/opin.sym} 400 -400 0 0 {name=p5 lab=v_track_lo}
C {devices/opin.sym} 500 -400 0 0 {name=p6 lab=v_track_hi}
C {devices/opin.sym} 600 -400 0 0 {name=p7 lab=v_range_hi}
C {devices/iopin.sym} 700 -400 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 800 -400 0 0 {name=p9 lab=vss}
T {THRESHOLD LADDER} 0 -250 0 0 0.2 0.2 {}
T {60 equal units of about 6 kOhm: taps at 20, 27, 30, 33 and 40 units, 5 uA at 1.8 V} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 800 0 0 {name=RL1 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 2 0 {name=l1 lab=lad1}
C {devices/lab_pin.sym} 0 830 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 700 0 0 {name=RL2 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 2 0 {name=l4 lab=lad2}
C {devices/lab_pin.sym} 0 730 2 0 {name=l5 lab=lad1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=RL3 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 2 0 {name=l7 lab=lad3}
C {devices/lab_pin.sym} 0 630 2 0 {name=l8 lab=lad2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 500 0 0 {name=RL4 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 2 0 {name=l10 lab=lad4}
C {devices/lab_pin.sym} 0 530 2 0 {name=l11 lab=lad3}
C {devices/lab_pin.sym} -20 500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 400 0 0 {name=RL5 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 2 0 {name=l13 lab=lad5}
C {devices/lab_pin.sym} 0 430 2 0 {name=l14 lab=lad4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=RL6 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 2 0 {name=l16 lab=lad6}
C {devices/lab_pin.sym} 0 330 2 0 {name=l17 lab=lad5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=RL7 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 2 0 {name=l19 lab=lad7}
C {devices/lab_pin.sym} 0 230 2 0 {name=l20 lab=lad6}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 100 0 0 {name=RL8 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 2 0 {name=l22 lab=lad8}
C {devices/lab_pin.sym} 0 130 2 0 {name=l23 lab=lad7}
C {devices/lab_pin.sym} -20 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RL9 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l25 lab=lad9}
C {devices/lab_pin.sym} 0 30 2 0 {name=l26 lab=lad8}
C {devices/lab_pin.sym} -20 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -100 0 0 {name=RL10 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 2 0 {name=l28 lab=lad10}
C {devices/lab_pin.sym} 0 -70 2 0 {name=l29 lab=lad9}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 800 0 0 {name=RL11 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 770 2 0 {name=l31 lab=lad11}
C {devices/lab_pin.sym} 150 830 2 0 {name=l32 lab=lad10}
C {devices/lab_pin.sym} 130 800 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 700 0 0 {name=RL12 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 670 2 0 {name=l34 lab=lad12}
C {devices/lab_pin.sym} 150 730 2 0 {name=l35 lab=lad11}
C {devices/lab_pin.sym} 130 700 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 600 0 0 {name=RL13 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 570 2 0 {name=l37 lab=lad13}
C {devices/lab_pin.sym} 150 630 2 0 {name=l38 lab=lad12}
C {devices/lab_pin.sym} 130 600 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 500 0 0 {name=RL14 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 470 2 0 {name=l40 lab=lad14}
C {devices/lab_pin.sym} 150 530 2 0 {name=l41 lab=lad13}
C {devices/lab_pin.sym} 130 500 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 400 0 0 {name=RL15 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 370 2 0 {name=l43 lab=lad15}
C {devices/lab_pin.sym} 150 430 2 0 {name=l44 lab=lad14}
C {devices/lab_pin.sym} 130 400 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 300 0 0 {name=RL16 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 270 2 0 {name=l46 lab=lad16}
C {devices/lab_pin.sym} 150 330 2 0 {name=l47 lab=lad15}
C {devices/lab_pin.sym} 130 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 200 0 0 {name=RL17 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 170 2 0 {name=l49 lab=lad17}
C {devices/lab_pin.sym} 150 230 2 0 {name=l50 lab=lad16}
C {devices/lab_pin.sym} 130 200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 100 0 0 {name=RL18 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 70 2 0 {name=l52 lab=lad18}
C {devices/lab_pin.sym} 150 130 2 0 {name=l53 lab=lad17}
C {devices/lab_pin.sym} 130 100 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 0 0 0 {name=RL19 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -30 2 0 {name=l55 lab=lad19}
C {devices/lab_pin.sym} 150 30 2 0 {name=l56 lab=lad18}
C {devices/lab_pin.sym} 130 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 -100 0 0 {name=RL20 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -130 2 0 {name=l58 lab=v_range_lo}
C {devices/lab_pin.sym} 150 -70 2 0 {name=l59 lab=lad19}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 800 0 0 {name=RL21 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 770 2 0 {name=l61 lab=lad21}
C {devices/lab_pin.sym} 300 830 2 0 {name=l62 lab=v_range_lo}
C {devices/lab_pin.sym} 280 800 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 700 0 0 {name=RL22 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 670 2 0 {name=l64 lab=lad22}
C {devices/lab_pin.sym} 300 730 2 0 {name=l65 lab=lad21}
C {devices/lab_pin.sym} 280 700 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 600 0 0 {name=RL23 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 2 0 {name=l67 lab=lad23}
C {devices/lab_pin.sym} 300 630 2 0 {name=l68 lab=lad22}
C {devices/lab_pin.sym} 280 600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 500 0 0 {name=RL24 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 2 0 {name=l70 lab=lad24}
C {devices/lab_pin.sym} 300 530 2 0 {name=l71 lab=lad23}
C {devices/lab_pin.sym} 280 500 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 400 0 0 {name=RL25 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 2 0 {name=l73 lab=lad25}
C {devices/lab_pin.sym} 300 430 2 0 {name=l74 lab=lad24}
C {devices/lab_pin.sym} 280 400 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 300 0 0 {name=RL26 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 2 0 {name=l76 lab=lad26}
C {devices/lab_pin.sym} 300 330 2 0 {name=l77 lab=lad25}
C {devices/lab_pin.sym} 280 300 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 0 0 {name=RL27 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 2 0 {name=l79 lab=v_track_lo}
C {devices/lab_pin.sym} 300 230 2 0 {name=l80 lab=lad26}
C {devices/lab_pin.sym} 280 200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 100 0 0 {name=RL28 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 2 0 {name=l82 lab=lad28}
C {devices/lab_pin.sym} 300 130 2 0 {name=l83 lab=v_track_lo}
C {devices/lab_pin.sym} 280 100 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 0 {name=RL29 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 2 0 {name=l85 lab=lad29}
C {devices/lab_pin.sym} 300 30 2 0 {name=l86 lab=lad28}
C {devices/lab_pin.sym} 280 0 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -100 0 0 {name=RL30 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 2 0 {name=l88 lab=vmid}
C {devices/lab_pin.sym} 300 -70 2 0 {name=l89 lab=lad29}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 800 0 0 {name=RL31 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 770 2 0 {name=l91 lab=lad31}
C {devices/lab_pin.sym} 450 830 2 0 {name=l92 lab=vmid}
C {devices/lab_pin.sym} 430 800 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 700 0 0 {name=RL32 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 670 2 0 {name=l94 lab=lad32}
C {devices/lab_pin.sym} 450 730 2 0 {name=l95 lab=lad31}
C {devices/lab_pin.sym} 430 700 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 600 0 0 {name=RL33 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 570 2 0 {name=l97 lab=v_track_hi}
C {devices/lab_pin.sym} 450 630 2 0 {name=l98 lab=lad32}
C {devices/lab_pin.sym} 430 600 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 500 0 0 {name=RL34 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 470 2 0 {name=l100 lab=lad34}
C {devices/lab_pin.sym} 450 530 2 0 {name=l101 lab=v_track_hi}
C {devices/lab_pin.sym} 430 500 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 400 0 0 {name=RL35 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 370 2 0 {name=l103 lab=lad35}
C {devices/lab_pin.sym} 450 430 2 0 {name=l104 lab=lad34}
C {devices/lab_pin.sym} 430 400 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 300 0 0 {name=RL36 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 270 2 0 {name=l106 lab=lad36}
C {devices/lab_pin.sym} 450 330 2 0 {name=l107 lab=lad35}
C {devices/lab_pin.sym} 430 300 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 200 0 0 {name=RL37 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 170 2 0 {name=l109 lab=lad37}
C {devices/lab_pin.sym} 450 230 2 0 {name=l110 lab=lad36}
C {devices/lab_pin.sym} 430 200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 100 0 0 {name=RL38 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 70 2 0 {name=l112 lab=lad38}
C {devices/lab_pin.sym} 450 130 2 0 {name=l113 lab=lad37}
C {devices/lab_pin.sym} 430 100 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 0 0 0 {name=RL39 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -30 2 0 {name=l115 lab=lad39}
C {devices/lab_pin.sym} 450 30 2 0 {name=l116 lab=lad38}
C {devices/lab_pin.sym} 430 0 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 -100 0 0 {name=RL40 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -130 2 0 {name=l118 lab=v_range_hi}
C {devices/lab_pin.sym} 450 -70 2 0 {name=l119 lab=lad39}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 800 0 0 {name=RL41 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 2 0 {name=l121 lab=lad41}
C {devices/lab_pin.sym} 600 830 2 0 {name=l122 lab=v_range_hi}
C {devices/lab_pin.sym} 580 800 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 700 0 0 {name=RL42 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 2 0 {name=l124 lab=lad42}
C {devices/lab_pin.sym} 600 730 2 0 {name=l125 lab=lad41}
C {devices/lab_pin.sym} 580 700 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 600 0 0 {name=RL43 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 2 0 {name=l127 lab=lad43}
C {devices/lab_pin.sym} 600 630 2 0 {name=l128 lab=lad42}
C {devices/lab_pin.sym} 580 600 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 500 0 0 {name=RL44 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 2 0 {name=l130 lab=lad44}
C {devices/lab_pin.sym} 600 530 2 0 {name=l131 lab=lad43}
C {devices/lab_pin.sym} 580 500 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 400 0 0 {name=RL45 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 2 0 {name=l133 lab=lad45}
C {devices/lab_pin.sym} 600 430 2 0 {name=l134 lab=lad44}
C {devices/lab_pin.sym} 580 400 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=RL46 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 2 0 {name=l136 lab=lad46}
C {devices/lab_pin.sym} 600 330 2 0 {name=l137 lab=lad45}
C {devices/lab_pin.sym} 580 300 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 200 0 0 {name=RL47 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 2 0 {name=l139 lab=lad47}
C {devices/lab_pin.sym} 600 230 2 0 {name=l140 lab=lad46}
C {devices/lab_pin.sym} 580 200 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 100 0 0 {name=RL48 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 2 0 {name=l142 lab=lad48}
C {devices/lab_pin.sym} 600 130 2 0 {name=l143 lab=lad47}
C {devices/lab_pin.sym} 580 100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=RL49 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l145 lab=lad49}
C {devices/lab_pin.sym} 600 30 2 0 {name=l146 lab=lad48}
C {devices/lab_pin.sym} 580 0 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -100 0 0 {name=RL50 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -130 2 0 {name=l148 lab=lad50}
C {devices/lab_pin.sym} 600 -70 2 0 {name=l149 lab=lad49}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 800 0 0 {name=RL51 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 770 2 0 {name=l151 lab=lad51}
C {devices/lab_pin.sym} 750 830 2 0 {name=l152 lab=lad50}
C {devices/lab_pin.sym} 730 800 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 700 0 0 {name=RL52 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 670 2 0 {name=l154 lab=lad52}
C {devices/lab_pin.sym} 750 730 2 0 {name=l155 lab=lad51}
C {devices/lab_pin.sym} 730 700 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 600 0 0 {name=RL53 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 570 2 0 {name=l157 lab=lad53}
C {devices/lab_pin.sym} 750 630 2 0 {name=l158 lab=lad52}
C {devices/lab_pin.sym} 730 600 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 500 0 0 {name=RL54 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 470 2 0 {name=l160 lab=lad54}
C {devices/lab_pin.sym} 750 530 2 0 {name=l161 lab=lad53}
C {devices/lab_pin.sym} 730 500 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 400 0 0 {name=RL55 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 370 2 0 {name=l163 lab=lad55}
C {devices/lab_pin.sym} 750 430 2 0 {name=l164 lab=lad54}
C {devices/lab_pin.sym} 730 400 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 300 0 0 {name=RL56 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 270 2 0 {name=l166 lab=lad56}
C {devices/lab_pin.sym} 750 330 2 0 {name=l167 lab=lad55}
C {devices/lab_pin.sym} 730 300 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 200 0 0 {name=RL57 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 170 2 0 {name=l169 lab=lad57}
C {devices/lab_pin.sym} 750 230 2 0 {name=l170 lab=lad56}
C {devices/lab_pin.sym} 730 200 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 100 0 0 {name=RL58 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 70 2 0 {name=l172 lab=lad58}
C {devices/lab_pin.sym} 750 130 2 0 {name=l173 lab=lad57}
C {devices/lab_pin.sym} 730 100 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 0 0 0 {name=RL59 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 2 0 {name=l175 lab=lad59}
C {devices/lab_pin.sym} 750 30 2 0 {name=l176 lab=lad58}
C {devices/lab_pin.sym} 730 0 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 -100 0 0 {name=RL60 L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -130 2 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 750 -70 2 0 {name=l179 lab=lad59}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l180 lab=vss}
T {PRESET ENABLE} 1100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MD1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l181 lab=pre_b}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l183 lab=preset_mid}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 2 0 {name=l185 lab=pre_b}
C {devices/lab_pin.sym} 1120 180 2 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l187 lab=preset_mid}
C {devices/lab_pin.sym} 1120 150 2 0 {name=l188 lab=vss}
T {D1 minimum: one gate load on preset_mid, D2 W 2/4} 1160 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MD2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l189 lab=pre_buf}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l191 lab=pre_b}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MD2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 2 0 {name=l193 lab=pre_buf}
C {devices/lab_pin.sym} 1320 180 2 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l195 lab=pre_b}
C {devices/lab_pin.sym} 1320 150 2 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MD3P L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l197 lab=en_b}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l199 lab=pre_buf}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MD3N L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 2 0 {name=l201 lab=en_b}
C {devices/lab_pin.sym} 1520 180 2 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l203 lab=pre_buf}
C {devices/lab_pin.sym} 1520 150 2 0 {name=l204 lab=vss}
T {D3, D4 W 10/20: switch gates of 1 to 3 pF, edges of a few ns} 1560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 0 0 0 {name=MD4P L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 2 0 {name=l205 lab=en}
C {devices/lab_pin.sym} 1720 -30 2 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l207 lab=en_b}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MD4N L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 2 0 {name=l209 lab=en}
C {devices/lab_pin.sym} 1720 180 2 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l211 lab=en_b}
C {devices/lab_pin.sym} 1720 150 2 0 {name=l212 lab=vss}
T {D2, D4 pfets hvt: they are off while preset is released, and pfet_01v8 leaks 3 uA here at ff 125 C} 1760 220 0 0 0.2 0.2 {}
T {MID-RAIL DIVIDER} 2000 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -800 0 0 {name=MSP1 L=0.18 W=714 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -770 2 0 {name=l213 lab=rail_hi}
C {devices/lab_pin.sym} 2020 -830 2 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l215 lab=en_b}
C {devices/lab_pin.sym} 2020 -800 2 0 {name=l216 lab=vdd}
T {MSP1 to MSP3 hvt W 3 x 714 L 0.18: drop equal to MSN's near 40 C, and off leakage about 7 nA at ff 125 C, which the keeper passes into the ladder} 2060 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -400 0 0 {name=MSP2 L=0.18 W=714 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 2 0 {name=l217 lab=rail_hi}
C {devices/lab_pin.sym} 2020 -430 2 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l219 lab=en_b}
C {devices/lab_pin.sym} 2020 -400 2 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MSP3 L=0.18 W=714 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l221 lab=rail_hi}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l223 lab=en_b}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MSN L=0.15 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 2 0 {name=l225 lab=rail_lo}
C {devices/lab_pin.sym} 2020 280 2 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l227 lab=en}
C {devices/lab_pin.sym} 2020 250 2 0 {name=l228 lab=vss}
T {W 400: under 3 Ohm at full drive} 2060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 0 0 0 {name=RT1 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l229 lab=rail_hi}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l230 lab=mid}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 250 0 0 {name=RB1 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 220 2 0 {name=l232 lab=mid}
C {devices/lab_pin.sym} 2400 280 2 0 {name=l233 lab=rail_lo}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2550 0 0 0 {name=RT2 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 -30 2 0 {name=l235 lab=rail_hi}
C {devices/lab_pin.sym} 2550 30 2 0 {name=l236 lab=mid}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2550 250 0 0 {name=RB2 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 220 2 0 {name=l238 lab=mid}
C {devices/lab_pin.sym} 2550 280 2 0 {name=l239 lab=rail_lo}
C {devices/lab_pin.sym} 2530 250 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2700 0 0 0 {name=RT3 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 2 0 {name=l241 lab=rail_hi}
C {devices/lab_pin.sym} 2700 30 2 0 {name=l242 lab=mid}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2700 250 0 0 {name=RB3 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 220 2 0 {name=l244 lab=mid}
C {devices/lab_pin.sym} 2700 280 2 0 {name=l245 lab=rail_lo}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2850 0 0 0 {name=RT4 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2850 -30 2 0 {name=l247 lab=rail_hi}
C {devices/lab_pin.sym} 2850 30 2 0 {name=l248 lab=mid}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2850 250 0 0 {name=RB4 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2850 220 2 0 {name=l250 lab=mid}
C {devices/lab_pin.sym} 2850 280 2 0 {name=l251 lab=rail_lo}
C {devices/lab_pin.sym} 2830 250 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3000 0 0 0 {name=RT5 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 2 0 {name=l253 lab=rail_hi}
C {devices/lab_pin.sym} 3000 30 2 0 {name=l254 lab=mid}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3000 250 0 0 {name=RB5 L=26.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 220 2 0 {name=l256 lab=mid}
C {devices/lab_pin.sym} 3000 280 2 0 {name=l257 lab=rail_lo}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l258 lab=vss}
T {RT, RB: five 3.2 kOhm units each, 0.32 kOhm source into 38 pF, 1.4 mA only in preset} 2400 350 0 0 0.2 0.2 {}
T {FILTER SWITCHES} 2000 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=MC1N L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 2 0 {name=l259 lab=vc1}
C {devices/lab_pin.sym} 2020 730 2 0 {name=l260 lab=mid}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l261 lab=en}
C {devices/lab_pin.sym} 2020 700 2 0 {name=l262 lab=vss}
T {lvt: conducts at mid-rail at ss -40 C, and is off with |Vgs| of 0.6 V or more when open} 2060 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MC1P L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 2 0 {name=l263 lab=vc1}
C {devices/lab_pin.sym} 2020 870 2 0 {name=l264 lab=mid}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l265 lab=en_b}
C {devices/lab_pin.sym} 2020 900 2 0 {name=l266 lab=vdd}
T {MC1 W 12/20: about 100 Ohm into 38 pF, nfet drain kept small because its junction leaks 3 pA/um at 125 C} 2060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1100 0 0 {name=MC1D L=0.35 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1130 2 0 {name=l267 lab=vc1}
C {devices/lab_pin.sym} 2020 1070 2 0 {name=l268 lab=vc1}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l269 lab=en}
C {devices/lab_pin.sym} 2020 1100 2 0 {name=l270 lab=vdd}
T {MC1D dummy, half of MC1P: takes back its channel charge at release} 2060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 700 0 0 {name=MCTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 2 0 {name=l271 lab=vctrl}
C {devices/lab_pin.sym} 2520 730 2 0 {name=l272 lab=mid}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l273 lab=en}
C {devices/lab_pin.sym} 2520 700 2 0 {name=l274 lab=vss}
T {MCT small: 1.9 pF only, small release step} 2560 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 900 0 0 {name=MCTP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 2 0 {name=l275 lab=vctrl}
C {devices/lab_pin.sym} 2520 870 2 0 {name=l276 lab=mid}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l277 lab=en_b}
C {devices/lab_pin.sym} 2520 900 2 0 {name=l278 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 670 2 0 {name=l279 lab=mid}
C {devices/lab_pin.sym} 3020 730 2 0 {name=l280 lab=vmid}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l281 lab=en_b}
C {devices/lab_pin.sym} 3020 700 2 0 {name=l282 lab=vss}
T {MK holds mid at the ladder's vdd/2 when open, so the filter switches see under 0.3 V} 3060 720 0 0 0.2 0.2 {}
