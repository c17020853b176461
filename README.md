# PortLoTrim

PortLoTrim is a hard-macro 10 GHz LC oscillator for an X-band transceiver on IHP SG13G2. It uses sg13_lv
devices only and runs from 1.08 to 1.32 V over -40 to 85 C. An NMOS cross-coupled pair with
capacitive-divided feedback (a drain-to-source and a source-to-ground MIM cap in each half, each source with
its own tail) drives a tank made of a lumped differential inductor, PMOS varactors and a 3-bit MIM band bank
whose off switches rest on the buffer's common-mode level. The varactors are two groups a side whose gates
sit on two filtered levels, so that the tuning spreads evenly over the vtune window. A degenerated NMOS
mirror with a 4-bit amplitude code, which switches the units' sources, feeds the two tails from a 50 uA
reference through a gate-line filter. For a start window of 110 to 230 us after enable the line takes the
mirror's diode directly, with a settling amplifier, while the filter cap charges. A degenerated CML buffer
drives the next stage. Band, amplitude and enable are static pins. A production trim at 27 C picks the band and
amplitude codes from buffer readings.

The core (pair, divider, varactors and bank) and the buffer are drawn in Magic, and every bench simulates
them extracted. The inductor, 0.435 nH with a Q of 15 at 10 GHz, is a model outside the drawn core, and its
two terminals land on the core's TopMetal2 pins.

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
```

## Results

Every figure below comes from the whole `signoff run signoff/portlotrim.toml` that `.ci/run` made on a
clean clone of revision 3247825, whose design and benches this revision keeps, from the bench named beside
it, with the core extracted from its layout (capacitance only) and the tail, buffer and gate bias as
schematics. The phase noise and model rows come from the model, whose parameters come from block runs of
the extracted core at each corner; the phase noise is an estimate. The worst value over the corners,
supplies, temperatures and samples that the row names is given. The datasheet gives the minimum, typical
and maximum of each figure.

| Row | Bench | Corners | Limit | Worst |
|---|---|---|---|---|
| osc_frequency | osc | tt | 9.7 to 10.3 GHz | 10.01 GHz |
| osc_output | osc | tt, ss, ff | at least 300 mVpp | 384 mVpp (ss) |
| trim_margin | trim | tt, ss, ff, 2 samples, 1.08 to 1.32 V, -40 to 85 C | at least 80 MHz | 216 MHz (ss) |
| trimmed_swing | trim | as trim_margin, at the vtune that holds 10.0 GHz | 560 to 840 mVpp | 606 to 793 mVpp |
| startup_time | startup | ss at -40 and 85 C, bands 0 and 7 | at most 30 ns | 17.7 ns (85 C, band 7) |
| band_step_min | bandcap | tt, 30 samples | at least 0.5 | 0.955 |
| band_step_max | bandcap | tt, 30 samples | at most 1.5 | 1.017 |
| supply_current | current | tt | at most 12 mA | 4.91 mA |
| phase_noise | model | tt, ss, ff | at most -100 dBc/Hz | -103.5 dBc/Hz (ff), estimate |
| model_frequency | model | tt, ss, ff | at most 0.5 % | 0.26 % (ff) |
| phase_noise_typical (stretch) | model | tt | at most -104 dBc/Hz | -104.07 dBc/Hz, estimate |
| supply_pushing (stretch) | pushing | tt | at most 150 MHz/V | 174.5 MHz/V, missed |
| idle_current (own) | idle | tt, ss, ff | at most 10 uA | 1.89 uA (ff) |
| buffer_headroom (own) | buffer | tt, ss, ff, in and after the start window | at least 50 mV | 120 mV (ss) |
| tail_source_range (own) | tail | tt, ss, ff | at most 12 % | 9.5 % (ff) |
| tail_settling (own) | tail | tt, ss, ff | at most 10 ns | 8.4 ns (ss) |
| buffer_bias_settling (own) | tail | tt, ss, ff | at most 10 ns | 8.2 ns (ss) |
| device_stress (own) | stress | ff at -40 C, in and after the start window | at most 1.32 V | 1.25 V (varactor) |
| start_window_end (own) | tail | tt, ss, ff | 80 to 300 us | 113 to 183 us |
| wait_tail (own) | waits | tt, ss, ff | at most 0.2 % | 0.016 % (ss) |
| wait_levels (own) | waits | tt, ss, ff | at most 1 mV | 0.22 mV (ss) |
| amplifier_phase_margin (own) | loop_gain | tt, ss, ff, codes 0 and 15 | at least 45 degrees | 51.4 degrees (ss) |

The startup bench judges t90 and its 400 mVpp floor against the swing that the part keeps after the start
window, 426 mVpp at the slowest point. The model's estimate at ss, 1.08 V and 85 C, which no sign-off
corner reaches, is -103.50 dBc/Hz (`make crossings` on this design).

`signoff run signoff/vco_core.toml` judges the drawn core alone: DRC clean, LVS matched, and its tank
capacitance imbalance at bands 0 and 7 at most 0.099 % against 1 % (ss), with the planted asymmetric Cds
caught. The core measures 65 um by 176 um; `doc/vco_core.png` shows it.

Two of the three planted faults are caught: the band bank's MSB built from two units (band_step_min) and
the asymmetric Cds (corecap). The varactor gate rppd drawn ten times too long moves the model's phase noise
by about 3 dB but leaves it under the limit, so it is not caught and is listed as a miss.
The verdict of the whole macro is SIGNOFF OPEN. Only a SIGNOFF PASS verdict is signed off. What is still
open, with its reason, stands in `signoff/pending`, which CI prints.

## Building and testing

```
make test                                 # netlists from the xschem leaf cells, then pytest
make layout                               # the drawn core's and buffer's GDS and the core's netlist, in build/
make rules                                # the project's own LU.b and wide-line spacing measurement
signoff run signoff/vco_core.toml         # the drawn core: DRC, LVS, extraction and its capacitance balance
signoff run signoff/vco_buffer.toml       # the drawn buffer: DRC, LVS, extraction and its gain
signoff run signoff/portlotrim.toml       # every bench at every corner, judged against the limits
```

`bash .ci/run` runs all that CI runs. `make sim` runs the osc bench at the typical corner alone, `make
layout-png` redraws `doc/vco_core.png` and `doc/vco_buffer.png` from the GDS, `make plots` redraws the
datasheet's plots from the run folders of a whole `signoff run signoff/portlotrim.toml`, `make crossings`
runs each block's shortest bench at the crossings of the ranges, and `make trim-mismatch` runs the trim
bench at 10 samples a corner; the last two run outside CI and their results are in the design notes. The
tools are the IHP SG13G2 kit under `PDK_ROOT`, xschem, Magic, KLayout with its Python module (`PYTHON_EXE`,
by default /opt/eda/bin/python), ngspice, Python 3 with pytest, numpy and scipy (and matplotlib for the
plots), and `signoff`, the project's sign-off command. Only a SIGNOFF PASS verdict is signed off.

Leaf cells are xschem schematics in `xschem/`. `vco_bank.sch` and `vco_tail.sch` are written by the
scripts beside them, because their units are many repeated instances; the other leaves' schematics are
their own sources. The levels above are SPICE in `cells/`, the inductor model is in `models/`, and the
benches are ngspice decks in `benches/`. The core and the buffer are drawn by `layout/vco_core.tcl` and
`layout/vco_buffer.tcl` with the kit's device generators; both source the painting helpers in
`layout/paint.tcl`. The trim bench is a Python command (`benches/trim_bench.py`) that simulates the
tester's readings and runs the trim procedure in `trim/`. The model bench (`benches/model_bench.py`) runs
the block decks, the noise deck and the transients that fill the model in `model/`, trims the model's part
and prints the phase-noise estimate and the model's frequency error.

### CPU budget

The clean-clone CI run of revision 3247825, with an empty HOME on 8 cores, used 127.7 CPU-minutes (user
plus system time of `/usr/bin/time -v bash .ci/run`) in 19 minutes of wall time: 15.5 minutes in the
benches of `signoff run signoff/portlotrim.toml`, 3.3 minutes in its planted faults, and under a minute
for the installs, the build, the tests and the drawn core's own run. The budget is 150 CPU-minutes, so that
the run also fits a 2-core machine within CI's 120 minutes. The table sums the wall time of each ngspice
run in the macro's benches, from its deck's and log's times, with up to about twenty runs sharing the 8
cores, so it adds up to more than the CPU time; every ngspice run uses one thread.

| Bench | Runs | Run minutes | Longest run (s) |
|---|---|---|---|
| trim | 6 samples, 159 readings | 89.1 | 57 |
| model | 3 corners, 66 runs | 34.7 | 72 |
| model under the varactor-gate fault | 3 corners, 71 runs | 29.2 | 64 |
| startup | 4 | 14.6 | 229 |
| waits | 3 | 12.3 | 263 |
| bandcap, and under the band bank fault | 60 | 9.4 | 30 |
| tail | 3 | 5.9 | 124 |
| osc | 3 | 4.2 | 91 |
| pushing | 1 | 3.1 | 185 |
| current | 1 | 2.1 | 123 |
| stress | 1 | 2.0 | 122 |
| buffer, idle, loop_gain | 12 | 1.6 | 26 |

The trim samples bound the run: each takes about 25 readings of 2.4 to 2.8 ns at 0.65 ps steps in
trapezoidal integration on two workers, and the slower ss readings run again for 3.5 ns. The model bench
starts when the trim samples and start-up runs free their places, and its planted fault runs it again at
all three corners. The previous revision's run, before the trim and model benches' readings were cut, used
188 CPU-minutes.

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

Digital pins swing rail to rail. After power-up, the host sets en high and writes the band and amplitude
codes found by the trim. The oscillator reaches 90 % of its swing within tens of nanoseconds. For a start
window of 110 to 230 us after enable the tails run from the unfiltered mirror, within about 2 % of their
final current, and the varactor's gate levels settle behind their 32 us filters, so readings and a loop's
lock wait as the table gives (waits bench, wait_tail and wait_levels rows).

| After | Wait before a reading |
|---|---|
| en rising | 600 us |
| a band or amplitude code change | 50 us |
| a vtune change across the window | 300 us |

The tester trims at 27 C and 1.20 V with `python3 -m trim READINGS.json`. The readings are the buffer
frequency at bands 0 and 7 with vtune at 0.2 V and 0.88 V, then the buffer amplitude at codes 4 and 12 in the
chosen band, which `python3 -m trim --band-only READINGS.json` gives from the frequencies alone. The trim aims
the tank at 735 mVpp, where the swing's drift over supply and temperature is centred. A trimmed part prints
`decision = trimmed` with its band, code, predicted margin and swing and exits with 0. A part whose margin or
codes fall outside their range prints `decision = miss` and one `miss = REASON` line for each reason, with no
band or code, and exits with 1. Readings that are missing, garbled, in the wrong unit, taken at the wrong
vtune or code, or swapped give one `error =` line on stderr, no decision and exit status 2.
