PortLoTrim datasheet
====================

PortLoTrim is a hard-macro 10 GHz LC oscillator for an X-band transceiver on IHP SG13G2, built from
sg13_lv devices only. An NMOS cross-coupled pair with capacitive-divided feedback drives a tank made of a
lumped differential inductor, PMOS varactors on two filtered gate levels and a 3-bit MIM band bank. A
degenerated NMOS mirror with a 4-bit amplitude code feeds the pair's two tails from the host's 50 uA
reference, and a CML buffer drives the next stage's input pair. A production trim at 27 C and 1.20 V picks
the band and amplitude codes from buffer readings. The core (pair, divider, varactors and bank) is drawn;
the inductor, 0.435 nH with a Q of 15 at 10 GHz, is a model outside it and lands on the core's two
TopMetal2 pins.

Block diagram
-------------

::

    iref  en  amp[3:0]              vdd (inductor centre tap)
     |    |     |                      |
    +-------------+  nbias, en  +--------------+        +-------------+
    |  vco_tail   |-----------> |  vco_buffer  |--outp->| next stage  |
    | mirror,trim |             | CML, rsil    |--outn->| (input pair)|
    | filter,boost|             +--------------+        +-------------+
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

Digital pins swing rail to rail and are static in use.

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

@TABLE@

Trim procedure
--------------

The tester trims each part once, at 27 C and 1.20 V, with the macro enabled and 50 uA into iref, and
writes the band and amplitude codes that the procedure gives into the part's configuration.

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
   gain of 0.602, fits the affine swing law through the two codes and picks the code nearest 735 mVpp,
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

@PLOTS@
