vco_buffer gain bench: the buffer alone between a 700 mVpp tank signal at 10.0 GHz and the next stage
.include surroundings.spice
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* nbias from a copy of the tail cell's buffer bias diode at its 100 uA
ibias vdd nbias 100u
xdiode nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* tank drive, 700 mVpp differential around vdd
vsp tankp 0 dc {vdd} sin({vdd} 0.175 10g 0 0 0)
vsn tankn 0 dc {vdd} sin({vdd} 0.175 10g 0 0 180)
rsp tankp inp 50
rsn tankn inn 50

xdut inp inn outp outn nbias vdd 0 vdd vcm vco_buffer
xnext outp outn vddl 0 next_stage

.control
set num_threads=1
save inp inn outp outn
tran 1p 3n 0 1p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vin_pp pp vin from=2.5n to=3n
meas tran vout_pp pp vout from=2.5n to=3n
if time[length(time) - 1] gt 2.99e-9 and vin_pp gt 0 and vout_pp gt 0
  let gain = vout_pp / vin_pp
  echo "gain = $&gain"
end
.endc
.end
