v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=dp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=dn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=qp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=qn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=ckt}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=ckh}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=nbias}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=qp}
T {700 Ohm: 460 mVpp out at 10 GHz; 0.5 um wide, a quarter of a 1 um strip's capacitance} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -300 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=track}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
T {12u: tracks in half a 10 GHz period into the next stage's gate and 10 fF} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=track}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 780 -150 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 820 -120 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 820 -150 0 0 {name=l16 lab=vss}
T {8u: holds against the track pair's leftover current; 7u lost division at 8.5 GHz} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 1180 -150 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 1220 -120 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 1220 -150 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=track}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=ckt}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=vss}
T {8u: steers the 1 mA tail on the clock buffer's 0.38 Vpp at 10 GHz} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=ckh}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M7 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 620 180 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=vss}
T {40u: 20 times the bias diode, wide for the 0.17 V left on its drain at tt} 660 130 0 0 0.2 0.2 {}
