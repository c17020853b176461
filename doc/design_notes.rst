Design notes
============

These notes keep what went wrong while the oscillator was built, with the cause and the fix, and the
measurements that sized it. Every figure here comes from the schematic, in the run named beside it.

Capacitance per tank node
-------------------------

The table was measured in AC runs of each block alone, outside CI, with the kit's models at 10 GHz, tt and
27 C. Each block's tank nodes were held at vdd and driven differentially (a tank node sees twice the
differential capacitance). The pair ran at 0.8 mA a side from ideal bench tails, the varactor at vtune 0.6 V
and the bank at band 3.

.. list-table::
   :header-rows: 1

   * - Block
     - Capacitance per node (fF)
     - Conductance per node (mS)
   * - Pair transistors and 8 fF of wire
     - 342
     - -10.3 with the divider
   * - Divider, Cds in series with Cs
     - 228
     -
   * - Band bank at band 3 (band 0)
     - 245 (112)
     - 0.45
   * - Varactors after their coupling caps, three units a side
     - 271
     - 0.12
   * - Buffer input and 10 fF of wire
     - 44
     - 0.26
   * - Sum at band 3
     - 1130
     -

With two varactor units a side the sum was 1055 fF, which resonates at 10.35 GHz with half of 0.45 nH.
A third unit brought it to 1130 fF and 9.98 GHz, and the whole macro runs at 9.96 GHz at band 3 and vtune
0.6 V in the osc bench, so the large-signal shift is small. The step between bands is 44.6 fF per node
(bandcap bench, tt).

Start-up against its noise
--------------------------

The startup bench drives the tank with a seeded differential noise current whose density comes from a
.noise run of the enabled macro (11.5 pA/rtHz at ss and -40 C, 14.5 pA/rtHz at ss and 85 C), plus a 2 fC
imbalance 2 ns after enable. The table gives t90 at amplitude code 0 with that noise scaled, from
``signoff sim signoff/portlotrim.toml startup --corner ss --at noise_scale=0.1,10`` and, for the plain
noise, the whole sign-off run.

.. list-table::
   :header-rows: 1

   * - Noise scale
     - t90 at -40 C (ns)
     - t90 at 85 C (ns)
   * - 0.1
     - 7.37
     - 10.48
   * - 1
     - 7.23
     - 9.84
   * - 10
     - 5.69
     - 7.30

At 85 C the tenfold noise moves t90 by 2.5 ns, so t90 there still depends on the noise level by more than
2 ns, because growth is slowest there (about 1.1 ns an e-fold at code 0). Every case stays far inside 30 ns.
The final swing at code 0 was 622 mVpp at -40 C and 494 mVpp at 85 C. The tail settling time after the
enable edge is judged by the tail_settling and buffer_bias_settling rows, and at ss and -40 C the tail bench
gave 3.5 ns at code 0 in the whole run.

Junction areas
--------------

The kit's MOS subcircuits fill in as, ad, ps and pd from w, ng and their own diffusion lengths whenever
they are left at zero, so the schematics leave them to the kit. A one-point AC run at tt showed 6.0 fF at
the drain of a 10 um, four-finger NMOS with the areas left to the kit and 4.4 fF with them forced near
zero, so the junctions are in every simulation.

Failures and fixes
------------------

Inductor model cancelled itself
   The two halves of the centre-tapped inductor were dotted so that differential current opposed their
   coupling, which gave 0.15 nH instead of 0.45 nH and a tank near 17 GHz. The second half is now written
   from the centre tap outwards, so the coupling aids.

Start-up margin of 2.5 is out of reach
   The pair gives about -8.2 mS per node at 0.6 mA and ss, 85 C, against about 5.9 mS of tank loss, a
   factor of 1.4. A wider pair hardly helps (200 um gave -9.6 mS for 185 fF more per node), because the
   pair already runs at a gm/I near 13 /V. With a tank this good, 700 mVpp needs only about 0.7 mA a side,
   so the lowest code cannot also have a start-up factor of 2.5. Start-up is held to the startup_time row
   instead.

Swing at the lowest code too small at ss and 85 C
   With a temperature-flat tail, code 0 swung only 296 mVpp at ss and 85 C (startup bench), under the
   400 mVpp that a valid t90 needs, while code 0 at tt and 27 C already swung 620 mVpp. An rsil of
   1.5 kOhm under the mirror diode (not under the tails) now makes the tail current rise about 0.1 %/K
   (tail bench at tt, run at -40, 27 and 85 C: 0.61, 0.66 and 0.70 mA).

Buffer gain moved with the tail's rsil
   The nbias leg copies the main diode, so the rsil also raised the buffer's current by a fifth and its gain
   from 0.60 to 0.67 in the macro. The copy now has its own rsil, so the nbias leg stays near 100 uA.

Buffer pair out of saturation
   With its gates on the tank at vdd, the buffer pair left saturation at the signal peak. The inputs are
   AC-coupled through 216 fF onto a common mode near 0.93 V. A resistive divider from vdd could not serve
   every corner, so that level comes from an rppd feeding two stacked NMOS diodes.

Tail unit gates slow at ss and -40 C
   The bit switches ran nearly off at a 0.64 V line, and the units took 17.8 ns to settle at code 15. The
   units now have L = 0.2 um, the switches are weighted towards their PMOS, and a follower precharges each
   gate line on enable until a sense finger stops it just below the final value.

Host reference out of headroom
   The bench's PMOS reference gave 48.3 uA at ss because the iref pin sat at 0.78 V. The iref switch was
   widened, and the pin now sits at 0.70 V.

Buffer drew current with enable low
   The idle bench, which holds en low and feeds iref from a reference that stops at vdd, measured
   26.6 uA at tt. The buffer's common-mode leg (an rppd into two NMOS diodes) hung from vdd with no
   switch. An NMOS on en now sits under the diodes, and only leakage is left (idle_current row).

Bench surroundings counted in the macro's current
   The host's reference and the next stage shared the macro's vdd source, so the current bench also
   counted their 1.1 mA, and the pushing bench moved the reference's supply with the macro's. They now
   have a supply of their own in every whole-macro bench. supply_current fell from 6.54 to 5.44 mA and
   pushing from 301 to 295 MHz/V (current and pushing benches, tt).

Enable held high at the start of the transient
   ngspice took the enable source's DC value, not its pulse's first value, for the transient's operating
   point, so the start-up run began with the oscillator already biased. The enable pulse now has no DC
   value, and a bench that needs an enabled operating point sets enable_delay to zero.

Seeded noise at 1 ps steps was too slow
   A trrandom source with a new sample every picosecond forced every timestep and made 40 ns of start-up
   cost over 10 CPU-minutes. Samples every 10 ps still cover 50 GHz and the same density.

ngspice control traps
   In a control section ``>`` redirects output, so comparisons use ``gt``. A vector made by ``let`` belongs
   to the plot that was current, so results kept across analyses live in the const plot.

Supply pushing
   The macro moves 295 MHz/V with supply at band 3 (pushing bench, tt), twice the stretch goal. The off
   bank units hold their switch nodes at vdd, so their junction capacitance follows the supply. That is the
   likely cause, but its share has not been separated from the pair's. This is open.

Amplitude codes sit at the bottom of their range
   The trim bench picks amplitude codes 0 to 2 at every corner, because the base tail current already gives
   a swing near 700 mVpp. Every trimmed swing is inside its limits, but a part that needs less current
   has no code left below. Moving the base current down is open until the corners and mismatch runs
   size it.
