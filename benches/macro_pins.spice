* The macro in its surroundings, with its static pins set from band, amp and vtune_level, and no load on
* outp and outn
.include surroundings.spice
.include ../cells/portlotrim.spice

.param band=3 amp=8 vtune_level={vdd/2} enable_delay=0 disable_delay=0 disable_time=0
.param band2={floor(band/4)} band1={floor(band/2)-2*floor(band/4)} band0={band-2*floor(band/2)}
.param amp3={floor(amp/8)} amp2={floor(amp/4)-2*floor(amp/8)} amp1={floor(amp/2)-2*floor(amp/4)} amp0={amp-2*floor(amp/2)}

* the host's reference and the next stage on a supply of their own, so i(vdd) is the macro's alone
* and a step on vdd moves the macro only
vdd vdd 0 {vdd}
vhost host 0 {vdd}
xreference iref host 0 reference

* pins through 1 kOhm; a positive enable_delay holds en low until then, and a positive disable_time takes
* en low for that long from disable_delay on
.param en_first={enable_delay > 0 ? 0 : vdd} en_second={disable_time > 0 ? 0 : vdd}
.param en_edge={disable_time > 0 ? disable_delay : enable_delay} en_width={disable_time > 0 ? disable_time - 50p : 1}
ven en_drive 0 pulse({en_first} {en_second} {en_edge} 50p 50p {en_width} 2)
ren en_drive en 1k
vtune vtune_drive 0 {vtune_level}
rtune vtune_drive vtune 1k
vband2 band2_drive 0 {vdd*band2}
rband2 band2_drive band2 1k
vband1 band1_drive 0 {vdd*band1}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {vdd*band0}
rband0 band0_drive band0 1k
vamp3 amp3_drive 0 {vdd*amp3}
ramp3 amp3_drive amp3 1k
vamp2 amp2_drive 0 {vdd*amp2}
ramp2 amp2_drive amp2 1k
vamp1 amp1_drive 0 {vdd*amp1}
ramp1 amp1_drive amp1 1k
vamp0 amp0_drive 0 {vdd*amp0}
ramp0 amp0_drive amp0 1k

xdut vdd 0 iref en vtune band2 band1 band0 amp3 amp2 amp1 amp0 outp outn portlotrim
