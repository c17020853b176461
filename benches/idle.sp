idle: whole macro with enable held low, every switch of the bank and tail on
.include macro.spice
.param band=7 amp=15 enable_delay=1

.control
set num_threads=1
save iref vdd#branch
* a transient, not the operating point alone, so a state that only the solver holds shows up
tran 10p 2n

let supply = -i(vdd)
let idd_avg = -1
let iref_avg = -1
meas tran idd_avg avg supply from=1n to=2n
meas tran iref_avg avg v(iref) from=1n to=2n

if idd_avg gt -1
  let idle_ua = idd_avg * 1e6
  echo "idle_ua = $&idle_ua"
end
if iref_avg gt -1
  echo "iref_idle_v = $&iref_avg"
end
.endc
.end
