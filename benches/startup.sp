startup: enable edge and restarts at the smallest amplitude code, from noise, against the swing that the part keeps
.include macro.spice
.param band=3 amp=0 enable_delay=0 noise_scale=1 noise_sigma=0 kick_charge=0
.param enable_noise_delay={disable_time > 0 ? 1 : 0} enable_noise_sigma={disable_time > 0 ? 0 : noise_sigma*noise_scale}
.param restart_noise_delay={disable_time > 0 ? disable_delay + disable_time : 1}
.param restart_noise_sigma={disable_time > 0 ? noise_sigma*noise_scale : 0}
.param imbalance_at={disable_time > 0 ? disable_delay + disable_time + 2n : 3n}

* KLU's noise analysis returns no values (ngspice 45), so this deck takes the sparse solver
.options sparse

* differential noise of the tank, seeded, and a 2 fC imbalance as the tails turn on
itanknoise xdut.tankp xdut.tankn dc 0 trrandom(2 10p {enable_noise_delay} {enable_noise_sigma} 0)
iimbalance xdut.tankp xdut.tankn pwl(0 0 {imbalance_at} 0 {imbalance_at+10p} 20u {imbalance_at+110p} 20u {imbalance_at+120p} 0)

* The restarts take the same noise from a voltage source through 1 S: a delayed trrandom current source never
* starts its 10 ps breakpoints, and the solver then steps over the noise. Each source waits past the end of
* the other's runs, where it sets no breakpoints.
vrestartnoise restart_noise 0 dc 0 trrandom(2 10p {restart_noise_delay} {restart_noise_sigma} 0)
grestartnoise xdut.tankp xdut.tankn restart_noise 0 1
iprobe xdut.tankp xdut.tankn dc 0 ac 1

* the differential tank, on which a restart run stops
btank tank_sense 0 v=v(xdut.tankp)-v(xdut.tankn)

* kick that starts the kept swing's run near its final swing
ikick xdut.tankp xdut.tankn pwl(0 0 10p 0 20p {kick_charge/50p} 70p {kick_charge/50p} 80p 0)

.control
set num_threads=1
let kept = -1

* equivalent differential noise current of the enabled circuit at 10 GHz, before the enable is delayed
noise v(xdut.tankp, xdut.tankn) iprobe lin 1 10e9 10e9
let density = inoise_spectrum
* white samples every 10 ps carry this density up to 50 GHz
let sigma = density * sqrt(1 / (2 * 10e-12))
let density_pa = density * 1e12
echo "noise_pa_per_root_hz = $&density_pa"
alterparam noise_sigma = $&sigma

* The swing that the part keeps, from the enabled DC point, where the start window has ended. The enable edge
* below stays inside the window, whose settling amplifier holds the tails slightly apart from their final
* current, so its t90 and floor are taken against this swing.
alterparam kick_charge = 100f
reset
save xdut.tankp xdut.tankn
tran 2p 10n 0 2p
let tank = v(xdut.tankp) - v(xdut.tankn)
let kept_pp = -1
let kept_early = -1
let kept_late = -1
meas tran kept_pp pp tank from=8n to=10n
meas tran kept_early pp tank from=8n to=9n
meas tran kept_late pp tank from=9n to=10n
if kept_pp gt 0 and kept_early gt 0 and kept_late gt 0
  let kept_drift_pct = abs(kept_late - kept_early) / kept_pp * 100
  echo "kept_drift_pct = $&kept_drift_pct"
  if kept_drift_pct lt 0.5
    let const.kept = kept_pp
    let kept_mvpp = kept_pp * 1000
    echo "kept_mvpp = $&kept_mvpp"
  end
end

alterparam kick_charge = 0
alterparam enable_delay = 1n
reset

* 2 ps steps read t90 0.2 ns later and the swing 1.4 % lower than 1 ps steps, at a quarter of the CPU
save xdut.tankp xdut.tankn
tran 2p 30n 0 2p
let tank = v(xdut.tankp) - v(xdut.tankn)

let window_pp = -1
let reached = -1
meas tran window_pp pp tank from=26n to=30n
if const.kept gt 0.4
  let level = 0.45 * const.kept
  meas tran reached when tank=$&level rise=1
  if reached gt 1n
    let t90_ns = (reached - 1n) * 1e9
    echo "t90_ns = $&t90_ns"
  end
end
if window_pp gt 0
  let window_mvpp = window_pp * 1000
  echo "window_mvpp = $&window_mvpp"
end

* waveform for the datasheet's plot
wrdata startup_tank.txt tank

* Restarts: the running part, kicked to its kept swing, takes en low for each time below and high again. The
* noise and the imbalance start with en's rising edge. These runs take their steps from the truncation error
* (trtol 0.3) with no 2 ps cap, so that a microsecond with en low costs few steps; on the enable run at ss,
* 85 C and band 7 that reads t90 as 16.3 ns and the swing as 390 mVpp, against 17.0 ns and 385 mVpp at 2 ps.
* Each run stops where the tank first reaches the t90 level after en rises.
alterparam enable_delay = 0
alterparam kick_charge = 100f
alterparam disable_delay = 2n
setplot const
let restart_worst = -1
let restarts_read = 0
foreach low 30n 300n 1u
  alterparam disable_time = $low
  reset
  option trtol=0.3
  let stop_at = 2n + $low + 30n
  let rising = 2n + $low
  let level = 0.45 * const.kept
  if const.kept gt 0.4
    stop when time > $&rising when v(tank_sense) > $&level
  end
  save xdut.tankp xdut.tankn tank_sense
  tran 2p $&stop_at 0 1n
  delete all

* vectors made before the run stay in the previous plot
  let tank = v(xdut.tankp) - v(xdut.tankn)
  let rising = 2n + $low
  let quiet_from = rising - 2n
  let level = 0.45 * const.kept
  let low_ns = $low * 1e9
  echo "restart_low_ns = $&low_ns"

  let quiet_pp = -1
  let restart_pp = -1
  meas tran quiet_pp pp tank from=$&quiet_from to=$&rising
  meas tran restart_pp pp tank from=$&rising
  if quiet_pp lt 0 or restart_pp lt 0 or const.kept le 0.4
    echo "error: no swing read around the restart"
  else
    if quiet_pp gt 0.01 * const.kept
      echo "error: the tank still swings $&quiet_pp V before en rises"
    else
      let restart_reached = -1
      meas tran restart_reached when tank=$&level rise=1 from=$&rising
      if restart_reached gt rising
        let restart_each_ns = (restart_reached - rising) * 1e9
        echo "restart_each_ns = $&restart_each_ns"
        let const.restarts_read = const.restarts_read + 1
        if restart_each_ns gt const.restart_worst
          let const.restart_worst = restart_each_ns
        end
      else
        let restart_swing_pct = restart_pp / const.kept * 100
        echo "restart_swing_pct = $&restart_swing_pct"
      end
    end
  end
end

* the row takes the slowest restart, and no figure unless every restart reached the level
if const.restarts_read eq 3
  let restart_t90_ns = const.restart_worst
  echo "restart_t90_ns = $&restart_t90_ns"
end
.endc
.end
