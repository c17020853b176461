bandcap: small-signal tank capacitance of the core at each band code
.include surroundings.spice
.include ../cells/vco_core.spice

vdd vdd 0 {vdd}
xreference iref vdd 0 reference

ven en_drive 0 {vdd}
ren en_drive en 1k
vtune vtune_drive 0 {vdd/2}
rtune vtune_drive vtune 1k
vamp3 amp3_drive 0 {vdd}
ramp3 amp3_drive amp3 1k
vamp2 amp2_drive 0 0
ramp2 amp2_drive amp2 1k
vamp1 amp1_drive 0 0
ramp1 amp1_drive amp1 1k
vamp0 amp0_drive 0 0
ramp0 amp0_drive amp0 1k
vband2 band2_drive 0 0
rband2 band2_drive band2 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 1k

* tank nodes held at vdd, as the inductor's centre tap holds them, and driven differentially
vtankp tankp vdd dc 0 ac 0.5
vtankn tankn vdd dc 0 ac -0.5
xcore tankp tankn srcp srcn vtune band2 band1 band0 vbank gate_low gate_high vdd 0 vco_core
xgatebias bias gate_low gate_high 0 vco_gatebias
xtail iref en amp3 amp2 amp1 amp0 band2 band1 srcp srcn nbias bias vdd 0 vco_tail
xbuffer tankp tankn outp outn nbias vdd 0 en vbank vco_buffer
xnext outp outn vdd 0 next_stage

.control
set num_threads=1
let supply = @vdd[dc]
let capacities = vector(8)
let code = 0

* one run is one die, so every code is measured on the same mismatch draw
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let level2 = $bit2 * const.supply
      let level1 = $bit1 * const.supply
      let level0 = $bit0 * const.supply
      alter vband2 dc = $&level2
      alter vband1 dc = $&level1
      alter vband0 dc = $&level0
      ac lin 1 10g 10g
      * a tank node sees twice the differential capacitance
      let node_capacity = 2 * imag(-i(vtankp)) / (2 * pi * 10e9)
      let const.capacities[const.code] = node_capacity
      let const.code = const.code + 1
    end
  end
end

setplot const
let steps = capacities[1,7] - capacities[0,6]
let mean_step = (capacities[7] - capacities[0]) / 7
print capacities steps
if mean_step gt 0
  let step_min_ratio = vecmin(steps) / mean_step
  let step_max_ratio = vecmax(steps) / mean_step
  let cstep_ff = mean_step * 1e15
  echo "step_min_ratio = $&step_min_ratio"
  echo "step_max_ratio = $&step_max_ratio"
  echo "cstep_ff = $&cstep_ff"
end
.endc
.end
