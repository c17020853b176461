osc: whole macro at band 3, amplitude code 8, vtune at half supply
.include macro.spice
.param band=3 amp=8

* differential kick: the transient starts from the DC point with the tank nodes 20 mV apart
.ic v(xdut.tankp)={vdd+0.01} v(xdut.tankn)={vdd-0.01}

.control
set num_threads=1
save outp outn xdut.tankp xdut.tankn vdd#branch
tran 1p 12n 0 1p

let out = v(outp) - v(outn)
let tank = v(xdut.tankp) - v(xdut.tankn)
let supply = -i(vdd)

let first = -1
let last = -1
let out_pp = -1
let tank_pp = -1
let idd_avg = -1
meas tran first when out=0 rise=80
meas tran last when out=0 rise=110
meas tran out_pp pp out from=10n to=12n
meas tran tank_pp pp tank from=10n to=12n
meas tran idd_avg avg supply from=10n to=12n

if first gt 0 and last gt first
  let freq_ghz = 30 / (last - first) / 1e9
  echo "freq_ghz = $&freq_ghz"
end
if out_pp gt 0
  let out_mvpp = out_pp * 1000
  echo "out_mvpp = $&out_mvpp"
end
if tank_pp gt 0
  let tank_mvpp = tank_pp * 1000
  echo "tank_mvpp = $&tank_mvpp"
end
if idd_avg gt 0
  let idd_ma = idd_avg * 1000
  echo "idd_ma = $&idd_ma"
end
.endc
.end
