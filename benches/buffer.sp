vco_buffer bench: the buffer alone between a 700 mVpp tank signal and the next stage
.include surroundings.spice
vdd vdd 0 {vdd}
* next stage on its own supply so idd_ma is the buffer's alone
vddl vddl 0 {vdd}

* nbias from the tail cell's diode
ibias 0 nbias 100u
xdiode nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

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
save inp inn outp outn xdut.gp xdut.gn vdd#branch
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
meas tran vin_pp pp vin from=2.5n to=3n
meas tran vout_pp pp vout from=2.5n to=3n
meas tran dg_min min dg from=2.5n to=3n
meas tran idd_avg avg idd from=2.5n to=3n

* a window past the end of the run measures zero rather than failing
let reached = time[length(time) - 1] gt 2.99e-9

if reached and vin_pp gt 0 and vout_pp gt 0
  let gain = vout_pp / vin_pp
  let out_mvpp = vout_pp * 1000
  echo "gain = $&gain"
  echo "out_mvpp = $&out_mvpp"
end
if reached and dg_min gt -1e2
  let headroom_mv = (dg_min + 0.4) * 1000
  echo "headroom_mv = $&headroom_mv"
end
if reached and idd_avg gt 0
  let idd_ma = idd_avg * 1000
  echo "idd_ma = $&idd_ma"
end
.endc
.end
