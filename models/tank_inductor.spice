* tank_inductor: lumped differential inductor with centre tap

.subckt tank_inductor p n ct
.param inductance=0.435n quality=15 frequency_q=10g coupling=0.5
.param half_inductance={inductance/(2*(1+coupling))}
.param half_resistance={2*3.14159265*frequency_q*inductance/quality/2}

* both halves dotted in the direction of differential current, so their coupling aids
lp p ap {half_inductance}
rp ap ct r={half_resistance} tc1=1.7e-3
rn ct an r={half_resistance} tc1=1.7e-3
ln an n {half_inductance}
kpn lp ln {coupling}
.ends tank_inductor
