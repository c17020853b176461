v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by vco_tail.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=amp3}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=amp2}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=amp1}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=amp0}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=srcp}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=srcn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=nbias}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIEN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MIEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=MBEN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=l9 lab=enbuf}
C {lab_pin.sym} -170 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} -130 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -130 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -100 0 0 {name=MBEP w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -170 -100 0 0 {name=l14 lab=enb}
C {lab_pin.sym} -130 -70 0 0 {name=l15 lab=enbuf}
C {lab_pin.sym} -130 -100 0 0 {name=l16 lab=vdd}
T {enbuf PMOS 4u: sources both precharge followers, about 0.3 mA for 1 ns} -300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l17 lab=ampb0}
C {lab_pin.sym} 130 0 0 0 {name=l18 lab=amp0}
C {lab_pin.sym} 170 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 170 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 130 -100 0 0 {name=l22 lab=amp0}
C {lab_pin.sym} 170 -70 0 0 {name=l23 lab=ampb0}
C {lab_pin.sym} 170 -100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=ampb1}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=amp1}
C {lab_pin.sym} 320 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=amp1}
C {lab_pin.sym} 320 -70 0 0 {name=l31 lab=ampb1}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l33 lab=ampb2}
C {lab_pin.sym} 430 0 0 0 {name=l34 lab=amp2}
C {lab_pin.sym} 470 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 430 -100 0 0 {name=l38 lab=amp2}
C {lab_pin.sym} 470 -70 0 0 {name=l39 lab=ampb2}
C {lab_pin.sym} 470 -100 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=ampb3}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=amp3}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MIP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l46 lab=amp3}
C {lab_pin.sym} 620 -70 0 0 {name=l47 lab=ampb3}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=vdd}
T {minimum inverters: they only drive switch gates} 150 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSWN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l49 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=bias}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MSWP w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 130 200 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 170 230 0 0 {name=l55 lab=bias}
C {lab_pin.sym} 170 200 0 0 {name=l56 lab=vdd}
T {iref switch 8u/16u: 60 mV drop at 50 uA (ss), keeps the host source in saturation} -100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MD w=2.5u l=0.2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l57 lab=bias}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=bias}
C {lab_pin.sym} 320 230 0 0 {name=l59 lab=degenerated}
C {lab_pin.sym} 320 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=RD w=0.5u l=107u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l61 lab=degenerated}
C {lab_pin.sym} 300 330 0 0 {name=l62 lab=vss}
T {rsil 0.5u x 107u, 1.5 kOhm, under the diode only: its +3100 ppm/K lifts the tails about 0.1 %/K as the inductor loses Q} 280 360 0 0 0.2 0.2 {}
T {diode: five unit fingers, 10 uA each from 50 uA} 280 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=MOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l63 lab=bias}
C {lab_pin.sym} 430 200 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 470 230 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPU1 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 620 230 0 0 {name=l69 lab=pcb}
C {lab_pin.sym} 620 200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MSE1 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l71 lab=pcb}
C {lab_pin.sym} 730 200 0 0 {name=l72 lab=bias}
C {lab_pin.sym} 770 230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 770 200 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MPC1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l75 lab=enbuf}
C {lab_pin.sym} 880 200 0 0 {name=l76 lab=pcb}
C {lab_pin.sym} 920 230 0 0 {name=l77 lab=bias}
C {lab_pin.sym} 920 200 0 0 {name=l78 lab=vss}
T {pull-up 0.3u/4u: 2 to 4 uA over PVT} 600 120 0 0 0.2 0.2 {}
T {sense = one unit finger, 10 uA at final bias: precharge ends just below final} 600 270 0 0 0.2 0.2 {}
T {follower 4u: charges the 0.3 pF line in about 1 ns} 880 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l79 lab=bias}
C {lab_pin.sym} -20 400 0 0 {name=l80 lab=amp0}
C {lab_pin.sym} 20 430 0 0 {name=l81 lab=bias0}
C {lab_pin.sym} 20 400 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MTP0 w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l83 lab=bias}
C {lab_pin.sym} -20 500 0 0 {name=l84 lab=ampb0}
C {lab_pin.sym} 20 530 0 0 {name=l85 lab=bias0}
C {lab_pin.sym} 20 500 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBD0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l87 lab=bias0}
C {lab_pin.sym} -20 600 0 0 {name=l88 lab=ampb0}
C {lab_pin.sym} 20 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=MTN1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l91 lab=bias}
C {lab_pin.sym} 130 400 0 0 {name=l92 lab=amp1}
C {lab_pin.sym} 170 430 0 0 {name=l93 lab=bias1}
C {lab_pin.sym} 170 400 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 500 0 0 {name=MTP1 w=4u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 470 0 0 {name=l95 lab=bias}
C {lab_pin.sym} 130 500 0 0 {name=l96 lab=ampb1}
C {lab_pin.sym} 170 530 0 0 {name=l97 lab=bias1}
C {lab_pin.sym} 170 500 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=MBD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 0 {name=l99 lab=bias1}
C {lab_pin.sym} 130 600 0 0 {name=l100 lab=ampb1}
C {lab_pin.sym} 170 630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 170 600 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MTN2 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l103 lab=bias}
C {lab_pin.sym} 280 400 0 0 {name=l104 lab=amp2}
C {lab_pin.sym} 320 430 0 0 {name=l105 lab=bias2}
C {lab_pin.sym} 320 400 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MTP2 w=8u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l107 lab=bias}
C {lab_pin.sym} 280 500 0 0 {name=l108 lab=ampb2}
C {lab_pin.sym} 320 530 0 0 {name=l109 lab=bias2}
C {lab_pin.sym} 320 500 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MBD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l111 lab=bias2}
C {lab_pin.sym} 280 600 0 0 {name=l112 lab=ampb2}
C {lab_pin.sym} 320 630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=MTN3 w=8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l115 lab=bias}
C {lab_pin.sym} 430 400 0 0 {name=l116 lab=amp3}
C {lab_pin.sym} 470 430 0 0 {name=l117 lab=bias3}
C {lab_pin.sym} 470 400 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=MTP3 w=16u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 0 {name=l119 lab=bias}
C {lab_pin.sym} 430 500 0 0 {name=l120 lab=ampb3}
C {lab_pin.sym} 470 530 0 0 {name=l121 lab=bias3}
C {lab_pin.sym} 470 500 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MBD3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l123 lab=bias3}
C {lab_pin.sym} 430 600 0 0 {name=l124 lab=ampb3}
C {lab_pin.sym} 470 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=l126 lab=vss}
T {switches scale with the bit's load; PMOS twice NMOS since at ss -40 C the line sits at 0.64 V where the NMOS is nearly off} 650 400 0 0 0.2 0.2 {}
T {unit 1u/0.2u, 2 fingers: about 37 uA step, the rsil lifting each finger above the diode's 10 uA; short L keeps the line small} 150 720 0 0 0.2 0.2 {}
T {base = 18 units for I0 about 0.66 mA, so code 0 still oscillates at ss and 85 C; bits 0 to 3 = 1, 2, 4, 8 units} 150 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=MBP1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 770 0 0 {name=l127 lab=srcp}
C {lab_pin.sym} 130 800 0 0 {name=l128 lab=bias}
C {lab_pin.sym} 170 830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 170 800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 900 0 0 {name=MBN1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 870 0 0 {name=l131 lab=srcn}
C {lab_pin.sym} 130 900 0 0 {name=l132 lab=bias}
C {lab_pin.sym} 170 930 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 170 900 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MBP2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l135 lab=srcp}
C {lab_pin.sym} 280 800 0 0 {name=l136 lab=bias}
C {lab_pin.sym} 320 830 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MBN2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l139 lab=srcn}
C {lab_pin.sym} 280 900 0 0 {name=l140 lab=bias}
C {lab_pin.sym} 320 930 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 800 0 0 {name=MBP3 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 0 {name=l143 lab=srcp}
C {lab_pin.sym} 430 800 0 0 {name=l144 lab=bias}
C {lab_pin.sym} 470 830 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 470 800 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 900 0 0 {name=MBN3 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 870 0 0 {name=l147 lab=srcn}
C {lab_pin.sym} 430 900 0 0 {name=l148 lab=bias}
C {lab_pin.sym} 470 930 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 470 900 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MBP4 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l151 lab=srcp}
C {lab_pin.sym} 580 800 0 0 {name=l152 lab=bias}
C {lab_pin.sym} 620 830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MBN4 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l155 lab=srcn}
C {lab_pin.sym} 580 900 0 0 {name=l156 lab=bias}
C {lab_pin.sym} 620 930 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MBP5 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l159 lab=srcp}
C {lab_pin.sym} 730 800 0 0 {name=l160 lab=bias}
C {lab_pin.sym} 770 830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 770 800 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MBN5 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 0 {name=l163 lab=srcn}
C {lab_pin.sym} 730 900 0 0 {name=l164 lab=bias}
C {lab_pin.sym} 770 930 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 770 900 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MBP6 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l167 lab=srcp}
C {lab_pin.sym} 880 800 0 0 {name=l168 lab=bias}
C {lab_pin.sym} 920 830 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MBN6 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l171 lab=srcn}
C {lab_pin.sym} 880 900 0 0 {name=l172 lab=bias}
C {lab_pin.sym} 920 930 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 800 0 0 {name=MBP7 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 770 0 0 {name=l175 lab=srcp}
C {lab_pin.sym} 1030 800 0 0 {name=l176 lab=bias}
C {lab_pin.sym} 1070 830 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1070 800 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 900 0 0 {name=MBN7 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 870 0 0 {name=l179 lab=srcn}
C {lab_pin.sym} 1030 900 0 0 {name=l180 lab=bias}
C {lab_pin.sym} 1070 930 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1070 900 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MBP8 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l183 lab=srcp}
C {lab_pin.sym} 1180 800 0 0 {name=l184 lab=bias}
C {lab_pin.sym} 1220 830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MBN8 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l187 lab=srcn}
C {lab_pin.sym} 1180 900 0 0 {name=l188 lab=bias}
C {lab_pin.sym} 1220 930 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 800 0 0 {name=MBP9 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 770 0 0 {name=l191 lab=srcp}
C {lab_pin.sym} 1330 800 0 0 {name=l192 lab=bias}
C {lab_pin.sym} 1370 830 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1370 800 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 900 0 0 {name=MBN9 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 870 0 0 {name=l195 lab=srcn}
C {lab_pin.sym} 1330 900 0 0 {name=l196 lab=bias}
C {lab_pin.sym} 1370 930 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1370 900 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MBP10 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l199 lab=srcp}
C {lab_pin.sym} 1480 800 0 0 {name=l200 lab=bias}
C {lab_pin.sym} 1520 830 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MBN10 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l203 lab=srcn}
C {lab_pin.sym} 1480 900 0 0 {name=l204 lab=bias}
C {lab_pin.sym} 1520 930 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 800 0 0 {name=MBP11 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 770 0 0 {name=l207 lab=srcp}
C {lab_pin.sym} 1630 800 0 0 {name=l208 lab=bias}
C {lab_pin.sym} 1670 830 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1670 800 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 900 0 0 {name=MBN11 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 870 0 0 {name=l211 lab=srcn}
C {lab_pin.sym} 1630 900 0 0 {name=l212 lab=bias}
C {lab_pin.sym} 1670 930 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1670 900 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MBP12 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l215 lab=srcp}
C {lab_pin.sym} 1780 800 0 0 {name=l216 lab=bias}
C {lab_pin.sym} 1820 830 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MBN12 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l219 lab=srcn}
C {lab_pin.sym} 1780 900 0 0 {name=l220 lab=bias}
C {lab_pin.sym} 1820 930 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 800 0 0 {name=MBP13 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 770 0 0 {name=l223 lab=srcp}
C {lab_pin.sym} 1930 800 0 0 {name=l224 lab=bias}
C {lab_pin.sym} 1970 830 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1970 800 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 900 0 0 {name=MBN13 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 870 0 0 {name=l227 lab=srcn}
C {lab_pin.sym} 1930 900 0 0 {name=l228 lab=bias}
C {lab_pin.sym} 1970 930 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1970 900 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MBP14 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l231 lab=srcp}
C {lab_pin.sym} 2080 800 0 0 {name=l232 lab=bias}
C {lab_pin.sym} 2120 830 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MBN14 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l235 lab=srcn}
C {lab_pin.sym} 2080 900 0 0 {name=l236 lab=bias}
C {lab_pin.sym} 2120 930 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 800 0 0 {name=MBP15 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 770 0 0 {name=l239 lab=srcp}
C {lab_pin.sym} 2230 800 0 0 {name=l240 lab=bias}
C {lab_pin.sym} 2270 830 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2270 800 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 900 0 0 {name=MBN15 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 870 0 0 {name=l243 lab=srcn}
C {lab_pin.sym} 2230 900 0 0 {name=l244 lab=bias}
C {lab_pin.sym} 2270 930 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2270 900 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MBP16 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l247 lab=srcp}
C {lab_pin.sym} 2380 800 0 0 {name=l248 lab=bias}
C {lab_pin.sym} 2420 830 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MBN16 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l251 lab=srcn}
C {lab_pin.sym} 2380 900 0 0 {name=l252 lab=bias}
C {lab_pin.sym} 2420 930 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 800 0 0 {name=MBP17 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 770 0 0 {name=l255 lab=srcp}
C {lab_pin.sym} 2530 800 0 0 {name=l256 lab=bias}
C {lab_pin.sym} 2570 830 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 2570 800 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 900 0 0 {name=MBN17 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 870 0 0 {name=l259 lab=srcn}
C {lab_pin.sym} 2530 900 0 0 {name=l260 lab=bias}
C {lab_pin.sym} 2570 930 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 2570 900 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MBP18 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l263 lab=srcp}
C {lab_pin.sym} 2680 800 0 0 {name=l264 lab=bias}
C {lab_pin.sym} 2720 830 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 2720 800 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=MBN18 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l267 lab=srcn}
C {lab_pin.sym} 2680 900 0 0 {name=l268 lab=bias}
C {lab_pin.sym} 2720 930 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1000 0 0 {name=M0P1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 970 0 0 {name=l271 lab=srcp}
C {lab_pin.sym} 130 1000 0 0 {name=l272 lab=bias0}
C {lab_pin.sym} 170 1030 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 170 1000 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1100 0 0 {name=M0N1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1070 0 0 {name=l275 lab=srcn}
C {lab_pin.sym} 130 1100 0 0 {name=l276 lab=bias0}
C {lab_pin.sym} 170 1130 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 170 1100 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1200 0 0 {name=M1P1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1170 0 0 {name=l279 lab=srcp}
C {lab_pin.sym} 130 1200 0 0 {name=l280 lab=bias1}
C {lab_pin.sym} 170 1230 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 170 1200 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1300 0 0 {name=M1N1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1270 0 0 {name=l283 lab=srcn}
C {lab_pin.sym} 130 1300 0 0 {name=l284 lab=bias1}
C {lab_pin.sym} 170 1330 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 170 1300 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M1P2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l287 lab=srcp}
C {lab_pin.sym} 280 1200 0 0 {name=l288 lab=bias1}
C {lab_pin.sym} 320 1230 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M1N2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l291 lab=srcn}
C {lab_pin.sym} 280 1300 0 0 {name=l292 lab=bias1}
C {lab_pin.sym} 320 1330 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1400 0 0 {name=M2P1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1370 0 0 {name=l295 lab=srcp}
C {lab_pin.sym} 130 1400 0 0 {name=l296 lab=bias2}
C {lab_pin.sym} 170 1430 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 170 1400 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1500 0 0 {name=M2N1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1470 0 0 {name=l299 lab=srcn}
C {lab_pin.sym} 130 1500 0 0 {name=l300 lab=bias2}
C {lab_pin.sym} 170 1530 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 170 1500 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M2P2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l303 lab=srcp}
C {lab_pin.sym} 280 1400 0 0 {name=l304 lab=bias2}
C {lab_pin.sym} 320 1430 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M2N2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l307 lab=srcn}
C {lab_pin.sym} 280 1500 0 0 {name=l308 lab=bias2}
C {lab_pin.sym} 320 1530 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1400 0 0 {name=M2P3 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1370 0 0 {name=l311 lab=srcp}
C {lab_pin.sym} 430 1400 0 0 {name=l312 lab=bias2}
C {lab_pin.sym} 470 1430 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 470 1400 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1500 0 0 {name=M2N3 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1470 0 0 {name=l315 lab=srcn}
C {lab_pin.sym} 430 1500 0 0 {name=l316 lab=bias2}
C {lab_pin.sym} 470 1530 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 470 1500 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M2P4 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l319 lab=srcp}
C {lab_pin.sym} 580 1400 0 0 {name=l320 lab=bias2}
C {lab_pin.sym} 620 1430 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M2N4 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l323 lab=srcn}
C {lab_pin.sym} 580 1500 0 0 {name=l324 lab=bias2}
C {lab_pin.sym} 620 1530 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1600 0 0 {name=M3P1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1570 0 0 {name=l327 lab=srcp}
C {lab_pin.sym} 130 1600 0 0 {name=l328 lab=bias3}
C {lab_pin.sym} 170 1630 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 170 1600 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1700 0 0 {name=M3N1 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1670 0 0 {name=l331 lab=srcn}
C {lab_pin.sym} 130 1700 0 0 {name=l332 lab=bias3}
C {lab_pin.sym} 170 1730 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 170 1700 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=M3P2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l335 lab=srcp}
C {lab_pin.sym} 280 1600 0 0 {name=l336 lab=bias3}
C {lab_pin.sym} 320 1630 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=M3N2 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l339 lab=srcn}
C {lab_pin.sym} 280 1700 0 0 {name=l340 lab=bias3}
C {lab_pin.sym} 320 1730 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 320 1700 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1600 0 0 {name=M3P3 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1570 0 0 {name=l343 lab=srcp}
C {lab_pin.sym} 430 1600 0 0 {name=l344 lab=bias3}
C {lab_pin.sym} 470 1630 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 470 1600 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1700 0 0 {name=M3N3 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1670 0 0 {name=l347 lab=srcn}
C {lab_pin.sym} 430 1700 0 0 {name=l348 lab=bias3}
C {lab_pin.sym} 470 1730 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 470 1700 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=M3P4 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l351 lab=srcp}
C {lab_pin.sym} 580 1600 0 0 {name=l352 lab=bias3}
C {lab_pin.sym} 620 1630 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=M3N4 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l355 lab=srcn}
C {lab_pin.sym} 580 1700 0 0 {name=l356 lab=bias3}
C {lab_pin.sym} 620 1730 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1600 0 0 {name=M3P5 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1570 0 0 {name=l359 lab=srcp}
C {lab_pin.sym} 730 1600 0 0 {name=l360 lab=bias3}
C {lab_pin.sym} 770 1630 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 770 1600 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1700 0 0 {name=M3N5 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1670 0 0 {name=l363 lab=srcn}
C {lab_pin.sym} 730 1700 0 0 {name=l364 lab=bias3}
C {lab_pin.sym} 770 1730 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 770 1700 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=M3P6 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l367 lab=srcp}
C {lab_pin.sym} 880 1600 0 0 {name=l368 lab=bias3}
C {lab_pin.sym} 920 1630 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=M3N6 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l371 lab=srcn}
C {lab_pin.sym} 880 1700 0 0 {name=l372 lab=bias3}
C {lab_pin.sym} 920 1730 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 920 1700 0 0 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1600 0 0 {name=M3P7 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1570 0 0 {name=l375 lab=srcp}
C {lab_pin.sym} 1030 1600 0 0 {name=l376 lab=bias3}
C {lab_pin.sym} 1070 1630 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 1070 1600 0 0 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1700 0 0 {name=M3N7 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1670 0 0 {name=l379 lab=srcn}
C {lab_pin.sym} 1030 1700 0 0 {name=l380 lab=bias3}
C {lab_pin.sym} 1070 1730 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1070 1700 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M3P8 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l383 lab=srcp}
C {lab_pin.sym} 1180 1600 0 0 {name=l384 lab=bias3}
C {lab_pin.sym} 1220 1630 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=M3N8 w=1u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l387 lab=srcn}
C {lab_pin.sym} 1180 1700 0 0 {name=l388 lab=bias3}
C {lab_pin.sym} 1220 1730 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MNS w=2.5u l=0.2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l391 lab=pbias}
C {lab_pin.sym} -20 1900 0 0 {name=l392 lab=bias}
C {lab_pin.sym} 20 1930 0 0 {name=l393 lab=copy_degenerated}
C {lab_pin.sym} 20 1900 0 0 {name=l394 lab=vss}
C {sg13g2_pr/rsil.sym} 0 2000 0 0 {name=RNS w=0.5u l=107u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l395 lab=copy_degenerated}
C {lab_pin.sym} 0 2030 0 0 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1900 0 0 {name=MPD w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1870 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 130 1900 0 0 {name=l398 lab=pbias}
C {lab_pin.sym} 170 1930 0 0 {name=l399 lab=pbias}
C {lab_pin.sym} 170 1900 0 0 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MPM1 w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 280 1900 0 0 {name=l402 lab=pbias}
C {lab_pin.sym} 320 1930 0 0 {name=l403 lab=nbias}
C {lab_pin.sym} 320 1900 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1900 0 0 {name=MPM2 w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1870 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 430 1900 0 0 {name=l406 lab=pbias}
C {lab_pin.sym} 470 1930 0 0 {name=l407 lab=nbias}
C {lab_pin.sym} 470 1900 0 0 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MNB w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l409 lab=nbias}
C {lab_pin.sym} 580 1900 0 0 {name=l410 lab=nbias}
C {lab_pin.sym} 620 1930 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 620 1900 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1900 0 0 {name=MPOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1870 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 730 1900 0 0 {name=l414 lab=en}
C {lab_pin.sym} 770 1930 0 0 {name=l415 lab=pbias}
C {lab_pin.sym} 770 1900 0 0 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MNOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l417 lab=nbias}
C {lab_pin.sym} 880 1900 0 0 {name=l418 lab=enb}
C {lab_pin.sym} 920 1930 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 920 1900 0 0 {name=l420 lab=vss}
T {sink = copy of the diode with its own rsil, 50 uA whatever the temperature} -20 1820 0 0 0.2 0.2 {}
T {PMOS 8u/0.3u: 50 uA each at 0.65 V (ss), short L keeps pbias fast; two in parallel give 100 uA} 130 1795 0 0 0.2 0.2 {}
T {buffer bias diode, 100 uA} 580 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPU2 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l422 lab=vss}
C {lab_pin.sym} 20 2130 0 0 {name=l423 lab=pcn}
C {lab_pin.sym} 20 2100 0 0 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2100 0 0 {name=MSE2 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 2070 0 0 {name=l425 lab=pcn}
C {lab_pin.sym} 130 2100 0 0 {name=l426 lab=nbias}
C {lab_pin.sym} 170 2130 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 170 2100 0 0 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MPC2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l429 lab=enbuf}
C {lab_pin.sym} 280 2100 0 0 {name=l430 lab=pcn}
C {lab_pin.sym} 320 2130 0 0 {name=l431 lab=nbias}
C {lab_pin.sym} 320 2100 0 0 {name=l432 lab=vss}
T {sense 0.5u/1u: a few uA at final nbias, so the precharge ends below it} 130 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l433 lab=srcp}
C {lab_pin.sym} 0 2330 0 0 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 2270 0 0 {name=l435 lab=srcn}
C {lab_pin.sym} 150 2330 0 0 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2300 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2270 0 0 {name=l437 lab=bias}
C {lab_pin.sym} 300 2330 0 0 {name=l438 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 2270 0 0 {name=l439 lab=bias0}
C {lab_pin.sym} 450 2330 0 0 {name=l440 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l441 lab=bias1}
C {lab_pin.sym} 600 2330 0 0 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2300 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 2270 0 0 {name=l443 lab=bias2}
C {lab_pin.sym} 750 2330 0 0 {name=l444 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2300 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 2270 0 0 {name=l445 lab=bias3}
C {lab_pin.sym} 900 2330 0 0 {name=l446 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2300 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 2270 0 0 {name=l447 lab=pbias}
C {lab_pin.sym} 1050 2330 0 0 {name=l448 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2300 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 2270 0 0 {name=l449 lab=nbias}
C {lab_pin.sym} 1200 2330 0 0 {name=l450 lab=vss}
T {wire loads} 0 2360 0 0 0.2 0.2 {}
