v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by vco_bank.py; edit the script, not this file} 0 -260 0 0 0.3 0.3 {}
T {Unit caps 6.3 um square, 60 fF: one unit on is a 2% frequency step} 0 -230 0 0 0.3 0.3 {}
T {Switch 60 um / 0.13 um, about 11 Ohm on, so the lowest code still starts in band 7 at ss and 85 C} 0 -200 0 0 0.3 0.3 {}
T {Bias devices 0.3 um / 0.5 um: they only set the switch nodes, to vss when on and vbank when off} 0 -170 0 0 0.3 0.3 {}
T {vbank is the buffer's common-mode level, near 0.9 V at any supply, so an off switch's junctions neither follow vdd nor see the tank peak} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA0 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a0}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CB0 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l3 lab=tankn}
C {lab_pin.sym} 0 430 0 0 {name=l4 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS0 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=a0}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=b0}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MDA0 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 lab=a0}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MDB0 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 80 300 0 0 {name=l14 lab=band0}
C {lab_pin.sym} 120 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MUA0 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l17 lab=vbank}
C {lab_pin.sym} 80 500 0 0 {name=l18 lab=band0}
C {lab_pin.sym} 120 530 0 0 {name=l19 lab=a0}
C {lab_pin.sym} 120 500 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=MUB0 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l21 lab=vbank}
C {lab_pin.sym} 80 700 0 0 {name=l22 lab=band0}
C {lab_pin.sym} 120 730 0 0 {name=l23 lab=b0}
C {lab_pin.sym} 120 700 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CA1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l25 lab=tankp}
C {lab_pin.sym} 300 30 0 0 {name=l26 lab=a1}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CB1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l27 lab=tankn}
C {lab_pin.sym} 300 430 0 0 {name=l28 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS1 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=band1}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=b1}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MDA1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 380 100 0 0 {name=l34 lab=band1}
C {lab_pin.sym} 420 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MDB1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MUA1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l41 lab=vbank}
C {lab_pin.sym} 380 500 0 0 {name=l42 lab=band1}
C {lab_pin.sym} 420 530 0 0 {name=l43 lab=a1}
C {lab_pin.sym} 420 500 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MUB1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l45 lab=vbank}
C {lab_pin.sym} 380 700 0 0 {name=l46 lab=band1}
C {lab_pin.sym} 420 730 0 0 {name=l47 lab=b1}
C {lab_pin.sym} 420 700 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CA2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l49 lab=tankp}
C {lab_pin.sym} 600 30 0 0 {name=l50 lab=a2}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CB2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l51 lab=tankn}
C {lab_pin.sym} 600 430 0 0 {name=l52 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS2 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=band1}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MDA2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 680 100 0 0 {name=l58 lab=band1}
C {lab_pin.sym} 720 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MDB2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l61 lab=b2}
C {lab_pin.sym} 680 300 0 0 {name=l62 lab=band1}
C {lab_pin.sym} 720 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MUA2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l65 lab=vbank}
C {lab_pin.sym} 680 500 0 0 {name=l66 lab=band1}
C {lab_pin.sym} 720 530 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 720 500 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MUB2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l69 lab=vbank}
C {lab_pin.sym} 680 700 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 720 730 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 720 700 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CA3 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l73 lab=tankp}
C {lab_pin.sym} 900 30 0 0 {name=l74 lab=a3}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CB3 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l75 lab=tankn}
C {lab_pin.sym} 900 430 0 0 {name=l76 lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MS3 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l77 lab=a3}
C {lab_pin.sym} 880 200 0 0 {name=l78 lab=band2}
C {lab_pin.sym} 920 230 0 0 {name=l79 lab=b3}
C {lab_pin.sym} 920 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MDA3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l81 lab=a3}
C {lab_pin.sym} 980 100 0 0 {name=l82 lab=band2}
C {lab_pin.sym} 1020 130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MDB3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l85 lab=b3}
C {lab_pin.sym} 980 300 0 0 {name=l86 lab=band2}
C {lab_pin.sym} 1020 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MUA3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l89 lab=vbank}
C {lab_pin.sym} 980 500 0 0 {name=l90 lab=band2}
C {lab_pin.sym} 1020 530 0 0 {name=l91 lab=a3}
C {lab_pin.sym} 1020 500 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MUB3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l93 lab=vbank}
C {lab_pin.sym} 980 700 0 0 {name=l94 lab=band2}
C {lab_pin.sym} 1020 730 0 0 {name=l95 lab=b3}
C {lab_pin.sym} 1020 700 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CA4 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l97 lab=tankp}
C {lab_pin.sym} 1200 30 0 0 {name=l98 lab=a4}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CB4 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l99 lab=tankn}
C {lab_pin.sym} 1200 430 0 0 {name=l100 lab=b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MS4 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l101 lab=a4}
C {lab_pin.sym} 1180 200 0 0 {name=l102 lab=band2}
C {lab_pin.sym} 1220 230 0 0 {name=l103 lab=b4}
C {lab_pin.sym} 1220 200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MDA4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l105 lab=a4}
C {lab_pin.sym} 1280 100 0 0 {name=l106 lab=band2}
C {lab_pin.sym} 1320 130 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MDB4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l109 lab=b4}
C {lab_pin.sym} 1280 300 0 0 {name=l110 lab=band2}
C {lab_pin.sym} 1320 330 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MUA4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l113 lab=vbank}
C {lab_pin.sym} 1280 500 0 0 {name=l114 lab=band2}
C {lab_pin.sym} 1320 530 0 0 {name=l115 lab=a4}
C {lab_pin.sym} 1320 500 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=MUB4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l117 lab=vbank}
C {lab_pin.sym} 1280 700 0 0 {name=l118 lab=band2}
C {lab_pin.sym} 1320 730 0 0 {name=l119 lab=b4}
C {lab_pin.sym} 1320 700 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CA5 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l121 lab=tankp}
C {lab_pin.sym} 1500 30 0 0 {name=l122 lab=a5}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CB5 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l123 lab=tankn}
C {lab_pin.sym} 1500 430 0 0 {name=l124 lab=b5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MS5 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l125 lab=a5}
C {lab_pin.sym} 1480 200 0 0 {name=l126 lab=band2}
C {lab_pin.sym} 1520 230 0 0 {name=l127 lab=b5}
C {lab_pin.sym} 1520 200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MDA5 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l129 lab=a5}
C {lab_pin.sym} 1580 100 0 0 {name=l130 lab=band2}
C {lab_pin.sym} 1620 130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MDB5 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l133 lab=b5}
C {lab_pin.sym} 1580 300 0 0 {name=l134 lab=band2}
C {lab_pin.sym} 1620 330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MUA5 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l137 lab=vbank}
C {lab_pin.sym} 1580 500 0 0 {name=l138 lab=band2}
C {lab_pin.sym} 1620 530 0 0 {name=l139 lab=a5}
C {lab_pin.sym} 1620 500 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MUB5 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l141 lab=vbank}
C {lab_pin.sym} 1580 700 0 0 {name=l142 lab=band2}
C {lab_pin.sym} 1620 730 0 0 {name=l143 lab=b5}
C {lab_pin.sym} 1620 700 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CA6 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l145 lab=tankp}
C {lab_pin.sym} 1800 30 0 0 {name=l146 lab=a6}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CB6 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l147 lab=tankn}
C {lab_pin.sym} 1800 430 0 0 {name=l148 lab=b6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MS6 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l149 lab=a6}
C {lab_pin.sym} 1780 200 0 0 {name=l150 lab=band2}
C {lab_pin.sym} 1820 230 0 0 {name=l151 lab=b6}
C {lab_pin.sym} 1820 200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MDA6 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l153 lab=a6}
C {lab_pin.sym} 1880 100 0 0 {name=l154 lab=band2}
C {lab_pin.sym} 1920 130 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MDB6 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l157 lab=b6}
C {lab_pin.sym} 1880 300 0 0 {name=l158 lab=band2}
C {lab_pin.sym} 1920 330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MUA6 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=l161 lab=vbank}
C {lab_pin.sym} 1880 500 0 0 {name=l162 lab=band2}
C {lab_pin.sym} 1920 530 0 0 {name=l163 lab=a6}
C {lab_pin.sym} 1920 500 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=MUB6 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l165 lab=vbank}
C {lab_pin.sym} 1880 700 0 0 {name=l166 lab=band2}
C {lab_pin.sym} 1920 730 0 0 {name=l167 lab=b6}
C {lab_pin.sym} 1920 700 0 0 {name=l168 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=tankp}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=tankn}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=band2}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=band1}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=band0}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vbank}
C {iopin.sym} -200 20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p8 lab=vss}
