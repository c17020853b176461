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
C {iopin.sym} -400 -480 0 0 {name=p7 lab=band2}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=band1}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=srcp}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=srcn}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=nbias}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=bias}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSWN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=drain}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MSWP w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 130 200 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 170 230 0 0 {name=l23 lab=drain}
C {lab_pin.sym} 170 200 0 0 {name=l24 lab=vdd}
T {iref switch 8u/16u: 60 mV drop at 50 uA (ss), keeps the host source in saturation} -100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MD w=2u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=drain}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=degenerated}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=RD w=0.5u l=214u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l29 lab=degenerated}
C {lab_pin.sym} 300 330 0 0 {name=l30 lab=vss}
T {diode: 2.5 units at the units' density, 50 uA} 280 120 0 0 0.2 0.2 {}
T {rsil 3 kOhm drops 150 mV like each tail unit's rppd; rsil's 3100 ppm/K against rppd's 170 ppm/K lifts the tails about 0.16 %/K, most of the 0.19 %/K that the tank's loss asks} 280 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=MOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l31 lab=bias}
C {lab_pin.sym} 430 200 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 470 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPU1 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=pcb}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MSE1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l39 lab=pcb}
C {lab_pin.sym} 730 200 0 0 {name=l40 lab=bias}
C {lab_pin.sym} 770 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 770 200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MPC1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l43 lab=enbuf}
C {lab_pin.sym} 880 200 0 0 {name=l44 lab=pcb}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=bias}
C {lab_pin.sym} 920 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MPC4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l47 lab=enbuf}
C {lab_pin.sym} 880 100 0 0 {name=l48 lab=pcb}
C {lab_pin.sym} 920 130 0 0 {name=l49 lab=line}
C {lab_pin.sym} 920 100 0 0 {name=l50 lab=vss}
T {pull-up 0.3u/4u against sense 0.3u/2u: a stronger pair stopped the followers too early at tt and ss} 600 120 0 0 0.2 0.2 {}
T {followers on the diode's node and on the line, since at ss and -40 C the line's switch is too weak to charge it in time; small, so they overshoot less at ff} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RDR w=0.5e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l51 lab=drain}
C {lab_pin.sym} 1500 230 0 0 {name=l52 lab=bias}
T {20 kOhm: in the window the drain sits up to 16 mV over bias (ss, the amplifier's offset), which takes 0.8 uA off the diode; 40 kOhm slowed the code-15 settling to 11.6 ns at tt} 1480 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 200 0 0 {name=MAI w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 170 0 0 {name=l53 lab=amplifier_drain}
C {lab_pin.sym} 1630 200 0 0 {name=l54 lab=drain}
C {lab_pin.sym} 1670 230 0 0 {name=l55 lab=amplifier_source}
C {lab_pin.sym} 1670 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MAB w=4u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=bias}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=bias}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=amplifier_source}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 100 0 0 {name=MAP w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1630 100 0 0 {name=l62 lab=amplifier_drain}
C {lab_pin.sym} 1670 130 0 0 {name=l63 lab=amplifier_drain}
C {lab_pin.sym} 1670 100 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MAO w=32u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l66 lab=amplifier_drain}
C {lab_pin.sym} 1820 130 0 0 {name=l67 lab=bias}
C {lab_pin.sym} 1820 100 0 0 {name=l68 lab=vdd}
T {input pair 1 : 4 under a 1 : 4 mirror: balanced at equal inputs, sources up to four times its tail into bias and sinks up to one} 1630 20 0 0 0.2 0.2 {}
T {mirror 8u/32u: with 2u/8u its diode left the input device 0.17 V of drain at ss and 85 C, and the offset held the tails 5.6 % low in the window} 1630 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 300 0 0 {name=RAT w=0.5e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 270 0 0 {name=l69 lab=amplifier_source}
C {lab_pin.sym} 1950 330 0 0 {name=l70 lab=amplifier_tail}
T {rppd tail: 58 to 69 uA over corners, since the pair's source sits near 0.21 V at each} 1930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MAW w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l71 lab=amplifier_tail}
C {lab_pin.sym} 2080 300 0 0 {name=l72 lab=window}
C {lab_pin.sym} 2120 330 0 0 {name=l73 lab=amplifier_switch}
C {lab_pin.sym} 2120 300 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 300 0 0 {name=MAE w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 270 0 0 {name=l75 lab=amplifier_switch}
C {lab_pin.sym} 2230 300 0 0 {name=l76 lab=en}
C {lab_pin.sym} 2270 330 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2270 300 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=MAU1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2080 100 0 0 {name=l80 lab=window}
C {lab_pin.sym} 2120 130 0 0 {name=l81 lab=amplifier_drain}
C {lab_pin.sym} 2120 100 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 100 0 0 {name=MAU2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 70 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2230 100 0 0 {name=l84 lab=en}
C {lab_pin.sym} 2270 130 0 0 {name=l85 lab=amplifier_drain}
C {lab_pin.sym} 2270 100 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MWKN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l87 lab=window}
C {lab_pin.sym} 2380 300 0 0 {name=l88 lab=late_later}
C {lab_pin.sym} 2420 330 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MWKP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l92 lab=late_later}
C {lab_pin.sym} 2420 230 0 0 {name=l93 lab=window}
C {lab_pin.sym} 2420 200 0 0 {name=l94 lab=vdd}
T {on only in the start window: after it the offset would move the tails, and the line sits on its filter anyway} 2080 20 0 0 0.2 0.2 {}
T {window from a buffered late, not lateb: lateb sags over the window's last hundred us and would unbalance the amplifier} 2380 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 200 0 0 {name=RF w=0.5e-6 l=735e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 170 0 0 {name=l95 lab=bias}
C {lab_pin.sym} 1050 230 0 0 {name=l96 lab=filtered}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l97 lab=filtered}
C {lab_pin.sym} 1200 230 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MWR1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l99 lab=slow}
C {lab_pin.sym} -20 300 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l101 lab=reset}
C {lab_pin.sym} 20 300 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MWR2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l103 lab=reset}
C {lab_pin.sym} -320 300 0 0 {name=l104 lab=enb}
C {lab_pin.sym} -280 330 0 0 {name=l105 lab=vss}
C {lab_pin.sym} -280 300 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=MWS w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 130 300 0 0 {name=l108 lab=pbias}
C {lab_pin.sym} 170 330 0 0 {name=l109 lab=slow}
C {lab_pin.sym} 170 300 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -450 300 0 0 {name=CW model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -450 270 0 0 {name=l111 lab=slow}
C {lab_pin.sym} -450 330 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MWIN w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l113 lab=lateb}
C {lab_pin.sym} 430 300 0 0 {name=l114 lab=slow}
C {lab_pin.sym} 470 330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 470 300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 250 0 0 {name=MWIP w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 220 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 430 250 0 0 {name=l118 lab=slow}
C {lab_pin.sym} 470 280 0 0 {name=l119 lab=lateb}
C {lab_pin.sym} 470 250 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=MWLN1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 0 {name=l121 lab=trigger}
C {lab_pin.sym} 3280 300 0 0 {name=l122 lab=lateb}
C {lab_pin.sym} 3320 330 0 0 {name=l123 lab=trigger_n}
C {lab_pin.sym} 3320 300 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 300 0 0 {name=MWLN2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 270 0 0 {name=l125 lab=trigger_n}
C {lab_pin.sym} 3430 300 0 0 {name=l126 lab=lateb}
C {lab_pin.sym} 3470 330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 3470 300 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MWLN3 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 3580 300 0 0 {name=l130 lab=trigger}
C {lab_pin.sym} 3620 330 0 0 {name=l131 lab=trigger_n}
C {lab_pin.sym} 3620 300 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 200 0 0 {name=MWLP1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l133 lab=trigger_p}
C {lab_pin.sym} 3280 200 0 0 {name=l134 lab=lateb}
C {lab_pin.sym} 3320 230 0 0 {name=l135 lab=trigger}
C {lab_pin.sym} 3320 200 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 200 0 0 {name=MWLP2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 3430 200 0 0 {name=l138 lab=lateb}
C {lab_pin.sym} 3470 230 0 0 {name=l139 lab=trigger_p}
C {lab_pin.sym} 3470 200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MWLP3 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l141 lab=trigger_p}
C {lab_pin.sym} 3580 200 0 0 {name=l142 lab=trigger}
C {lab_pin.sym} 3620 230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3620 200 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 300 0 0 {name=MWQN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 270 0 0 {name=l145 lab=triggerb}
C {lab_pin.sym} 3730 300 0 0 {name=l146 lab=trigger}
C {lab_pin.sym} 3770 330 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 3770 300 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 200 0 0 {name=MWQP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3730 200 0 0 {name=l150 lab=trigger}
C {lab_pin.sym} 3770 230 0 0 {name=l151 lab=triggerb}
C {lab_pin.sym} 3770 200 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 300 0 0 {name=MWQN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 270 0 0 {name=l153 lab=late}
C {lab_pin.sym} 3880 300 0 0 {name=l154 lab=triggerb}
C {lab_pin.sym} 3920 330 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3920 300 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 200 0 0 {name=MWQP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 3880 200 0 0 {name=l158 lab=triggerb}
C {lab_pin.sym} 3920 230 0 0 {name=l159 lab=late}
C {lab_pin.sym} 3920 200 0 0 {name=l160 lab=vdd}
T {Schmitt trigger on lateb, long L: lateb crosses mid-rail over microseconds while slow snaps, and a plain inverter there left late half-way, so the swap switches and the amplifier turned over in no set order} 3280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=MWF w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 730 250 0 0 {name=l162 lab=lateb}
C {lab_pin.sym} 770 280 0 0 {name=l163 lab=slow}
C {lab_pin.sym} 770 250 0 0 {name=l164 lab=vdd}
T {MWS copies pbias's 50 uA at about 1/2000 into 8 pF of MIM, so the window lasts about 110 to 230 us, over seven filter time constants at every corner} 0 480 0 0 0.2 0.2 {}
T {MIM, not a MOS cap, and a stacked reset: at ff and 85 C a single reset leaked 3.8 nA off slow; the stack leaks about 1.4 nA of the 28 nA} 0 505 0 0 0.2 0.2 {}
T {the long-L inverter keeps its crowbar small while slow crosses} 0 530 0 0 0.2 0.2 {}
T {MWF pulls slow up once lateb starts to fall, and the Schmitt trigger on lateb gives late one sharp edge} 750 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MS1N w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 0 {name=l165 lab=bias}
C {lab_pin.sym} 730 300 0 0 {name=l166 lab=lateb_delayed}
C {lab_pin.sym} 770 330 0 0 {name=l167 lab=line}
C {lab_pin.sym} 770 300 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MS1P w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l169 lab=bias}
C {lab_pin.sym} 880 300 0 0 {name=l170 lab=late_delayed}
C {lab_pin.sym} 920 330 0 0 {name=l171 lab=line}
C {lab_pin.sym} 920 300 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 300 0 0 {name=MS2N w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 270 0 0 {name=l173 lab=filtered}
C {lab_pin.sym} 1030 300 0 0 {name=l174 lab=late}
C {lab_pin.sym} 1070 330 0 0 {name=l175 lab=line}
C {lab_pin.sym} 1070 300 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MS2P w=32u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l177 lab=filtered}
C {lab_pin.sym} 1180 300 0 0 {name=l178 lab=lateb_fast}
C {lab_pin.sym} 1220 330 0 0 {name=l179 lab=line}
C {lab_pin.sym} 1220 300 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 300 0 0 {name=MWBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 270 0 0 {name=l181 lab=lateb_fast}
C {lab_pin.sym} 2530 300 0 0 {name=l182 lab=late}
C {lab_pin.sym} 2570 330 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2570 300 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 200 0 0 {name=MWBP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2530 200 0 0 {name=l186 lab=late}
C {lab_pin.sym} 2570 230 0 0 {name=l187 lab=lateb_fast}
C {lab_pin.sym} 2570 200 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MWDN1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l189 lab=lateb_delayed}
C {lab_pin.sym} 2680 300 0 0 {name=l190 lab=late}
C {lab_pin.sym} 2720 330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2720 300 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MWDP1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2680 200 0 0 {name=l194 lab=late}
C {lab_pin.sym} 2720 230 0 0 {name=l195 lab=lateb_delayed}
C {lab_pin.sym} 2720 200 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 300 0 0 {name=MWDN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 270 0 0 {name=l197 lab=late_delayed}
C {lab_pin.sym} 2830 300 0 0 {name=l198 lab=lateb_delayed}
C {lab_pin.sym} 2870 330 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2870 300 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 200 0 0 {name=MWDP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2830 200 0 0 {name=l202 lab=lateb_delayed}
C {lab_pin.sym} 2870 230 0 0 {name=l203 lab=late_delayed}
C {lab_pin.sym} 2870 200 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MWEN1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l205 lab=lateb_later}
C {lab_pin.sym} 2980 300 0 0 {name=l206 lab=late_delayed}
C {lab_pin.sym} 3020 330 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MWEP1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2980 200 0 0 {name=l210 lab=late_delayed}
C {lab_pin.sym} 3020 230 0 0 {name=l211 lab=lateb_later}
C {lab_pin.sym} 3020 200 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 300 0 0 {name=MWEN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 270 0 0 {name=l213 lab=late_later}
C {lab_pin.sym} 3130 300 0 0 {name=l214 lab=lateb_later}
C {lab_pin.sym} 3170 330 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 3170 300 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 200 0 0 {name=MWEP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 3130 200 0 0 {name=l218 lab=lateb_later}
C {lab_pin.sym} 3170 230 0 0 {name=l219 lab=late_later}
C {lab_pin.sym} 3170 200 0 0 {name=l220 lab=vdd}
T {The amplifier stops about 0.1 ns after MS1 has cut the line from the diode, since its turn-off moves the diode's node by tens of mV} 2530 95 0 0 0.2 0.2 {}
T {MS2 closes on late's fast edge and MS1 opens a long-L stage, about 0.2 ns, later: with MS1 open first, the switches' charge landed on the line alone and the tails jumped 20 % at the swap (ff, -40 C)} 2530 120 0 0 0.2 0.2 {}
T {the line swaps from the diode to the filter cap when late rises; with en low it stays on the diode and so is pulled down} 750 380 0 0 0.2 0.2 {}
T {Every unit's gate stays on the line and a code cuts its source: off gate switches leaked the filtered line 26 mV low at ff and 85 C, and a code step drew charge from the filter cap} 150 695 0 0 0.2 0.2 {}
T {cut switches 4u a unit, about 3 % of the rppd, and the base has one on en so that every unit sees the same; the band units' two in series are twice as wide} 150 670 0 0 0.2 0.2 {}
T {unit 0.8u/0.2u with 7.5 kOhm rppd in its source: about 19 uA, and the drop raises its output resistance against the source node's move with supply} 150 720 0 0 0.2 0.2 {}
T {base = 40 units, 0.74 mA at tt, bits 1, 2, 4, 8 units; bands 6 and 7 add 3 units, so that code 0 holds 400 mVpp in band 7 at ss, 1.08 V and 85 C while ss parts still trim above code 0 in band 2} 150 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MBP w=32u l=0.2u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l221 lab=srcp}
C {lab_pin.sym} -20 800 0 0 {name=l222 lab=line}
C {lab_pin.sym} 20 830 0 0 {name=l223 lab=sbp}
C {lab_pin.sym} 20 800 0 0 {name=l224 lab=vss}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=RBP w=20e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l225 lab=sbp}
C {lab_pin.sym} 100 930 0 0 {name=l226 lab=cbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=MCBP w=160u l=0.13u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 0 {name=l227 lab=cbp}
C {lab_pin.sym} 180 950 0 0 {name=l228 lab=en}
C {lab_pin.sym} 220 980 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 220 950 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M0P w=0.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l231 lab=srcp}
C {lab_pin.sym} 280 800 0 0 {name=l232 lab=line}
C {lab_pin.sym} 320 830 0 0 {name=l233 lab=s0p}
C {lab_pin.sym} 320 800 0 0 {name=l234 lab=vss}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R0P w=0.5e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l235 lab=s0p}
C {lab_pin.sym} 400 930 0 0 {name=l236 lab=c0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 950 0 0 {name=MC0P w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 0 {name=l237 lab=c0p}
C {lab_pin.sym} 480 950 0 0 {name=l238 lab=amp0}
C {lab_pin.sym} 520 980 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 520 950 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M1P w=1.6u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l241 lab=srcp}
C {lab_pin.sym} 580 800 0 0 {name=l242 lab=line}
C {lab_pin.sym} 620 830 0 0 {name=l243 lab=s1p}
C {lab_pin.sym} 620 800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=R1P w=1e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 0 {name=l245 lab=s1p}
C {lab_pin.sym} 700 930 0 0 {name=l246 lab=c1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=MC1P w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l247 lab=c1p}
C {lab_pin.sym} 780 950 0 0 {name=l248 lab=amp1}
C {lab_pin.sym} 820 980 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 820 950 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M2P w=3.2u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l251 lab=srcp}
C {lab_pin.sym} 880 800 0 0 {name=l252 lab=line}
C {lab_pin.sym} 920 830 0 0 {name=l253 lab=s2p}
C {lab_pin.sym} 920 800 0 0 {name=l254 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R2P w=2e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l255 lab=s2p}
C {lab_pin.sym} 1000 930 0 0 {name=l256 lab=c2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 950 0 0 {name=MC2P w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 0 {name=l257 lab=c2p}
C {lab_pin.sym} 1080 950 0 0 {name=l258 lab=amp2}
C {lab_pin.sym} 1120 980 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1120 950 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M3P w=6.4u l=0.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l261 lab=srcp}
C {lab_pin.sym} 1180 800 0 0 {name=l262 lab=line}
C {lab_pin.sym} 1220 830 0 0 {name=l263 lab=s3p}
C {lab_pin.sym} 1220 800 0 0 {name=l264 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 900 0 0 {name=R3P w=4e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l265 lab=s3p}
C {lab_pin.sym} 1300 930 0 0 {name=l266 lab=c3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MC3P w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 0 {name=l267 lab=c3p}
C {lab_pin.sym} 1380 950 0 0 {name=l268 lab=amp3}
C {lab_pin.sym} 1420 980 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1420 950 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MEP w=2.4u l=0.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l271 lab=srcp}
C {lab_pin.sym} 1480 800 0 0 {name=l272 lab=line}
C {lab_pin.sym} 1520 830 0 0 {name=l273 lab=sep}
C {lab_pin.sym} 1520 800 0 0 {name=l274 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=REP w=1.5e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l275 lab=sep}
C {lab_pin.sym} 1600 930 0 0 {name=l276 lab=cep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 950 0 0 {name=MCEP1 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 920 0 0 {name=l277 lab=cep}
C {lab_pin.sym} 1680 950 0 0 {name=l278 lab=band2}
C {lab_pin.sym} 1720 980 0 0 {name=l279 lab=dep}
C {lab_pin.sym} 1720 950 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=MCEP2 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l281 lab=dep}
C {lab_pin.sym} 1680 1000 0 0 {name=l282 lab=band1}
C {lab_pin.sym} 1720 1030 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1720 1000 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MBN w=32u l=0.2u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l285 lab=srcn}
C {lab_pin.sym} -20 1050 0 0 {name=l286 lab=line}
C {lab_pin.sym} 20 1080 0 0 {name=l287 lab=sbn}
C {lab_pin.sym} 20 1050 0 0 {name=l288 lab=vss}
C {sg13g2_pr/rppd.sym} 100 1150 0 0 {name=RBN w=20e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1120 0 0 {name=l289 lab=sbn}
C {lab_pin.sym} 100 1180 0 0 {name=l290 lab=cbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MCBN w=160u l=0.13u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l291 lab=cbn}
C {lab_pin.sym} 180 1200 0 0 {name=l292 lab=en}
C {lab_pin.sym} 220 1230 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M0N w=0.8u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=l295 lab=srcn}
C {lab_pin.sym} 280 1050 0 0 {name=l296 lab=line}
C {lab_pin.sym} 320 1080 0 0 {name=l297 lab=s0n}
C {lab_pin.sym} 320 1050 0 0 {name=l298 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1150 0 0 {name=R0N w=0.5e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1120 0 0 {name=l299 lab=s0n}
C {lab_pin.sym} 400 1180 0 0 {name=l300 lab=c0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MC0N w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l301 lab=c0n}
C {lab_pin.sym} 480 1200 0 0 {name=l302 lab=amp0}
C {lab_pin.sym} 520 1230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=M1N w=1.6u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 0 {name=l305 lab=srcn}
C {lab_pin.sym} 580 1050 0 0 {name=l306 lab=line}
C {lab_pin.sym} 620 1080 0 0 {name=l307 lab=s1n}
C {lab_pin.sym} 620 1050 0 0 {name=l308 lab=vss}
C {sg13g2_pr/rppd.sym} 700 1150 0 0 {name=R1N w=1e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1120 0 0 {name=l309 lab=s1n}
C {lab_pin.sym} 700 1180 0 0 {name=l310 lab=c1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MC1N w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l311 lab=c1n}
C {lab_pin.sym} 780 1200 0 0 {name=l312 lab=amp1}
C {lab_pin.sym} 820 1230 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1050 0 0 {name=M2N w=3.2u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=l315 lab=srcn}
C {lab_pin.sym} 880 1050 0 0 {name=l316 lab=line}
C {lab_pin.sym} 920 1080 0 0 {name=l317 lab=s2n}
C {lab_pin.sym} 920 1050 0 0 {name=l318 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1150 0 0 {name=R2N w=2e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1120 0 0 {name=l319 lab=s2n}
C {lab_pin.sym} 1000 1180 0 0 {name=l320 lab=c2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MC2N w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l321 lab=c2n}
C {lab_pin.sym} 1080 1200 0 0 {name=l322 lab=amp2}
C {lab_pin.sym} 1120 1230 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1120 1200 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=M3N w=6.4u l=0.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 0 {name=l325 lab=srcn}
C {lab_pin.sym} 1180 1050 0 0 {name=l326 lab=line}
C {lab_pin.sym} 1220 1080 0 0 {name=l327 lab=s3n}
C {lab_pin.sym} 1220 1050 0 0 {name=l328 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1150 0 0 {name=R3N w=4e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1120 0 0 {name=l329 lab=s3n}
C {lab_pin.sym} 1300 1180 0 0 {name=l330 lab=c3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MC3N w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l331 lab=c3n}
C {lab_pin.sym} 1380 1200 0 0 {name=l332 lab=amp3}
C {lab_pin.sym} 1420 1230 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=MEN w=2.4u l=0.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l335 lab=srcn}
C {lab_pin.sym} 1480 1050 0 0 {name=l336 lab=line}
C {lab_pin.sym} 1520 1080 0 0 {name=l337 lab=sen}
C {lab_pin.sym} 1520 1050 0 0 {name=l338 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1150 0 0 {name=REN w=1.5e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1120 0 0 {name=l339 lab=sen}
C {lab_pin.sym} 1600 1180 0 0 {name=l340 lab=cen}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=MCEN1 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 0 {name=l341 lab=cen}
C {lab_pin.sym} 1680 1200 0 0 {name=l342 lab=band2}
C {lab_pin.sym} 1720 1230 0 0 {name=l343 lab=den}
C {lab_pin.sym} 1720 1200 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1250 0 0 {name=MCEN2 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1220 0 0 {name=l345 lab=den}
C {lab_pin.sym} 1680 1250 0 0 {name=l346 lab=band1}
C {lab_pin.sym} 1720 1280 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1720 1250 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNS w=2u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l349 lab=pbias}
C {lab_pin.sym} -20 1600 0 0 {name=l350 lab=bias}
C {lab_pin.sym} 20 1630 0 0 {name=l351 lab=copy_degenerated}
C {lab_pin.sym} 20 1600 0 0 {name=l352 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1700 0 0 {name=RNS w=0.5u l=214u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l353 lab=copy_degenerated}
C {lab_pin.sym} 0 1730 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1600 0 0 {name=MPD w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1570 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 130 1600 0 0 {name=l356 lab=pbias}
C {lab_pin.sym} 170 1630 0 0 {name=l357 lab=pbias}
C {lab_pin.sym} 170 1600 0 0 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MPM1 w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l360 lab=pbias}
C {lab_pin.sym} 320 1630 0 0 {name=l361 lab=buffer_feed}
C {lab_pin.sym} 320 1600 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1600 0 0 {name=MPM2 w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1570 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 430 1600 0 0 {name=l364 lab=pbias}
C {lab_pin.sym} 470 1630 0 0 {name=l365 lab=buffer_feed}
C {lab_pin.sym} 470 1600 0 0 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNB w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l367 lab=nbias}
C {lab_pin.sym} 580 1600 0 0 {name=l368 lab=nbias}
C {lab_pin.sym} 620 1630 0 0 {name=l369 lab=buffer_source}
C {lab_pin.sym} 620 1600 0 0 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1600 0 0 {name=MPOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1570 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 730 1600 0 0 {name=l372 lab=en}
C {lab_pin.sym} 770 1630 0 0 {name=l373 lab=pbias}
C {lab_pin.sym} 770 1600 0 0 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l375 lab=nbias}
C {lab_pin.sym} 880 1600 0 0 {name=l376 lab=enb}
C {lab_pin.sym} 920 1630 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l378 lab=vss}
T {sink = copy of the diode with its own rsil, 50 uA whatever the temperature} -20 1520 0 0 0.2 0.2 {}
T {PMOS 8u/0.3u: 50 uA each at 0.65 V (ss), short L keeps pbias fast; two in parallel give 100 uA} 130 1495 0 0 0.2 0.2 {}
T {buffer bias diode, 100 uA, on nbias in the start window only} 580 1520 0 0 0.2 0.2 {}
T {the PMOS diode's flicker noise put 29 to 41 nV/rtHz on nbias at 1 MHz, which moves the frequency through the buffer's input capacitance} 1030 1445 0 0 0.2 0.2 {}
T {in the start window nbias takes the diode and its current directly, so the buffer settles as before; after it, the filter cap} 1030 1470 0 0 0.2 0.2 {}
T {a diode on nbias behind a series switch settled in 11 ns at ss, since the switch's resistance sits between the current and the buffer's gates} 1030 1495 0 0 0.2 0.2 {}
T {after the window the current goes to a dump diode, so that no switch on nbias sees more than a few mV} 1030 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1800 0 0 {name=MNWN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1770 0 0 {name=l379 lab=nbias_early}
C {lab_pin.sym} 1030 1800 0 0 {name=l380 lab=late}
C {lab_pin.sym} 1070 1830 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1070 1800 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1750 0 0 {name=MNWP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1720 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 1030 1750 0 0 {name=l384 lab=late}
C {lab_pin.sym} 1070 1780 0 0 {name=l385 lab=nbias_early}
C {lab_pin.sym} 1070 1750 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNLN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l387 lab=nbias_late}
C {lab_pin.sym} 1180 1800 0 0 {name=l388 lab=nbias_early}
C {lab_pin.sym} 1220 1830 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=MNLP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 1180 1750 0 0 {name=l392 lab=nbias_early}
C {lab_pin.sym} 1220 1780 0 0 {name=l393 lab=nbias_late}
C {lab_pin.sym} 1220 1750 0 0 {name=l394 lab=vdd}
T {local inverters: the switches' gate charge on lateb, behind its weak inverter, slowed nbias by 5 ns at ss} 1030 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1600 0 0 {name=MNFN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1570 0 0 {name=l395 lab=buffer_feed}
C {lab_pin.sym} 1330 1600 0 0 {name=l396 lab=nbias_early}
C {lab_pin.sym} 1370 1630 0 0 {name=l397 lab=nbias}
C {lab_pin.sym} 1370 1600 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MNFP w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l399 lab=buffer_feed}
C {lab_pin.sym} 1480 1600 0 0 {name=l400 lab=nbias_late}
C {lab_pin.sym} 1520 1630 0 0 {name=l401 lab=nbias}
C {lab_pin.sym} 1520 1600 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1600 0 0 {name=MNBS w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1570 0 0 {name=l403 lab=buffer_source}
C {lab_pin.sym} 1630 1600 0 0 {name=l404 lab=nbias_early}
C {lab_pin.sym} 1670 1630 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1670 1600 0 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1800 0 0 {name=MNBT w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1770 0 0 {name=l407 lab=buffer_source}
C {lab_pin.sym} 1630 1800 0 0 {name=l408 lab=nbias_late}
C {lab_pin.sym} 1670 1830 0 0 {name=l409 lab=dump}
C {lab_pin.sym} 1670 1800 0 0 {name=l410 lab=vss}
T {MNBT lifts the diode's source to the dump level after the window: MNBS's leakage through the diode pulled nbias 25 mV down at ff and 85 C} 1630 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1950 0 0 {name=MNDN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1920 0 0 {name=l411 lab=buffer_feed}
C {lab_pin.sym} 1330 1950 0 0 {name=l412 lab=nbias_late}
C {lab_pin.sym} 1370 1980 0 0 {name=l413 lab=dump}
C {lab_pin.sym} 1370 1950 0 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1950 0 0 {name=MNDP w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1920 0 0 {name=l415 lab=buffer_feed}
C {lab_pin.sym} 1480 1950 0 0 {name=l416 lab=nbias_early}
C {lab_pin.sym} 1520 1980 0 0 {name=l417 lab=dump}
C {lab_pin.sym} 1520 1950 0 0 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1950 0 0 {name=MND w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1920 0 0 {name=l419 lab=dump}
C {lab_pin.sym} 1630 1950 0 0 {name=l420 lab=dump}
C {lab_pin.sym} 1670 1980 0 0 {name=l421 lab=dump_source}
C {lab_pin.sym} 1670 1950 0 0 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1950 0 0 {name=MNDS w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1920 0 0 {name=l423 lab=dump_source}
C {lab_pin.sym} 1780 1950 0 0 {name=l424 lab=vdd}
C {lab_pin.sym} 1820 1980 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 1820 1950 0 0 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPM3 w=8u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 1780 1600 0 0 {name=l428 lab=pbias}
C {lab_pin.sym} 1820 1630 0 0 {name=l429 lab=filter_diode}
C {lab_pin.sym} 1820 1600 0 0 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1600 0 0 {name=MNF w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1570 0 0 {name=l431 lab=filter_diode}
C {lab_pin.sym} 1930 1600 0 0 {name=l432 lab=filter_diode}
C {lab_pin.sym} 1970 1630 0 0 {name=l433 lab=filter_source}
C {lab_pin.sym} 1970 1600 0 0 {name=l434 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MNFS w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l435 lab=filter_source}
C {lab_pin.sym} 2080 1600 0 0 {name=l436 lab=vdd}
C {lab_pin.sym} 2120 1630 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l438 lab=vss}
T {each diode has a source switch like MNBS, so that the three sit at one level} 1930 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2250 1600 0 0 {name=RNF w=0.5e-6 l=735e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 1570 0 0 {name=l439 lab=filter_diode}
C {lab_pin.sym} 2250 1630 0 0 {name=l440 lab=nbias_filtered}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=CNF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l441 lab=nbias_filtered}
C {lab_pin.sym} 2400 1630 0 0 {name=l442 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1600 0 0 {name=MNS2N w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 1570 0 0 {name=l443 lab=nbias_filtered}
C {lab_pin.sym} 2530 1600 0 0 {name=l444 lab=nbias_late}
C {lab_pin.sym} 2570 1630 0 0 {name=l445 lab=nbias}
C {lab_pin.sym} 2570 1600 0 0 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MNS2P w=64u l=0.13u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 0 {name=l447 lab=nbias_filtered}
C {lab_pin.sym} 2680 1600 0 0 {name=l448 lab=nbias_early}
C {lab_pin.sym} 2720 1630 0 0 {name=l449 lab=nbias}
C {lab_pin.sym} 2720 1600 0 0 {name=l450 lab=vdd}
T {16u/64u: this switch's channel noise sits in series with the filter cap, 4.7 nV/rtHz at ss and -40 C} 2530 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPU2 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l452 lab=vss}
C {lab_pin.sym} 20 1830 0 0 {name=l453 lab=pcn}
C {lab_pin.sym} 20 1800 0 0 {name=l454 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1800 0 0 {name=MSE2 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1770 0 0 {name=l455 lab=pcn}
C {lab_pin.sym} 130 1800 0 0 {name=l456 lab=nbias}
C {lab_pin.sym} 170 1830 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 170 1800 0 0 {name=l458 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MPC2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l459 lab=enbuf}
C {lab_pin.sym} 280 1800 0 0 {name=l460 lab=pcn}
C {lab_pin.sym} 320 1830 0 0 {name=l461 lab=nbias}
C {lab_pin.sym} 320 1800 0 0 {name=l462 lab=vss}
T {sense 0.5u/1u: a few uA at final nbias, so the precharge ends below it} 130 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l463 lab=srcp}
C {lab_pin.sym} 0 2030 0 0 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2000 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 1970 0 0 {name=l465 lab=srcn}
C {lab_pin.sym} 150 2030 0 0 {name=l466 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2000 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l467 lab=bias}
C {lab_pin.sym} 300 2030 0 0 {name=l468 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2000 0 0 {name=C4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 450 1970 0 0 {name=l469 lab=line}
C {lab_pin.sym} 450 2030 0 0 {name=l470 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l471 lab=pbias}
C {lab_pin.sym} 600 2030 0 0 {name=l472 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2000 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 1970 0 0 {name=l473 lab=nbias}
C {lab_pin.sym} 750 2030 0 0 {name=l474 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2000 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l475 lab=filter_diode}
C {lab_pin.sym} 900 2030 0 0 {name=l476 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2000 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 1970 0 0 {name=l477 lab=slow}
C {lab_pin.sym} 1050 2030 0 0 {name=l478 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l479 lab=lateb}
C {lab_pin.sym} 1200 2030 0 0 {name=l480 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2000 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1350 1970 0 0 {name=l481 lab=trigger}
C {lab_pin.sym} 1350 2030 0 0 {name=l482 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l483 lab=triggerb}
C {lab_pin.sym} 1500 2030 0 0 {name=l484 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 2000 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1650 1970 0 0 {name=l485 lab=late}
C {lab_pin.sym} 1650 2030 0 0 {name=l486 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l487 lab=lateb_fast}
C {lab_pin.sym} 1800 2030 0 0 {name=l488 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 2000 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1950 1970 0 0 {name=l489 lab=late_delayed}
C {lab_pin.sym} 1950 2030 0 0 {name=l490 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2000 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l491 lab=window}
C {lab_pin.sym} 2100 2030 0 0 {name=l492 lab=vss}
T {wire loads} 0 2060 0 0 0.2 0.2 {}
