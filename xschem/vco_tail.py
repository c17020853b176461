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
def rhigh(name, x, y, top, bottom, size):
    lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name} {size} model=rhigh body=vss spiceprefix=X b=0 m=1}}")
    pin(x, y - 30, top); pin(x, y + 30, bottom)
def cpara(name, x, y, net, c):
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
    pin(x, y - 30, net); pin(x, y + 30, "vss")

for i, p in enumerate("iref en amp3 amp2 amp1 amp0 srcp srcn nbias bias vdd vss".split()):
    lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * i} 0 0 {{name=p{i + 1} lab={p}}}")


UNIT_W = 0.8
UNIT_L = 0.2
BASE = 38
BOOST = 16
DIODE = "w=2u l=0.2u ng=2"
DEGENERATION = "w=0.5u l=214u"
UNIT_RESISTOR_W = 0.5
UNIT_RESISTOR_L = 14.3
INV_N = "w=0.5u l=0.13u ng=1"
INV_P = "w=1u l=0.13u ng=1"
PD = "w=0.5u l=0.13u ng=1"
PMIR = "w=8u l=0.3u ng=4"
PC = "w=4u l=0.13u ng=2"
PU = "w=0.3u l=4u ng=1"
TGN = ["w=1u l=0.13u ng=1", "w=2u l=0.13u ng=2", "w=4u l=0.13u ng=4", "w=8u l=0.13u ng=8"]
TGP = ["w=2u l=0.13u ng=2", "w=4u l=0.13u ng=4", "w=8u l=0.13u ng=8", "w=16u l=0.13u ng=16"]


def tail(units):
    return f"w={units * UNIT_W}u l={UNIT_L}u ng={units}"


def rppd(name, x, y, top, bottom, units, length=UNIT_RESISTOR_L):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={units * UNIT_RESISTOR_W}e-6 l={length}e-6 "
                 f"model=rppd body=vss spiceprefix=X b=0 m=1}}")
    pin(x, y - 30, top); pin(x, y + 30, bottom)


# control inverters
nmos("MIEN", 0, 0, "enb", "en", "vss", INV_N); pmos("MIEP", 0, -100, "enb", "en", "vdd", INV_P)
nmos("MBEN", -150, 0, "enbuf", "enb", "vss", "w=1u l=0.13u ng=1")
pmos("MBEP", -150, -100, "enbuf", "enb", "vdd", "w=4u l=0.13u ng=2")
note(-300, -180, "enbuf PMOS 4u: sources the precharge followers, about 0.3 mA for 1 ns")
for k in range(4):
    x = 150 * (k + 1)
    nmos(f"MIN{k}", x, 0, f"ampb{k}", f"amp{k}", "vss", INV_N); pmos(f"MIP{k}", x, -100, f"ampb{k}", f"amp{k}", "vdd", INV_P)
note(150, -180, "minimum inverters: they only drive switch gates")

# reference path
nmos("MSWN", 0, 200, "iref", "en", "drain", "w=8u l=0.13u ng=4")
pmos("MSWP", 150, 200, "drain", "enb", "iref", "w=16u l=0.13u ng=8")
note(-100, 250, "iref switch 8u/16u: 60 mV drop at 50 uA (ss), keeps the host source in saturation")
nmos("MD", 300, 200, "drain", "bias", "degenerated", DIODE)
rsil("RD", 300, 300, "degenerated", "vss", DEGENERATION)
note(280, 120, "diode: 2.5 units at the units' density, 50 uA")
note(280, 360, "rsil 3 kOhm drops 150 mV like each tail unit's rppd; rsil's 3100 ppm/K against rppd's 170 ppm/K lifts the tails about 0.16 %/K, most of the 0.19 %/K that the tank's loss asks")
nmos("MOFF", 450, 200, "bias", "enb", "vss", PD)

# precharge of bias; stops itself when the sense finger sinks more than the pull-up
pmos("MPU1", 600, 200, "pcb", "vss", "vdd", PU)
nmos("MSE1", 750, 200, "pcb", "bias", "vss", "w=0.3u l=2u ng=1")
nmos("MPC1", 900, 200, "enbuf", "pcb", "bias", "w=2u l=0.13u ng=1")
nmos("MPC4", 900, 100, "enbuf", "pcb", "line", "w=1u l=0.13u ng=1")
note(600, 120, "pull-up 0.3u/4u against sense 0.3u/2u: a stronger pair stopped the followers too early at tt and ss")
note(880, 60, "followers on the diode's node and on the line, since at ss and -40 C the line's switch is too weak to charge it in time; small, so they overshoot less at ff")

# settling amplifier: iref reaches the diode's drain, which sits above bias by the current that the diode
# still lacks times RDR; the amplifier feeds bias with that difference times its gain until the diode takes
# all of iref
rppd("RDR", 1500, 200, "drain", "bias", 1, 38.2)
note(1480, 120, "20 kOhm: in the window the drain sits up to 23 mV over bias (ss, the amplifier's offset), which takes 1.2 uA off the diode; 40 kOhm settled slower against the drain's own capacitance (8.9 ns at ff)")
nmos("MAI", 1650, 200, "amplifier_drain", "drain", "amplifier_source", "w=1u l=0.5u ng=1")
nmos("MAB", 1800, 200, "bias", "bias", "amplifier_source", "w=4u l=0.5u ng=4")
pmos("MAP", 1650, 100, "amplifier_drain", "amplifier_drain", "vdd", "w=2u l=0.5u ng=1")
pmos("MAO", 1800, 100, "bias", "amplifier_drain", "vdd", "w=8u l=0.5u ng=4")
note(1630, 20, "input pair 1 : 4 under a 1 : 4 mirror: balanced at equal inputs, sources up to four times its tail into bias and sinks up to one")
rppd("RAT", 1950, 300, "amplifier_source", "amplifier_tail", 1, 4.8)
note(1930, 380, "rppd tail: 58 to 69 uA over corners, since the pair's source sits near 0.21 V at each")
nmos("MAW", 2100, 300, "amplifier_tail", "window", "amplifier_switch", "w=2u l=0.13u ng=1")
nmos("MAE", 2250, 300, "amplifier_switch", "en", "vss", "w=2u l=0.13u ng=1")
pmos("MAU1", 2100, 100, "amplifier_drain", "window", "vdd", PD)
pmos("MAU2", 2250, 100, "amplifier_drain", "en", "vdd", PD)
nmos("MWKN", 2400, 300, "window", "late", "vss", INV_N)
pmos("MWKP", 2400, 200, "window", "late", "vdd", INV_P)
note(2080, 20, "on only in the start window: after it the offset would move the tails, and the line sits on its filter anyway")
note(2380, 120, "window from late, not lateb: lateb sags over the window's last hundred us and would unbalance the amplifier")

# gate-line filter
rhigh("RF", 1050, 200, "bias", "filtered", "w=0.5e-6 l=735e-6")
lines.append("C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}")
pin(1200, 170, "filtered"); pin(1200, 230, "vss")

# start window: the tails take the diode's node directly for a few hundred us after enable, while the filter cap charges through RF
nmos("MWR", 0, 300, "slow", "enb", "vss", "w=1u l=0.13u ng=1")
pmos("MWS", 150, 300, "slow", "pbias", "vdd", "w=0.15u l=120u ng=1")
nmos("MWC", 300, 300, "vss", "slow", "vss", "w=20u l=20u ng=2")
nmos("MWIN", 450, 300, "lateb", "slow", "vss", "w=0.3u l=2u ng=1")
pmos("MWIP", 450, 250, "lateb", "slow", "vdd", "w=0.3u l=2u ng=1")
nmos("MWLN", 600, 300, "late", "lateb", "vss", INV_N)
pmos("MWLP", 600, 250, "late", "lateb", "vdd", INV_P)
pmos("MWF", 750, 250, "slow", "lateb", "vdd", "w=0.15u l=1u ng=1")
note(0, 380, "MWS copies the 50 uA of pbias at 1/1000: a few nA into 10 pF, so the window lasts a few hundred us, 20 filter time constants; the long-L inverter keeps its crowbar small while slow crosses")
note(750, 200, "MWF pulls slow up once lateb starts to fall, so the window ends in one sharp edge")
nmos("MS1N", 750, 300, "bias", "lateb", "line", "w=4u l=0.13u ng=2")
pmos("MS1P", 900, 300, "line", "late", "bias", "w=16u l=0.13u ng=8")
nmos("MS2N", 1050, 300, "filtered", "late", "line", "w=8u l=0.13u ng=4")
pmos("MS2P", 1200, 300, "line", "lateb", "filtered", "w=32u l=0.13u ng=16")
note(750, 380, "the line swaps from the diode to the filter cap when late rises; with en low it stays on the diode and so is pulled down")

# bit switches
for k in range(4):
    x = 150 * k
    nmos(f"MTN{k}", x, 400, "line", f"amp{k}", f"bias{k}", TGN[k])
    pmos(f"MTP{k}", x, 500, f"bias{k}", f"ampb{k}", "line", TGP[k])
    nmos(f"MBD{k}", x, 600, f"bias{k}", f"ampb{k}", "vss", PD)
note(600, 650, "start boost: sixteen more units in each tail, their gates on the line and their sources cut after the window, so no gate charge reaches the line when it ends")
note(650, 400, "switches scale with the bit's load; PMOS twice NMOS since at ss -40 C the line sits where the NMOS is nearly off")

# tails: base and bits, each one instance over its units with its own source rppd, so each draws its own mismatch
note(150, 720, "unit 0.8u/0.2u with 7.5 kOhm rppd in its source: about 19 uA, and the drop raises its output resistance against the source node's move with supply")
note(150, 745, "base = 38 units for I0 near 0.71 mA at tt, bits 1, 2, 4, 8 units")
y = 800
for side in "pn":
    for k, (name, gate, units) in enumerate([("B", "line", BASE), ("K", "line", BOOST)] + [(str(b), f"bias{b}", 2 ** b) for b in range(4)]):
        x = 300 * k
        nmos(f"M{name}{side.upper()}", x, y, f"src{side}", gate, f"s{name.lower()}{side}", tail(units))
        bottom = f"boost{side}" if name == "K" else "vss"
        rppd(f"R{name}{side.upper()}", x + 100, y + 100, f"s{name.lower()}{side}", bottom, units)
    nmos(f"MSK{side.upper()}", 300 * 6, y, f"boost{side}", "lateb", "vss", "w=16u l=0.13u ng=8")
    y += 250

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
for i, (net, c) in enumerate([("srcp", "20f"), ("srcn", "20f"), ("bias", "20f"), ("line", "20f"), ("bias0", "5f"), ("bias1", "5f"),
                              ("bias2", "10f"), ("bias3", "10f"), ("pbias", "5f"), ("nbias", "20f")]):
    cpara(f"C{i + 1}", 150 * i, y, net, c)
note(0, y + 60, "wire loads")

Path(__file__).with_suffix(".sch").write_text("\n".join(lines) + "\n")
