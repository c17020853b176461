* Tank admittance at 10 GHz over band and vtune, the inductor alone, and the tails' current at each code.
* The model bench runs it in two parts: the tank part after macro.spice without the tail part's lines, and the
* tail part alone after surroundings.spice, with its sources at the macro's DC level from the tank part. With
* the tail copy beside the macro most of the tank's operating points failed gmin stepping and fell back to
* source stepping, which doubled the deck's time. The bench sets vdd and the temperature.
.param tank_part=1 tail_part=1 tail_source=0.7
.csparam tank_part={tank_part}
.csparam tail_part={tail_part}
.csparam tail_source={tail_source}

* Tank part. The start window's timer at its end state, where it sits at DC, which spares the tank's
* operating points most of their fallbacks to source stepping.
.nodeset v(xdut.xtail.slow)={vdd} v(xdut.xtail.late)={vdd} v(xdut.xtail.lateb)=0

* current into tankp out of tankn
iprobe xdut.tankn xdut.tankp dc 0 ac 1

* inductor copy
vcoilp coilp vdd dc 0 ac 0.5
vcoiln coiln vdd dc 0 ac -0.5
xcoil coilp coiln vdd tank_inductor
* end of tank part

* Tail part: a tail copy with its own host reference, both sources on one supply held at the macro's DC
* source level, whose current a sense source reads. Its code pins decode the level of vtailcode, so that one
* DC sweep steps through the codes.
vdd vdd 0 {vdd}
vhost host 0 {vdd}
xtailreference tailiref host 0 reference
* bands 0 to 5: the band units stay cut, and the model bench stops on a part in band 6 or 7
xcopytail tailiref vdd copyamp3 copyamp2 copyamp1 copyamp0 0 0 tailsum tailsum copytailnbias copytailbias vdd 0 vco_tail
vtailcode tailcode 0 8
bcopyamp3 copyamp3 0 v = {vdd} * floor((v(tailcode) + 0.5) / 8)
bcopyamp2 copyamp2 0 v = {vdd} * (floor((v(tailcode) + 0.5) / 4) - 2 * floor((v(tailcode) + 0.5) / 8))
bcopyamp1 copyamp1 0 v = {vdd} * (floor((v(tailcode) + 0.5) / 2) - 2 * floor((v(tailcode) + 0.5) / 4))
bcopyamp0 copyamp0 0 v = {vdd} * (floor(v(tailcode) + 0.5) - 2 * floor((v(tailcode) + 0.5) / 2))
vsense tailsum 0 0.7
* nbias drives gates only: a diode load fought the filtered line, and operating points fell back to
* source stepping
xcopytailload vdd copytailnbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
* end of tail part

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
let bit2 = 0
let bit1 = 0
let bit0 = 0
let current = 0
echo "supply_v = $&supply"

echo "tank_part = $&tank_part"
echo "tail_part = $&tail_part"
echo "tail_source = $&tail_source"

* Tails at each code, sources at the macro's DC level at code 8, in one DC sweep: sixteen operating points
* from scratch took half of this deck's time.
if tail_part gt 0
  alter vsense dc = $&tail_source
  dc vtailcode 0 15 1
  let tail_ma = -i(vsense) * 1000 / 2
  let codes = length(tail_ma)
  while code lt codes
    let current = tail_ma[code]
    echo "tail code $&code: tail_ma = $&current"
    let code = code + 1
  end
  setplot const
end

if tank_part gt 0
  op
  let const.source = v(xdut.srcp)
  let source_v = const.source
  echo "source_v = $&source_v"

  * inductor at 10 GHz
  ac lin 1 10g 10g
  let coil_z = 1 / (-i(vcoilp))
  let coil_ohm = real(coil_z)
  let coil_nh = imag(coil_z) / (2 * pi * 10e9) * 1e9
  echo "coil_ohm = $&coil_ohm"
  echo "coil_nh = $&coil_nh"
  let gate_ratio = (abs(v(xdut.xcore.xvaractor_gatep_low)) + abs(v(xdut.xcore.xvaractor_gatep_high))) / abs(v(xdut.tankp) - v(xdut.tankn))
  echo "gate_ratio = $&gate_ratio"

  * Tank capacitance at the DC point, where the pair still adds its small-signal reactance: band 3 over the
  * whole vtune pin range, since a swinging varactor averages its curve beyond the window's ends, then each band
  * at the window's middle but band 3, whose middle is the curve's fifth point. The band steps don't move with
  * vtune (0.01 fF over the window at tt).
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
    if band ne 3
      ac lin 1 10g 10g
      let rest = 1 / (v(xdut.tankp) - v(xdut.tankn)) + i(vcoilp)
      let tank_ff = imag(rest) / (2 * pi * 10e9) * 1e15
      let tank_ms = real(rest) * 1000
      echo "band $&band vtune middle: tank_ff = $&tank_ff tank_ms = $&tank_ms"
    end
    let const.band = const.band + 1
  end
end
.endc
