vco_buffer bench: the buffer alone between a 700 mVpp tank signal and the next stage, in and after the start window
.include surroundings.spice
.param window_open=0
vdd vdd 0 {vdd}
* next stage on its own supply so idd_ma is the buffer's alone
vddl vddl 0 {vdd}

* nbias from the tail cell at code 8, on a supply of its own, fed by the host's reference; the DC point ends
* the start window, and the timer node held at 0 V keeps it open
vtail vtail 0 {vdd}
vhost host 0 {vdd}
xreference iref host 0 reference
xtail iref en vtail 0 0 0 0 0 srcp srcn nbias bias vtail 0 vco_tail
xgatebias bias gate_low gate_high 0 vco_gatebias
vsrcp srcp 0 0.7
vsrcn srcn 0 0.7
.ic v(xtail.slow)={window_open > 0 ? 0 : vdd}

* tank drive, 700 mVpp differential around vdd
vsp tankp 0 dc {vdd} sin({vdd} 0.175 10g 0 0 0)
vsn tankn 0 dc {vdd} sin({vdd} 0.175 10g 0 0 180)
rsp tankp inp 50
rsn tankn inn 50

ven en_drive 0 {vdd}
ren en_drive en 1k

xdut inp inn outp outn nbias vdd 0 en vcm vco_buffer

xnext outp outn vddl 0 next_stage

.control
set num_threads=1
let headroom = vector(2)
let late_levels = vector(2)
let state = 0
while const.state lt 2
  let open = const.state
  alterparam window_open = $&open
  reset
  save inp inn outp outn xdut.gp xdut.gn vdd#branch xtail.late
  tran 1p 3n 0 1p

  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  * pair drain minus gate; plus 0.4 V it is positive while saturated with a 0.4 V threshold
  let dg = min(v(outn) - v(xdut.gp), v(outp) - v(xdut.gn))
  let idd = -i(vdd)

  let vin_pp = -1
  let vout_pp = -1
  let dg_min = -1e3
  let idd_avg = -1
  let late = -1
  meas tran vin_pp pp vin from=2.5n to=3n
  meas tran vout_pp pp vout from=2.5n to=3n
  meas tran dg_min min dg from=2.5n to=3n
  meas tran idd_avg avg idd from=2.5n to=3n
  meas tran late avg v(xtail.late) from=0 to=3n
  let const.late_levels[const.state] = late

  * a window past the end of the run measures zero rather than failing
  let reached = time[length(time) - 1] gt 2.99e-9

  if reached and dg_min gt -1e2
    let const.headroom[const.state] = (dg_min + 0.4) * 1000
    let shown = (dg_min + 0.4) * 1000
    echo "window $&open: headroom $&shown mV"
  else
    let const.headroom[const.state] = -1e3
  end

  * gain and current after the window, the state that the part keeps
  if const.state eq 0
    if reached and vin_pp gt 0 and vout_pp gt 0
      let gain = vout_pp / vin_pp
      let out_mvpp = vout_pp * 1000
      echo "gain = $&gain"
      echo "out_mvpp = $&out_mvpp"
    end
    if reached and idd_avg gt 0
      let idd_ma = idd_avg * 1000
      echo "idd_ma = $&idd_ma"
    end
  end
  let const.state = const.state + 1
end

setplot const
let supply = @vdd[dc]
if late_levels[0] gt 0.9 * supply and late_levels[1] lt 0.1 * supply and headroom[0] gt -1e2 and headroom[1] gt -1e2
  let headroom_mv = vecmin(headroom)
  echo "headroom_mv = $&headroom_mv"
end
.endc
.end
