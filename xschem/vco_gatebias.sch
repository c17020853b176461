v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS diode under the tail's diode node, which iref holds and vdd does not move: gate_high sits one PMOS |Vgs| under one NMOS Vgs,} 0 -220 0 0 0.3 0.3 {}
T {so the level moves little with process and rises when hot, where the varactor's threshold falls} 0 -200 0 0 0.3 0.3 {}
T {1 um / 1 um diode and 1.9 MOhm divider, 0.2 uA from the tail's diode node: gate_high near 0.36 V and gate_low near 0.07 V at tt} 0 -180 0 0 0.3 0.3 {}
T {4 MOhm and 8 pF filter each level at 5 kHz: a level moves its group as vtune does, so at 1 MHz it must stay near 1 nV/rtHz} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=bias}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=top}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=top}
C {lab_pin.sym} 20 -100 0 0 {name=l10 lab=bias}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R1 w=0.5e-6 l=565e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l11 lab=top}
C {lab_pin.sym} 0 230 0 0 {name=l12 lab=tap_low}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R2 w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l13 lab=tap_low}
C {lab_pin.sym} 0 430 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R3 w=0.5e-6 l=1470e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=gate_high}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l17 lab=gate_high}
C {lab_pin.sym} 500 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=R4 w=0.5e-6 l=1470e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l19 lab=tap_low}
C {lab_pin.sym} 300 430 0 0 {name=l20 lab=gate_low}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C2 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l21 lab=gate_low}
C {lab_pin.sym} 500 430 0 0 {name=l22 lab=vss}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=bias}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gate_low}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=gate_high}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vss}
