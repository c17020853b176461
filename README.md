# PortLoTrim

PortLoTrim is a hard-macro 10 GHz LC oscillator for an X-band transceiver on IHP SG13G2. It uses sg13_lv
devices only and runs from 1.08 to 1.32 V over -40 to 85 C. An NMOS cross-coupled pair with
capacitive-divided feedback (a drain-to-source and a source-to-ground MIM cap in each half, each source with
its own tail) drives a tank made of a lumped differential inductor, PMOS varactors and a 3-bit MIM band
bank. A mirror with a 4-bit amplitude code feeds the two tails from a 50 uA reference, and a degenerated CML
buffer drives the next stage. Band, amplitude and enable are static pins. A production trim at 27 C picks
the band and amplitude codes from buffer readings.

```
 iref  en  amp[3:0]              vdd (inductor centre tap)
  |    |     |                      |
 +-------------+  nbias, en  +--------------+        +-------------+
 |  vco_tail   |-----------> |  vco_buffer  |--outp->| next stage  |
 | mirror,trim |             | CML, rsil    |--outn->| (input pair)|
 +-------------+             +--------------+        +-------------+
   srcp  srcn                    ^ inp inn
    |     |                       |
 +----------------------------- vco_core ---------+   +---------------+
 | vco_pair: M1/M2, Cds, Cs | vco_varactor | vco_bank|---| tank_inductor |
 +--------------------------------------------------+   | L, Q=15 model |
      tankp / tankn              vtune    band[2:0]      +---------------+
```

## Results

Every figure below comes from the schematic, in the whole `signoff run signoff/portlotrim.toml` on this
revision, from the bench named beside it. The worst value over the corners and samples that the row names
is given. Nothing has been laid out or extracted yet, and the model does not exist yet, so the phase noise
and model agreement rows have no figure.

| Row | Bench | Corners | Limit | Worst |
|---|---|---|---|---|
| osc_frequency | osc | tt | 9.7 to 10.3 GHz | 9.97 GHz |
| osc_output | osc | tt, ss, ff | at least 300 mVpp | 528 mVpp (ss) |
| trim_margin | trim | tt, ss, ff, 2 samples each | at least 80 MHz | 243 MHz (ff) |
| trimmed_swing | trim | tt, ss, ff, 2 samples each | 560 to 840 mVpp | 609 mVpp (ss) |
| startup_time | startup | ss at -40 and 85 C | at most 30 ns | 9.84 ns (85 C) |
| band_step_min | bandcap | tt, 30 samples | at least 0.5 | 0.994 |
| band_step_max | bandcap | tt, 30 samples | at most 1.5 | 1.008 |
| supply_current | current | tt | at most 12 mA | 5.44 mA |
| supply_pushing (stretch) | pushing | tt | at most 150 MHz/V | 295 MHz/V, missed |
| idle_current (own) | idle | tt, ss, ff | at most 10 uA | 1.88 uA (ff) |
| buffer_headroom (own) | buffer | tt, ss, ff | at least 50 mV | 97 mV (ss) |
| tail_settling (own) | tail | tt, ss, ff | at most 10 ns | 6.50 ns (ss) |
| buffer_bias_settling (own) | tail | tt, ss, ff | at most 10 ns | 5.51 ns (ff) |

The verdict is SIGNOFF OPEN. Only a SIGNOFF PASS verdict is signed off. What is still open, with its
reason, stands in `signoff/pending`, which CI prints.

## Building and testing

```
make test                                 # netlists from the xschem leaf cells, then pytest
signoff run signoff/portlotrim.toml       # every bench at every corner, judged against the limits
```

`make sim` runs the osc bench at the typical corner alone, and `bash .ci/run` runs all that CI runs. The
tools are the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice, Python 3 with pytest, and `signoff`, the
project's sign-off command.

Leaf cells are xschem schematics in `xschem/`. `vco_bank.sch` and `vco_tail.sch` are written by the
scripts beside them, because their units are many repeated instances. `vco_pair.sch`,
`vco_varactor.sch` and `vco_buffer.sch` are hand-written. The levels above are SPICE in `cells/`, the
inductor model is in `models/`, and the benches are ngspice decks in `benches/`. The trim bench is a Python
command (`benches/trim_bench.py`) that simulates the tester's readings and runs the trim procedure in
`trim/`.

### CPU budget

A 2 ns transient of the whole macro (216 kit instances, 2011 timepoints) took 11 s on one thread, about
4.5 ms a timepoint. Every reading therefore starts from the DC point with a 20 mV differential kick and
lasts 7 to 12 ns. The table gives the CPU time of each bench in the whole run above, every ngspice run on
one thread.

| Bench | Runs | CPU minutes | Longest run (s) |
|---|---|---|---|
| trim | 6 samples, 48 decks | 35.2 | 87 |
| startup | 2 | 4.5 | 136 |
| osc | 3 | 1.9 | 42 |
| pushing | 1 | 1.0 | 62 |
| bandcap | 30 | 0.8 | 2 |
| tail | 3 | 0.8 | 16 |
| current | 1 | 0.5 | 31 |
| buffer, idle | 6 | 0.1 | 1 |

That is about 45 CPU-minutes, and the whole run took 10.5 minutes on 8 cores. The trim samples bound it,
since each runs its readings one after another for about 6.5 minutes.

## Pins and use

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V; vdd also feeds the inductor's centre tap |
| iref | input | the host sources 50 uA into it; with en low the path is cut and the pin may rise to vdd |
| en | input | high runs the oscillator and buffer, low leaves only leakage |
| vtune | input | varactor control, used from 0.2 V to 0.88 V so that a band's range holds at every supply |
| band2, band1, band0 | input | band code, 0 is the highest frequency |
| amp3, amp2, amp1, amp0 | input | tail current code, 0 is the smallest |
| outp, outn | output | CML outputs, each for one 8 um / 0.13 um input gate and 10 fF of wire |

Digital pins swing rail to rail. After power-up, the host sets en high and writes the band and amplitude
codes found by the trim. The tester trims at 27 C and 1.20 V with `python3 -m trim READINGS.json`. The
readings are the buffer frequency at bands 0 and 7 with vtune at 0.2 V and 0.88 V, then the buffer
amplitude at codes 4 and 12 in the chosen band. A part whose margin or codes fall outside their range is
reported as a miss and not trimmed.
