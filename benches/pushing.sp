pushing: frequency against supply at fixed codes and vtune
.include macro.spice
.param band=3 amp=8 vtune_level=0.6

.ic v(xdut.tankp)={vdd+0.01} v(xdut.tankn)={vdd-0.01}

.control
set num_threads=1
save outp outn
let nominal = @vdd[dc]
let frequencies = vector(2)
let index = 0

foreach offset -0.05 0.05
  let level = const.nominal + $offset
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
