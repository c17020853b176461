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
C {iopin.sym} -400 -420 0 0 {name=p10 lab=bias}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vss}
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
T {enbuf PMOS 4u: sources the precharge followers, about 0.3 mA for 1 ns} -300 -180 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=drain}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MSWP w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 130 200 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 170 230 0 0 {name=l55 lab=drain}
C {lab_pin.sym} 170 200 0 0 {name=l56 lab=vdd}
T {iref switch 8u/16u: 60 mV drop at 50 uA (ss), keeps the host source in saturation} -100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MD w=2u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l57 lab=drain}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=bias}
C {lab_pin.sym} 320 230 0 0 {name=l59 lab=degenerated}
C {lab_pin.sym} 320 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=RD w=0.5u l=214u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l61 lab=degenerated}
C {lab_pin.sym} 300 330 0 0 {name=l62 lab=vss}
T {diode: 2.5 units at the units' density, 50 uA} 280 120 0 0 0.2 0.2 {}
T {rsil 3 kOhm drops 150 mV like each tail unit's rppd; rsil's 3100 ppm/K against rppd's 170 ppm/K lifts the tails about 0.16 %/K, most of the 0.19 %/K that the tank's loss asks} 280 360 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MSE1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l71 lab=pcb}
C {lab_pin.sym} 730 200 0 0 {name=l72 lab=bias}
C {lab_pin.sym} 770 230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 770 200 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MPC1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l75 lab=enbuf}
C {lab_pin.sym} 880 200 0 0 {name=l76 lab=pcb}
C {lab_pin.sym} 920 230 0 0 {name=l77 lab=bias}
C {lab_pin.sym} 920 200 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MPC4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l79 lab=enbuf}
C {lab_pin.sym} 880 100 0 0 {name=l80 lab=pcb}
C {lab_pin.sym} 920 130 0 0 {name=l81 lab=line}
C {lab_pin.sym} 920 100 0 0 {name=l82 lab=vss}
T {pull-up 0.3u/4u against sense 0.3u/2u: a stronger pair stopped the followers too early at tt and ss} 600 120 0 0 0.2 0.2 {}
T {followers on the diode's node and on the line, since at ss and -40 C the line's switch is too weak to charge it in time; small, so they overshoot less at ff} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RDR w=0.5e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l83 lab=drain}
C {lab_pin.sym} 1500 230 0 0 {name=l84 lab=bias}
T {20 kOhm: in the window the drain sits up to 23 mV over bias (ss, the amplifier's offset), which takes 1.2 uA off the diode; 40 kOhm settled slower against the drain's own capacitance (8.9 ns at ff)} 1480 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 200 0 0 {name=MAI w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 170 0 0 {name=l85 lab=amplifier_drain}
C {lab_pin.sym} 1630 200 0 0 {name=l86 lab=drain}
C {lab_pin.sym} 1670 230 0 0 {name=l87 lab=amplifier_source}
C {lab_pin.sym} 1670 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MAB w=4u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l89 lab=bias}
C {lab_pin.sym} 1780 200 0 0 {name=l90 lab=bias}
C {lab_pin.sym} 1820 230 0 0 {name=l91 lab=amplifier_source}
C {lab_pin.sym} 1820 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 100 0 0 {name=MAP w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 70 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1630 100 0 0 {name=l94 lab=amplifier_drain}
C {lab_pin.sym} 1670 130 0 0 {name=l95 lab=amplifier_drain}
C {lab_pin.sym} 1670 100 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MAO w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l98 lab=amplifier_drain}
C {lab_pin.sym} 1820 130 0 0 {name=l99 lab=bias}
C {lab_pin.sym} 1820 100 0 0 {name=l100 lab=vdd}
T {input pair 1 : 4 under a 1 : 4 mirror: balanced at equal inputs, sources up to four times its tail into bias and sinks up to one} 1630 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 300 0 0 {name=RAT w=0.5e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 270 0 0 {name=l101 lab=amplifier_source}
C {lab_pin.sym} 1950 330 0 0 {name=l102 lab=amplifier_tail}
T {rppd tail: 58 to 69 uA over corners, since the pair's source sits near 0.21 V at each} 1930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MAW w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l103 lab=amplifier_tail}
C {lab_pin.sym} 2080 300 0 0 {name=l104 lab=window}
C {lab_pin.sym} 2120 330 0 0 {name=l105 lab=amplifier_switch}
C {lab_pin.sym} 2120 300 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 300 0 0 {name=MAE w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 270 0 0 {name=l107 lab=amplifier_switch}
C {lab_pin.sym} 2230 300 0 0 {name=l108 lab=en}
C {lab_pin.sym} 2270 330 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2270 300 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=MAU1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2080 100 0 0 {name=l112 lab=window}
C {lab_pin.sym} 2120 130 0 0 {name=l113 lab=amplifier_drain}
C {lab_pin.sym} 2120 100 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 100 0 0 {name=MAU2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 70 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2230 100 0 0 {name=l116 lab=en}
C {lab_pin.sym} 2270 130 0 0 {name=l117 lab=amplifier_drain}
C {lab_pin.sym} 2270 100 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MWKN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l119 lab=window}
C {lab_pin.sym} 2380 300 0 0 {name=l120 lab=late}
C {lab_pin.sym} 2420 330 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MWKP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l124 lab=late}
C {lab_pin.sym} 2420 230 0 0 {name=l125 lab=window}
C {lab_pin.sym} 2420 200 0 0 {name=l126 lab=vdd}
T {on only in the start window: after it the offset would move the tails, and the line sits on its filter anyway} 2080 20 0 0 0.2 0.2 {}
T {window from late, not lateb: lateb sags over the window's last hundred us and would unbalance the amplifier} 2380 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 200 0 0 {name=RF w=0.5e-6 l=735e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 170 0 0 {name=l127 lab=bias}
C {lab_pin.sym} 1050 230 0 0 {name=l128 lab=filtered}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l129 lab=filtered}
C {lab_pin.sym} 1200 230 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MWR w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l131 lab=slow}
C {lab_pin.sym} -20 300 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=MWS w=0.15u l=120u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 130 300 0 0 {name=l136 lab=pbias}
C {lab_pin.sym} 170 330 0 0 {name=l137 lab=slow}
C {lab_pin.sym} 170 300 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MWC w=20u l=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l140 lab=slow}
C {lab_pin.sym} 320 330 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MWIN w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l143 lab=lateb}
C {lab_pin.sym} 430 300 0 0 {name=l144 lab=slow}
C {lab_pin.sym} 470 330 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 470 300 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 250 0 0 {name=MWIP w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 220 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 430 250 0 0 {name=l148 lab=slow}
C {lab_pin.sym} 470 280 0 0 {name=l149 lab=lateb}
C {lab_pin.sym} 470 250 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MWLN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l151 lab=late}
C {lab_pin.sym} 580 300 0 0 {name=l152 lab=lateb}
C {lab_pin.sym} 620 330 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MWLP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l156 lab=lateb}
C {lab_pin.sym} 620 280 0 0 {name=l157 lab=late}
C {lab_pin.sym} 620 250 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=MWF w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 730 250 0 0 {name=l160 lab=lateb}
C {lab_pin.sym} 770 280 0 0 {name=l161 lab=slow}
C {lab_pin.sym} 770 250 0 0 {name=l162 lab=vdd}
T {MWS copies the 50 uA of pbias at 1/1000: a few nA into 10 pF, so the window lasts a few hundred us, 20 filter time constants; the long-L inverter keeps its crowbar small while slow crosses} 0 380 0 0 0.2 0.2 {}
T {MWF pulls slow up once lateb starts to fall, so the window ends in one sharp edge} 750 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MS1N w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 0 {name=l163 lab=bias}
C {lab_pin.sym} 730 300 0 0 {name=l164 lab=lateb}
C {lab_pin.sym} 770 330 0 0 {name=l165 lab=line}
C {lab_pin.sym} 770 300 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MS1P w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l167 lab=bias}
C {lab_pin.sym} 880 300 0 0 {name=l168 lab=late}
C {lab_pin.sym} 920 330 0 0 {name=l169 lab=line}
C {lab_pin.sym} 920 300 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 300 0 0 {name=MS2N w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 270 0 0 {name=l171 lab=filtered}
C {lab_pin.sym} 1030 300 0 0 {name=l172 lab=late}
C {lab_pin.sym} 1070 330 0 0 {name=l173 lab=line}
C {lab_pin.sym} 1070 300 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MS2P w=32u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l175 lab=filtered}
C {lab_pin.sym} 1180 300 0 0 {name=l176 lab=lateb}
C {lab_pin.sym} 1220 330 0 0 {name=l177 lab=line}
C {lab_pin.sym} 1220 300 0 0 {name=l178 lab=vdd}
T {the line swaps from the diode to the filter cap when late rises; with en low it stays on the diode and so is pulled down} 750 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l179 lab=line}
C {lab_pin.sym} -20 400 0 0 {name=l180 lab=amp0}
C {lab_pin.sym} 20 430 0 0 {name=l181 lab=bias0}
C {lab_pin.sym} 20 400 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MTP0 w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l183 lab=line}
C {lab_pin.sym} -20 500 0 0 {name=l184 lab=ampb0}
C {lab_pin.sym} 20 530 0 0 {name=l185 lab=bias0}
C {lab_pin.sym} 20 500 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBD0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l187 lab=bias0}
C {lab_pin.sym} -20 600 0 0 {name=l188 lab=ampb0}
C {lab_pin.sym} 20 630 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=MTN1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l191 lab=line}
C {lab_pin.sym} 130 400 0 0 {name=l192 lab=amp1}
C {lab_pin.sym} 170 430 0 0 {name=l193 lab=bias1}
C {lab_pin.sym} 170 400 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 500 0 0 {name=MTP1 w=4u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 470 0 0 {name=l195 lab=line}
C {lab_pin.sym} 130 500 0 0 {name=l196 lab=ampb1}
C {lab_pin.sym} 170 530 0 0 {name=l197 lab=bias1}
C {lab_pin.sym} 170 500 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=MBD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 0 {name=l199 lab=bias1}
C {lab_pin.sym} 130 600 0 0 {name=l200 lab=ampb1}
C {lab_pin.sym} 170 630 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 170 600 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MTN2 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l203 lab=line}
C {lab_pin.sym} 280 400 0 0 {name=l204 lab=amp2}
C {lab_pin.sym} 320 430 0 0 {name=l205 lab=bias2}
C {lab_pin.sym} 320 400 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MTP2 w=8u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l207 lab=line}
C {lab_pin.sym} 280 500 0 0 {name=l208 lab=ampb2}
C {lab_pin.sym} 320 530 0 0 {name=l209 lab=bias2}
C {lab_pin.sym} 320 500 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MBD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l211 lab=bias2}
C {lab_pin.sym} 280 600 0 0 {name=l212 lab=ampb2}
C {lab_pin.sym} 320 630 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=MTN3 w=8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l215 lab=line}
C {lab_pin.sym} 430 400 0 0 {name=l216 lab=amp3}
C {lab_pin.sym} 470 430 0 0 {name=l217 lab=bias3}
C {lab_pin.sym} 470 400 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=MTP3 w=16u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 0 {name=l219 lab=line}
C {lab_pin.sym} 430 500 0 0 {name=l220 lab=ampb3}
C {lab_pin.sym} 470 530 0 0 {name=l221 lab=bias3}
C {lab_pin.sym} 470 500 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MBD3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l223 lab=bias3}
C {lab_pin.sym} 430 600 0 0 {name=l224 lab=ampb3}
C {lab_pin.sym} 470 630 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=l226 lab=vss}
T {start boost: sixteen more units in each tail, their gates on the line and their sources cut after the window, so no gate charge reaches the line when it ends} 600 650 0 0 0.2 0.2 {}
T {switches scale with the bit's load; PMOS twice NMOS since at ss -40 C the line sits where the NMOS is nearly off} 650 400 0 0 0.2 0.2 {}
T {unit 0.8u/0.2u with 7.5 kOhm rppd in its source: about 19 uA, and the drop raises its output resistance against the source node's move with supply} 150 720 0 0 0.2 0.2 {}
T {base = 38 units for I0 near 0.71 mA at tt, bits 1, 2, 4, 8 units} 150 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MBP w=30.400000000000002u l=0.2u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l227 lab=srcp}
C {lab_pin.sym} -20 800 0 0 {name=l228 lab=line}
C {lab_pin.sym} 20 830 0 0 {name=l229 lab=sbp}
C {lab_pin.sym} 20 800 0 0 {name=l230 lab=vss}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=RBP w=19.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l231 lab=sbp}
C {lab_pin.sym} 100 930 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MKP w=12.8u l=0.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l233 lab=srcp}
C {lab_pin.sym} 280 800 0 0 {name=l234 lab=line}
C {lab_pin.sym} 320 830 0 0 {name=l235 lab=skp}
C {lab_pin.sym} 320 800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RKP w=8.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l237 lab=skp}
C {lab_pin.sym} 400 930 0 0 {name=l238 lab=boostp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M0P w=0.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l239 lab=srcp}
C {lab_pin.sym} 580 800 0 0 {name=l240 lab=bias0}
C {lab_pin.sym} 620 830 0 0 {name=l241 lab=s0p}
C {lab_pin.sym} 620 800 0 0 {name=l242 lab=vss}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=R0P w=0.5e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 0 {name=l243 lab=s0p}
C {lab_pin.sym} 700 930 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M1P w=1.6u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l245 lab=srcp}
C {lab_pin.sym} 880 800 0 0 {name=l246 lab=bias1}
C {lab_pin.sym} 920 830 0 0 {name=l247 lab=s1p}
C {lab_pin.sym} 920 800 0 0 {name=l248 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R1P w=1.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l249 lab=s1p}
C {lab_pin.sym} 1000 930 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M2P w=3.2u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l251 lab=srcp}
C {lab_pin.sym} 1180 800 0 0 {name=l252 lab=bias2}
C {lab_pin.sym} 1220 830 0 0 {name=l253 lab=s2p}
C {lab_pin.sym} 1220 800 0 0 {name=l254 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 900 0 0 {name=R2P w=2.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l255 lab=s2p}
C {lab_pin.sym} 1300 930 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M3P w=6.4u l=0.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l257 lab=srcp}
C {lab_pin.sym} 1480 800 0 0 {name=l258 lab=bias3}
C {lab_pin.sym} 1520 830 0 0 {name=l259 lab=s3p}
C {lab_pin.sym} 1520 800 0 0 {name=l260 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R3P w=4.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l261 lab=s3p}
C {lab_pin.sym} 1600 930 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MSKP w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l263 lab=boostp}
C {lab_pin.sym} 1780 800 0 0 {name=l264 lab=lateb}
C {lab_pin.sym} 1820 830 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MBN w=30.400000000000002u l=0.2u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l267 lab=srcn}
C {lab_pin.sym} -20 1050 0 0 {name=l268 lab=line}
C {lab_pin.sym} 20 1080 0 0 {name=l269 lab=sbn}
C {lab_pin.sym} 20 1050 0 0 {name=l270 lab=vss}
C {sg13g2_pr/rppd.sym} 100 1150 0 0 {name=RBN w=19.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1120 0 0 {name=l271 lab=sbn}
C {lab_pin.sym} 100 1180 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=MKN w=12.8u l=0.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=l273 lab=srcn}
C {lab_pin.sym} 280 1050 0 0 {name=l274 lab=line}
C {lab_pin.sym} 320 1080 0 0 {name=l275 lab=skn}
C {lab_pin.sym} 320 1050 0 0 {name=l276 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1150 0 0 {name=RKN w=8.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1120 0 0 {name=l277 lab=skn}
C {lab_pin.sym} 400 1180 0 0 {name=l278 lab=boostn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=M0N w=0.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 0 {name=l279 lab=srcn}
C {lab_pin.sym} 580 1050 0 0 {name=l280 lab=bias0}
C {lab_pin.sym} 620 1080 0 0 {name=l281 lab=s0n}
C {lab_pin.sym} 620 1050 0 0 {name=l282 lab=vss}
C {sg13g2_pr/rppd.sym} 700 1150 0 0 {name=R0N w=0.5e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1120 0 0 {name=l283 lab=s0n}
C {lab_pin.sym} 700 1180 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1050 0 0 {name=M1N w=1.6u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=l285 lab=srcn}
C {lab_pin.sym} 880 1050 0 0 {name=l286 lab=bias1}
C {lab_pin.sym} 920 1080 0 0 {name=l287 lab=s1n}
C {lab_pin.sym} 920 1050 0 0 {name=l288 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1150 0 0 {name=R1N w=1.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1120 0 0 {name=l289 lab=s1n}
C {lab_pin.sym} 1000 1180 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=M2N w=3.2u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 0 {name=l291 lab=srcn}
C {lab_pin.sym} 1180 1050 0 0 {name=l292 lab=bias2}
C {lab_pin.sym} 1220 1080 0 0 {name=l293 lab=s2n}
C {lab_pin.sym} 1220 1050 0 0 {name=l294 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1150 0 0 {name=R2N w=2.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1120 0 0 {name=l295 lab=s2n}
C {lab_pin.sym} 1300 1180 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=M3N w=6.4u l=0.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l297 lab=srcn}
C {lab_pin.sym} 1480 1050 0 0 {name=l298 lab=bias3}
C {lab_pin.sym} 1520 1080 0 0 {name=l299 lab=s3n}
C {lab_pin.sym} 1520 1050 0 0 {name=l300 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1150 0 0 {name=R3N w=4.0e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1120 0 0 {name=l301 lab=s3n}
C {lab_pin.sym} 1600 1180 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1050 0 0 {name=MSKN w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1020 0 0 {name=l303 lab=boostn}
C {lab_pin.sym} 1780 1050 0 0 {name=l304 lab=lateb}
C {lab_pin.sym} 1820 1080 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 1820 1050 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNS w=2u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l307 lab=pbias}
C {lab_pin.sym} -20 1600 0 0 {name=l308 lab=bias}
C {lab_pin.sym} 20 1630 0 0 {name=l309 lab=copy_degenerated}
C {lab_pin.sym} 20 1600 0 0 {name=l310 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1700 0 0 {name=RNS w=0.5u l=214u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l311 lab=copy_degenerated}
C {lab_pin.sym} 0 1730 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1600 0 0 {name=MPD w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1570 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 130 1600 0 0 {name=l314 lab=pbias}
C {lab_pin.sym} 170 1630 0 0 {name=l315 lab=pbias}
C {lab_pin.sym} 170 1600 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MPM1 w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l318 lab=pbias}
C {lab_pin.sym} 320 1630 0 0 {name=l319 lab=nbias}
C {lab_pin.sym} 320 1600 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1600 0 0 {name=MPM2 w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1570 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 430 1600 0 0 {name=l322 lab=pbias}
C {lab_pin.sym} 470 1630 0 0 {name=l323 lab=nbias}
C {lab_pin.sym} 470 1600 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNB w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l325 lab=nbias}
C {lab_pin.sym} 580 1600 0 0 {name=l326 lab=nbias}
C {lab_pin.sym} 620 1630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1600 0 0 {name=MPOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1570 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 730 1600 0 0 {name=l330 lab=en}
C {lab_pin.sym} 770 1630 0 0 {name=l331 lab=pbias}
C {lab_pin.sym} 770 1600 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l333 lab=nbias}
C {lab_pin.sym} 880 1600 0 0 {name=l334 lab=enb}
C {lab_pin.sym} 920 1630 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l336 lab=vss}
T {sink = copy of the diode with its own rsil, 50 uA whatever the temperature} -20 1520 0 0 0.2 0.2 {}
T {PMOS 8u/0.3u: 50 uA each at 0.65 V (ss), short L keeps pbias fast; two in parallel give 100 uA} 130 1495 0 0 0.2 0.2 {}
T {buffer bias diode, 100 uA} 580 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPU2 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 20 1830 0 0 {name=l339 lab=pcn}
C {lab_pin.sym} 20 1800 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1800 0 0 {name=MSE2 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1770 0 0 {name=l341 lab=pcn}
C {lab_pin.sym} 130 1800 0 0 {name=l342 lab=nbias}
C {lab_pin.sym} 170 1830 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 170 1800 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MPC2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l345 lab=enbuf}
C {lab_pin.sym} 280 1800 0 0 {name=l346 lab=pcn}
C {lab_pin.sym} 320 1830 0 0 {name=l347 lab=nbias}
C {lab_pin.sym} 320 1800 0 0 {name=l348 lab=vss}
T {sense 0.5u/1u: a few uA at final nbias, so the precharge ends below it} 130 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l349 lab=srcp}
C {lab_pin.sym} 0 2030 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2000 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 1970 0 0 {name=l351 lab=srcn}
C {lab_pin.sym} 150 2030 0 0 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2000 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l353 lab=bias}
C {lab_pin.sym} 300 2030 0 0 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2000 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 1970 0 0 {name=l355 lab=line}
C {lab_pin.sym} 450 2030 0 0 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l357 lab=bias0}
C {lab_pin.sym} 600 2030 0 0 {name=l358 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2000 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 1970 0 0 {name=l359 lab=bias1}
C {lab_pin.sym} 750 2030 0 0 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2000 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l361 lab=bias2}
C {lab_pin.sym} 900 2030 0 0 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2000 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 1970 0 0 {name=l363 lab=bias3}
C {lab_pin.sym} 1050 2030 0 0 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l365 lab=pbias}
C {lab_pin.sym} 1200 2030 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2000 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1350 1970 0 0 {name=l367 lab=nbias}
C {lab_pin.sym} 1350 2030 0 0 {name=l368 lab=vss}
T {wire loads} 0 2060 0 0 0.2 0.2 {}
