div2 quadrature bench: the divider alone from a 459 mVpp 10 GHz clock, a next stage on each output pair
.include surroundings.spice
.param level={vdd - 0.25}
.param swing=0.459
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

xreference iref_div vdd 0 reference
ven en_div 0 {vdd}

* clock at the level the macro's buffer outputs sit at, through the buffer's 170 ohm loads
vclkp drivep 0 dc {level} sin({level} {swing / 4} 10g 0 0 0)
vclkn driven 0 dc {level} sin({level} {swing / 4} 10g 0 0 180)
rclkp drivep clkp 170
rclkn driven clkn 170
xwirep clkp 0 cparasitic c=10f
xwiren clkn 0 cparasitic c=10f

* The divider's DC point is balanced, so a current pulse into ip starts it through the buffer pair's
* drain-gate capacitance.
ikick 0 ip pulse(0 200u 50p 10p 10p 50p 1)

xdut vdd 0 clkp clkn en_div iref_div ip in qp qn div2
xnexti ip in vddl 0 next_stage
xnextq qp qn vddl 0 next_stage

.control
set num_threads=1
save ip in qp qn
tran 0.5p 3.2n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)

* four output cycles from 2 ns: each I crossing against the next Q crossing of the same sense
let cycles = 4
let delays = vector(8)
let index = 0
let k = 1
while k le cycles
  meas tran ti_rise when vi=0 rise=$&k td=2n
  meas tran ti_fall when vi=0 fall=$&k td=2n
  meas tran tq_rise when vq=0 rise=1 td=$&ti_rise
  meas tran tq_fall when vq=0 fall=1 td=$&ti_fall
  let delays[index] = tq_rise - ti_rise
  let delays[index + 1] = tq_fall - ti_fall
  let index = index + 2
  let k = k + 1
end
meas tran first when vi=0 rise=1 td=2n
meas tran last when vi=0 rise=5 td=2n
let period = (last - first) / cycles

* the fundamentals' phase difference, from the mean delay; 90 or 270 degrees in quadrature
let phase = 360 * mean(delays) / period
let error = min(abs(phase - 90), abs(phase - 270))
if abs(period - 200p) lt 2p
  echo "quadrature_deg = $&error"
end
.endc
.end
