current: whole macro at band 0 and the highest amplitude code
.include macro.spice
.param band=0 amp=15

.ic v(xdut.tankp)={vdd+0.01} v(xdut.tankn)={vdd-0.01}

.control
set num_threads=1
save xdut.tankp xdut.tankn vdd#branch
tran 1p 12n 0 1p
let supply = -i(vdd)
let tank = v(xdut.tankp) - v(xdut.tankn)

let idd_avg = -1
let tank_pp = -1
meas tran idd_avg avg supply from=10n to=12n
meas tran tank_pp pp tank from=10n to=12n

* the current only counts with the oscillator running
if idd_avg gt 0 and tank_pp gt 0.1
  let idd_ma = idd_avg * 1000
  echo "idd_ma = $&idd_ma"
end
.endc
.end
