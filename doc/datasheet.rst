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

@TRIM@

Plots
-----

@PLOTS@
