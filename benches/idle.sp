idle: whole macro with enable held low, its own supply measured
.include surroundings.spice
.include ../cells/portlotrim.spice

* the host's reference and the next stage on a supply of their own
vhost host 0 {vdd}
vdd vdd 0 {vdd}
xreference iref host 0 reference
xnext outp outn host 0 next_stage

ven en_drive 0 0
ren en_drive en 1k
vtune vtune_drive 0 {vdd/2}
rtune vtune_drive vtune 1k
vband band_drive 0 {vdd}
rband2 band_drive band2 1k
rband1 band_drive band1 1k
rband0 band_drive band0 1k
vamp amp_drive 0 {vdd}
ramp3 amp_drive amp3 1k
ramp2 amp_drive amp2 1k
ramp1 amp_drive amp1 1k
ramp0 amp_drive amp0 1k

xdut vdd 0 iref en vtune band2 band1 band0 amp3 amp2 amp1 amp0 outp outn portlotrim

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
