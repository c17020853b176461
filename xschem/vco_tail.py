#!/usr/bin/env python3
"""Types out vco_tail.sch: the tail units are many repeated instances, interleaved p and n."""

from pathlib import Path

lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Written by vco_tail.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}"]
lab = [0]
def pin(x, y, net):
    lab[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} lab={net}}}")
def note(x, y, text):
    lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")
def nmos(name, x, y, d, g, s, size, b="vss"):
    lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} {size} m=1 model=sg13_lv_nmos spiceprefix=X}}")
    pin(x + 20, y - 30, d); pin(x - 20, y, g); pin(x + 20, y + 30, s); pin(x + 20, y, b)
def pmos(name, x, y, d, g, s, size, b="vdd"):
    lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} {size} m=1 model=sg13_lv_pmos spiceprefix=X}}")
    pin(x + 20, y - 30, s); pin(x - 20, y, g); pin(x + 20, y + 30, d); pin(x + 20, y, b)
def rsil(name, x, y, top, bottom, size):
    lines.append(f"C {{sg13g2_pr/rsil.sym}} {x} {y} 0 0 {{name={name} {size} model=rsil body=vss spiceprefix=X b=0 m=1}}")
    pin(x, y - 30, top); pin(x, y + 30, bottom)
def cpara(name, x, y, net, c):
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
    pin(x, y - 30, net); pin(x, y + 30, "vss")

for i, p in enumerate("iref en amp3 amp2 amp1 amp0 srcp srcn nbias vdd vss".split()):
    lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * i} 0 0 {{name=p{i + 1} lab={p}}}")


UNIT = "w=1u l=0.2u ng=2"
DIODE = "w=2.5u l=0.2u ng=5"
BASE = 18
DEGENERATION = "w=0.5u l=107u"
INV_N = "w=0.5u l=0.13u ng=1"
INV_P = "w=1u l=0.13u ng=1"
PD = "w=0.5u l=0.13u ng=1"
PMIR = "w=8u l=0.3u ng=4"
PC = "w=4u l=0.13u ng=2"
PU = "w=0.3u l=4u ng=1"
TGN = ["w=1u l=0.13u ng=1", "w=2u l=0.13u ng=2", "w=4u l=0.13u ng=4", "w=8u l=0.13u ng=8"]
TGP = ["w=2u l=0.13u ng=2", "w=4u l=0.13u ng=4", "w=8u l=0.13u ng=8", "w=16u l=0.13u ng=16"]

# control inverters
nmos("MIEN", 0, 0, "enb", "en", "vss", INV_N); pmos("MIEP", 0, -100, "enb", "en", "vdd", INV_P)
nmos("MBEN", -150, 0, "enbuf", "enb", "vss", "w=1u l=0.13u ng=1")
pmos("MBEP", -150, -100, "enbuf", "enb", "vdd", "w=4u l=0.13u ng=2")
note(-300, -180, "enbuf PMOS 4u: sources both precharge followers, about 0.3 mA for 1 ns")
for k in range(4):
    x = 150 * (k + 1)
    nmos(f"MIN{k}", x, 0, f"ampb{k}", f"amp{k}", "vss", INV_N); pmos(f"MIP{k}", x, -100, f"ampb{k}", f"amp{k}", "vdd", INV_P)
note(150, -180, "minimum inverters: they only drive switch gates")

# reference path
nmos("MSWN", 0, 200, "iref", "en", "bias", "w=8u l=0.13u ng=4")
pmos("MSWP", 150, 200, "bias", "enb", "iref", "w=16u l=0.13u ng=8")
note(-100, 250, "iref switch 8u/16u: 60 mV drop at 50 uA (ss), keeps the host source in saturation")
nmos("MD", 300, 200, "bias", "bias", "degenerated", DIODE)
rsil("RD", 300, 300, "degenerated", "vss", DEGENERATION)
note(280, 360, "rsil 0.5u x 107u, 1.5 kOhm, under the diode only: its +3100 ppm/K lifts the tails about 0.1 %/K as the inductor loses Q")
note(280, 120, "diode: five unit fingers, 10 uA each from 50 uA")
nmos("MOFF", 450, 200, "bias", "enb", "vss", PD)

# precharge of bias; stops itself when the sense finger sinks more than the pull-up
pmos("MPU1", 600, 200, "pcb", "vss", "vdd", PU)
nmos("MSE1", 750, 200, "pcb", "bias", "vss", "w=0.5u l=0.2u ng=1")
nmos("MPC1", 900, 200, "enbuf", "pcb", "bias", PC)
note(600, 120, "pull-up 0.3u/4u: 2 to 4 uA over PVT")
note(600, 270, "sense = one unit finger, 10 uA at final bias: precharge ends just below final")
note(880, 120, "follower 4u: charges the 0.3 pF line in about 1 ns")

# bit switches
for k in range(4):
    x = 150 * k
    nmos(f"MTN{k}", x, 400, "bias", f"amp{k}", f"bias{k}", TGN[k])
    pmos(f"MTP{k}", x, 500, f"bias{k}", f"ampb{k}", "bias", TGP[k])
    nmos(f"MBD{k}", x, 600, f"bias{k}", f"ampb{k}", "vss", PD)
note(650, 400, "switches scale with the bit's load; PMOS twice NMOS since at ss -40 C the line sits at 0.64 V where the NMOS is nearly off")

# tail units, p and n interleaved
note(150, 720, "unit 1u/0.2u, 2 fingers: about 37 uA step, the rsil lifting each finger above the diode's 10 uA; short L keeps the line small")
note(150, 745, "base = 18 units for I0 about 0.66 mA, so code 0 still oscillates at ss and 85 C; bits 0 to 3 = 1, 2, 4, 8 units")
y = 800
for i in range(1, BASE + 1):
    nmos(f"MBP{i}", 150 * i, y, "srcp", "bias", "vss", UNIT)
    nmos(f"MBN{i}", 150 * i, y + 100, "srcn", "bias", "vss", UNIT)
for k in range(4):
    y += 200
    for j in range(1, 2 ** k + 1):
        nmos(f"M{k}P{j}", 150 * j, y, "srcp", f"bias{k}", "vss", UNIT)
        nmos(f"M{k}N{j}", 150 * j, y + 100, "srcn", f"bias{k}", "vss", UNIT)

# nbias leg
y += 300
nmos("MNS", 0, y, "pbias", "bias", "copy_degenerated", DIODE)
rsil("RNS", 0, y + 100, "copy_degenerated", "vss", DEGENERATION)
pmos("MPD", 150, y, "pbias", "pbias", "vdd", PMIR)
pmos("MPM1", 300, y, "nbias", "pbias", "vdd", PMIR)
pmos("MPM2", 450, y, "nbias", "pbias", "vdd", PMIR)
nmos("MNB", 600, y, "nbias", "nbias", "vss", "w=4u l=0.5u ng=2")
pmos("MPOFF", 750, y, "pbias", "en", "vdd", PD)
nmos("MNOFF", 900, y, "nbias", "enb", "vss", PD)
note(-20, y - 80, "sink = copy of the diode with its own rsil, 50 uA whatever the temperature")
note(130, y - 105, "PMOS 8u/0.3u: 50 uA each at 0.65 V (ss), short L keeps pbias fast; two in parallel give 100 uA")
note(580, y - 80, "buffer bias diode, 100 uA")
y += 200
pmos("MPU2", 0, y, "pcn", "vss", "vdd", PU)
nmos("MSE2", 150, y, "pcn", "nbias", "vss", "w=0.5u l=1u ng=1")
nmos("MPC2", 300, y, "enbuf", "pcn", "nbias", PC)
note(130, y + 60, "sense 0.5u/1u: a few uA at final nbias, so the precharge ends below it")

y += 200
for i, (net, c) in enumerate([("srcp", "20f"), ("srcn", "20f"), ("bias", "20f"), ("bias0", "5f"), ("bias1", "5f"),
                              ("bias2", "10f"), ("bias3", "10f"), ("pbias", "5f"), ("nbias", "20f")]):
    cpara(f"C{i + 1}", 150 * i, y, net, c)
note(0, y + 60, "wire loads")

Path(__file__).with_suffix(".sch").write_text("\n".join(lines) + "\n")
