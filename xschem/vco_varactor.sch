v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactors: 3 units of 16 um / 0.5 um a side, for a window near 6 % of f: the band step, drift and margins need no more, and a smaller slope lowers the FM noise. L = 0.5 um quarters the channel resistance of 1 um at the same gate area} 0 -200 0 0 0.3 0.3 {}
T {Coupling caps 28 um square, 1.2 pF, so the gates sit at vss and not at the tank's vdd} 0 -170 0 0 0.3 0.3 {}
T {Gate bias rppd 0.5 um x 6 um, about 3 kOhm. Its 4kTR reaches the gate unfiltered at 1 MHz and tunes through half the tuning slope;} 0 -160 0 0 0.3 0.3 {}
T {3 kOhm halves that noise power against 6 kOhm; the loss it adds is part of the noise bench's tank conductance} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gatep}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=tankn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=gaten}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vtune}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gatep}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vtune}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vtune}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gatep}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vtune}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=vtune}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=gaten}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=vtune}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=gaten}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=vtune}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M5 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l31 lab=vtune}
C {lab_pin.sym} 480 0 0 0 {name=l32 lab=gatep}
C {lab_pin.sym} 520 30 0 0 {name=l33 lab=vtune}
C {lab_pin.sym} 520 0 0 0 {name=l34 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M6 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l35 lab=vtune}
C {lab_pin.sym} 480 200 0 0 {name=l36 lab=gaten}
C {lab_pin.sym} 520 230 0 0 {name=l37 lab=vtune}
C {lab_pin.sym} 520 200 0 0 {name=l38 lab=vtune}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=gatep}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R2 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l23 lab=gaten}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=tankp}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=tankn}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=vtune}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=vss}
