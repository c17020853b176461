v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two groups a side, 24 um / 0.5 um each, gates biased at two levels: one group inverts low in the vtune window and the other high,} 0 -230 0 0 0.3 0.3 {}
T {which halves the steepest tuning slope that the FM noise scales with. gate_low above 0 V keeps the oxide under 1.32 V at the window top} 0 -210 0 0 0.3 0.3 {}
T {Coupling caps 14 um x 28 um, 0.6 pF a group} 0 -190 0 0 0.3 0.3 {}
T {Gate rppd 1 um x 6 um, about 1.5 kOhm: its 4kTR reaches the gate unfiltered at 1 MHz, so it is as short as the tank's Q allows} 0 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gatep_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vtune}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=gatep_low}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=vtune}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=gatep_low}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=gate_low}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=14e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=tankp}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=gatep_high}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l11 lab=vtune}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=gatep_high}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=vtune}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R2 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l15 lab=gatep_high}
C {lab_pin.sym} 400 230 0 0 {name=l16 lab=gate_high}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C3 model=cap_cmim w=14e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=tankn}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=gaten_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M3 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l19 lab=vtune}
C {lab_pin.sym} 180 400 0 0 {name=l20 lab=gaten_low}
C {lab_pin.sym} 220 430 0 0 {name=l21 lab=vtune}
C {lab_pin.sym} 220 400 0 0 {name=l22 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R3 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l23 lab=gaten_low}
C {lab_pin.sym} 400 430 0 0 {name=l24 lab=gate_low}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C4 model=cap_cmim w=14e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=tankn}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=gaten_high}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M4 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l27 lab=vtune}
C {lab_pin.sym} 180 600 0 0 {name=l28 lab=gaten_high}
C {lab_pin.sym} 220 630 0 0 {name=l29 lab=vtune}
C {lab_pin.sym} 220 600 0 0 {name=l30 lab=vtune}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R4 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l31 lab=gaten_high}
C {lab_pin.sym} 400 630 0 0 {name=l32 lab=gate_high}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=tankp}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=tankn}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=vtune}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=gate_low}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=gate_high}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vss}
