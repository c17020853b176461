div2 quadrature bench: the divider alone from a 459 mVpp 10 GHz clock, a next stage on each output pair
.include surroundings.spice
.param swing=0.459
vdd vdd 0 {vdd}
vhost host 0 {vdd}

xreference iref_div host 0 reference
ven en_div 0 {vdd}

* the macro's buffer as the clock source: its 2 um / 48 um rsil loads carrying 1.5 mA a side, with an
* open-circuit sinusoid
vclockp host clock_p sin(0 {swing / 4} 10g 0 0 0)
vclockn host clock_n sin(0 {swing / 4} 10g 0 0 180)
xloadp clock_p clkp 0 rsil w=2u l=48u b=0
xloadn clock_n clkn 0 rsil w=2u l=48u b=0
ibufferp clkp 0 1.5m
ibuffern clkn 0 1.5m
xwirep clkp 0 cparasitic c=10f
xwiren clkn 0 cparasitic c=10f

* The divider's DC point is balanced, so a 1 uA pull on ip for the first 2 ns starts it.
ikick ip 0 pulse(0 1u 0 10p 10p 2n 1)

xdut vdd 0 clkp clkn en_div iref_div ip in qp qn div2
xnexti ip in host 0 next_stage
xnextq qp qn host 0 next_stage

.control
set num_threads=1
save ip in qp qn
tran 1p 9n 0 1p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* four output cycles from 8 ns, after the lock: each I crossing against the next Q crossing of the same
* sense
let cycles = 4
let delays = vector(8)
let index = 0
let k = 1
while k le cycles
  meas tran ti_rise when vi=0 rise=$&k td=8n
  meas tran ti_fall when vi=0 fall=$&k td=8n
  meas tran tq_rise when vq=0 rise=1 td=$&ti_rise
  meas tran tq_fall when vq=0 fall=1 td=$&ti_fall
  let delays[index] = tq_rise - ti_rise
  let delays[index + 1] = tq_fall - ti_fall
  let index = index + 2
  let k = k + 1
end
meas tran first when vi=0 rise=1 td=8n
meas tran last when vi=0 rise=5 td=8n
let period = (last - first) / cycles

* each crossing's phase from 90 or 270 degrees, the largest
let phase = 360 * delays / period
let error = 0
let k = 0
while k lt 2 * cycles
  let distance = min(abs(phase[k] - 90), abs(phase[k] - 270))
  let error = max(error, distance)
  let k = k + 1
end
if abs(period - 200p) lt 2p
  echo "quadrature_deg = $&error"
end
.endc
.end
