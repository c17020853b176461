corecap: tank capacitance balance of the drawn core alone at bands 0 and 7
.include ../cells/vco_core.spice

vdd vdd 0 {vdd}
vbank vbank_drive 0 0.9
rbank vbank_drive vbank 1k
vtune vtune_drive 0 {vdd/2}
rtune vtune_drive vtune 1k
vband2 band2_drive 0 0
rband2 band2_drive band2 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 1k
vgate_low gate_low_drive 0 0.05
rgate_low gate_low_drive gate_low 1k
vgate_high gate_high_drive 0 0.3
rgate_high gate_high_drive gate_high 1k

* tails as ideal sinks
isrcp srcp 0 0.8m
isrcn srcn 0 0.8m

* both tank nodes at vdd; one carries the AC signal while the other is AC ground
vtankp tankp vdd dc 0 ac 1
vtankn tankn vdd dc 0 ac 0
xcore tankp tankn srcp srcn vtune band2 band1 band0 vbank gate_low gate_high vdd 0 vco_core

.control
set num_threads=1
let supply = @vdd[dc]
let omega = 2 * pi * 10e9
let capacities = vector(4) * 0 - 1
let index = 0

foreach band 0 7
  let level = $band / 7 * const.supply
  alter vband2 dc = $&level
  alter vband1 dc = $&level
  alter vband0 dc = $&level

  alter vtankp acmag = 1
  alter vtankn acmag = 0
  destroy all
  ac lin 1 10g 10g
  let const.capacities[const.index] = imag(-i(vtankp)) / const.omega
  let const.index = const.index + 1

  alter vtankp acmag = 0
  alter vtankn acmag = 1
  destroy all
  ac lin 1 10g 10g
  let const.capacities[const.index] = imag(-i(vtankn)) / const.omega
  let const.index = const.index + 1
end

setplot const
let tankp_low = capacities[0] * 1e15
let tankn_low = capacities[1] * 1e15
let tankp_high = capacities[2] * 1e15
let tankn_high = capacities[3] * 1e15
echo "band 0: tankp $&tankp_low fF, tankn $&tankn_low fF"
echo "band 7: tankp $&tankp_high fF, tankn $&tankn_high fF"
if vecmin(capacities) gt 0
  let low = 200 * abs(capacities[0] - capacities[1]) / (capacities[0] + capacities[1])
  let high = 200 * abs(capacities[2] - capacities[3]) / (capacities[2] + capacities[3])
  let imbalance_pct = low
  if high gt low
    let imbalance_pct = high
  end
  echo "imbalance_pct = $&imbalance_pct"
end
.endc
.end
