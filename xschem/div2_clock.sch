v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=nbias}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=R1 w=0.5e-6 l=43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=outp}
T {600 Ohm: clock gates near 0.97 V at tt, 0.38 Vpp at 10 GHz from 0.43 Vpp at the pins} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -300 0 0 {name=R2 w=0.5e-6 l=43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=common}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
T {8u / 0.13u: the one input gate a side that the macro's next stage allows} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=common}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=common}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
T {28u: 14 times the bias diode, 0.7 mA} 260 -20 0 0 0.2 0.2 {}
