* Tank admittance at 10 GHz over band and vtune, the inductor alone, and the tails' current at each code.
* Included after macro.spice by the model bench, which sets vdd and the temperature.

* current into tankp out of tankn
iprobe xdut.tankn xdut.tankp dc 0 ac 1

* inductor copy
vcoilp coilp vdd dc 0 ac 0.5
vcoiln coiln vdd dc 0 ac -0.5
xcoil coilp coiln vdd tank_inductor

* Tail copy with its own host reference: both sources on one supply, held at the macro's DC source level,
* whose current a sense source reads.
.param tail_code=8
.param tail3={floor(tail_code/8)} tail2={floor(tail_code/4)-2*floor(tail_code/8)}
.param tail1={floor(tail_code/2)-2*floor(tail_code/4)} tail0={tail_code-2*floor(tail_code/2)}
xtailreference tailiref host 0 reference
xcopytail tailiref vdd copyamp3 copyamp2 copyamp1 copyamp0 tailsum tailsum copytailnbias copytailbias vdd 0 vco_tail
vcopyamp3 copyamp3 0 {vdd*tail3}
vcopyamp2 copyamp2 0 {vdd*tail2}
vcopyamp1 copyamp1 0 {vdd*tail1}
vcopyamp0 copyamp0 0 {vdd*tail0}
vsense tailsum 0 0.7
xcopytailload copytailnbias copytailnbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

.control
set num_threads=1
let supply = @vdd[dc]
let source = 0
let code = 0
let band = 0
let point = 0
let level = 0
let step = 0
let middle = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
echo "supply_v = $&supply"

* inductor at 10 GHz
op
let const.source = v(xdut.srcp)
let source_v = const.source
echo "source_v = $&source_v"
ac lin 1 10g 10g
let coil_z = 1 / (-i(vcoilp))
let coil_ohm = real(coil_z)
let coil_nh = imag(coil_z) / (2 * pi * 10e9) * 1e9
echo "coil_ohm = $&coil_ohm"
echo "coil_nh = $&coil_nh"
let gate_ratio = (abs(v(xdut.xcore.xvaractor_gatep_low)) + abs(v(xdut.xcore.xvaractor_gatep_high))) / abs(v(xdut.tankp) - v(xdut.tankn))
echo "gate_ratio = $&gate_ratio"

* Tails at each code, sources at the macro's DC level at code 8. The loops alter the sources in place,
* since a reset parses the whole extracted core again.
setplot const
alter vsense dc = $&source
while code lt 16
  setplot const
  let bit3 = supply * floor(code / 8)
  let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit0 = supply * (code - 2 * floor(code / 2))
  alter vcopyamp3 dc = $&bit3
  alter vcopyamp2 dc = $&bit2
  alter vcopyamp1 dc = $&bit1
  alter vcopyamp0 dc = $&bit0
  op
  let tail_ma = -i(vsense) * 1000 / 2
  echo "tail code $&code: tail_ma = $&tail_ma"
  let const.code = const.code + 1
end

* Tank capacitance at the DC point, where the pair still adds its small-signal reactance: band 3 over the
* whole vtune pin range, since a swinging varactor averages its curve beyond the window's ends, then each band
* at the window's middle. The band steps don't move with vtune (0.01 fF over the window at tt).
let step = (supply - 0.4) / 8
let point = -2
while point le 10
  setplot const
  let level = 0.2 + point * step
  alter vtune dc = $&level
  ac lin 1 10g 10g
  let rest = 1 / (v(xdut.tankp) - v(xdut.tankn)) + i(vcoilp)
  let tank_ff = imag(rest) / (2 * pi * 10e9) * 1e15
  echo "band 3 vtune $&level: tank_ff = $&tank_ff"
  let const.point = const.point + 1
end
let middle = supply / 2
alter vtune dc = $&middle
while band lt 8
  setplot const
  let bit2 = supply * floor(band / 4)
  let bit1 = supply * (floor(band / 2) - 2 * floor(band / 4))
  let bit0 = supply * (band - 2 * floor(band / 2))
  alter vband2 dc = $&bit2
  alter vband1 dc = $&bit1
  alter vband0 dc = $&bit0
  ac lin 1 10g 10g
  let rest = 1 / (v(xdut.tankp) - v(xdut.tankn)) + i(vcoilp)
  let tank_ff = imag(rest) / (2 * pi * 10e9) * 1e15
  let tank_ms = real(rest) * 1000
  echo "band $&band vtune middle: tank_ff = $&tank_ff tank_ms = $&tank_ms"
  let const.band = const.band + 1
end
.endc
