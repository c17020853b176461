v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=en}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=nbias}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {minimum inverter: en_div is static} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {switch 2u / 4u: a few mV at 50 uA; opens the host's path with en_div low} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 420 -120 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 420 -150 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {2u: 50 uA at the tails' current density} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {holds nbias at ground with en_div low} 1260 -20 0 0 0.2 0.2 {}
