PortLoTrim datasheet
====================

PortLoTrim is a hard-macro 10 GHz LC oscillator for an X-band transceiver on IHP SG13G2, built from
sg13_lv devices only. An NMOS cross-coupled pair with capacitive-divided feedback drives a tank made of a
lumped differential inductor, PMOS varactors on two filtered gate levels and a 3-bit MIM band bank. A
degenerated NMOS mirror with a 4-bit amplitude code feeds the pair's two tails from the host's 50 uA
reference, and a CML buffer drives the next stage's input pair. A production trim at 27 C and 1.20 V picks
the band and amplitude codes from buffer readings. The core (pair, divider, varactors and bank) and the
buffer are drawn; the inductor, 0.435 nH with a Q of 15 at 10 GHz, is a model outside the core and lands on
its two TopMetal2 pins.

Block diagram
-------------

::

    iref  en  amp[3:0]              vdd (inductor centre tap)
     |    |     |                      |
    +-------------+  nbias, en  +--------------+        +-------------+
    |  vco_tail   |-----------> |  vco_buffer  |--outp->| next stage  |
    | mirror,trim |             | CML (drawn)  |--outn->| (input pair)|
    | filter,start|             +--------------+        +-------------+
    +-------------+               ^ inp inn   | vbank
      srcp  srcn   bias           |           v
       |     |      |             |
       |     |  +--------------+  |
       |     |  | vco_gatebias |  |
       |     |  +--------------+  |
       |     |   gate_low, gate_high
    +----------------------------- vco_core (drawn) ---+   +---------------+
    | vco_pair: M1/M2, Cds, Cs | vco_varactor | vco_bank|---| tank_inductor |
    +--------------------------------------------------+   | L, Q=15 model |
         tankp / tankn              vtune    band[2:0]      +---------------+

     outp outn  en_div iref_div
       |    |     |      |
     +-----------------------+ --ip, in--> next stage
     | div2: clock buffer,   |
     | master, slave latches | --qp, qn--> next stage
     +-----------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V; vdd also feeds the inductor's centre tap
   * - iref
     - input
     - the host sources 50 uA into it at about 0.75 V; with en low the path is cut and the pin may rise to vdd
   * - en
     - input
     - high runs the oscillator and buffer, low leaves only leakage
   * - vtune
     - input
     - varactor control, used from 0.2 V to vdd - 0.2 V
   * - band2, band1, band0
     - input
     - band code, 0 is the highest frequency
   * - amp3, amp2, amp1, amp0
     - input
     - tail current code, 0 is the smallest
   * - outp, outn
     - output
     - CML outputs, each for one 8 um / 0.13 um input gate and 10 fF of wire
   * - clkp, clkn
     - input
     - div2's clock, from outp and outn; one 8 um / 0.13 um gate each
   * - en_div
     - input
     - high runs div2, low leaves only leakage; independent of en
   * - iref_div
     - input
     - div2's 50 uA from the host, as for iref
   * - ip, in, qp, qn
     - output
     - div2's 5 GHz outputs, I from the master latch and Q from the slave, each for one 8 um / 0.13 um gate
       and 10 fF

Digital pins swing rail to rail and are static in use.

Enable and code changes
-----------------------

After en rises, the oscillator starts from noise and reaches 90 % of its swing within tens of nanoseconds.
For a start window after enable the tail gate line takes the mirror's diode directly, with a settling
amplifier that brings the tails to within 1 % in under 10 ns, while the line's 20 kHz filter cap charges.
The window ends on a timer, after which the tails run from the filter. In the window the tails sit within
about 2 % of their final current. While en is low the filter caps of the tail line and of the buffer's bias
keep their charge, and after every rising en the line takes the diode again for 40 to 115 ns before its cap
rejoins it, so that the part restarts after en was low for a short time as it starts after power-up. After
about 1 us or more with en low the whole start window runs again. The varactor's gate levels settle behind
their own 5 kHz filters, and a vtune step kicks them through the varactors. A reading, and a loop's lock,
waits as the table gives. At each wait every tail current is within 0.2 % and each gate level within 1 mV of
its final value at tt, ss and ff (waits bench).

.. list-table::
   :header-rows: 1

   * - After
     - Wait
   * - en rising, also after a short time low, before the first reading
     - 600 us
   * - a band or amplitude code change
     - 50 us
   * - a vtune change across the window
     - 300 us
   * - en_div rising, before div2's outputs are used
     - 10 ns

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Maximum
     - Unit
   * - Supply, vdd
     - 1.08
     - 1.32
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Reference current into iref
     - 50
     - 50
     - uA
   * - vtune
     - 0.2
     - vdd - 0.2
     - V

Electrical characteristics
--------------------------

Minimum and maximum are over the ss, tt and ff corners (ss at 1.08 V and -40 C, ff at 1.32 V and 85 C)
and, where the figure says so, over supply, temperature and mismatch samples; typical is tt at 1.20 V and
27 C. Every figure comes from the whole ``signoff run signoff/portlotrim.toml`` that ``.ci/run`` made on a
clean clone of revision a8e034e, from the bench named in the last column, except the estimate at ss,
1.08 V and 85 C, which comes from ``make crossings`` on the same design. Transistor figures simulate the
core and the buffer extracted from their layouts (capacitance only, parallel fingers folded) with the tail
and gate bias as schematics; model figures come from the model, whose parameters come from block runs of that extracted
core at each corner, and the phase noise and its figure of merit are estimates.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency, band 3, code 8, vtune vdd/2, untrimmed
     - 9.923
     - 9.996
     - 10.056
     - GHz
     - osc bench, transistors
   * - Frequency range, band 0 at vtune 0.2 V to band 7 at vdd - 0.2 V, code 8
     - 9.114
     -
     - 10.876
     - GHz
     - model bench's transients, transistors
   * - Tuning gain at 10.0 GHz, part as trimmed
     - -1.00
     - -1.00
     - -0.98
     - GHz/V
     - model bench, model
   * - Band step over the mean step, tt, 30 mismatch samples
     - 0.956
     -
     - 1.020
     -
     - bandcap bench, transistors
   * - Buffer output swing, differential, band 3, code 8
     - 402
     - 459
     - 480
     - mVpp
     - osc bench, transistors
   * - Least margin of 10.0 GHz from the window's ends after trim, 1.08 to 1.32 V, -40 to 85 C, 2 samples
     - 225
     - 231
     -
     - MHz
     - trim bench, transistors
   * - Tank swing after trim at the vtune that holds 10.0 GHz, 1.08 to 1.32 V, -40 to 85 C, 2 samples
     - 604
     -
     - 804
     - mVpp
     - trim bench, transistors
   * - Start-up to 90 % of the swing kept after the start window, code 0, bands 0 and 7, ss at -40 and 85 C
     -
     -
     - 17.0
     - ns
     - startup bench, transistors
   * - Restart to 90 % of the kept swing after en low for 30 ns, 300 ns and 1 us, code 0, bands 0 and 7, ss at
       -40 and 85 C
     -
     -
     - 13.9
     - ns
     - startup bench, transistors
   * - Supply current, code 15, buffer on
     -
     - 5.26
     -
     - mA
     - current bench, transistors
   * - Supply current with en low
     -
     - 0.06
     - 2.53
     - uA
     - idle bench, transistors
   * - Tail settling to 1 % after enable, code 15
     -
     - 6.6
     - 7.4
     - ns
     - tail bench, schematic
   * - End of the start window after enable
     - 113
     - 148
     - 183
     - us
     - tail bench, schematic
   * - Phase noise at 1 MHz from 10.0 GHz, part as trimmed, tt, ss, ff and ss at 1.08 V and 85 C, estimate
     -
     - -104.20
     - -103.44
     - dBc/Hz
     - model bench and crossings run, model
   * - Core power, the two tails at the trimmed code
     - 1.46
     - 2.08
     - 2.74
     - mW
     - model bench, model
   * - Figure of merit from core power, estimate
     - 179.2
     - 181.0
     - 183.2
     - dBc/Hz
     - model bench, model
   * - Model frequency against the transistors, largest error
     -
     - 0.13
     - 0.27
     - %
     - model bench
   * - Frequency change with supply, fixed codes and vtune
     -
     - 41.2
     -
     - MHz/V
     - pushing bench, transistors

Prescaler, first cut
--------------------

div2 sits beside the macro on outp and outn and divides by two into ip/in and qp/qn in quadrature. It is
a first cut and is not signed off: it does not divide 11.5 GHz, its swing at ss is under its floor, and
drawn and extracted it does not lock to a 10 GHz clock, so the figures below come from its schematic. They
come from the prescaler bench of the same CI run (the divider alone from en_div low, an open-circuit
sinusoid behind the macro buffer's loads, a next stage on each output pair) and from its prescaler_macro
bench (the macro at band 3, code 8 and vtune at half supply driving it).

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 8 25

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Smallest input swing that divides, 8.5 GHz
     - 112.5
     - 112.5
     - 306.3
     - mVpp
     - prescaler bench, schematic
   * - Smallest input swing that divides, 11.5 GHz
     -
     -
     - over 400
     - mVpp
     - prescaler bench, schematic
   * - Output swing, differential, each pair, 10 GHz input at 459 mVpp
     - 229
     - 460
     - 569
     - mVpp
     - prescaler bench, schematic
   * - Quadrature error
     -
     - 0.000
     - 0.000
     - degrees
     - prescaler bench, schematic
   * - Supply current, bias included
     -
     - 2.42
     -
     - mA
     - prescaler bench, schematic
   * - Supply and reference current with en_div low
     -
     - 0.01
     - 0.44
     - uA
     - prescaler bench, schematic
   * - Division and 90 % of the swing after en_div rises, 10 GHz at 459 mVpp
     - 3.7
     - 3.8
     - 5.6
     - ns
     - prescaler bench, schematic
   * - Buffer output swing with the divider as its load, band 3, code 8
     -
     - 453
     -
     - mVpp
     - prescaler_macro bench, schematic divider

The quadrature error of the schematic is that of a perfectly matched circuit; mismatch and layout are not
in it. No phase-noise estimate of the divider has been made.

Trim procedure
--------------

The tester trims each part once, at 27 C and 1.20 V, with the macro enabled and 50 uA into iref, and
writes the band and amplitude codes that the procedure gives into the part's configuration. Each reading
follows the waits of the table above, after enable and after every band, code or vtune change.

1. Read the buffer frequency at band 0 and at band 7, amplitude code 8, with vtune at 0.2 V and at 0.88 V,
   in GHz, and write them with the two vtune values into a JSON object:

   .. code-block:: json

      {"vtune_low_v": 0.2, "vtune_high_v": 0.88,
       "f_band0_vtune_low_ghz": 10.77, "f_band0_vtune_high_ghz": 10.14,
       "f_band7_vtune_low_ghz": 9.80, "f_band7_vtune_high_ghz": 9.32}

2. Run ``python3 -m trim --band-only READINGS.json``. It fits 1/f^2 linear in band code at each vtune end,
   picks the band whose window holds 10.0 GHz with the largest smaller margin, and prints
   ``decision = band``, ``band = N`` and the predicted margin.
3. In that band, with vtune at 0.54 V, read the buffer's differential peak-to-peak amplitude at amplitude
   codes 4 and 12, in mVpp, and add them as ``amp_code4_mvpp`` and ``amp_code12_mvpp``.
4. Run ``python3 -m trim READINGS.json``. It maps each amplitude to a tank swing through the nominal buffer
   gain of 0.610, fits the affine swing law through the two codes and picks the code nearest 735 mVpp,
   where the swing's drift over supply and temperature is centred.

.. list-table::
   :header-rows: 1

   * - Outcome
     - Output
     - Exit status
   * - Trimmed
     - ``decision = trimmed``, then ``band``, ``code``, ``margin_mhz`` and ``swing_mvpp``
     - 0
   * - Band found (``--band-only``)
     - ``decision = band``, then ``band`` and ``margin_mhz``
     - 0
   * - Miss: the predicted margin is under 205 MHz, or the band or code falls outside its range by more
       than half a step
     - ``decision = miss`` and one ``miss = REASON`` line a reason, with no band or code
     - 1
   * - Garbled input: not JSON, a reading missing, not a number, not finite, not positive, in the wrong
       unit, taken at the wrong vtune or code, or swapped (bands, vtune ends, amplitude codes)
     - one ``error =`` line on stderr and nothing on stdout
     - 2

The 205 MHz acceptance holds 80 MHz of margin at -40, 27 and 85 C without retrim, 100 MHz of drift and
25 MHz of amplitude pulling. A missed part gets no codes and is rejected.

Plots
-----

The plots are made by ``make plots`` (``doc/plots.py``) from the run folders of the same run, the
prescaler's curve by ``make prescaler-curve``, and the layout pictures by ``make layout-png`` from the GDS.

.. figure:: frequency_vtune.png

   Frequency against vtune for the eight bands at tt, ss and ff, code 8: lines from the model, points from
   the model bench's whole-macro transients (transistors).

.. figure:: swing_code.png

   Tank swing against amplitude code before trim (lines, the model's swing law in the band that the trim
   picks) and after trim (points, the trim bench's checks of each sample over 1.08 to 1.32 V and -40 to
   85 C, transistors); the band is 560 to 840 mVpp.

.. figure:: phase_noise.png

   Phase-noise estimate at 1 MHz from 10.0 GHz at each corner, term by term, for the part as trimmed
   (model bench, model).

.. figure:: startup_ss.png

   Start-up at ss, 1.08 V, 85 C, band 7 and code 0, the slowest case of the startup bench (transistors);
   the dashed lines mark 90 % of the swing that the part keeps after the start window.

.. figure:: vco_core.png

   The drawn core, 65 um by 176 um: the pair and its divider caps at the top, the varactor cell below them,
   then the band bank.

.. figure:: vco_buffer.png

   The drawn buffer, 73 um by 55 um: the coupling caps under the inputs with the gate resistors outside
   them and the common-mode bias between them, then the tails, the degeneration, the pair and the loads.

.. figure:: prescaler_sensitivity.png

   The divider's smallest open-circuit input swing that divides, from 4 to 16 GHz at tt, ss and ff, with
   its self-oscillation frequency dashed (``make prescaler-curve`` on the first cut's schematic).

.. figure:: div2.png

   The drawn divider, 155.9 um by 43.5 um: the clock buffer in the middle between the mirrored master and
   slave latches, their loads beside them, and the bias row below.
