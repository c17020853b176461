pushing: frequency against supply at fixed codes and vtune
.include macro.spice
.param band=3 amp=8 vtune_level=0.6

* Start the tank 20 mV apart about the supply being run, tank_level: a tank held about the nominal vdd steps
* its common mode at the release, which moves the varactors' gate levels, behind their 5 kHz filters, for the
* whole run.
.param tank_level={vdd}
.ic v(xdut.tankp)={tank_level+0.01} v(xdut.tankn)={tank_level-0.01}

.control
set num_threads=1
save outp outn
let nominal = @vdd[dc]
let frequencies = vector(2)
let index = 0

foreach offset -0.05 0.05
  let level = const.nominal + $offset
  alterparam tank_level = $&level
  reset
  alter vdd dc = $&level
  tran 1p 12n 0 1p
  let out = v(outp) - v(outn)
  let first = -1
  let last = -1
  meas tran first when out=0 rise=80
  meas tran last when out=0 rise=110
  if first gt 0 and last gt first
    let const.frequencies[const.index] = 30 / (last - first)
  end
  let const.index = const.index + 1
end

setplot const
if frequencies[0] gt 0 and frequencies[1] gt 0
  let mhz_per_v = abs(frequencies[1] - frequencies[0]) / 0.1 / 1e6
  echo "mhz_per_v = $&mhz_per_v"
end
.endc
.end
