# PortLoTrim

PortLoTrim is a hard-macro 10 GHz LC oscillator for an X-band transceiver on IHP SG13G2. It uses sg13_lv
devices only and runs from 1.08 to 1.32 V over -40 to 85 C. An NMOS cross-coupled pair with
capacitive-divided feedback (a drain-to-source and a source-to-ground MIM cap in each half, each source with
its own tail) drives a tank made of a lumped differential inductor, PMOS varactors and a 3-bit MIM band bank
whose off switches rest on the buffer's common-mode level. The varactors are two groups a side whose gates
sit on two filtered levels, so that the tuning spreads evenly over the vtune window. A degenerated NMOS
mirror with a 4-bit amplitude code, which switches the units' sources, feeds the two tails from a 50 uA
reference through a gate-line filter. For a start window of 110 to 230 us after enable the line takes the
mirror's diode directly, with a settling amplifier, while the filter cap charges. With en low the filter
caps hold their charge, and after every rising en the line takes the diode again for 40 to 115 ns before its
cap rejoins it, so that a part restarts after a short power-down as after the first enable. A degenerated
CML buffer drives the next stage. Band, amplitude and enable are static pins. A production trim at 27 C
picks the band and amplitude codes from buffer readings.

The core (pair, divider, varactors and bank) and the buffer are drawn in Magic, and every bench simulates
them extracted, with each group of parallel fingers folded into one device. The inductor, 0.435 nH with a
Q of 15 at 10 GHz, is a model outside the drawn core, and its two terminals land on the core's TopMetal2
pins.

Beside the macro, div2 divides its output by two for the transceiver's PLL: a CML clock buffer, whose
inputs are the load of one next stage, drives a master and a slave CML latch in a loop, which give ip/in
and qp/qn at 5 GHz in quadrature. It has an enable of its own, en_div, and its own 50 uA reference on
iref_div. This is a first cut, not signed off: it misses three of its rows (below and in
`signoff/pending`), and the macro's benches run its schematic, since the drawn divider does not yet
lock.

```
 iref  en  amp[3:0]              vdd (inductor centre tap)
  |    |     |                      |
 +-------------+  nbias, en  +--------------+        +-------------+
 |  vco_tail   |-----------> |  vco_buffer  |--outp->| next stage  |
 | mirror,trim |             | CML (drawn)  |--outn->| (input pair)|
 | filter,start|             +--------------+        +-------------+
 +-------------+               ^ inp inn   | vbank
   srcp  srcn                  |           v
    |     |                    |      +--------------+
    |     |                    |      | vco_gatebias |
    |     |                    |      +--------------+
    |     |                    |        gate_low, gate_high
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
```

## Results

Every figure below comes from the whole `signoff run signoff/portlotrim.toml` that `.ci/run` made on a clean
clone of revision a8e034e, whose design and benches this revision keeps, from the bench named beside it, with
the core and the buffer extracted from their layouts (capacitance only, parallel fingers folded) and the tail,
the gate bias and the divider as schematics. The phase noise and model rows come from the model, whose
parameters come from block runs of the extracted core at each corner; the phase noise is an estimate. The
worst value over the corners, supplies, temperatures and samples that the row names is given. The datasheet
gives the minimum, typical and maximum of each figure.

| Row | Bench | Corners | Limit | Worst |
|---|---|---|---|---|
| osc_frequency | osc | tt | 9.7 to 10.3 GHz | 10.00 GHz |
| osc_output | osc | tt, ss, ff | at least 300 mVpp | 402 mVpp (ss) |
| trim_margin | trim | tt, ss, ff, 2 samples, 1.08 to 1.32 V, -40 to 85 C | at least 80 MHz | 225 MHz (ss) |
| trimmed_swing | trim | as trim_margin, at the vtune that holds 10.0 GHz | 560 to 840 mVpp | 604 to 804 mVpp |
| startup_time | startup | ss at -40 and 85 C, bands 0 and 7 | at most 30 ns | 17.0 ns (85 C, band 7) |
| band_step_min | bandcap | tt, 30 samples | at least 0.5 | 0.956 |
| band_step_max | bandcap | tt, 30 samples | at most 1.5 | 1.020 |
| supply_current | current | tt | at most 12 mA | 5.26 mA |
| phase_noise | model | tt, ss, ff | at most -100 dBc/Hz | -103.6 dBc/Hz (ff), estimate |
| model_frequency | model | tt, ss, ff | at most 0.5 % | 0.27 % (ff) |
| phase_noise_typical (stretch) | model | tt | at most -104 dBc/Hz | -104.20 dBc/Hz, estimate |
| supply_pushing (stretch) | pushing | tt | at most 150 MHz/V | 41.2 MHz/V |
| idle_current (own) | idle | tt, ss, ff | at most 10 uA | 2.53 uA (ff) |
| buffer_headroom (own) | buffer | tt, ss, ff, in and after the start window | at least 50 mV | 87 mV (ss) |
| tail_source_range (own) | tail | tt, ss, ff | at most 12 % | 9.5 % (ff) |
| restart_time (own) | startup | ss at -40 and 85 C, bands 0 and 7, en low for 30 ns, 300 ns and 1 us | at most 30 ns | 13.9 ns (85 C, band 7) |
| tail_settling (own) | tail | tt, ss, ff | at most 10 ns | 7.4 ns (ss) |
| buffer_bias_settling (own) | tail | tt, ss, ff | at most 10 ns | 8.4 ns (ss) |
| device_stress (own) | stress | ff at -40 C, in and after the start window | at most 1.32 V | 1.25 V (varactor) |
| start_window_end (own) | tail | tt, ss, ff | 80 to 300 us | 113 to 183 us |
| wait_tail (own) | waits | tt, ss, ff | at most 0.2 % | 0.016 % (ss) |
| wait_levels (own) | waits | tt, ss, ff | at most 1 mV | 0.22 mV (ss) |
| amplifier_phase_margin (own) | loop_gain | tt, ss, ff, codes 0 and 15 | at least 45 degrees | 53.6 degrees (ss) |
| prescaler_sensitivity (own) | prescaler | tt, ss, ff, 8.5 and 11.5 GHz | at most 200 mVpp | no value: 11.5 GHz does not divide at 400 mVpp; 8.5 GHz from 113 (tt), 306 (ss) and 156 mVpp (ff); missed |
| prescaler_swing (own) | prescaler | tt, ss, ff, 10 GHz at 459 mVpp | at least 400 mVpp | 229 mVpp (ss), missed |
| prescaler_quadrature (own) | prescaler | tt, ss, ff | at most 2 degrees | under 0.001 degrees |
| prescaler_current (own) | prescaler | tt | at most 2.5 mA | 2.42 mA |
| prescaler_idle (own) | prescaler | tt, ss, ff | at most 1 uA | 0.44 uA (ff) |
| prescaler_macro_cycles (own) | prescaler_macro | tt | no cycle off | 20 buffer cycles in 10 of ip/in |
| osc_output_divider (own) | prescaler_macro | tt | at least 300 mVpp | 453 mVpp |

The startup bench judges t90 and its 400 mVpp floor against the swing that the part keeps after the start
window, 422 mVpp at the slowest point. The model's estimate at ss, 1.08 V and 85 C, which no sign-off
corner reaches, is -103.44 dBc/Hz (`make crossings` on this design).

`signoff run signoff/vco_core.toml` judges the drawn core alone: DRC clean, LVS matched, and its tank
capacitance imbalance at bands 0 and 7 at most 0.099 % against 1 % (ss), with the planted asymmetric Cds
caught. The core measures 65 um by 176 um; `doc/vco_core.png` shows it.

`signoff run signoff/vco_buffer.toml` judges the drawn buffer alone: DRC clean, LVS matched, and its gain
at 10.0 GHz into the next stage's input from 0.578 (ff) to 0.629 (ss) against 0.56 to 0.65, with the
planted fault, output buses side by side, caught at 0.546 (ff); it ends SIGNOFF PASS. The buffer measures
73 um by 55 um; `doc/vco_buffer.png` shows it. In the macro, with its bias from the tail cell, the buffer
bench reads a gain of 0.610 at tt, which is the trim's nominal gain.

`signoff run signoff/div2.toml` judges the drawn divider alone: DRC clean and LVS matched, but its
quadrature row gives no value, since the extracted divider does not lock to the 10 GHz clock, so it ends
SIGNOFF OPEN. The divider measures 155.9 um by 43.5 um; `doc/div2.png` shows it. The prescaler rows above
come from its schematic; its sensitivity from 4 to 16 GHz is in the datasheet (`make prescaler-curve`).

Three of the six planted faults are caught: the band bank's MSB built from two units (band_step_min), the
asymmetric Cds (corecap) and the buffer's side-by-side output buses (buffer_gain). The varactor gate rppd
drawn ten times too long is not caught and is listed as a miss: the model bench on the patched copy leaves
its part untrimmed at ss (code position -0.61), so the row gives no value there. The divider's two, one
latch's tail halved (prescaler_sensitivity) and a clock line drawn 30 um longer (div2_quadrature), cannot
be caught while their rows give no value on the clean divider.
The verdict of the whole macro is SIGNOFF OPEN. Only a SIGNOFF PASS verdict is signed off. What is still
open, with its reason, stands in `signoff/pending`, which CI prints.

## Building and testing

```
make test                                 # netlists from the xschem leaf cells, then pytest
make layout                               # the drawn core's, buffer's and divider's GDS, in build/
make merged                               # their extracted netlists with parallel fingers folded, for the macro
make rules                                # the project's own LU.b and wide-line spacing measurement
signoff run signoff/vco_core.toml         # the drawn core: DRC, LVS, extraction and its capacitance balance
signoff run signoff/vco_buffer.toml       # the drawn buffer: DRC, LVS, extraction and its gain
signoff run signoff/div2.toml             # the drawn divider: DRC, LVS, extraction and its quadrature
signoff run signoff/portlotrim.toml       # every bench at every corner, judged against the limits
```

`bash .ci/run` runs all that CI runs. `make sim` runs the osc bench at the typical corner alone, `make
layout-png` redraws `doc/vco_core.png`, `doc/vco_buffer.png` and `doc/div2.png` from the GDS, `make plots` redraws the
datasheet's plots from the run folders of a whole `signoff run signoff/portlotrim.toml`, `make crossings`
runs each block's shortest bench at the crossings of the ranges, `make trim-mismatch` runs the trim bench
at 10 samples a corner, and `make prescaler-curve` the divider's sensitivity from 4 to 16 GHz; the last
three run outside CI, and their results are in the design notes and the datasheet. The
tools are the IHP SG13G2 kit under `PDK_ROOT`, xschem, Magic, KLayout with its Python module (`PYTHON_EXE`,
by default /opt/eda/bin/python), ngspice, Python 3 with pytest, numpy and scipy (and matplotlib for the
plots), and `signoff`, the project's sign-off command. Only a SIGNOFF PASS verdict is signed off.

Leaf cells are xschem schematics in `xschem/`. `vco_bank.sch` and `vco_tail.sch` are written by the scripts
beside them, because their units are many repeated instances; the other leaves' schematics are their own
sources. The levels above are SPICE in `cells/`, the inductor model is in `models/`, and the benches are
ngspice decks in `benches/`. The core, the buffer and the divider are drawn by `layout/vco_core.tcl`,
`layout/vco_buffer.tcl` and `layout/div2.tcl` with the kit's device generators; each sources the painting
helpers in `layout/paint.tcl`. `layout/merge_fingers.py` folds the parallel fingers of the netlist that
`signoff extract` writes for each drawn cell into one device with m fingers, and the macro's benches run that
netlist, which signoff matches against the schematic. The trim bench is a Python command
(`benches/trim_bench.py`) that simulates the tester's readings and runs the trim procedure in `trim/`. The
model bench (`benches/model_bench.py`) runs the block decks, the noise deck and the transients that fill the
model in `model/`, trims the model's part and prints the phase-noise estimate and the model's frequency error.
The prescaler bench (`benches/prescaler.py`) drives the divider alone from en_div low and bisects its input
swing.

### CPU budget

The budget is 150 CPU-minutes, so that the run also fits a 2-core machine within CI's 120 minutes. The
clean-clone CI run of revision a8e034e, with an empty HOME on 8 cores, used 130.9 CPU-minutes (user plus system
time of `/usr/bin/time -v bash .ci/run`) in 19 minutes of wall time, and that of 79fbfa4, with the same design
and all benches but the pushing bench, 123.3. A clean-clone run of 674badb, the revision before the startup
bench's restart runs, made on the same machine the same day, used 113.1 CPU-minutes, where the same design had
used 79.6 in the run of c92d113 on an earlier day, so the figure moves with the machine by about a third. The
restart runs take most of the difference between the runs of one day: the startup bench's runs summed 13.5
minutes in the run of 674badb and 31.0 in that of a8e034e. The runs of 8a4b0fc to 131704c, before the drawn
cells' fingers were folded into multi-finger devices and the transients moved to ngspice's KLU solver, used
154.5 to 163.3 CPU-minutes (design notes, Folded fingers and the KLU solver).

The table, from the run of a8e034e, sums the wall time of each ngspice run in the macro's benches and
planted faults, from its deck's and log's times, with up to about twenty runs sharing the 8 cores, so it
adds up to more than the CPU time; every ngspice run uses one thread.

| Bench | Runs | Run minutes | Longest run (s) |
|---|---|---|---|
| trim | 6 samples, 155 runs | 67.7 | 42 |
| startup | 4 | 31.0 | 499 |
| model | 3 corners, 65 runs | 30.6 | 57 |
| model under the varactor-gate fault | 3 corners, 68 runs | 18.9 | 43 |
| waits | 3 | 9.9 | 211 |
| prescaler, and under the latch-tail fault | 48 | 8.3 | 14 |
| tail | 3 | 6.4 | 145 |
| bandcap, and under the band bank fault | 60 | 4.3 | 15 |
| osc | 3 | 3.1 | 68 |
| pushing | 1 | 1.9 | 114 |
| buffer, current, stress, idle, loop_gain, prescaler_macro | 15 | 5.5 | 112 |

Each trim sample takes about 26 readings of 2.4 to 2.8 ns at 0.65 ps steps in trapezoidal integration on
two workers; a reading whose DC point is not found runs again for 3.5 to 9 ns.

## Pins and use

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V; vdd also feeds the inductor's centre tap |
| iref | input | the host sources 50 uA into it at about 0.75 V; with en low the path is cut and the pin may rise to vdd |
| en | input | high runs the oscillator and buffer, low leaves only leakage |
| vtune | input | varactor control, used from 0.2 V to vdd - 0.2 V |
| band2, band1, band0 | input | band code, 0 is the highest frequency |
| amp3, amp2, amp1, amp0 | input | tail current code, 0 is the smallest |
| outp, outn | output | CML outputs, each for one 8 um / 0.13 um input gate and 10 fF of wire |
| clkp, clkn | input | div2's clock, from outp and outn; one 8 um / 0.13 um gate each |
| en_div | input | high runs div2, low leaves only leakage; independent of en |
| iref_div | input | div2's 50 uA from the host, as for iref |
| ip, in, qp, qn | output | div2's 5 GHz outputs, I from the master latch and Q from the slave, each for one 8 um / 0.13 um gate and 10 fF |

Digital pins swing rail to rail. After power-up, the host sets en high and writes the band and amplitude
codes found by the trim. After every rising en, also after en was low for a short time, the oscillator
reaches 90 % of its swing within tens of nanoseconds. For a start window of 110 to 230 us after enable the
tails run from the unfiltered mirror, within about 2 % of their final current, and the varactor's gate
levels settle behind their 32 us filters, so readings and a loop's lock wait as the table gives (waits
bench, wait_tail and wait_levels rows).

| After | Wait before a reading |
|---|---|
| en rising, also after a short time low | 600 us |
| a band or amplitude code change | 50 us |
| a vtune change across the window | 300 us |
| en_div rising, before div2's outputs are used | 10 ns |

The tester trims at 27 C and 1.20 V with `python3 -m trim READINGS.json`. The readings are the buffer
frequency at bands 0 and 7 with vtune at 0.2 V and 0.88 V, then the buffer amplitude at codes 4 and 12 in the
chosen band, which `python3 -m trim --band-only READINGS.json` gives from the frequencies alone. The trim aims
the tank at 735 mVpp, where the swing's drift over supply and temperature is centred. A trimmed part prints
`decision = trimmed` with its band, code, predicted margin and swing and exits with 0. A part whose margin or
codes fall outside their range prints `decision = miss` and one `miss = REASON` line for each reason, with no
band or code, and exits with 1. Readings that are missing, garbled, in the wrong unit, taken at the wrong
vtune or code, or swapped give one `error =` line on stderr, no decision and exit status 2.
