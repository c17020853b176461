v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair: 4 + 4 fingers of 30 um / 0.13 um, about 20 mS at 0.8 mA per side} 0 -200 0 0 0.3 0.3 {}
T {Cds 13.7 um square, 0.28 pF; Cs 27.7 um square, 1.15 pF; w (Cs + Cds) about 3 gm at code 15} 0 -170 0 0 0.3 0.3 {}
T {Separate finger instances, so the layout can interleave them and each draws its own mismatch} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=srcp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tankp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=tankn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=srcp}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tankp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=tankn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=srcp}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=tankp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=tankn}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=srcp}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=tankn}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=tankp}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=srcn}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M6 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=tankn}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=tankp}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=srcn}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M7 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=tankn}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=tankp}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=srcn}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M8 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=tankn}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=tankp}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=srcn}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=13.7e-6 l=13.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=tankp}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=srcp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=27.7e-6 l=27.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l35 lab=srcp}
C {lab_pin.sym} 900 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C3 model=cap_cmim w=13.7e-6 l=13.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=tankn}
C {lab_pin.sym} 800 230 0 0 {name=l38 lab=srcn}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C4 model=cap_cmim w=27.7e-6 l=27.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l39 lab=srcn}
C {lab_pin.sym} 900 230 0 0 {name=l40 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=tankp}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=tankn}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=srcp}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=srcn}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
