startup: enable edge at the smallest amplitude code, from noise, against the swing that the part keeps
.include macro.spice
.param band=3 amp=0 enable_delay=0 noise_scale=1 noise_sigma=0 kick_charge=0

* KLU's noise analysis returns no values (ngspice 45), so this deck takes the sparse solver
.options sparse

* differential noise of the tank, seeded, and a 2 fC imbalance as the tails turn on
itanknoise xdut.tankp xdut.tankn dc 0 trrandom(2 10p 0 {noise_sigma*noise_scale} 0)
iimbalance xdut.tankp xdut.tankn pwl(0 0 3n 0 3.01n 20u 3.11n 20u 3.12n 0)
iprobe xdut.tankp xdut.tankn dc 0 ac 1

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
.endc
.end
