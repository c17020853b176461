Design notes
============

These notes keep what went wrong while the oscillator was built, with the cause and the fix, and the
measurements that sized it. Each figure names the run that made it and whether it comes from the schematic
or from the extracted core. From the second revision on, every bench simulates the core as drawn and
extracted (capacitance only), with the tail and buffer as schematics; since the buffer was drawn, it is
extracted in every bench too.

Tail bias
---------

The tail is a simple NMOS mirror from the host's 50 uA. Each unit (0.8 um / 0.2 um) has 7.5 kOhm of rppd
in its source, and the diode (2.5 units) has the same 150 mV drop in rsil. The drop halves the units'
current change with drain voltage without a cascode, and the two resistor types set the temperature slope.
rsil rises 3100 ppm/K and rppd 170 ppm/K, so the tails rise about 0.16 %/K, close to the 0.19 %/K that
holds the swing of a fixed tank against the inductor's loss. That slope comes from a study deck, not kept
in the project, that swept ideal bench tails in the whole macro on the schematic. They needed 0.696, 0.795
and 0.895 mA for 700 mVpp at -40, 27 and 85 C (band 4, tt, the same at 1.08, 1.20 and 1.32 V). The base is
40 units and the code adds 1, 2, 4 and 8 units. In bands 6 and 7, where the bank's switches add most loss,
three band units join each tail (see trimmed codes near the bottom of the range).

Every unit's gate stays on the tail gate line at every code. The code switches the units' sources instead:
the bottom of each unit's rppd goes to ground through an NMOS of 4 um a unit, gated by the bit's pin, and
the base has the same switch on en so that every unit sees the same resistance (about 3 % of its rppd). The
line therefore carries a fixed load, no off switch leaks it towards ground, and a code step moves no gate
charge on or off it.

The line is filtered by 2 MOhm of rhigh and a 4 pF MIM cap (20 kHz), which takes the host reference's and
the diode's 1 MHz noise off the tails. A filter that slow cannot follow an enable edge, so for a start
window after enable the line takes the diode's node directly through a switch while the cap charges through
the resistor. A PMOS copy of pbias's 50 uA at about 1/2000 (21 to 28 nA over the corners) charges an 8 pF
MIM timer node, and a weak PMOS feedback device and a Schmitt trigger turn its slow crossing into one fast
edge. On that edge the filter cap joins the line first, the diode leaves it about 0.2 ns later, and the
settling amplifier (below) stops 0.1 ns after that. A follower precharges the diode's node and the line at
enable and stops on a sense device. While en is low the filter cap is off the line and holds its charge,
and after every rising en the line takes the diode again until a settle delay of 40 to 115 ns has passed,
so that a short power-down restarts like the first enable (see restart after a short power-down).

The diode's node and the line carry about 0.5 pF against the diode's 5.3 kOhm, and at ss and -40 C the
follower cannot lift the line to its final level alone. A settling amplifier closes the gap during the
start window: iref enters the diode's drain, which sits 20 kOhm of rppd above the diode's gate, so that
drain rises by the current that the diode still lacks. A 1 : 4 NMOS pair under a 1 : 4 PMOS mirror
(8 um / 32 um) compares the two and feeds the gate until the diode takes all of iref. Its offset holds the
tails 0.3 to 2.2 % from their final current during the window, and the window's end steps them back
through the filter's time constant.

.. list-table:: Tail bench in the clean-clone sign-off run of 79fbfa4, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code 0, code 15 in bands 0 to 5 (mA)
     - 0.744, 1.023
     - 0.618, 0.851
     - 0.838, 1.153
   * - Settling to 1 % at code 15 (ns)
     - 6.6
     - 7.4
     - 4.6
   * - Buffer tail settling to 1 % (ns)
     - 7.2
     - 8.4
     - 6.7
   * - Change from 0.50 to 0.95 V on the source node, code 8 (%)
     - 9.0
     - 8.7
     - 9.5
   * - End of the start window (us)
     - 148
     - 183
     - 113
   * - Tail current in the window against after it, code 15 (%)
     - +0.3
     - -1.6
     - +2.2
   * - Tail current 200 ns after the window's end against final, code 15 (%)
     - -1.0
     - -2.8
     - +0.6

The window's end is judged at both ends by the start_window_end row: at least 80 us, so that the filter cap
has charged through ten or more of its time constants, and at most 300 us, well before the tester's first
reading. With three mismatch samples at ff (``--samples 3``) it ended between 106 and 115 us, and at ss and
85 C it ends at 226 us, the latest case run.

Band bank off level
-------------------

An off unit's switch nodes hang from vbank, the buffer's common-mode level, which two stacked NMOS diodes
hold near 0.9 V at any supply. They used to follow vdd, which put an off drain 1.6 V above its grounded gate
at ff, -40 C and 1.32 V, and carried the junctions' capacitance with supply. The switches grew from 40 to
60 um to cut band 7's loss.

Centring after extraction
-------------------------

The first drawn core added about 110 fF to each tank node at band 0, and the osc bench read 9.42 GHz at tt
(extracted core, band 3, code 8, vtune 0.6 V) against 9.97 GHz on the schematic. The varactor units went
from 10 um / 1 um to 16 um / 0.5 um for less channel resistance at the same gate area, and from 30 to 24 um
of gate a side for a window near 6 % of f. With the two-level varactor (see varactor gate levels) the
inductor is 0.435 nH. The table is from
``signoff sim signoff/portlotrim.toml osc --corner tt --at band=0,3,7 --at vtune_level=0.2,0.6,1.0``
(extracted core, code 8).

.. list-table::
   :header-rows: 1

   * - Band
     - vtune 0.2 V (GHz)
     - vtune 0.6 V (GHz)
     - vtune 1.0 V (GHz)
   * - 0
     - 10.749
     - 10.417
     - 10.098
   * - 3
     - 10.306
     - 10.012
     - 9.725
   * - 7
     - 9.798
     - 9.545
     - 9.293

Drawn buffer
------------

``layout/vco_buffer.tcl`` draws the buffer with the kit's generators in one cell of 73 um by 55 um, with
the inputs at x = -26 and 26 um on its lower edge. From the bottom up:

- Caps row: the coupling caps, their gate resistors outside them, and between them the common-mode bias:
  its 20 um cap in the middle, the feed rppd on the left and the two diodes and the enable switch on the
  right.
- Tails: A B B A, 5 fingers of 6 um a cell, drains on the strips that mirror the row about its middle,
  gates on one metal1 bar out to nbias on the right, sources on a tie rail out to vss on the left.
- Degeneration: one strip across the middle, whose ends carry the straps from the pair's source buses to
  the tails' buses.
- Pair: dummy A B B A dummy with a tie ring, 4 fingers of 4 um a cell. The strips stay in metal1; a metal2
  band over each cell takes its drains and one its sources, and two metal3 risers a band reach the metal4
  buses.
- Loads: each two parallel 1 um strips on their sides, R1 the outer two and R2 the inner two, so that
  both have their centroid in the middle. R1 takes vdd at its left ends and outn at its right ends, R2
  the mirror, so that the outputs leave at opposite ends; vdd reaches a metal5 rail above.

The caps have their bottom plates on the inputs, so that their substrate capacitance loads the tank
rather than the gates. The gates reach the pair through TopMetal1 from the top plate's inner side and a
metal5 column just outside the degeneration's ends. No node lies between two resistors alone, and the
buffer as drawn has 41 transistors.

The first cut read a gain of 0.51 to 0.54 (``signoff run signoff/vco_buffer.toml`` on that cut, ff
lowest) against 0.595 to 0.615 for the schematic without its wire estimates in the same bench. Its drain
and source strips rose in metal2 and metal3 over every finger, its gate lines ran 34 um out to the gate
resistors and down a 30 um metal4 column, its output buses ran side by side to pins on the right edge, and
each load was two parallel 1 um strips with both outputs at the right end. The extraction gave each drain
17 fF to its source, each gate 10 fF to vss and 5.5 fF between the outputs. The schematic with those
capacitances added, one kind at a time, gave these gains at tt (``signoff sim`` of the schematic in the
gain bench, 0.615 without them):

.. list-table::
   :header-rows: 1

   * - Added to the schematic
     - Gain at tt
   * - 10 fF from each gate to vss
     - 0.594
   * - 17 fF from each drain to its source
     - 0.605
   * - 5.5 fF between the outputs
     - 0.589
   * - 15 fF between the sources
     - 0.627
   * - all four
     - 0.566

The first cut's extracted devices alone, with every parasitic capacitance taken out, gave 0.595: the loads
as parallel 1 um strips cost 1.2 % and the pair as 16 single fingers 1.1 %. The second cut had the bands
and risers, output buses that leave on opposite sides, a short gate column and the caps turned over, and
drew the loads, the degeneration and the gate resistors each in two series halves, the loads 2 um wide and
crossed: 0.561 to 0.583. With the degeneration at 24.6 um it read 0.578 to 0.600.

That cut failed in the clean-clone CI run of 15b809c. It used 182 CPU-minutes against the budget of 150,
and the trim bench's ss sample 1 gave no value. Two things in the extracted netlist caused both:

- The nodes between series halves had only resistors on them, and the DC matrix was singular at the first
  step (ngspice names the load halves' joint). The osc deck's operating point took 5.4 s against 0.3 s with
  the schematic buffer, and in that trim reading, at ss, 1.32 V and -40 C, gmin and source stepping both
  failed. ngspice then started from a ramped transient operating point, the tank had not started by
  2.8 ns, and the measure failed.
- With 2 um fingers the buffer as drawn had 99 transistors against 7 in the schematic, and each transient
  iteration took 29 % longer (osc deck at tt: 93 s against 63 s).

The buffer now has the finger widths and one-piece resistors above, and its osc deck at tt takes 70 s.

The clean-clone CI run of 231d1be, on this buffer, failed on one trim reading: at tt sample 2, 1.08 V,
-40 C, band 3, code 5 and vtune 0.88 V, ngspice found no DC point with the tank held 10 mV or 20 mV
apart, and its transient ramp to an operating point ran until the bench's 30 minutes were up; the run used
172 CPU-minutes with that reading. Without the held kick the DC point converges at once there, and so
does the same reading with the buffer as a schematic. The trim bench's first run of a reading now skips
ngspice's 10 us ramp, and any such run whose DC point was not found counts as the operating point's
failure. Such a reading runs again from the symmetric DC point with a current pulse across the tank. With
a pulse that put 20 mV across the tank's 580 fF, that reading settled by 6 ns, but one at ss sample 1,
1.32 V and -40 C still moved 0.35 % from 5.5 to 6 ns (``signoff sim signoff/portlotrim.toml trim --corner
tt,ss``), so the pulse now puts 60 mV across the tank and the retry may run to 9 ns. A first version
counted only a failed measure as the operating point's failure; at ff sample 2, 1.20 V and -40 C a reading
from the cut ramp measured but moved 4 % across its window at 6 ns.
The tails' 6 um fingers carry 3.0 mA at tt in the macro where the 2 um ones, like the nbias diode's,
carried 2.6 mA (buffer bench). With 4 um pair fingers and less wiring the gain came back up, so the
degeneration stays at 27.8 um: the gain bench reads 0.578 (ff) to 0.628 (ss) against 0.56 to 0.65, and
with 28 and 29 um it read 0.610 and 0.605 at tt.

The gain bench biases the buffer alone with 100 uA into a copy of the tail cell's 4 um / 0.5 um buffer
diode; the macro's buffer bench takes the bias from the tail cell itself, so the two differ at ss.

The planted layout fault moves outp's bus to 0.3 um above outn's and runs both out to the left edge, side
by side for about 40 um; the gain at ff falls to 0.546 (faults check of ``signoff run
signoff/vco_buffer.toml``).

The trim's nominal buffer gain follows the buffer bench at tt in the macro, now 0.610, and the known-answer
cases were written again by their generator with it. They keep the model bench's parameters of revision
5a59190. With this revision's parameters (``signoff sim signoff/portlotrim.toml model --corner tt``) the
trim still picks each case's band and code, but its predicted margin falls up to 3.8 MHz under the model's
in bands 2 to 5, on the safe side, against the cases' tolerance of 2 MHz: the band capacitance's step into
band 6 is 14.17 fF against 14.69 to 14.85 fF elsewhere, which the trim's fit, linear in the band code, does
not follow.

Varactor gate levels
--------------------

With every varactor gate at 0 V, most of the tuning lay between vtune 0.2 and 0.5 V, where the PMOS
channel inverts, and the slope there reached about 1.9 GHz/V at tt and ff, three to five times the
window's average. Each side now has two groups of 24 um / 0.5 um, with their own 0.6 pF coupling caps and
gate resistors: the low group's gates sit near 0.07 V and the high group's near 0.36 V, so one group
inverts in the lower half of the window and the other in the upper half. The window's tuning became
nearly linear, and the steepest slope halved. The low level also keeps the oxide under the supply
maximum at the window's top (see device stress).

``vco_gatebias`` makes both levels from the tail's diode node, which the host's reference holds and vdd
does not move. A 1 um / 1 um PMOS diode hangs under that node and feeds about 1.9 MOhm of rhigh, so
gate_high sits one PMOS gate-source drop under one NMOS Vgs and rhigh's divider gives gate_low. The level moves
little with process and rises about 0.55 mV/K, where the varactor's own threshold falls. Each level then
passes 4 MOhm of rhigh into 8 pF of MIM (5 kHz), because a level moves its group as vtune does. The
levels measured (schematic operating points, a study deck not kept in the project) 0.070 and 0.361 V at
tt, 0.067 and 0.349 V at ss and -40 C, 0.072 and 0.361 V at ff and 85 C, and gate_high moved 6.5 mV from
1.08 to 1.32 V. The filters' time constant is 32 us, so the frequency settles within about 150 us of
enable.

A first version took the levels from vbank, the buffer's common-mode level, through a PMOS diode. It
tracked the varactor's threshold over process better, but vbank moves about 0.4 V per volt of supply
through its rppd feed, and supply pushing rose from 105 to 266 MHz/V (whole sign-off run). A second
version fed NMOS diodes from a copy of the tail's PMOS bias; its levels moved the wrong way over process,
and the short mirrors still let them follow vdd. With a 4 um / 1 um diode gate_high sat near 0.41 V at tt,
and the trim bench at ss predicted only 176 and 181 MHz of margin, under the procedure's 205 MHz
acceptance, so both ss parts were reported as misses. The 1 um / 1 um diode lowers both levels by about
45 mV, which gives the window more range at ss (218 and 223 MHz predicted) and costs 0.2 dB of the
budget at ff.

The study that chose the levels ran the osc bench's deck on the schematic with 110 fF per tank node for
the wiring and ideal level sources, outside the project. At tt, levels of 0 V gave 640 MHz over the window
with a peak of 1.97 GHz/V, and 0.05 and 0.35 V gave 654 MHz with a peak of 1.11 GHz/V. Wider levels (0.15 and
0.55 V) flattened ff further but left ss at -40 C only 350 MHz of window at 1.08 V, so the high level stays
near 0.36 V. The gate resistors went from 3 to 1.5 kOhm (1 um / 6 um of rppd), which took the gate term
down 3 dB; with four of them the loaded Q at tt fell from 12.8 to 11.3 (noise bench).

Buffer bias line
----------------

The buffer's tail gates (nbias) used to sit on the tail cell's NMOS diode, fed by a PMOS mirror (8 um / 0.3 um)
from a copy of the main diode. That leg put 29 to 41 nV/rtHz on nbias at 1 MHz, about three quarters of it
flicker noise, mostly from the PMOS diode, and nbias moves the frequency through the buffer's input
capacitance. The model had no term for it.

nbias now takes the same filter as the tail line, 2 MOhm of rhigh and a 4 pF MIM cap, fed by its own half copy
of the diode (a third PMOS mirror into a 2 um / 0.5 um diode), and joins it through a 16 um / 64 um switch after
the start window. In the window nbias takes the diode and its mirror current directly, so the buffer's tail
settles as before. After the window the mirror current goes to a dump diode and the window diode's source is
lifted to the dump level, so that no switch or device on nbias sees more than a few millivolts. Two local
inverters from late drive the switches. The copy adds 50 uA of supply current.

.. list-table:: nbias noise at 1 MHz, macro at its DC point, band 3, code 8, vtune at half supply (study deck, not kept in the project)
   :header-rows: 1

   * - nV/rtHz
     - tt
     - ss
     - ff
     - ss, 1.08 V, 85 C
   * - Before
     - 34.9
     - 29.1
     - 40.7
     - 39.1
   * - After
     - 3.4
     - 4.7
     - 4.6
     - 4.1

What is left comes mostly from the second switch's channel, which sits in series with the filter cap and is
weakest at ss and -40 C. In the start window the buffer's current sits 0.3 % (tt), 4.2 % (ss) and 2 % (ff)
below its filtered level (buffer bench), since the window switch's drop reaches the short PMOS mirror; the
buffer bench judges its headroom in both states.

The model's nbias term takes the noise deck's nbias density at 1 MHz and the frequency's slope against nbias,
from a transient beside the others with about 8.5 nA injected at nbias for a 20 mV step.

.. list-table:: nbias term of the phase-noise estimate at 1 MHz, model bench (``signoff sim``), extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 1.08 V, 85 C
   * - Slope (MHz/V)
     - -131.5
     - -138.0
     - -109.2
     - -155.3
   * - nbias term with the noise before the filter, computed from that slope (dBc/Hz)
     - -109.8
     - -110.9
     - -110.1
     - -107.3
   * - nbias term with the filter (dBc/Hz)
     - -130.1
     - -126.8
     - -128.9
     - -126.8

With the noise from before the filter the estimates would read about 1 to 1.5 dB worse, -102.0 dBc/Hz at ss,
1.08 V and 85 C.

Phase-noise budget
------------------

Before the model existed, the varactor's gate resistors, the tail filter and the tuning slope were sized
from a budget of the noise deck (``benches/noise.sp``) at band 3 and amplitude code 8. The deck gives the
tank's loss from a copy of the core with its pair off, of the buffer and of the inductor, the tank's
equivalent noise current from .noise of the running macro at 10 GHz, and at 1 MHz the noise of one gate of
each varactor group, of both gate levels and of the two tails' summed current; two short transients give
the frequency's slope against tail current. The budget then also read the tuning slope from nine
transients over the window and took the steepest step, and a budget script, since replaced by the model,
summed Leeson's white term and the FM terms. The table is from
``signoff sim signoff/portlotrim.toml noise --corner C`` (and ``--corner ss --at temp=85``) at revision
73dca20, extracted core; ngspice has no periodic noise analysis, so the noise current comes from the
operating point.

.. list-table::
   :header-rows: 1

   * - Estimate at 1 MHz (dBc/Hz)
     - tt
     - ss, -40 C
     - ff, 85 C
     - ss, 85 C
   * - Leeson white term
     - -106.2
     - -106.6
     - -104.8
     - -104.3
   * - Varactor gate resistors
     - -112.1
     - -112.2
     - -111.4
     - -111.6
   * - Gate levels
     - -122.0
     - -124.0
     - -118.8
     - -122.7
   * - vtune through 1 kOhm
     - -110.7
     - -111.1
     - -109.7
     - -110.7
   * - Tail current
     - -129.3
     - -126.5
     - -132.2
     - -131.0
   * - Sum
     - -104.1
     - -104.4
     - -102.8
     - -102.7

.. list-table:: Inputs of the budget
   :header-rows: 1

   * - Input
     - tt
     - ss, -40 C
     - ff, 85 C
     - ss, 85 C
   * - Rp (Ohm), loaded Q
     - 311, 11.3
     - 336, 12.3
     - 292, 10.6
     - 284, 10.4
   * - Tank noise current (pA/rtHz)
     - 12.7
     - 11.0
     - 15.1
     - 13.9
   * - Swing at code 8 (mVpp)
     - 714
     - 635
     - 724
     - 618
   * - Noisier gate, noisier level (nV/rtHz)
     - 4.9, 1.11
     - 4.5, 0.81
     - 5.2, 1.57
     - 5.6, 1.11
   * - Summed tail noise (pA/rtHz)
     - 34
     - 26
     - 43
     - 32
   * - Steepest tuning step (GHz/V)
     - 1.01
     - 1.10
     - 1.04
     - 0.93
   * - Slope against one tail's current (MHz/mA)
     - -29
     - 51
     - 16
     - 25

With the varactor on two gate levels the steepest slope fell from 1.61 to 1.04 GHz/V at ff and 85 C (and the
old figure, read at the window's ends and middle only, missed the steep part). The FM terms now lie about
5 dB or more under the white term everywhere, and tt meets -104 by 0.1 dB. The worst sum, -102.8 dBc/Hz at
ff and 85 C, misses the 3 dB margin to -100 by 0.2 dB, and ss at 85 C gives -102.7. In both the white term
sets it: the inductor's Q of 15 bounds the loaded Q near 10.5 when hot, and at ss the swing at code 8 is
618 mVpp. A trimmed ss part runs at code 7 (trim bench at ss), so trimming does not lift it. Scaling the
measured terms, 3 kOhm gates would lower the white term by about 0.3 dB and raise the gate term by 3 dB,
so the gates are near their best. Attempts, each from this bench: the first drawn core gave -100.6 at ff
with 3 kOhm gates on one level; two levels near 0.07 and 0.41 V with 1.5 kOhm gates gave -103.0 at ff and
-102.7 at ss and 85 C; the levels lowered by 45 mV for the trim's window at ss give the table above.

Model
-----

The model (``model/``) holds the tank and the swing law at one process corner, supply and temperature.
The model bench (``benches/model_bench.py``) fills it at each corner from block runs of the extracted core
at the corner's supply and temperature and at the tester's 27 C and 1.20 V, runs the trim procedure on the
model's own readings, and then estimates the phase noise of the part as trimmed and compares the model's
frequency with whole-macro transients. Every figure in this section is from the model bench in the whole
sign-off run that ``.ci/run`` made on a clean clone of this revision, extracted core.

Frequency is the zero of the tank's susceptance with the coil as a series L and R,
f = (1 / 2 pi) sqrt(1 / (L C) - (R / L)^2), with L and R from an AC run of the inductor alone at 10 GHz.
C is the admittance across the running macro's tank at its DC point less the inductor's, at 10 GHz: band 3
over the whole vtune pin range (0 to vdd in 13 points, since a swinging varactor reaches past the window's
ends) and every band at the window's middle. The band steps do not move with vtune (a full grid of 8 bands
and 9 vtune points at tt, on the previous revision, gave the same 14.85 fF step at every vtune to
0.01 fF), so C(band, vtune) is band 3's curve plus the band's step. The large-signal tank takes the
varactor's curve averaged over the gates' swing, weighted by sin^2 as a capacitance passes its
fundamental; each gate swings a quarter of the differential swing times the ratio of gate to tank swing
from the same AC run (0.81 to 0.89). One capacitance, fitted to a band 3, code 8 transient at the window's
middle, adds the pair's large-signal reactance: 2.43 fF at tt, 0.05 fF at ss and 3.38 fF at ff.

Swing is the affine law A = k (I(code) - I0) that the trim assumes. I(code) is each tail's current at
each code from a copy of the tail with its sources at the macro's DC source level, and k and I0 come from
transients at codes 4 and 12 in the band that the trim picks, at the middle of the tester's window, which
also give the buffer's gain.

.. list-table:: Model bench, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band and code that the trim picks from the model's readings
     - 3, 7
     - 2, 6
     - 5, 9
   * - Trim bench, same corner (samples 1 and 2)
     - 3, 4 and 5
     - 2, 3 and 4
     - 5, 6 and 7
   * - vtune at 10.0 GHz (V), tuning there (GHz/V)
     - 0.622, -1.02
     - 0.629, -1.00
     - 0.526, -0.99
   * - Swing at the trimmed code (mVpp)
     - 738
     - 663
     - 782
   * - Rp (Ohm), loaded Q, noise factor
     - 311, 11.3, 3.18
     - 343, 12.5, 3.06
     - 284, 10.3, 3.11
   * - Leeson white term (dBc/Hz)
     - -106.3
     - -107.1
     - -105.7
   * - Varactor gate resistors
     - -112.0
     - -113.0
     - -111.7
   * - Gate levels
     - -122.0
     - -124.8
     - -119.2
   * - vtune through 1 kOhm
     - -110.7
     - -111.9
     - -110.2
   * - Tail current
     - -127.6
     - -131.2
     - -127.8
   * - Buffer bias line (nbias)
     - -130.1
     - -126.9
     - -129.0
   * - Phase noise at 1 MHz, estimate (dBc/Hz)
     - -104.07
     - -104.99
     - -103.51
   * - Core power (mW), figure of merit (dBc/Hz)
     - 2.08, 180.9
     - 1.49, 183.3
     - 2.74, 179.1
   * - Largest frequency error against the transistors (%)
     - 0.13
     - 0.05
     - 0.26

The noise deck runs at the part's band and code with vtune where the model puts 10.0 GHz at the corner's
supply and temperature. The white term takes Rp and the loaded Q from the tank copy, the noise factor as
the tank's noise current over that of Rp alone, and the carrier power at the swing that the law gives for
the trimmed code. The gate term takes each side at half the model's tuning slope there with the noisier
gate, which bounds the sum over the two groups, the level term the noisier level at the whole slope, the
vtune term the bench's 1 kOhm drive, and the tail term half the two tails' summed 1 MHz noise against the
slope of frequency on one tail's current, and the nbias term the buffer bias line's 1 MHz noise against the
frequency's slope on nbias. The worst corner, ff, has 3.5 dB of margin to -100 dBc/Hz, as does ss at
1.08 V and 85 C in the crossings run, and tt meets the -104 stretch goal by 0.07 dB. The model's largest
error, 0.26 % at ff, lies where the varactor's curve bends most within a gate's swing.

The model's estimate at ss, 1.08 V and 85 C, the hottest slow case, comes from ``make crossings``, which
runs the model bench at the ss_hot crossing of ``benches/crossings.toml``; see crossings.

The model bench's CPU fell from 410 to 228 s at tt (user and system time, ``MODEL_WORKERS=2``, on a machine
shared with other runs). The noise deck's analyses run alone, and its three transients (plain, 2 % more tail
current, nbias 20 mV higher) run without the copies, which only the AC and noise analyses use and which
doubled a transient's time. The transients read 15 periods from 1.5 ns in 3.5 ns, not 35 periods from 3 ns
in 7.5 ns: in 7.5 ns runs at tt the slopes from the shorter window came within 3 % (tail) and 0.3 % (nbias)
of the longer one. The blocks deck runs in two parts, the tank after the macro and the tail copy alone with
its sources at the macro's level and its sixteen codes in one DC sweep; with the tail copy beside the macro
most of the tank's operating points had fallen back to source stepping. The readings take the trim bench's
timing and settling rules.

Planted faults
--------------

Four faults are planted in copies of the project. The band bank's MSB built from two units is caught by
band_step_min, the asymmetric Cds in the core's layout script by corecap, and the buffer's output buses
side by side by buffer_gain (see Drawn buffer). The fourth draws the four varactor gate rppd 60 um long in
place of 6 um, in the schematic and the layout script, which makes each about 15 kOhm; it moves the
model's phase noise, but not past the limit, so it is not caught. The table is from the faults check of
the clean-clone CI run of 272260f (model bench on the patched copy), which gave the same figures as that of
8a4b0fc before the fingers were folded.

.. list-table:: Varactor gate rppd ten times too long, model bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, code
     - 3, 1
     - untrimmed, code position -0.61
     - 4, 2
   * - Gate resistor term (dBc/Hz)
     - -102.8
     -
     - -102.2
   * - Leeson white term (dBc/Hz)
     - -107.1
     -
     - -105.9
   * - Phase noise at 1 MHz (dBc/Hz)
     - -100.9
     -
     - -100.0

The longer resistors also pass less of the tank's swing into their own loss, so the loaded Q rises (13.0
at tt against 11.4 clean) and the trim picks codes six and seven lower; at ss the part would need a code
below 0, so the model bench stops there and the row gives no value. At ff the sum stays 0.02 dB under the
limit. The fault stays in the configuration, listed as a miss in signoff/pending.

Device stress
-------------

The stress bench runs the macro at the highest code, band 0 and both window ends at ff, -40 C and 1.32 V,
once from the DC point and once with the start window held open, and reports for each kind of device the largest voltage across its gate oxide (gate to source and to drain)
and from drain to source. The kit's process specification is on this machine only as a PDF that no tool
here turns into text, so the limit is the 1.32 V supply maximum. The pair's drain-to-bulk junction rides on
vdd with the tank, reaches 1.57 V there, and is printed as junction_v and not judged, since a reverse-biased
junction is no oxide stress.

With every varactor gate at 0 V a gate saw 1.34 V at vtune 1.12 V, code 15. The low group's gates now sit
near 0.06 V there, and the largest figure is the varactor's 1.25 V, in the start window as after it (stress
bench in the whole sign-off run, extracted core). The off bank switch, whose drain used to reach 1.60 V,
stays near 1.06 V on vbank.

Crossings
---------

``make crossings`` runs each block's shortest bench where the sign-off corners do not reach, from
``benches/crossings.toml``: tail, buffer, bandcap (the core extracted, with its bias) and osc (the whole
macro, band 3, code 8), and the model bench at ss, 1.08 V and 85 C. The table is its run on 8a4b0fc, with
the core and the buffer extracted. Its model bench alone, run again with the fingers folded and the KLU
solver (``signoff sim benches/crossings.toml model --corner ss_hot --samples 0``), gave the same phase noise,
-103.44 dBc/Hz, in 201 s of CPU. A run on an earlier revision had stopped on 'timestep too small' in the
tail bench's start-window run at 100 ns steps at ff, 1.32 V, 85 C with wcs passives; the bench has taken
20 ns steps there since.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tail settling, buffer bias settling (ns)
     - End of the start window (us)
     - Tail change over the source range (%)
     - Buffer gain, headroom (mV)
     - Band steps, least and largest
     - osc: GHz, output mVpp
   * - ss, 1.08 V, 85 C
     - 8.6, 9.5
     - 226
     - 9.1
     - 0.640, 72
     - 0.974, 1.009
     - 9.897, 418
   * - ff, 1.08 V, 85 C
     - 7.0, 5.9
     - 103
     - 9.6
     - 0.584, 201
     - 0.951, 1.014
     - 10.165, 433
   * - ff, 1.32 V, -40 C
     - 5.9, 5.6
     - 85
     - 9.2
     - 0.551, 344
     - 0.949, 1.014
     - 10.026, 448
   * - ss, -40 C, res and cap bcs
     - 8.1, 7.8
     - 149
     - 9.6
     - 0.512, 136
     - 0.954, 1.013
     - 10.366, 362
   * - ff, 1.32 V, 85 C, res and cap wcs
     - 4.4, 6.4
     - 140
     - 8.8
     - 0.669, 230
     - 0.967, 1.011
     - 9.683, 517

Every block works at every crossing, and each figure that a sign-off row judges holds that row's limit
there, the start window's end among them. The tail that holds its filter caps with en low (see restart
after a short power-down) was run again at the five crossings (``signoff sim benches/crossings.toml tail
--samples 0`` on 79fbfa4's design): it settles in 8.7, 7.1, 4.3, 7.0 and 6.1 ns at code 15 and its buffer
bias in 9.5, 6.0, 5.5, 8.0 and 6.3 ns, in the table's order, with the window's ends and the source range
as in the table, and the model bench at ss, 1.08 V and 85 C gives the same -103.44 dBc/Hz on that design. The buffer's gain spans 0.51 to 0.67 across the crossings
against the trim's nominal 0.610, which is the largest error the trim carries into the swing.

The model's estimate at ss, 1.08 V and 85 C is -103.44 dBc/Hz, with the model's part trimmed to band 2,
code 5. Rp is 289 Ohm, the loaded Q 10.5 and the noise factor 2.77 at 625 mVpp, and the model's largest
frequency error there is 0.109 %.

.. list-table:: Model bench at ss, 1.08 V, 85 C (crossings run), extracted core and buffer
   :header-rows: 1

   * - Term
     - dBc/Hz
   * - Leeson white term
     - -104.36
   * - Varactor gate resistors
     - -114.41
   * - Gate levels
     - -125.48
   * - vtune through 1 kOhm
     - -113.43
   * - Tail current
     - -132.95
   * - nbias
     - -128.53
   * - Phase noise at 1 MHz, estimate
     - -103.44

Trim over mismatch
------------------

``make trim-mismatch`` was not run on this revision. The trim bench's two samples a corner trim to codes 6 and
8 at tt, 4 and 6 at ss and 8 and 11 at ff (clean-clone run of 272260f); with the fingers as extracted they
trimmed to 4 and 5, 2 and 3, and 6 and 8 (run of 8a4b0fc), since each sample draws other values on the folded
netlists (Folded fingers and the KLU solver). It last ran the trim bench at 10 fixed-seed samples at each of
tt, ss and ff (extracted core), on revision 73dca20, before the varactor's gate resistors were moved in the
layout (0.5 fF more on each tank node), the tail's settling amplifier and the shorter first readings; it took
about 115 minutes on 8 cores that it shared with a whole sign-off run and the CI run. Each sample was trimmed
once at 27 C and 1.20 V and checked at every pair of 1.08, 1.20, 1.32 V and -40, 27, 85 C. No sample was
missed by the trim, and every margin and swing held its row.

.. list-table::
   :header-rows: 1

   * - Figure over 10 samples (least, median, largest)
     - tt
     - ss
     - ff
   * - Band code
     - 3, 3, 3
     - 2, 2, 2
     - 5, 5, 5
   * - Amplitude code
     - 7, 8, 10
     - 5, 7, 9
     - 9, 10.5, 13
   * - Least margin over the grid (MHz)
     - 220.3, 223.1, 225.0
     - 217.4, 219.3, 223.0
     - 253.6, 255.7, 258.2
   * - Lowest swing over the grid (mVpp)
     - 662.2, 674.6, 694.5
     - 618.4, 642.1, 671.1
     - 677.4, 693.0, 729.4
   * - Highest swing over the grid (mVpp)
     - 745.3, 758.8, 773.9
     - 711.0, 731.9, 758.1
     - 787.2, 801.6, 825.0

The least margins and lowest swings sit at 1.08 V and 85 C, the highest swings at 1.32 V and 27 C. Each
sample's least margin lies within 22 MHz of the margin that the trim itself predicted at 27 C.

Transient step and length of the trim bench
-------------------------------------------

Each trim reading is a transient from the DC point with a 10 mV differential kick on the tank, in
trapezoidal integration at steps of at most 0.65 ps. The frequency comes from six periods of the buffer
output's rising zero crossings in the last 0.8 ns of the run, the swing from the tank's peak-to-peak voltage
over the last 0.5 ns. Tester frequency readings run for 2.4 ns, tester amplitude readings for 2.6 ns and the
checks for 2.8 ns. A reading runs again for 3.5 and then 6 ns if the two halves of its periods differ by
more than 1 MHz or the thirds of its swing window by more than 0.3 %, and a reading still moving after 6 ns
stops the bench. The trim bench overrides the configuration's gear integration for its own decks only, and
the model bench's readings take the same timing.

The study runs below are ``ngspice -b`` runs of the bench's reading deck, written by a study script that is
not kept in the project, on the extracted core with the tail before its boost units were removed (band 3,
code 9 at tt; band 2, code 7 at ss), no mismatch. CPU times are per ns of simulated time, with about four
other simulations sharing the machine.

.. list-table:: Step and integration against gear at 0.125 ps, tt, 1.20 V, 27 C, vtune 0.6 V, same window
   :header-rows: 1

   * - Integration, largest step
     - Frequency error (MHz)
     - Swing error (%)
     - CPU per ns (s)
   * - gear, 0.7 ps (the former bench)
     - -6.35
     - -0.089
     - 5.3
   * - gear, 0.5 ps
     - -3.13
     - -0.037
     - 7.6
   * - gear, 0.35 ps
     - -1.43
     - -0.013
     - 10.7
   * - trapezoidal, 1 ps
     - -3.12
     - -0.007
     - 3.9
   * - trapezoidal, 0.7 ps
     - -1.40
     - -0.008
     - 5.5
   * - trapezoidal, 0.65 ps (the bench)
     - -1.17
     - -0.004
     - 5.7
   * - trapezoidal, 0.6 ps
     - -0.96
     - -0.003
     - 6.2
   * - trapezoidal, 0.6 ps, reltol 1e-3
     - -1.15
     - -0.006
     - 5.9

The reference ran 5 ns at 29 s per ns, and both quantities were read from 2 ns on (ten periods) and over
3 to 4 ns. Apart from the operating points below, no run stopped on 'timestep too small', here or in the
trim bench at tt, ss and ff with two samples each.

.. list-table:: Run length against the same run read over 6 to 8 ns, trapezoidal at 0.6 ps
   :header-rows: 1

   * - Point, kick
     - Run (ns)
     - Frequency error (MHz)
     - Swing error (%)
   * - tt, 1.20 V, 27 C, vtune 0.6 V, 20 mV
     - 2.3, 2.8
     - +0.87, +0.75
     - -0.02, +0.08
   * - tt, 1.08 V, -40 C, vtune 0.54 V, 20 mV
     - 2.8, 3.3
     - +1.00, +0.75
     - +0.44, +0.24
   * - tt, 1.08 V, -40 C, vtune 0.54 V, 10 mV
     - 2.6, 2.8
     - +0.36, +0.35
     - -0.18, -0.05
   * - ss, 1.08 V, 85 C, vtune 0.54 V, 10 mV
     - 2.6, 2.8
     - +0.58, +0.49
     - +0.16, +0.01

After a 20 mV kick the swing overshoots by 10 to 19 % at 0.6 ns. At -40 C it then sits 0.44 % high from
2 to 2.6 ns and settles only by 3.2 ns, while the thirds of a window in that stretch agree within 0.2 %, so
the settling test could not see it. A 10 mV kick starts the swing from below its end value and removes the
bump. The first cut of these lengths (0.6 ps, 2.2, 2.6 and 2.6 ns) ran four readings again at tt: a tester
frequency reading at band 0 whose halves differed by 1.3 MHz at 2.2 ns, and the low window end at -40 C at
each supply, whose swing still rose 0.37 % across its window at 2.6 ns.

With the 10 mV kick the operating point failed in two of the four sample runs at tt and ff (tt sample 1 and
ff sample 2), each time at 1.32 V, -40 C and vtune 0.2 V. At ff sample 2 gmin stepping, source stepping and
the transient operating point all failed, in gear as in trapezoidal integration, while with the 20 mV kick
source stepping converged. A reading whose operating point fails runs again with the 20 mV kick for 3.5 ns,
then 6 ns, past the swing's bump, and its run line names the kick. At ss the swing grows more slowly, and 8
or 9 of a sample's 24 readings ran again at 3.5 ns.

A vtune step inside one transient was measured and is not used. Stepping vtune from 0.2 to 0.6 V at 3 ns
(tt, 1.20 V, 27 C, gear at 0.7 ps) moved the varactor's gate levels by 3 to 5 mV through the varactor, and
the frequency read 1 to 2 ns after the step was 9.7 MHz above that of a run started at 0.6 V. The levels
recover with their 32 us time constant, far beyond any transient here.

Swing at 10.0 GHz
-----------------

Each check point of the trim bench reads both window ends, vtune 0.2 V and vdd - 0.2 V, for frequency and
tank swing. The vtune where the part runs at 10.0 GHz is interpolated straight between the two end
frequencies, and the swing straight between the two end swings at that vtune. The bench prints both for
each point, and trim.swing_mvpp is that swing. Where 10.0 GHz lies outside a point's window, which is a
margin miss already, the point prints "10.0 GHz outside the window" with the swing read at the window end
nearer to it.

A reading at the interpolated vtune would cost a third run at every point, about a third more CPU, so the
bench interpolates. Direct readings at the interpolated vtune (tt, no mismatch, band 3, code 4, extracted
core, with the same netlists and timing as the CPU comparison below) show what the interpolation misses: the
tuning curve bends, so that vtune runs the part at 9.93 to 10.05 GHz.

.. list-table:: Interpolated swing against a reading at the interpolated vtune, tt
   :header-rows: 1

   * - Point
     - vtune (V)
     - Frequency there (GHz)
     - Swing interpolated, read (mVpp)
   * - 1.08 V, -40 C
     - 0.558
     - 10.052
     - 683.3, 688.2
   * - 1.08 V, 85 C
     - 0.595
     - 10.021
     - 676.8, 679.0
   * - 1.20 V, 27 C
     - 0.636
     - 9.988
     - 730.7, 730.5
   * - 1.32 V, -40 C
     - 0.672
     - 9.937
     - 752.2, 749.7
   * - 1.32 V, 85 C
     - 0.709
     - 9.931
     - 751.5, 748.6

The interpolated swing lies within 0.7 % of the reading, low at 1.08 V and high at 1.32 V, which narrows the
swing's spread over the grid by about 1 %.

CPU of the trim bench
---------------------

``/usr/bin/time -v signoff sim signoff/portlotrim.toml trim --corner tt --samples 0`` with ``TRIM_WORKERS=1``
ran the former bench and this one side by side, on copies of the tree with the same netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated time (ns)
     - CPU, user and system (s)
   * - Former: gear at 0.7 ps, a middle run for the swing
     - 37
     - 136
     - 848
   * - This one: trapezoidal at 0.65 ps, the swing from the window ends
     - 25
     - 68.7
     - 480

The CPU fell by 43 %, with every tester reading, grid point, sample and corner kept. Every margin fell by
4.1 to 4.5 MHz, since the former bench read every frequency about 5 MHz low and each point's margin lies at
the high end of its window.

Folded fingers and the KLU solver
---------------------------------

Magic extracts each finger of a drawn transistor as a device of its own, so the extracted core had 212
transistors and the buffer 41, where the schematics have one multi-finger device for each. The macro's
benches now simulate the drawn cells with their parallel fingers folded. ``layout/merge_fingers.py``
takes the netlist that ``signoff extract`` writes for each drawn cell and makes one device of each group of
fingers that shares its four nets, model, width and length, with m the finger count and, on each net, the
fingers' mean diffusion area and perimeter. The kit's model computes both areas of a finger whose source
area is zero, so such fingers fold only among themselves and keep the zero. The core's fingers become 44
devices and the buffer's 9; capacitors and resistors stay as extracted. Signoff matches each folded netlist
against its schematic before the benches run it.

Without mismatch the folded netlists simulate as the fingers do. The osc bench at tt gives 9.99584 GHz,
459.472 mVpp and 4.9929 mA with either, and the model bench at tt prints the same lines. A pytest case
folds a small netlist and compares operating point and 10 GHz response in ngspice. With mismatch the kit
draws one width and one length offset for each device and scales the threshold and mobility spread with
its whole area, so a folded device varies as the schematic's multi-finger device does. Each sample then
draws other values than it did on the single fingers, and the trim and bandcap figures moved with them.

Transients run on ngspice's KLU solver. It gave the same printed figures as the sparse solver in a trim
reading (21.0 s of CPU against 24.9 s, run side by side) and in the osc deck at tt (60 s against 65 s). In
the model bench the tail slope, a difference of two transients, moved from -0.0318 to -0.0312 GHz/mA.
KLU's noise analysis returns no values in ngspice 45, so the noise deck's noise run and the startup deck,
which starts from a noise analysis, keep the sparse solver.

``signoff sim signoff/portlotrim.toml BENCH --corner tt`` took this much CPU (user time) with both
changes, each bench on its own copy of the tree. The second column is the same run with the fingers as
extracted and KLU; the waits figure there comes from its tt deck run by hand.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Fingers as extracted (s)
     - Folded (s)
   * - osc
     - 64.3
     - 27.9
   * - model
     - 273.8
     - 117.1
   * - trim, 2 samples
     - 1155.0
     - 490.7
   * - startup
     - 628.5
     - 298.0
   * - waits
     - 274.5
     - 132.4

The whole clean-clone CI run of 272260f then used 75.2 CPU-minutes against 154.5 to 163.3 before (README,
CPU budget). The first such run, of c41d5e3, failed: its layout target also built the folded netlists, and
``signoff extract`` refuses a layout that does not match its schematic, so the build of the core's planted
asymmetric-Cds fault stopped. The folded netlists now have a target of their own, ``make merged``, which
CI and the macro's fault builds run and a drawn cell's own faults do not.

Capacitance per tank node
-------------------------

This table belongs to the first cut's schematic (0.45 nH, 40 um bank switches, 10 um / 1 um varactors).
It was measured in AC runs of each block alone, outside CI, with the kit's models at 10 GHz, tt and 27 C.
Each block's tank nodes were held at vdd and driven differentially (a tank node sees twice the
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

This run belongs to the first cut's schematic. The startup bench drives the tank with a seeded
differential noise current whose density comes from a .noise run of the enabled macro (11.5 pA/rtHz at ss
and -40 C, 14.5 pA/rtHz at ss and 85 C), plus a 2 fC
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

Tester's waits
--------------

The waits bench runs the tail, the gate bias, the buffer and the extracted core with the tank nodes held at
vdd, so that nothing oscillates, the pins fed through 1 kOhm and the host's reference mirror. A first run
steps en high at code 8, band 0 and vtune 0.2 V. A second starts from the enabled DC point and steps vtune to
vdd - 0.2 V and back, the band from 0 to 7 and back, and the code from 8 to 4, 4 to 12 and 12 to 4, and then
takes en low for 300 ns and high again, whose wait it counts from en's falling edge. Each quantity is read at
its wait and against its mean over the last 10 us before the next event. The buffer's
tail current is read as the drop across its two load resistors. The waits are 600 us after enable, 50 us
after a band or amplitude code change and 300 us after a vtune change.

.. list-table:: Waits bench, ``signoff sim signoff/portlotrim.toml waits --corner C``, extracted core, worst distance from final at the waits
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - End of the start window after enable (us)
     - 148
     - 182
     - 113
   * - Tail currents, core and buffer (%)
     - 0.003
     - 0.015
     - 0.0001
   * - Gate levels and vbank (mV)
     - 0.03
     - 0.22
     - 0.003

A code step from 4 to 12 leaves the tails 0.35 % low at 0.5 us and within 0.02 % at 50 us (ss). A vtune
step across the window kicks the gate levels by 7 to 15 mV, which decay with a time constant of about 78 us
at ss, so the vtune wait is the longest after enable's. The gate_low level also moves with vtune, by 3.7 mV
at tt and 14.7 mV at ff and 85 C between the window's ends; the likely cause is the varactors' gate current
through the level's 4 MOhm. The band step moves the levels and vbank by less than 0.03 mV. Those three
figures come from the same deck on the tail before the buffer bias filter was added.

One transient over all events at 1 us steps stopped at the end of the start window (timestep too small), and
with the timer's Schmitt trigger the enable run still stopped there at 50 ns steps at tt and ss, and at
20 ns steps at ss once the band units were in (clean-clone sign-off run), so it takes 10 ns steps, at about
4 CPU-minutes a corner. The enabled DC point failed at ss and fell back to a transient one that left the window open;
the bench holds the timer node high while the operating point is found, and checks the run's start against
the end of the enable run.

Restart after a short power-down
--------------------------------

The first tail did not restart after a short power-down. Once the start window had ended, en low for 30 ns
to about 1 us left the tails off for tens of microseconds after en rose again. With en low, MOFF pulled the
diode's node to ground and the line's follower tied the line to enbuf, and since late was high the filter cap
sat on the line and was emptied with it: at ss and -40 C the filtered node fell from 0.79 V to 0.24 V within
30 ns (tail alone, a study deck). The timer's reset, two stacked 0.3 um / 1 um devices that MWF held back,
needed about a microsecond, so late was still high when en rose, and the tails waited for the cap to
recharge through 2 MOhm. The buffer's filter cap was emptied the same way. No bench lowered en on a running
part, because every bench that starts the part began from a DC point with en low, where both caps and the
timer were empty and the window always opened.

The startup bench now also runs the part at its kept swing, takes en low for 30 ns, 300 ns and 1 us and high
again, and times each restart to 90 % of the kept swing. The restart_time row takes the slowest of the three.
On the first tail (``signoff sim signoff/portlotrim.toml startup --corner ss``) no restart after 30 ns or
300 ns reached that level within 30 ns at any of the four points, where the largest swing was 0.16 to
0.25 % of the kept swing. After 1 us the timer had reset, and the part restarted in 7.5 to 13.9 ns.

Three changes mend it:

- A 1 um transmission gate on en sits in series with each filter's rhigh (MFSP and MFSN for the line,
  MNFWP and MNFWN for nbias), so that with en low the caps float and keep their charge instead of draining
  into the grounded diode nodes.
- MOFF and MNOFF pull bias and nbias down only when en and late are both low. late falls about 3 ns after
  en, so both caps leave their lines before the lines fall. Without this, MNOFF pulled nbias and its cap down
  for those 3 ns, the cap came back 17.5 mV low, and the buffer's tail ran 17 % short once the cap had
  rejoined (tail alone, ss, -40 C, en low for 30 ns).
- A settle node, a 0.94 pF MIM cap that a 0.3 um / 1 um PMOS charges after every rising en and a 4 um NMOS
  empties when en falls, holds lateb high over the timer's inverter through MWSP while it is low. late is
  therefore low while en is low and for 40 to 115 ns after it rises. The line meanwhile takes the diode and
  its settling amplifier, as in the start window, and the cap, still at its former level, rejoins it only
  after the line has settled. With lateb high while en is low, MWF no longer holds slow up against its
  reset. After 1 us with en low, slow is under 15 mV at tt, ss and ff, and 0.12 V at ss and 85 C.

.. list-table:: The tail alone after en low for 3 ns to 10 us, code 0 with the band units, source nodes at 0.68 V (a study deck, not kept)
   :header-rows: 1

   * - Corner
     - Tails 10 ns after en rises (%)
     - Buffer tail 10 ns after en rises (%)
     - Filter caps' rejoin after en rises (ns)
   * - tt
     - 100.3 to 100.8
     - 100.1 to 100.5
     - 64 to 127
   * - ss, -40 C
     - 98.9 to 99.1
     - 94.1 to 96.1
     - 62 to 91
   * - ss, 85 C
     - 97.4 to 98.7
     - 95.5 to 97.9
     - 100 to 115
   * - ff, 85 C
     - 101.6 to 102.7
     - 102.3 to 102.8
     - 65 to 1047
   * - ff, -40 C
     - 101.0 to 101.8
     - 101.7 to 101.8
     - 40 to 46
   * - ff, -40 C, 1.08 V
     - 99.3 to 99.6
     - 99.5 to 99.6
     - 47 to 48

The currents are given against those before en fell. In the window the settling amplifier's offset holds
the tails 1.6 % low at ss and 2.2 % high at ff, as after the first enable. After 1 us or more with en low the
timer has reset and the whole window runs again, so the rejoin is given for shorter times only. The longest,
1047 ns at ff and 85 C after 300 ns with en low, ends a short window: the timer was half reset. When the
switches open, their charge lifts each cap by 3 to 7 mV, so after the rejoin the tails sit 0.3 to 0.6 %
high and the buffer's tail 1.8 to 3.2 % low. Both recover through the filters' 8 us time constant. With en
low at ff and 85 C the line's cap loses about 12 nA, most likely through MS2N's channel (23.7 mV under its
former level after 10 us), but by then the timer has reset.

The first version of these changes failed its clean-clone CI run (revision d5b5abb). Its hold switches were
PMOS alone, its settle node a 150 fF cap charged by a 0.15 um / 4 um PMOS, and off and lateb came from a NOR
and a NAND with series stacks. ngspice then found fewer DC points directly. At ss sample 1 one trim reading
found none in either of its two runs, and at tt two of the 30 bandcap samples took DC points from the
transient fallback and read band steps of -0.54 and 2.48. Over the 69 trim readings of three samples (a study
deck of their DC points alone, three seeds) dynamic gmin stepping failed for 12 to 14 of them, against 2 to 4
with the first tail. Transmission gates and a settle PMOS of 0.3 um / 1 um on 0.94 pF brought that to 1, and
ratioed gates without a series stack (MWSP over the timer's inverter; MOEP 0.3 um / 1 um over MOEN and MOLN)
to 0, and the 30 bandcap samples took no DC point from the fallback. A DC point with en low still takes
ngspice's transient fallback in some runs of the tail, startup, idle and waits benches, because the held caps
then float with no DC path; the fallback ramps the supplies with en low, as at power-up, where the caps are
empty. Two ways to give those nodes a DC path were tried and dropped: a gate that drained the caps once the
timer had reset left one trim reading at tt without a DC point, and a kit antenna diode on each held node
stalled the tail bench's transient at ff (N+ diode) or left one bandcap sample on the fallback (P+ diode).

The startup bench on the mended tail gives restarts of 7.5 to 13.9 ns over the four points and three times,
against 7.7 to 17.0 ns for the first enable. The waits bench now also takes en low for 300 ns after its other
events, and 600 us after that the tail currents read within 0.0001 % and the gate levels within 0.001 mV of
their final values at tt, ss and ff.

Settling amplifier loop
-----------------------

The loop_gain bench breaks the settling amplifier's loop at its output: a copy of the tail puts the drains
of MAO and MAB on a node of their own, joined to bias by a 0 V source, and holds the timer node low so that
the window stays open. Tian's voltage and current injections there give the loop gain with the break's
loading, with the core, buffer and gate bias in place.

.. list-table:: Loop gain bench in the clean-clone sign-off run of 79fbfa4, codes 0 and 15
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Phase margin (degrees)
     - 55.5
     - 53.6
     - 59.3
   * - Unity-gain frequency (MHz)
     - 232 to 234
     - 247 to 249
     - 206 to 208
   * - Loop gain at 10 Hz (dB)
     - 17.3
     - 18.1
     - 15.8

The code moves the margin by less than 0.1 degree, since every unit's gate stays on the line. Before the tail
held its filter caps with en low (see restart after a short power-down) the margin was 53.6, 51.4 and
58.7 degrees, and with the amplifier's earlier 2 um / 8 um mirror 55.5 to 61.9 degrees.

Prescaler, first cut
--------------------

div2 is a static CML divide-by-two beside the macro, on its outp and outn. A clock buffer, one differential
pair whose 8 um / 0.13 um gates are the load of one next stage, drives the clock pairs of two CML latches,
master and slave, in a loop; ip and in come from the master, qp and qn from the slave, each into one next
stage. The latch and clock-buffer tails mirror the host's 50 uA on iref_div, and en_div cuts that path
and grounds the tails' gate line, as en does in the tail cell. All lengths are 0.13 um.

.. list-table:: Sizes
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Latch loads
     - rsil 0.5 um by 50 um, about 700 Ohm
     - 460 mVpp out at 10 GHz; a quarter of a 1 um strip's capacitance
   * - Latch tracking pair
     - 12 um, 4 fingers
     - tracks in half a 10 GHz period into a next stage and 10 fF
   * - Latch hold pair
     - 8 um, 4 fingers
     - holds against the tracking pair's leftover current; 7 um lost 8.5 GHz
   * - Latch clock pair
     - 8 um, 4 fingers
     - steers the tail on 0.38 Vpp; wider gates load the clock buffer
   * - Latch tail
     - 40 um, 8 fingers
     - 20 times the diode, wide for the 0.17 V left on its drain at tt
   * - Clock buffer loads
     - rsil 0.5 um by 43 um, about 600 Ohm
     - clock gates near 0.97 V at tt, 0.38 Vpp at 10 GHz from 0.43 Vpp at the pins
   * - Clock buffer pair and tail
     - 8 um; 28 um
     - the one input gate a side that the next stage's load allows; 0.7 mA
   * - Bias
     - diode 2 um, switches 2 um and 4 um, inverter and pull-down 0.5 um
     - 50 uA at the tails' current density; a few mV across the switches

The prescaler bench (``benches/prescaler.py``) drives the divider from an open-circuit sinusoid behind the
macro buffer's 2 um by 48 um rsil loads carrying 1.5 mA a side, with 10 fF of wire on each clock input,
starts with en_div low and judges the outputs 10 ns after en_div rises. The divider divides when, over 16
input cycles, each output pair has one rising crossing for every two input cycles, each two input periods
after the last within 5 % of a period, and swings at least 200 mVpp. A 1 uA pull on ip for 2 ns after
en_div rises stands in for the mismatch that starts a real divider; without it the simulated one stays
balanced. The sensitivity is a six-step bisection below 400 mVpp at 8.5 and at 11.5 GHz. At 10 GHz and
459 mVpp the divider divides with 90 % of its swing 3.8 ns (tt), 5.6 ns (ss) and 3.7 ns (ff) after en_div
(``signoff sim signoff/portlotrim.toml prescaler --corner C`` on e7727e7, schematic), so the tester waits
10 ns. The prescaler_macro bench runs the macro at band 3, code 8 and vtune at half supply with the divider
as its buffer's load and counts twenty buffer cycles in ten of ip/in.

The first cut misses three of the prescaler's rows. It does not divide 11.5 GHz at 400 mVpp at any
corner, its output swing at ss is about half the 400 mVpp floor, and drawn and extracted it does not lock
to a 10 GHz clock at all. Its attempts:

1. The latches' 4 um clock devices driven straight from the macro's buffer need about 0.79 V of gate
   voltage for 0.3 mA at tt; at the buffer's common mode (0.94 V at tt, 0.85 V at ss) the tails kept
   0.15 V at tt and 0.03 to 0.06 V at ss, each latch ran on 0.25 to 0.4 mA, and nothing divided. The clock
   buffer now takes the one allowed gate and drives wider clock pairs.
2. Clock pairs as the tails, AC-coupled through MIM caps and biased through rppd from nbias, saved a level
   of the stack for ss, but without a common tail the tracking pair kept about 21 % of the current while
   holding, and the gate nodes charged for about 13 ns after enable. Dropped.
3. 1 um rsil loads put about 10 fF more on each node: the clock buffer's bandwidth fell to 4 to 5 GHz,
   and latches behind output buffers ran free at 2 to 3 GHz. The loads are 0.5 um wide.
4. A cut with 6 um hold pairs, 14 um clock pairs, 900 Ohm loads and a 0.5 mA clock buffer (2.15 mA in
   all) ran free near 5.2 to 5.9 GHz and locked only from 9.25 to 10.75 GHz, 7 ns after en_div. With 8 um
   hold and clock pairs and a 0.7 mA clock buffer it divides 8.5 and 10 GHz at tt.
5. 11.5 GHz: with ideal 1.0 Vpp clocks on the 8 um clock pairs, latches near 1.7 mA divide both 8.5 and
   11.5 GHz, but the clock buffer would then need a gain near 2.3 at 11.5 GHz into about 25 fF, about
   1 mA over the 2.5 mA budget. At ss the latch tails keep 0.08 V.
6. Drawn (``layout/div2.tcl``, 155.9 um by 43.5 um, DRC and LVS clean), the extracted divider runs free at
   284 ps (tt) and 278 ps (ff) output periods and does not oscillate at ss; it does not lock to 10 GHz. Kept
   one class of extracted capacitance at a time at tt, the clock nets' 14 fF alone still lock, the output
   nets' 19 to 21 fF alone give 275 to 287 ps and the latch-internal nodes' 15 to 17 fF alone 214 to 237 ps
   (quadrature bench, ``signoff run signoff/div2.toml`` on 9721a2c). Moving the latch loads beside their
   rows took the output nets from 34 to 20 fF. The latch needs bandwidth for its wiring, which this
   topology does not give within the current budget.

``make prescaler-curve`` on the first cut's schematic bisects the open-circuit input swing from 800 mVpp
at each whole GHz from 4 to 16. Up to 800 mVpp the divider divides from 6 to 11 GHz at tt and ff and from 7
to 10 GHz at ss; its smallest swing is 200 mVpp at 8 GHz (tt), 187.5 mVpp at 9 GHz (ss) and 62.5 mVpp
at 9 GHz (ff), and with no clock swing it runs free at 9.1 (tt), 9.5 (ss) and 9.3 GHz (ff) in input terms. So it works as a divider locked
by injection about its free-running frequency, not as a static one, and 11.5 GHz lies beyond its range.

The layout puts the clock buffer in the middle with the master latch on its left drawn as a mirror of the
slave on its right. Each latch is a tail under three rows in one tie ring, the clock pair, the tracking
pair and the hold pair, each dummy A B B A dummy about a common centroid. The slave's clock-pair gate bars
are turned over, so that ckp runs straight under both clock rows and ckn over them from jogs placed alike
on both sides of the buffer. The cross-coupling runs on metal5 above the clock buffer; each latch's load
strips lie beside its rows and run outwards to a metal5 vdd rail on top; the clock buffer's loads and the
bias row lie below. The planted layout fault sends the slave's ckn about 30 um round over its hold buses.
``layout/rules.py`` takes ``--no-top-metal`` for this cell, which has no TopMetal2: it then fails on any
TopMetal2 and counts TM2.bR as held.

Prescaler with the layout's wiring
----------------------------------

With the drawn divider's wiring added to the schematic as capacitance to ground, 20 fF on each output net,
15 fF on each latch's tail, tracking and hold nodes and 14 fF on each clock net, the first cut divides
neither 8.5 nor 11.5 GHz at 400 mVpp at any corner. At tt and ff it runs free at 7.2 and 7.35 GHz in input
terms and does not lock to 10 GHz; at ss it does not oscillate, and the clock leaves its outputs balanced.
Within 2.5 mA this topology does not reach the prescaler rows: its latches alone need about 3.3 mA even
behind an ideal clock stage.

By estimate each output net carries about 90 fF, of which about 43 fF (the wiring, the next stage's gate
and its wire) do not shrink with the latch. The latch needs about 0.6 V of load drop for its loop gain: at
0.34 V (0.85 mA) and 0.4 V (1.28 mA) it no longer oscillates. With that drop and the first cut's current densities, scaling every
device and current by 1.5 and 2 raised the free-running frequency at tt to 8.7 and 10.1 GHz, but with the clock
buffer scaled alike neither locked to 10 GHz, because one 8 um gate a side cannot drive the wider clock
pairs far enough. Smaller devices at higher current density lost the loop gain first.

The runs below use ideal clock stages (behavioural sources onto ckp and ckn, 0.95 V common mode, drawing
no current) to find what the latches need on their own. They and the runs above are the prescaler bench's
own decks and judgements on scratch netlists of the schematic with the wiring capacitors, on 4a97049; the
results are at tt unless a corner is named, and the current is the bench's idd_ma at 10 GHz, or the
current at rest where the divider did not divide there.

.. list-table:: Latches behind an ideal clock stage, wiring included, schematic
   :header-rows: 1

   * - Latches (scale of the first cut)
     - Clock stage
     - Current at tt
     - Result
   * - 1
     - gain 2.5, 1.0 Vpp at most
     - 1.66 mA
     - divides 8.5 GHz only
   * - 1.5
     - gain 2.5, 1.0 Vpp at most
     - 2.49 mA
     - no division at 11.5 GHz from 400 mVpp
   * - 1.75
     - gain 2.5, 1.0 Vpp at most
     - 2.92 mA
     - 11.5 GHz from 400 mVpp, not from 200 mVpp
   * - 2
     - unity gain, 0.5 Vpp at most
     - 3.34 mA
     - no division at 11.5 GHz from 400 mVpp
   * - 2
     - gain 2.5, 1.0 Vpp at most
     - 3.35 mA
     - 193.75 mVpp (tt), 218.75 mVpp (ss), 181.25 mVpp (ff)

The latches at twice the first cut thus need a clock stage with a gain near 2.5 at 11.5 GHz into two
16 um gates and 14 fF, which one 8 um input gate a side cannot give, and they still miss 200 mVpp at ss
at 8.5 GHz and leak 1.86 uA with en_div low at ff. At ss (1.08 V, -40 C) the latch tail keeps 0.087 V on the first cut, in triode; with ideal
0.85 mA tail sources the ss latches oscillate at 7.7 GHz and divide 8.5 GHz from 400 mVpp, so the tail's
headroom alone stops ss. The twice-scaled latches on ideal 1.7 mA tail sources behind the gain-2.5 clock
stage divide both frequencies from 200 mVpp at ss with 663 mVpp out, on 3.40 mA. A wider mirror (4 um diode, 80 um tails) gained 19 mV there and lost 10 % of the current, and
clock pairs switched straight to ground spread the current from 1.43 mA (ss) to 2.96 mA (ff) and drew
1.98 mA with en_div low. Meeting the prescaler rows with the wiring takes about twice the 2.5 mA budget
or a different divider.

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

Restart runs stepped over their noise
   The startup bench's restart runs first took their noise from a trrandom current source that waited for
   en's rising edge. Such a source never starts its 10 ps breakpoints, so the solver took steps of up to
   1 ns over the noise, and on the mended tail the tank restarted in only 1 of 12 runs (``signoff sim
   signoff/portlotrim.toml startup --corner ss``). The restarts now take the same noise from a voltage
   source through 1 S, whose delay does start the breakpoints.

Seeded noise at 1 ps steps was too slow
   A trrandom source with a new sample every picosecond forced every timestep and made 40 ns of start-up
   cost over 10 CPU-minutes. Samples every 10 ps still cover 50 GHz and the same density.

ngspice control traps
   In a control section ``>`` redirects output, so comparisons use ``gt``. A vector made by ``let`` belongs
   to the plot that was current, so results kept across analyses live in the const plot. A loop variable
   computed while an AC plot was current is complex, and ``$&`` then fails with 'no such variable', so the
   model's blocks deck returns to the const plot before each step's arithmetic.

Model's tail copy at the wrong source level
   The blocks deck set its tail copy's sources to the macro's DC source level with ``alter`` and then ran
   each code after ``alterparam`` and ``reset``, which parses the circuit again and so put the sources back
   at the deck's 0.7 V. The tails read 1.1 % high at tt (0.6455 V is the macro's level there), which moved
   the core power but not the swing law's predictions, since k and I0 absorb a common scale. The loops now
   alter the sources in place, with no reset, which also cut the deck from 46 to 19 s (study run at tt on
   the previous revision's extracted core).

Model's frequency from one fitted capacitance
   The small-signal tank read 0.16 to 0.50 % above the transients at tt, and a single capacitance fitted to
   the band 3 transient still left 0.26 % at band 7 and vtune 1.0 V: the capacitance needed came out 4.2,
   5.2 and 2.3 fF at band 0 for vtune 0.2, 0.6 and 1.0 V, which is the varactor averaging its curve over
   the swing. Averaging the curve over the gates' swing brought the largest error at tt to 0.13 % (blocks
   deck and nine transients at tt, previous revision's extracted core, outside sign-off).

Model's swing law from band 3 alone
   The first model took the swing law in band 3 at every corner, while the tester reads amplitude in the
   band that it picks. The swing falls about 3 % a band (817, 726 and 630 mVpp at bands 0, 3 and 7, code 8,
   vtune 0.6 V, tt), so at ff the model's part went into band 5 at code 9, where it swings about 6 % less
   than the band 3 law said. The law now comes from transients in the chosen band, and the model's trim
   picks code 11 there, as the trim bench does.

Varactor gate fault not caught
   The planted gate rppd ten times too long raises the model's phase noise by 2.9 to 3.7 dB, to
   -100.5 dBc/Hz at worst, which still meets -100 (see planted faults). The design keeps its 1.5 kOhm
   resistors, and the fault stays listed as a miss.

Tail current followed the supply
   The first cut's undegenerated 1 um / 0.2 um units moved 3.8 % per 100 mV of drain voltage. Longer units
   alone did little (2 um / 0.5 um and 4 um / 1 um moved 3.5 and 3 %, in a study deck of one device); the
   150 mV source degeneration brought it near 2 %.

Filter cap leaked across its resistor
   An 8 pF MOS cap behind 0.5 MOhm sat 10 mV under the diode's node, from its gate leakage, so the tails
   dropped 3 % when the start window ended. The cap is now MIM, behind 2 MOhm.

Start window ended in a slow ramp
   The window's node crossed its inverter at a few mV per microsecond, so for microseconds both line
   switches and the pull-down of the boost units that the window then had were half on, and the tail
   current dipped by half (tail bench, tt). A weak PMOS from the inverter's output back to the node snaps
   it over, and the boost cut its units' sources, so that no gate charge was pulled off the line. The
   boost units have since been removed (see start window hid the part as kept).

Filter cap's precharge starved the line
   A second follower for the filter cap shared the enable buffer's supply with the line's follower, and
   the line settled in 43 ns at ss. The cap now charges through its resistor alone, during a window of ten
   or more time constants, drawing under 0.4 uA from the diode.

Line too slow at ss and fast corners
   After enable the tails must reach 1 % within 10 ns (tail_settling row). The degenerated diode drives the
   line through a 4.7 kOhm source, and the follower that precharges it stops by a sense device whose
   balance against a PMOS pull-up shifts with process. At ss and -40 C the line's switch is nearly off and
   the line lags; at ff the followers carry it 300 mV past its final value. Attempts, from the tail bench:
   0.5 um units gave 43 ns at ss; 0.2 um units and a wider switch 12 to 13 ns at ss and ff; a follower on
   the line as well 9.9 ns at ss and 12.3 at ff; a four times stronger sense and pull-up 10.4 at tt and
   12.6 at ss; smaller followers 8.4 ns at tt, 11.8 at ss and 10.6 at ff. With the varactor's gate bias on
   the diode's node as the tail bench's load the tails took 17.8 ns at tt and 19.5 at ss. Three more
   attempts, the first two in study decks of the tail bench's code-15 enable edge (not kept in the
   project): 0.5 MOhm of rhigh between the node and the gate bias's PMOS diode gave 10.3, 13.3 and 10.0 ns
   at tt, ss and ff but dropped gate_high from 0.36 to 0.29 V; the gate bias at ten times its current gave
   10.9, 14.5 and 11.7 ns and drew 2.6 % from the tails; and with an ideal 0.19 uA load in its place the
   line still took 12.4 ns at ss, so the line itself was too slow. The settling amplifier (see tail bias)
   fixed it.

Extracted core 6 % low
   See centring after extraction. The wiring inside the drawn devices also cut the band step from 21 to
   16 fF per unit.

Noise bench read the sense resistor
   The tails' current was read across 1 Ohm, whose own 4kTR is 128 pA/rtHz and swamped the 20 pA of the
   tails. A current-controlled source now reads it without noise.

Noise bench copies coupled to the running macro
   The tank copies shared vtune and the band pins with the macro under test, so the 1 A AC probe on the
   running tank came back through them, and the core copy read a negative conductance at ff. The copies
   now have pins of their own.

Supply pushing
   The first cut moved 295 MHz/V with supply at band 3, twice the stretch goal, with the off bank units'
   junctions on vdd as the likely cause. Those now sit on vbank, and pushing fell to 105 MHz/V. With the
   two-level varactor it rose again: 266 MHz/V with the levels taken from vbank, 151 MHz/V from the tail's
   diode node through a 4 um / 1 um PMOS diode (pushing bench at tt), and 173 MHz/V with the 1 um / 1 um
   diode. That last figure came from the bench's start, not from the circuit. The bench stepped vdd with
   alter while its .ic held the tank at the nominal 1.20 V plus and minus 10 mV, so at the release the tank's
   common mode jumped by 50 mV, which coupled through the varactors' MIM caps onto the gate levels, and their
   5 kHz filters held the step for the whole 12 ns run. The .ic now follows the supply being run, and the
   bench reads 41.2 MHz/V against 173.3 with the old start (``signoff sim signoff/portlotrim.toml pushing
   --corner tt`` on revision 5e1d575, extracted core and buffer), so the stretch row is met. The figures
   before it came from the same start. A current pulse across the tank from the symmetric DC point, tried
   first in place of the .ic, read 9.994 GHz at 1.15 V and 10.251 GHz at 1.25 V (2571 MHz/V); that start
   was not looked into further.

Host reference short of headroom at 1.08 V
   The benches' host reference, a 4 um / 1 um PMOS mirror on its own 1.08 V supply, gave 43.7 uA against
   47.6 uA at 1.20 V with the pin near 0.75 V (a study deck of the mirror alone), so a part trimmed at
   1.20 V lost 8 % of its tail current at 1.08 V. A 16 um / 1 um mirror gives 48.4 to 49.8 uA. A
   32 um / 2 um mirror held it within 1 %, but its drain, charged to vdd while en is low, slowed the tails
   after enable to 16 ns at ff (whole sign-off run), so the mirror is no wider.

Trim aims above 700 mVpp
   With the target at 700 mVpp the trim bench at tt gave 552 mVpp at 1.08 V and 85 C, 20 % under the
   swing at the trim's own conditions, and 7 % above it at 1.32 V and -40 C. The target is now 735 mVpp.
   At ff the buffer's gain is a few per cent under the nominal 0.602, so ff parts land above the target.

Gate rppd shortened in the layout script
   Setting the script's gate resistor to 3 um left both of its ends unconnected, and LVS found the four
   gate nets open. The resistor is 1 um wide and 6 um long instead. The rppd now stands under its gate
   route and the varactor cell grows with its length, which added 6.2 um to the core's height; with it
   3, 6 and 60 um long gate resistors are all DRC clean and match in LVS.

Noise bench's tail slope moved the gate levels
   The slope against tail current came from a run with the host reference 2 % high, which also moved the
   tail's diode node and with it the varactor's gate levels, so the slope read 0.19 GHz/mA at ff instead of
   a few tens of MHz/mA. The levels' filter holds them still at 1 MHz, so that slope overstated the tail
   term. The bench now adds 2 % to each tail with a sink beside it.

Trim bench lacked the gate bias cell
   The trim bench is a command, so sign-off gives it only the cells that its configuration lists, and every
   reading stopped on an unknown vco_gatebias. The bench's cell list now names it.

Tail bench loaded bias with a resistor
   The tail bench first stood in for the gate bias with a resistor from the diode node. With the real
   vco_gatebias as the load, the PMOS diode under the diode node draws on it while its divider charges after
   enable, and the tails settled to 1 % in 17.8 ns at tt, 19.5 ns at ss and 8.1 ns at ff (tail bench at each
   corner), against 8.3, 12.3 and 11.0 ns before. The bench now carries the real cell. A series resistor
   that limits that draw is the next attempt; the clean-clone CI run in the README ran before this change.

Start window hid the part as kept
   For the few hundred microseconds of the old start window, sixteen boost units joined each tail, so the
   startup bench read its final swing in a state that the part leaves: at ss, 1.08 V, 85 C, band 7 and
   code 0 the tank settled at 545 mVpp in the window and at 343 mVpp after it (osc bench with
   ``--at temp=85 --at band=7 --at amp=0``), under the bench's 400 mVpp floor, and the tester's readings
   moved by a quarter between the two states. The boost units are gone. Six more units gave 467 mVpp at
   that point (20.8 mV a unit), so code 0 in band 7 now carries 43 units, five more than before (see
   trimmed codes near the bottom of the range for how they are split). The startup bench now reads the swing
   that the part keeps in a run from the enabled DC point, where the window has ended, and judges t90 and
   its floor against it: 426 mVpp kept, 387 mVpp at the end of the 30 ns enable run and t90 of 17.7 ns at
   that point (startup bench, ``--corner ss --at temp=85 --at band=7``).

Settling amplifier's offset at ss and 85 C
   With a 2 um / 8 um PMOS mirror the mirror's diode sat 0.67 V under vdd at ss, 1.08 V and 85 C, which
   left the amplifier's input device 0.17 V of drain. The diode's drain then sat 39 mV over its gate, and
   the tails ran 5.6 % low for the whole window, which held the window's swing at 83 % of the kept swing and
   left t90 unmeasured. An 8 um / 32 um mirror brings that to -1.9 % (ss, 85 C), -1.6 % (ss, -40 C), +0.3 %
   (tt) and +2.2 % (ff), from operating points of the tail alone with the timer node held at 0 V and at vdd
   (a study deck, not kept). A 40 kOhm drain resistor, tried to halve the remaining error, slowed the
   code-15 settling to 11.6 ns at tt (tail bench), and the resistor stays at 20 kOhm.

Off gate switches leaked the filtered line
   The code used to switch each bit's gates between the line and ground. At ff and 85 C the off switches
   leaked the line through the filter's 2 MOhm, which held it 26.4, 16.8, 13.4 and 3.6 mV under the diode's
   node at codes 0, 7, 8 and 15 (operating points of the tail alone, a study deck), so the tails ran up to
   8 % short after the window and the code's steps were not even. The code now switches the units' sources,
   and the line sits 0.13 to 0.20 mV under the diode at every code there.

Timer leaked at ff and 85 C
   The first reset, 1 um / 0.13 um, took 2.2 nA of the 4.9 nA that charged the timer node at ff, 85 C and
   1.32 V, so the window's end rested on leakage. A 0.3 um / 1 um reset still took 3.8 nA there (an
   operating point of the tail alone with the node held at 0.35 V, a study deck). The timer current was
   raised to about 25 nA, which on a 20 um by 20 um, four-finger MOS cap took the window down to 43 to 58 us
   (tail bench) and ended it before the filter cap had charged, with the tails 21 % off just after the swap
   at ss. Twelve fingers at half that current gave 82 to 135 us. The timer now charges an 8 pF MIM cap at
   about 25 nA, and its reset is two stacked 0.3 um / 1 um devices; the node loses 1.4 nA of 28 nA at 0.2 V
   and 0.5 nA at 0.35 V at ff and 85 C, and under 0.05 nA at tt and ss (the same study deck). The window
   ends at 113 to 183 us over the corners.

Tails jumped at the filter swap
   At the window's end the timer's inverter output crossed mid-rail over several nanoseconds, the diode's
   switch opened before the filter cap's switch had closed, and the switches' charge landed on the line
   alone: the code-15 tail current rose 20 % for about 15 ns at ff, 1.32 V and -40 C, and 13 % at ss
   (the tail bench's start-window run with more nodes saved, a study deck). Driving the filter's switch
   from a stronger inverter and the diode's switch through a long-L stage did not help while the edge was
   slow, since the inverters' thresholds then set the order (21.7 %), nor did stopping the amplifier after
   the diode's switch (21.4 %) or a long-L Schmitt trigger alone (17.2 %). With two buffer inverters after
   the Schmitt trigger the edge takes 0.15 ns, the filter's switch closes, the diode's opens 0.2 ns later and
   the amplifier stops 0.1 ns after that; the spike is under 0.3 ns long and 6.4 % at ff, and 200 ns after
   the swap the tails sit within the table's figures above.

Buffer bias diode behind the window switch
   A single diode on nbias behind a series switch settled in 11 to 15 ns at ss, since the switch's resistance
   sat between the mirror current and the buffer's gates.

Buffer bias switches on lateb
   Driven from lateb and late directly, the switches' gate charge on lateb, behind its weak inverter, slowed
   nbias by about 5 ns at ss.

Buffer bias filter switch too small
   At 1 um / 2 um its channel noise, in series with the filter cap, left 27 nV/rtHz at ss and -40 C; 8 um /
   32 um left 6.7 nV/rtHz, and 16 um / 64 um 4.7.

Leakage through the buffer bias filter
   The window diode's source switch leaked through the diode and pulled nbias 25 mV down at ff and 85 C, and
   a floating mirror drain pulled it 35 mV up; the dump diode and the lifted source hold both off.

Prescaler run cut short by its own stop time
   The prescaler bench wrote each deck's stop time with six significant digits and then required the run
   to reach the unrounded time, so at 7 GHz (13.835714 ns written as 13.8357n) the curve's first run
   counted as stopped early. The stop time now lies on a 10 ps grid, written whole.

Divider named in benches that lack it
   macro.spice first chose between the next stage and the divider with ngspice's .if on a parameter.
   ngspice still looked up the divider's subcircuit in the branch not taken, so the trim and model benches,
   whose netlists hold no divider, stopped on 'unknown subckt' (clean-clone CI run of 0b29820). The pins
   and surroundings now sit in macro_pins.spice, macro.spice adds the next stage, and the prescaler_macro
   bench adds the divider in its place.

Copies loaded nbias with a diode
   The noise and blocks decks' tail copies carried an NMOS diode on nbias, which fought the filtered line, and
   most operating points fell back to source stepping (blocks deck 33 to 143 s). The copies now load nbias
   with a gate.

Larger buffer bias window switch
   16 um / 64 um cut the buffer's step at the window's end at ss from 4.2 to 2.5 %, but the tail bench's run
   across the window's end stopped on "timestep too small" at ss.

Trimmed codes near the bottom of the range
   With the base at 43 units for the start-up floor, the clean-clone sign-off run trimmed the trim bench's
   ss samples to codes 0 and 1, tt to 1 and 3 and ff to 3 and 5, and the model's part to codes 3, 4 and 6.
   Under the planted varactor-gate fault, whose longer gate resistors raise the loaded Q, the model's part
   fell to code positions -3.0 (ss) and -1.8 (tt), outside the range, so the model bench stopped and the
   fault's rows gave no value. At ss the buffer reads 0.632 of the tank at 27 C against the trim's nominal
   0.602, so the procedure aims those parts low, and the start-up floor held code 0 near the ss trim point:
   code 0 must keep 400 mVpp in band 7 at 1.08 V and 85 C, while an ss part trims at 27 C in band 2. Two
   other ways out were tried first. Raising both the diode's rsil and the units' rppd by a third, for a
   steeper temperature slope, lifted the tails' slope only from 0.17 to 0.18 %/K on the hot side (tail bench
   at tt, -40, 27 and 85 C, a study copy). Wider bank switches cut band 7's loss: 120 um switches raised code
   0's swing at ss, 85 C and band 7 from 488 to 538 mVpp on the schematic (osc bench with ``--schematic``)
   and cost 272 MHz at band 2, but the core's layout script does not yet take a switch of 9 or 12 fingers a
   cell (DRC and LVS failed on both), so the switches stay at 60 um. The base is now 40 units, and three
   band units join each tail in bands 6 and 7 through two cut switches in series on band2 and band1, so code
   0 still carries 43 units where the tank's loss is highest: 426 mVpp kept and t90 of 17.7 ns at ss, 85 C
   and band 7 (startup bench), while the clean-clone sign-off run trimmed the trim bench's samples to codes 4
   and 5 (tt), 3 and 4 (ss) and 6 and 7 (ff), the model's parts to 7, 6 and 9, and the patched part of the
   varactor-gate fault to 1, 0 and 3. The model's blocks deck holds the tail copy in bands 0 to 5, and the model bench stops on a part that the
   trim would put in band 6 or 7.
