tail bias mirror bench
.param a0=0 a1=0 a2=0 a3=0 tedge=1n vsource=0.7
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* host reference, 50 uA from a PMOS mirror
iref0 pref 0 50u
xpref pref pref vddref vddref sg13_lv_pmos w=16u l=1u ng=4
xpout irefx pref vddref vddref sg13_lv_pmos w=16u l=1u ng=4
viref irefx iref 0

ven enx 0 pwl(0 0 {tedge} 0 {tedge+50p} {vdd})
ren enx en 1k
va0 a0x 0 pwl(0 0 0.1n 0 0.15n {a0*vdd})
va1 a1x 0 pwl(0 0 0.1n 0 0.15n {a1*vdd})
va2 a2x 0 pwl(0 0 0.1n 0 0.15n {a2*vdd})
va3 a3x 0 pwl(0 0 0.1n 0 0.15n {a3*vdd})
ra0 a0x amp0 1k
ra1 a1x amp1 1k
ra2 a2x amp2 1k
ra3 a3x amp3 1k

* source nodes at the middle of the 0.50 to 0.95 V that the macro's sources span over corners
vsrcp srcp 0 {vsource}
vsrcn srcn 0 {vsource}

* buffer tail gates
xbuf1 bufd nbias 0 0 sg13_lv_nmos w=60u l=0.5u ng=30
xbuf2 bufd nbias 0 0 sg13_lv_nmos w=60u l=0.5u ng=30
vbuf bufd 0 0.45

* bands 0 to 5: the band units stay cut
xdut iref en amp3 amp2 amp1 amp0 0 0 srcp srcn nbias bias vdd 0 vco_tail

xgatebias bias gate_low gate_high 0 vco_gatebias

.control
set num_threads=1
save time i(vsrcp) i(vsrcn) i(vbuf) i(vdd) i(viref) v(xdut.bias) v(xdut.late) v(nbias) v(iref)
set ok = 1
let currents = vector(2)
let index = 0

* enable edge, code 0
tran 10p 60n
let ip = -i(vsrcp)
let in = -i(vsrcn)
meas tran ip0 avg ip from=55n to=60n
meas tran in0 avg in from=55n to=60n
meas tran ibuf avg i(vbuf) from=55n to=60n
if ip0 gt 0 & in0 gt 0 & ibuf lt 0
  let outp = (abs(ip - ip0) gt 0.01*ip0) * time
  let outn = (abs(in - in0) gt 0.01*in0) * time
  let settle_ns = (vecmax(outp) + vecmax(outn) + abs(vecmax(outp) - vecmax(outn)))/2*1e9 - 1.025
  let itail0_ma = (ip0 + in0)/2*1000
  let ibuf_ma = -ibuf*1000
  let outb = (abs(i(vbuf) - ibuf) gt 0.01*abs(ibuf)) * time
  let settle_nbias_ns = vecmax(outb)*1e9 - 1.025
  set settle_nbias_ns = "$&settle_nbias_ns"
  set settle_ns = "$&settle_ns"
  set itail0_ma = "$&itail0_ma"
  set ibuf_ma = "$&ibuf_ma"
else
  set ok = 0
end

* enable edge, code 15
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 10p 60n
let ip = -i(vsrcp)
let in = -i(vsrcn)
meas tran ip15 avg ip from=55n to=60n
meas tran in15 avg in from=55n to=60n
if ip15 gt 0 & in15 gt 0
  let outp = (abs(ip - ip15) gt 0.01*ip15) * time
  let outn = (abs(in - in15) gt 0.01*in15) * time
  let settle15_ns = (vecmax(outp) + vecmax(outn) + abs(vecmax(outp) - vecmax(outn)))/2*1e9 - 1.025
  let itail15_ma = (ip15 + in15)/2*1000
  let mismatch_pct = (ip15 - in15)/(ip15 + in15)*200
  set settle15_ns = "$&settle15_ns"
  set itail15_ma = "$&itail15_ma"
  set mismatch_pct = "$&mismatch_pct"
else
  set ok = 0
end

* start window, code 15: the line leaves the diode for the filter cap when late rises. At 100 ns steps the
* solver stopped on the timer's edge at ff, 1.32 V, 85 C with wcs passives, so the run takes 20 ns steps.
tran 100n 1m 0 20n
let ip = -i(vsrcp)
let swap = -1
let inside = -1
let after = -1
let settled = -1
meas tran swap when v(xdut.late)=0.5 rise=1
if swap gt 0
  let swap_middle = swap / 2
  let swap_after = swap + 200n
  meas tran inside find ip at=swap_middle
  meas tran after find ip at=swap_after
  meas tran settled avg ip from=0.95m to=1m
end
if swap gt 0 and inside gt 0 and after gt 0 and settled gt 0
  let swap_us = swap * 1e6
  let window_pct = (inside - settled) / settled * 100
  let swap_error_pct = (after - settled) / settled * 100
  set swap_us = "$&swap_us"
  set window_pct = "$&window_pct"
  set swap_error_pct = "$&swap_error_pct"
else
  set ok = 0
end

* source-node range, code 8
alterparam a0=0
alterparam a1=0
alterparam a2=0
alterparam a3=1
foreach level 0.5 0.95
  alterparam vsource = $level
  reset
  tran 10p 60n
  let ip = -i(vsrcp)
  let level_current = -1
  meas tran level_current avg ip from=55n to=60n
  let const.currents[const.index] = level_current
  let const.index = const.index + 1
end
setplot const
if currents[0] gt 0 and currents[1] gt 0
  let source_range_pct = (currents[1] - currents[0]) / currents[0] * 100
  set source_range_pct = "$&source_range_pct"
else
  set ok = 0
end

* idle, enable held low
alterparam tedge=1u
reset
tran 100p 100n
meas tran idd avg i(vdd) from=80n to=100n
meas tran iin avg i(viref) from=80n to=100n
meas tran viref_idle avg v(iref) from=80n to=100n
let idle_ua = (-idd + iin)*1e6

if $ok
  echo "itail0_ma = $itail0_ma"
  echo "itail15_ma = $itail15_ma"
  let step_ua = ($itail15_ma - $itail0_ma)/15*1000
  echo "step_ua = $&step_ua"
  echo "mismatch_pct = $mismatch_pct"
  echo "ibuf_ma = $ibuf_ma"
  echo "settle_ns = $settle_ns"
  echo "settle15_ns = $settle15_ns"
  echo "settle_nbias_ns = $settle_nbias_ns"
  echo "swap_us = $swap_us"
  echo "window_pct = $window_pct"
  echo "swap_error_pct = $swap_error_pct"
  echo "source_range_pct = $source_range_pct"
end
echo "idle_ua = $&idle_ua"
echo "iref_idle_v = $&viref_idle"
.endc
.end
