* portlotrim: the oscillator macro

.include vco_core.spice

.subckt portlotrim vdd vss iref en vtune band2 band1 band0 amp3 amp2 amp1 amp0 outp outn
xinductor tankp tankn vdd tank_inductor
xcore tankp tankn srcp srcn vtune band2 band1 band0 vbank gate_low gate_high vdd vss vco_core
xgatebias bias gate_low gate_high vss vco_gatebias
xtail iref en amp3 amp2 amp1 amp0 band2 band1 srcp srcn nbias bias vdd vss vco_tail
xbuffer tankp tankn outp outn nbias vdd vss en vbank vco_buffer
.ends portlotrim
