waits: tails, gate levels and vbank after enable, code, band and vtune steps, without oscillation
.param wait_enable=600u wait_code=50u wait_vtune=300u

.include surroundings.spice
.include ../cells/vco_core.spice

* The enable run starts with en low and ends at enable_stop. The other events run from the enabled DC point,
* where the window has ended and every filter has settled: vtune up and back, band 0 to 7 and back, code 8
* to 4, 4 to 12 and 12 to 4, then en low for restart_low and high again; in the enable run they lie past its
* end. Each event's quantities are final near the end of its time. The restart's wait counts from en's falling
* edge, so its reading comes restart_low sooner after the rising edge than the wait asks.
.param enable_run=1 time_enable=800u time_vtune=500u time_code=250u edge=1n restart_low=300n
.param t_enable=1u enable_stop={t_enable+time_enable}
.param t_vtune_up={enable_run ? 1 : 10u} t_vtune_down={t_vtune_up+time_vtune}
.param t_band_up={t_vtune_down+time_vtune} t_band_down={t_band_up+time_code} t_code_down={t_band_down+time_code}
.param t_code_up={t_code_down+time_code} t_code_back={t_code_up+time_code} t_restart={t_code_back+time_code}
.param t_stop={t_restart+time_enable}
.param vtune_low=0.2 vtune_high={vdd-0.2}
.csparam t_enable={t_enable} enable_stop={enable_stop} t_vtune_up={t_vtune_up} t_vtune_down={t_vtune_down}
.csparam t_band_up={t_band_up} t_band_down={t_band_down} t_code_down={t_code_down} t_code_up={t_code_up}
.csparam t_code_back={t_code_back} t_restart={t_restart} t_stop={t_stop} wait_enable={wait_enable}
.csparam wait_code={wait_code} wait_vtune={wait_vtune}

* Hold the timer node at its state in each run while ngspice finds the operating point: at ss the enabled
* DC point failed and fell back to a transient one that left the start window open.
.ic v(xtail.slow)={enable_run ? 0 : vdd}

vdd vdd 0 {vdd}
vhost host 0 {vdd}
xreference iref host 0 reference

* Hold the tank nodes at vdd, where the inductor's centre tap holds them at DC, so that nothing oscillates;
* each source carries its side's tail current. The buffer's tail current is read as the drop across its two
* load resistors.
vtankp tankp 0 {vdd}
vtankn tankn 0 {vdd}

* pins through 1 kOhm
ven en_drive 0 pwl(0 {vdd*(1-enable_run)} {t_enable} {vdd*(1-enable_run)} {t_enable+edge} {vdd}
+ {t_restart} {vdd} {t_restart+edge} 0 {t_restart+restart_low} 0 {t_restart+restart_low+edge} {vdd})
ren en_drive en 1k
vtune vtune_drive 0 pwl(0 {vtune_low} {t_vtune_up} {vtune_low} {t_vtune_up+edge} {vtune_high}
+ {t_vtune_down} {vtune_high} {t_vtune_down+edge} {vtune_low})
rtune vtune_drive vtune 1k
vband band_drive 0 pwl(0 0 {t_band_up} 0 {t_band_up+edge} {vdd} {t_band_down} {vdd} {t_band_down+edge} 0)
rband2 band_drive band2 1k
rband1 band_drive band1 1k
rband0 band_drive band0 1k
vamp3 amp3_drive 0 pwl(0 {vdd} {t_code_down} {vdd} {t_code_down+edge} 0 {t_code_up} 0 {t_code_up+edge} {vdd}
+ {t_code_back} {vdd} {t_code_back+edge} 0)
ramp3 amp3_drive amp3 1k
vamp2 amp2_drive 0 pwl(0 0 {t_code_down} 0 {t_code_down+edge} {vdd})
ramp2 amp2_drive amp2 1k
ramp1 0 amp1 1k
ramp0 0 amp0 1k

xcore tankp tankn srcp srcn vtune band2 band1 band0 vbank gate_low gate_high vdd 0 vco_core
xgatebias bias gate_low gate_high 0 vco_gatebias
xtail iref en amp3 amp2 amp1 amp0 band2 band1 srcp srcn nbias bias vdd 0 vco_tail
xbuffer tankp tankn outp outn nbias vdd 0 en vbank vco_buffer
xnext outp outn host 0 next_stage

.control
set num_threads=1
set ok = 1
set tail_list = ( )
set level_list = ( )
let enable_final = vector(6)
let quantity_count = 0
let tail_count = 0
let level_count = 0
let wait_enable_us = wait_enable * 1e6
let wait_code_us = wait_code * 1e6
let wait_vtune_us = wait_vtune * 1e6
echo "wait_enable_us = $&wait_enable_us"
echo "wait_code_us = $&wait_code_us"
echo "wait_vtune_us = $&wait_vtune_us"

* The timer's trigger and the swaps at the end of the start window switch in a few ns. With the tail, buffer
* and core together ngspice stopped there (timestep too small) at 50 ns steps at tt and ss, so the enable
* run takes 20 ns steps; the other events run at 1 us.
foreach run 1 0
  alterparam enable_run = $run
  reset
  save time vtankp#branch vtankn#branch gate_low gate_high vbank vdd outp outn xtail.late
  if $run eq 1
    tran 1u $&enable_stop 0 10n
    set events = ( enable )
    let starts = vector(2)
    let starts[0] = t_enable
    let starts[1] = enable_stop
    let waits = vector(2)
    let waits[0] = wait_enable
    let window_end = -1
    meas tran window_end when v(xtail.late)=0.5 rise=1
    if window_end gt 0
      let window_us = (window_end - t_enable) * 1e6
      echo "window_us = $&window_us"
    else
      echo "error: the start window does not end"
      set ok = 0
    end
  else
    tran 1u $&t_stop 0 1u
    set events = ( vtune_up vtune_down band_up band_down code_down code_up code_back restart )
    let starts = vector(9)
    let starts[0] = t_vtune_up
    let starts[1] = t_vtune_down
    let starts[2] = t_band_up
    let starts[3] = t_band_down
    let starts[4] = t_code_down
    let starts[5] = t_code_up
    let starts[6] = t_code_back
    let starts[7] = t_restart
    let starts[8] = t_stop
    let waits = vector(8)
    let waits[0] = wait_vtune
    let waits[1] = wait_vtune
    let waits[2] = wait_code
    let waits[3] = wait_code
    let waits[4] = wait_code
    let waits[5] = wait_code
    let waits[6] = wait_code
    let waits[7] = wait_enable
  end
  let tailp = -i(vtankp)
  let tailn = -i(vtankn)
  let buffer = 2 * v(vdd) - v(outp) - v(outn)

* The enabled DC point must be where the enable run ends.
  if $run eq 0
    let quantity_index = 0
    foreach quantity tailp tailn buffer
      let start = {$quantity}[0]
      let expected = const.enable_final[quantity_index]
      let apart = abs(start - expected) / expected * 100
      if apart gt 0.02
        echo "error: $quantity starts $&apart % away from the end of the enable run"
        set ok = 0
      end
      let quantity_index = quantity_index + 1
    end
    foreach quantity gate_low gate_high vbank
      let start = {$quantity}[0]
      let expected = const.enable_final[quantity_index]
      let apart = abs(start - expected) * 1000
      if apart gt 0.1
        echo "error: $quantity starts $&apart mV away from the end of the enable run"
        set ok = 0
      end
      let quantity_index = quantity_index + 1
    end
  end

* The final value is the mean over the last 10 us of the event's time. Check it against the value 100 us
* earlier, at a tenth of the limit, so that a final value still on the move prints no figure.
  let index = 0
  foreach event $events
    let reading = starts[index] + waits[index]
    let ending = starts[index + 1]
    let final_from = ending - 10u
    let check_at = ending - 100u
    if reading gt check_at
      echo "error: the $event wait runs past the event's time"
      set ok = 0
    end
    foreach quantity tailp tailn buffer
      let at_wait = 1e30
      let final = 1e30
      let earlier = 1e30
      meas tran at_wait find $quantity at=$&reading
      meas tran final avg $quantity from=$&final_from to=$&ending
      meas tran earlier find $quantity at=$&check_at
      if at_wait gt 1e29 or final gt 1e29 or earlier gt 1e29 or final lt 100u
        echo "error: no $quantity after $event"
        set ok = 0
      else
        let distance = (at_wait - final) / final * 100
        let drift = abs(earlier - final) / final * 100
        let size = abs(distance)
        echo "{$quantity}_pct_$event = $&distance"
        if $run eq 1
          let const.enable_final[const.quantity_count] = final
          let const.quantity_count = const.quantity_count + 1
        end
        set tail_list = ( $tail_list $&size )
        let const.tail_count = const.tail_count + 1
        if drift gt 0.02
          echo "error: $quantity still moves $&drift % at the end of $event"
          set ok = 0
        end
      end
    end
    foreach quantity gate_low gate_high vbank
      let at_wait = 1e30
      let final = 1e30
      let earlier = 1e30
      meas tran at_wait find $quantity at=$&reading
      meas tran final avg $quantity from=$&final_from to=$&ending
      meas tran earlier find $quantity at=$&check_at
      if at_wait gt 1e29 or final gt 1e29 or earlier gt 1e29
        echo "error: no $quantity after $event"
        set ok = 0
      else
        let distance = (at_wait - final) * 1000
        let drift = abs(earlier - final) * 1000
        let size = abs(distance)
        echo "{$quantity}_mv_$event = $&distance"
        if $run eq 1
          let const.enable_final[const.quantity_count] = final
          let const.quantity_count = const.quantity_count + 1
        end
        set level_list = ( $level_list $&size )
        let const.level_count = const.level_count + 1
        if drift gt 0.1
          echo "error: $quantity still moves $&drift mV at the end of $event"
          set ok = 0
        end
      end
    end
    let index = index + 1
  end
end

if const.tail_count ne 27 or const.level_count ne 27
  echo "error: not every event and quantity was read"
  set ok = 0
end
if $ok
  foreach value $tail_list
    echo "tail_pct = $value"
  end
  foreach value $level_list
    echo "level_mv = $value"
  end
end
.endc
.end
