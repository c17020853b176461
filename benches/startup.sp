startup: enable edge at the smallest amplitude code, from noise
.include macro.spice
.param band=3 amp=0 enable_delay=0 noise_scale=1 noise_sigma=0

* differential noise of the tank, seeded, and a 2 fC imbalance as the tails turn on
itanknoise xdut.tankp xdut.tankn dc 0 trrandom(2 10p 0 {noise_sigma*noise_scale} 0)
iimbalance xdut.tankp xdut.tankn pwl(0 0 3n 0 3.01n 20u 3.11n 20u 3.12n 0)
iprobe xdut.tankp xdut.tankn dc 0 ac 1

.control
set num_threads=1

* equivalent differential noise current of the enabled circuit at 10 GHz, before the enable is delayed
noise v(xdut.tankp, xdut.tankn) iprobe lin 1 10e9 10e9
let density = inoise_spectrum
* white samples every 10 ps carry this density up to 50 GHz
let sigma = density * sqrt(1 / (2 * 10e-12))
let density_pa = density * 1e12
echo "noise_pa_per_root_hz = $&density_pa"
alterparam noise_sigma = $&sigma
alterparam enable_delay = 1n
reset

* 2 ps steps read t90 0.2 ns later and the swing 1.4 % lower than 1 ps steps, at a quarter of the CPU
save xdut.tankp xdut.tankn
tran 2p 30n 0 2p
let tank = v(xdut.tankp) - v(xdut.tankn)

let final_pp = -1
let reached = -1
meas tran final_pp pp tank from=26n to=30n
if final_pp gt 0.4
  let level = 0.45 * final_pp
  meas tran reached when tank=$&level rise=1
  if reached gt 1n
    let t90_ns = (reached - 1n) * 1e9
    echo "t90_ns = $&t90_ns"
  end
end
let final_mvpp = final_pp * 1000
echo "final_mvpp = $&final_mvpp"

* waveform for the datasheet's plot
wrdata startup_tank.txt tank
.endc
.end
