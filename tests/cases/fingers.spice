* fingers, written for the tests of layout/merge_fingers.py
.subckt fingers a b g1 g2 c z vss
X0 a g1 b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 b g1 a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
+ pre_layout=0
X2 a g1 b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 a g2 b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 c g2 c c sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X5 c g2 c c sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X6 c g2 c c sg13_lv_pmos ad=0.38p pd=2.38u as=4.6p ps=31.2u w=2u l=0.5u pre_layout=0
X7 z g1 a vss sg13_lv_nmos ad=0 pd=0 as=1.2p ps=6.6u w=3u l=0.5u pre_layout=0
X8 z g1 a vss sg13_lv_nmos ad=0 pd=0 as=1.2p ps=6.6u w=3u l=0.5u pre_layout=0
X9 a b vss rppd l=6u w=1u
Cw0 a b 4.5e-15
Rfloat0 net_1 0 1e15
.ends fingers
