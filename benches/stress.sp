stress: largest voltage across each kind of device at the highest code, band 0, both window ends, in and after the start window
.include macro.spice
.param band=0 amp=15 vtune_level=0.2 window_open=0

* The DC point ends the start window; the timer node held at 0 V keeps it open instead.
.ic v(xdut.tankp)={vdd+0.01} v(xdut.tankn)={vdd-0.01} v(xdut.xtail.slow)={window_open > 0 ? 0 : vdd}

.control
set num_threads=1
let supply = @vdd[dc]
let worst = vector(5) * 0
let runs = 0

* band 0 leaves every bank switch off, the state in which its drain follows the tank furthest
let tunes = vector(4)
let tunes[0] = 0.2
let tunes[1] = supply - 0.2
let tunes[2] = 0.2
let tunes[3] = supply - 0.2
let states = vector(4) * 0
let states[2] = 1
let states[3] = 1
let point = 0
while const.point lt 4
  let level = const.tunes[const.point]
  let open = const.states[const.point]
  alterparam vtune_level = $&level
  alterparam window_open = $&open
  reset
  save xdut.xtail.late xdut.tankp xdut.tankn xdut.srcp xdut.srcn vtune xdut.vbank band0 xdut.xcore.xvaractor_gatep_low xdut.xcore.xvaractor_gaten_low xdut.xcore.xvaractor_gatep_high xdut.xcore.xvaractor_gaten_high xdut.xcore.xbank_a0 xdut.xcore.xbank_b0 xdut.xtail.line xdut.xtail.sbp vdd
  tran 2p 10n 0 2p
  let tankp = v(xdut.tankp)
  let tankn = v(xdut.tankn)
  let srcp = v(xdut.srcp)
  let a0 = v(xdut.xcore.xbank_a0)
  let b0 = v(xdut.xcore.xbank_b0)
  let gate0 = v(band0)
  let level = v(xdut.vbank)
  let tune = v(vtune)

  * pair: gate (the other tank node) against drain and source, and drain against source
  let x = abs(tankp - tankn)
  let pair = x
  let x = abs(tankp - srcp)
  let pair = pair * (pair ge x) + x * (x gt pair)
  let x = abs(tankn - srcp)
  let pair = pair * (pair ge x) + x * (x gt pair)

  * drain to bulk is a junction, not oxide, and rides on vdd with the tank, so it is printed and not judged
  let junction = abs(tankp)

  * bank switch off: drain and source against the grounded gate and each other; its pull-up across vbank
  let x = abs(a0 - gate0)
  let bank = x
  let x = abs(b0 - gate0)
  let bank = bank * (bank ge x) + x * (x gt bank)
  let x = abs(a0 - b0)
  let bank = bank * (bank ge x) + x * (x gt bank)
  let x = abs(a0 - level)
  let bank = bank * (bank ge x) + x * (x gt bank)

  * varactor: gate against its channel, source, drain and bulk, all on vtune
  let x = abs(v(xdut.xcore.xvaractor_gatep_low) - tune)
  let varactor = x
  let x = abs(v(xdut.xcore.xvaractor_gaten_low) - tune)
  let varactor = varactor * (varactor ge x) + x * (x gt varactor)
  let x = abs(v(xdut.xcore.xvaractor_gatep_high) - tune)
  let varactor = varactor * (varactor ge x) + x * (x gt varactor)
  let x = abs(v(xdut.xcore.xvaractor_gaten_high) - tune)
  let varactor = varactor * (varactor ge x) + x * (x gt varactor)

  * tail: drain on the source node against gate and source
  let x = abs(srcp - v(xdut.xtail.line))
  let tail = x
  let x = abs(srcp - v(xdut.xtail.sbp))
  let tail = tail * (tail ge x) + x * (x gt tail)

  let tank_pp = -1
  let late = -1
  meas tran tank_pp pp tankp from=8n to=10n
  meas tran late avg v(xdut.xtail.late) from=0 to=10n
  let late_wanted = (1 - const.states[const.point]) * supply
  if tank_pp gt 0.1 and abs(late - late_wanted) lt 0.1
    let pair_max = -1
    let bank_max = -1
    let varactor_max = -1
    let tail_max = -1
    let junction_max = -1
    meas tran pair_max max pair from=6n to=10n
    meas tran bank_max max bank from=6n to=10n
    meas tran varactor_max max varactor from=6n to=10n
    meas tran tail_max max tail from=6n to=10n
    meas tran junction_max max junction from=6n to=10n
    let tank_mvpp = 2000 * tank_pp
    let shown = const.tunes[const.point]
    let shown_state = const.states[const.point]
    echo "window $&shown_state, vtune $&shown V: tank $&tank_mvpp mVpp, pair $&pair_max V, bank $&bank_max V, varactor $&varactor_max V, tail $&tail_max V"
    if pair_max gt const.worst[0]
      let const.worst[0] = pair_max
    end
    if bank_max gt const.worst[1]
      let const.worst[1] = bank_max
    end
    if varactor_max gt const.worst[2]
      let const.worst[2] = varactor_max
    end
    if tail_max gt const.worst[3]
      let const.worst[3] = tail_max
    end
    if junction_max gt const.worst[4]
      let const.worst[4] = junction_max
    end
    let const.runs = const.runs + 1
  end
  let const.point = const.point + 1
end

setplot const
if runs eq 4
  let pair_v = worst[0]
  let bank_v = worst[1]
  let varactor_v = worst[2]
  let tail_v = worst[3]
  let junction_v = worst[4]
  echo "pair_v = $&pair_v"
  echo "bank_v = $&bank_v"
  echo "varactor_v = $&varactor_v"
  echo "tail_v = $&tail_v"
  echo "junction_v = $&junction_v"
  echo "max_v = $&pair_v"
  echo "max_v = $&bank_v"
  echo "max_v = $&varactor_v"
  echo "max_v = $&tail_v"
end
.endc
.end
