* vco_core: pair, varactors and band bank; the drawn core

.subckt vco_core tankp tankn srcp srcn vtune band2 band1 band0 vbank gate_low gate_high vdd vss
xpair tankp tankn srcp srcn vss vco_pair
xvaractor tankp tankn vtune gate_low gate_high vss vco_varactor
xbank tankp tankn band2 band1 band0 vbank vdd vss vco_bank
.ends vco_core
