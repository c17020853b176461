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

for i, p in enumerate("iref en amp3 amp2 amp1 amp0 band2 band1 srcp srcn nbias bias vdd vss".split()):
    lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * i} 0 0 {{name=p{i + 1} lab={p}}}")


UNIT_W = 0.8
UNIT_L = 0.2
BASE = 40
BAND_UNITS = 3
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
TIMER_SOURCE = "w=0.15u l=20u ng=1"
TRIGGER = "w=0.3u l=1u ng=1"
TIMER_CAP_SIDE = 73
CUT_W = 4


def size(value):
    return f"{round(value, 3):g}"


def tail(units):
    return f"w={size(units * UNIT_W)}u l={UNIT_L}u ng={units}"


def cut(units):
    return f"w={units * CUT_W}u l=0.13u ng={2 * units}"


def rppd(name, x, y, top, bottom, units, length=UNIT_RESISTOR_L):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={size(units * UNIT_RESISTOR_W)}e-6 l={size(length)}e-6 "
                 f"model=rppd body=vss spiceprefix=X b=0 m=1}}")
    pin(x, y - 30, top); pin(x, y + 30, bottom)


# control inverters
nmos("MIEN", 0, 0, "enb", "en", "vss", INV_N); pmos("MIEP", 0, -100, "enb", "en", "vdd", INV_P)
nmos("MBEN", -150, 0, "enbuf", "enb", "vss", "w=1u l=0.13u ng=1")
pmos("MBEP", -150, -100, "enbuf", "enb", "vdd", "w=4u l=0.13u ng=2")
note(-300, -180, "enbuf PMOS 4u: sources the precharge followers, about 0.3 mA for 1 ns")

# pull-down enable
nmos("MOEN", 300, 0, "off", "en", "vss", INV_N)
nmos("MOLN", 450, 0, "off", "late", "vss", "w=1u l=0.13u ng=1")
pmos("MOEP", 300, -100, "off", "en", "vdd", "w=0.3u l=1u ng=1")
note(280, -180, "off = en low and late low: bias and nbias are pulled down only once late has taken both filter caps off their lines, so the caps keep their charge")
note(280, -155, "ratioed, MOEP 0.3u/1u against MOLN 1u, and without a series stack, whose floating middle node made the DC point hard to find; it draws current only between en falling and late falling")

# reference path
nmos("MSWN", 0, 200, "iref", "en", "drain", "w=8u l=0.13u ng=4")
pmos("MSWP", 150, 200, "drain", "enb", "iref", "w=16u l=0.13u ng=8")
note(-100, 250, "iref switch 8u/16u: 60 mV drop at 50 uA (ss), keeps the host source in saturation")
nmos("MD", 300, 200, "drain", "bias", "degenerated", DIODE)
rsil("RD", 300, 300, "degenerated", "vss", DEGENERATION)
note(280, 120, "diode: 2.5 units at the units' density, 50 uA")
note(280, 360, "rsil 3 kOhm drops 150 mV like each tail unit's rppd; rsil's 3100 ppm/K against rppd's 170 ppm/K lifts the tails about 0.16 %/K, most of the 0.19 %/K that the tank's loss asks")
nmos("MOFF", 450, 200, "bias", "off", "vss", PD)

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
note(1480, 120, "20 kOhm: in the window the drain sits up to 16 mV over bias (ss, the amplifier's offset), which takes 0.8 uA off the diode; 40 kOhm slowed the code-15 settling to 11.6 ns at tt")
nmos("MAI", 1650, 200, "amplifier_drain", "drain", "amplifier_source", "w=1u l=0.5u ng=1")
nmos("MAB", 1800, 200, "bias", "bias", "amplifier_source", "w=4u l=0.5u ng=4")
pmos("MAP", 1650, 100, "amplifier_drain", "amplifier_drain", "vdd", "w=8u l=0.5u ng=4")
pmos("MAO", 1800, 100, "bias", "amplifier_drain", "vdd", "w=32u l=0.5u ng=16")
note(1630, 20, "input pair 1 : 4 under a 1 : 4 mirror: balanced at equal inputs, sources up to four times its tail into bias and sinks up to one")
note(1630, -5, "mirror 8u/32u: with 2u/8u its diode left the input device 0.17 V of drain at ss and 85 C, and the offset held the tails 5.6 % low in the window")
rppd("RAT", 1950, 300, "amplifier_source", "amplifier_tail", 1, 4.8)
note(1930, 380, "rppd tail: 58 to 69 uA over corners, since the pair's source sits near 0.21 V at each")
nmos("MAW", 2100, 300, "amplifier_tail", "window", "amplifier_switch", "w=2u l=0.13u ng=1")
nmos("MAE", 2250, 300, "amplifier_switch", "en", "vss", "w=2u l=0.13u ng=1")
pmos("MAU1", 2100, 100, "amplifier_drain", "window", "vdd", PD)
pmos("MAU2", 2250, 100, "amplifier_drain", "en", "vdd", PD)
nmos("MWKN", 2400, 300, "window", "late_later", "vss", INV_N)
pmos("MWKP", 2400, 200, "window", "late_later", "vdd", INV_P)
note(2080, 20, "on only in the start window: after it the offset would move the tails, and the line sits on its filter anyway")
note(2380, 145, "window from a buffered late, not lateb: lateb sags over the window's last hundred us and would unbalance the amplifier")

# gate-line filter
pmos("MFSP", 1050, 100, "filter_input", "enb", "bias", "w=1u l=0.13u ng=1")
nmos("MFSN", 1200, 100, "filter_input", "en", "bias", "w=1u l=0.13u ng=1")
rhigh("RF", 1050, 200, "filter_input", "filtered", "w=0.5e-6 l=735e-6")
note(1030, 20, "MFSP and MFSN open with en low, so the cap does not drain into the grounded bias; 1u each, tens of kOhm against RF's 2 MOhm")
note(1030, 45, "MFSN conducts at any level, so a DC solver finds the cap's node from its first iteration")
lines.append("C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}")
pin(1200, 170, "filtered"); pin(1200, 230, "vss")

# start window: the tails take the diode's node directly for a few hundred us after enable, while the filter cap charges through RF
nmos("MWR1", 0, 300, "slow", "enb", "reset", "w=0.3u l=1u ng=1")
nmos("MWR2", -300, 300, "reset", "enb", "vss", "w=0.3u l=1u ng=1")
pmos("MWS", 150, 300, "slow", "pbias", "vdd", TIMER_SOURCE)
lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} -450 300 0 0 {{name=CW model=cap_cmim w={TIMER_CAP_SIDE}e-6 l={TIMER_CAP_SIDE}e-6 m=1 spiceprefix=X}}")
pin(-450, 270, "slow"); pin(-450, 330, "vss")
nmos("MWIN", 450, 300, "lateb", "slow", "vss", "w=0.3u l=2u ng=1")
pmos("MWIP", 450, 250, "lateb", "slow", "vdd", "w=0.3u l=2u ng=1")
pmos("MWSP", 600, 250, "lateb", "settled", "vdd", "w=1u l=0.13u ng=1")
note(430, 455, "MWSP 1u overrides the timer's 0.3u/2u inverter while settled is low; the two draw a few uA only until the timer has reset or settled has crossed")

# settle delay
nmos("MSDN", 0, 400, "settled", "enb", "vss", "w=4u l=0.13u ng=2")
pmos("MSDP", 150, 400, "settled", "enb", "vdd", "w=0.3u l=1u ng=1")
lines.append("C {sg13g2_pr/cap_cmim.sym} -150 400 0 0 {name=CS model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}")
pin(-150, 370, "settled"); pin(-150, 430, "vss")
note(-170, 555, "late stays low until settled crosses, 40 to 115 ns after every rising en: the line settles on the diode first, and the filter caps, which held their charge, rejoin their lines after it")
note(-170, 580, "MSDP 0.3u/1u charges the 0.94 pF MIM with a few uA, since a weaker source left the enabled DC point hard to find; MSDN 4u empties the cap within a nanosecond of en falling")
nmos("MWLN1", 3300, 300, "trigger", "lateb", "trigger_n", TRIGGER)
nmos("MWLN2", 3450, 300, "trigger_n", "lateb", "vss", TRIGGER)
nmos("MWLN3", 3600, 300, "vdd", "trigger", "trigger_n", TRIGGER)
pmos("MWLP1", 3300, 200, "trigger", "lateb", "trigger_p", TRIGGER)
pmos("MWLP2", 3450, 200, "trigger_p", "lateb", "vdd", TRIGGER)
pmos("MWLP3", 3600, 200, "vss", "trigger", "trigger_p", TRIGGER)
nmos("MWQN1", 3750, 300, "triggerb", "trigger", "vss", INV_N)
pmos("MWQP1", 3750, 200, "triggerb", "trigger", "vdd", INV_P)
nmos("MWQN2", 3900, 300, "late", "triggerb", "vss", "w=1u l=0.13u ng=1")
pmos("MWQP2", 3900, 200, "late", "triggerb", "vdd", "w=2u l=0.13u ng=1")
note(3280, 380, "Schmitt trigger on lateb, long L: lateb crosses mid-rail over microseconds while slow snaps, and a plain inverter there left late half-way, so the swap switches and the amplifier turned over in no set order")
pmos("MWF", 750, 250, "slow", "lateb", "vdd", "w=0.15u l=1u ng=1")
note(0, 480, "MWS copies pbias's 50 uA at about 1/2000 into 8 pF of MIM, so the window lasts about 110 to 230 us, over seven filter time constants at every corner")
note(0, 505, "MIM, not a MOS cap, and a stacked reset: at ff and 85 C a single reset leaked 3.8 nA off slow; the stack leaks about 1.4 nA of the 28 nA")
note(0, 530, "the long-L inverter keeps its crowbar small while slow crosses")
note(750, 200, "MWF pulls slow up once lateb starts to fall, and the Schmitt trigger on lateb gives late one sharp edge")
nmos("MS1N", 750, 300, "bias", "lateb_delayed", "line", "w=4u l=0.13u ng=2")
pmos("MS1P", 900, 300, "line", "late_delayed", "bias", "w=16u l=0.13u ng=8")
nmos("MS2N", 1050, 300, "filtered", "late", "line", "w=8u l=0.13u ng=4")
pmos("MS2P", 1200, 300, "line", "lateb_fast", "filtered", "w=32u l=0.13u ng=16")

# swap drivers: the filter cap joins the line before the diode leaves it
nmos("MWBN", 2550, 300, "lateb_fast", "late", "vss", "w=1u l=0.13u ng=1")
pmos("MWBP", 2550, 200, "lateb_fast", "late", "vdd", "w=2u l=0.13u ng=1")
nmos("MWDN1", 2700, 300, "lateb_delayed", "late", "vss", "w=0.3u l=1u ng=1")
pmos("MWDP1", 2700, 200, "lateb_delayed", "late", "vdd", "w=0.3u l=1u ng=1")
nmos("MWDN2", 2850, 300, "late_delayed", "lateb_delayed", "vss", INV_N)
pmos("MWDP2", 2850, 200, "late_delayed", "lateb_delayed", "vdd", INV_P)
nmos("MWEN1", 3000, 300, "lateb_later", "late_delayed", "vss", "w=0.3u l=1u ng=1")
pmos("MWEP1", 3000, 200, "lateb_later", "late_delayed", "vdd", "w=0.3u l=1u ng=1")
nmos("MWEN2", 3150, 300, "late_later", "lateb_later", "vss", INV_N)
pmos("MWEP2", 3150, 200, "late_later", "lateb_later", "vdd", INV_P)
note(2530, 95, "The amplifier stops about 0.1 ns after MS1 has cut the line from the diode, since its turn-off moves the diode's node by tens of mV")
note(2530, 120, "MS2 closes on late's fast edge and MS1 opens a long-L stage, about 0.2 ns, later: with MS1 open first, the switches' charge landed on the line alone and the tails jumped 20 % at the swap (ff, -40 C)")
note(750, 380, "the line swaps from the diode to the filter cap when late rises; with en low it stays on the diode and so is pulled down")


# tails: base and bits, each one instance over its units with its own source rppd, so each draws its own mismatch
note(150, 695, "Every unit's gate stays on the line and a code cuts its source: off gate switches leaked the filtered line 26 mV low at ff and 85 C, and a code step drew charge from the filter cap")
note(150, 670, "cut switches 4u a unit, about 3 % of the rppd, and the base has one on en so that every unit sees the same; the band units' two in series are twice as wide")
note(150, 720, "unit 0.8u/0.2u with 7.5 kOhm rppd in its source: about 19 uA, and the drop raises its output resistance against the source node's move with supply")
note(150, 745, "base = 40 units, 0.74 mA at tt, bits 1, 2, 4, 8 units; bands 6 and 7 add 3 units, so that code 0 holds 400 mVpp in band 7 at ss, 1.08 V and 85 C while ss parts still trim above code 0 in band 2")
y = 800
for side in "pn":
    for k, (name, control, units) in enumerate([("B", "en", BASE)] + [(str(b), f"amp{b}", 2 ** b) for b in range(4)]):
        x = 300 * k
        unit = f"{name.lower()}{side}"
        nmos(f"M{name}{side.upper()}", x, y, f"src{side}", "line", f"s{unit}", tail(units))
        rppd(f"R{name}{side.upper()}", x + 100, y + 100, f"s{unit}", f"c{unit}", units)
        nmos(f"MC{name}{side.upper()}", x + 200, y + 150, f"c{unit}", control, "vss", cut(units))
    x = 300 * 5
    nmos(f"ME{side.upper()}", x, y, f"src{side}", "line", f"se{side}", tail(BAND_UNITS))
    rppd(f"RE{side.upper()}", x + 100, y + 100, f"se{side}", f"ce{side}", BAND_UNITS)
    nmos(f"MCE{side.upper()}1", x + 200, y + 150, f"ce{side}", "band2", f"de{side}", cut(2 * BAND_UNITS))
    nmos(f"MCE{side.upper()}2", x + 200, y + 200, f"de{side}", "band1", "vss", cut(2 * BAND_UNITS))
    y += 250

# nbias leg
y += 300
nmos("MNS", 0, y, "pbias", "bias", "copy_degenerated", DIODE)
rsil("RNS", 0, y + 100, "copy_degenerated", "vss", DEGENERATION)
pmos("MPD", 150, y, "pbias", "pbias", "vdd", PMIR)
pmos("MPM1", 300, y, "buffer_feed", "pbias", "vdd", PMIR)
pmos("MPM2", 450, y, "buffer_feed", "pbias", "vdd", PMIR)
nmos("MNB", 600, y, "nbias", "nbias", "buffer_source", "w=4u l=0.5u ng=2")
pmos("MPOFF", 750, y, "pbias", "en", "vdd", PD)
nmos("MNOFF", 900, y, "nbias", "off", "vss", PD)
note(-20, y - 80, "sink = copy of the diode with its own rsil, 50 uA whatever the temperature")
note(130, y - 105, "PMOS 8u/0.3u: 50 uA each at 0.65 V (ss), short L keeps pbias fast; two in parallel give 100 uA")
note(580, y - 80, "buffer bias diode, 100 uA, on nbias in the start window only")

# nbias filter: 2 MOhm and 4 pF as on the tail line, fed by a half copy of the diode
note(1030, y - 155, "the PMOS diode's flicker noise put 29 to 41 nV/rtHz on nbias at 1 MHz, which moves the frequency through the buffer's input capacitance")
note(1030, y - 130, "in the start window nbias takes the diode and its current directly, so the buffer settles as before; after it, the filter cap")
note(1030, y - 105, "a diode on nbias behind a series switch settled in 11 ns at ss, since the switch's resistance sits between the current and the buffer's gates")
note(1030, y - 80, "after the window the current goes to a dump diode, so that no switch on nbias sees more than a few mV")
nmos("MNWN", 1050, y + 200, "nbias_early", "late", "vss", "w=1u l=0.13u ng=1")
pmos("MNWP", 1050, y + 150, "nbias_early", "late", "vdd", "w=2u l=0.13u ng=1")
nmos("MNLN", 1200, y + 200, "nbias_late", "nbias_early", "vss", "w=1u l=0.13u ng=1")
pmos("MNLP", 1200, y + 150, "nbias_late", "nbias_early", "vdd", "w=2u l=0.13u ng=1")
note(1030, y + 260, "local inverters: the switches' gate charge on lateb, behind its weak inverter, slowed nbias by 5 ns at ss")
nmos("MNFN", 1350, y, "buffer_feed", "nbias_early", "nbias", "w=8u l=0.13u ng=4")
pmos("MNFP", 1500, y, "nbias", "nbias_late", "buffer_feed", "w=16u l=0.13u ng=8")
nmos("MNBS", 1650, y, "buffer_source", "nbias_early", "vss", "w=16u l=0.13u ng=8")
nmos("MNBT", 1650, y + 200, "buffer_source", "nbias_late", "dump", "w=1u l=0.13u ng=1")
note(1630, y + 260, "MNBT lifts the diode's source to the dump level after the window: MNBS's leakage through the diode pulled nbias 25 mV down at ff and 85 C")
nmos("MNDN", 1350, y + 350, "buffer_feed", "nbias_late", "dump", "w=8u l=0.13u ng=4")
pmos("MNDP", 1500, y + 350, "dump", "nbias_early", "buffer_feed", "w=16u l=0.13u ng=8")
nmos("MND", 1650, y + 350, "dump", "dump", "dump_source", "w=4u l=0.5u ng=2")
nmos("MNDS", 1800, y + 350, "dump_source", "vdd", "vss", "w=16u l=0.13u ng=8")
pmos("MPM3", 1800, y, "filter_diode", "pbias", "vdd", PMIR)
nmos("MNF", 1950, y, "filter_diode", "filter_diode", "filter_source", "w=2u l=0.5u ng=1")
nmos("MNFS", 2100, y, "filter_source", "vdd", "vss", "w=8u l=0.13u ng=4")
note(1930, y + 60, "each diode has a source switch like MNBS, so that the three sit at one level")
pmos("MNFWP", 2250, y - 100, "nbias_filter_input", "enb", "filter_diode", "w=1u l=0.13u ng=1")
nmos("MNFWN", 2400, y - 100, "nbias_filter_input", "en", "filter_diode", "w=1u l=0.13u ng=1")
note(2230, y - 180, "MNFWP and MNFWN hold the buffer's filter cap as MFSP and MFSN hold the line's")
rhigh("RNF", 2250, y, "nbias_filter_input", "nbias_filtered", "w=0.5e-6 l=735e-6")
lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} 2400 {y} 0 0 {{name=CNF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}}")
pin(2400, y - 30, "nbias_filtered"); pin(2400, y + 30, "vss")
nmos("MNS2N", 2550, y, "nbias_filtered", "nbias_late", "nbias", "w=16u l=0.13u ng=8")
pmos("MNS2P", 2700, y, "nbias", "nbias_early", "nbias_filtered", "w=64u l=0.13u ng=32")
note(2530, y - 80, "16u/64u: this switch's channel noise sits in series with the filter cap, 4.7 nV/rtHz at ss and -40 C")
y += 200
pmos("MPU2", 0, y, "pcn", "vss", "vdd", PU)
nmos("MSE2", 150, y, "pcn", "nbias", "vss", "w=0.5u l=1u ng=1")
nmos("MPC2", 300, y, "enbuf", "pcn", "nbias", PC)
note(130, y + 60, "sense 0.5u/1u: a few uA at final nbias, so the precharge ends below it")

y += 200
for i, (net, c) in enumerate([("srcp", "20f"), ("srcn", "20f"), ("bias", "20f"), ("line", "40f"), ("pbias", "5f"), ("nbias", "20f"),
                              ("filter_diode", "10f"), ("slow", "5f"), ("lateb", "5f"), ("trigger", "5f"), ("triggerb", "5f"),
                              ("late", "10f"), ("lateb_fast", "5f"), ("late_delayed", "5f"), ("window", "5f")]):
    cpara(f"C{i + 1}", 150 * i, y, net, c)
note(0, y + 60, "wire loads")

Path(__file__).with_suffix(".sch").write_text("\n".join(lines) + "\n")
