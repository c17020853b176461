* Bench surroundings of the macro: its reference current and the next stage

* Host reference: a PMOS mirror that sources 50 uA into iref and stops near vdd when the path is cut.
* 16 um wide, so it holds 50 uA within 2 % from 1.08 to 1.32 V with the pin near 0.75 V; its drain capacitance
* slows the tails after enable, since the pin rises to vdd while en is low, so it is no wider.
.param reference_current=50u
.subckt reference iref vdd vss
ireference gate vss {reference_current}
xdiode gate gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xmirror iref gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4
.ends reference

* Next stage: a CML input pair, one 8 um / 0.13 um gate on each output, and 10 fF of wire
.subckt next_stage inp inn vdd vss
xwirep inp vss cparasitic c=10f
xwiren inn vss cparasitic c=10f
xinputp drainp inp common vss sg13_lv_nmos w=8u l=0.13u ng=4
xinputn drainn inn common vss sg13_lv_nmos w=8u l=0.13u ng=4
xloadp vdd drainp vss rsil w=2u l=48u b=0
xloadn vdd drainn vss rsil w=2u l=48u b=0
itail common vss 1m
.ends next_stage
