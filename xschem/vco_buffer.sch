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
C {iopin.sym} -600 -260 0 0 {name=p8 lab=en}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vcm}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=R1 w=2e-6 l=48e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=outn}
T {170 ohm load, w=2u for 0.75 mA/um} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -300 0 0 {name=R2 w=2e-6 l=48e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
T {32u: gm for gain 0.6, low Vgs leaves the tail 0.14 V at ss; 4u fingers, 8 devices as drawn} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rsil.sym} 200 -60 0 0 {name=R3 w=1e-6 l=27.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 200 -30 0 0 {name=l14 lab=sn}
T {200 ohm degeneration: gain 0.6 at 10 GHz} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M3 l=0.5u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l15 lab=sp}
C {lab_pin.sym} -20 50 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 20 80 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l18 lab=vss}
T {60u L=0.5u in 6u fingers: 1.5 mA at tt; 2u fingers as the nbias diode's gave 1.3 mA and 30 devices as drawn} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M4 l=0.5u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 380 50 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 420 80 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -150 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -180 0 0 {name=l23 lab=gp}
C {lab_pin.sym} -300 -120 0 0 {name=l24 lab=inp}
T {216 fF: 85% coupling, 44 fF seen by the tank; bottom plate on the tank} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l25 lab=gn}
C {lab_pin.sym} 700 -120 0 0 {name=l26 lab=inn}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l27 lab=gp}
C {lab_pin.sym} -300 30 0 0 {name=l28 lab=vcm}
T {21 kohm: 40 MHz high-pass, light tank load} -260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 700 30 0 0 {name=l30 lab=vcm}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=R6 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -180 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1000 -120 0 0 {name=l32 lab=vcm}
T {10 kohm feed, 12 to 45 uA over corners} 1040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=vcm}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=vd}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vss}
T {two 3u diodes hold vcm near 0.93 V at any vdd} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l37 lab=vd}
C {lab_pin.sym} 980 100 0 0 {name=l38 lab=vd}
C {lab_pin.sym} 1020 130 0 0 {name=l39 lab=off}
C {lab_pin.sym} 1020 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 1000 280 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=off}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=vss}
T {3u switch: en low stops the vcm leg} 1240 80 0 0 0.2 0.2 {}
T {600 fF keeps vcm quiet} 1040 230 0 0 0.2 0.2 {}
