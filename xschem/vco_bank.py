#!/usr/bin/env python3
"""Types out vco_bank.sch: bit k of the band bank is 2**k repeated units, so each unit draws its own mismatch."""

from pathlib import Path

UNIT_CAP = "6.3e-6"
SWITCH = "w=60u l=0.13u ng=12"
BIAS = "w=0.3u l=0.5u ng=1"

HEADER = """v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by vco_bank.py; edit the script, not this file} 0 -260 0 0 0.3 0.3 {}
T {Unit caps 6.3 um square, 60 fF: one unit on is a 2% frequency step} 0 -230 0 0 0.3 0.3 {}
T {Switch 60 um / 0.13 um, about 11 Ohm on, so the lowest code still starts in band 7 at ss and 85 C} 0 -200 0 0 0.3 0.3 {}
T {Bias devices 0.3 um / 0.5 um: they only set the switch nodes, to vss when on and vbank when off} 0 -170 0 0 0.3 0.3 {}
T {vbank is the buffer's common-mode level, near 0.9 V at any supply, so an off switch's junctions neither follow vdd nor see the tank peak} 0 -140 0 0 0.3 0.3 {}
"""


def device(symbol, x, y, attributes, pins):
    lines = [f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}"]
    for (dx, dy), net in pins:
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{device.labels} lab={net}}}")
        device.labels += 1
    return lines


device.labels = 1


def unit(index, bit, x):
    name = f"{index}"
    node_a, node_b = f"a{index}", f"b{index}"
    mos = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
    pmos = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
    cap = {"top": (0, -30), "bottom": (0, 30)}
    lines = []
    lines += device("cap_cmim", x, 0, f"name=CA{name} model=cap_cmim w={UNIT_CAP} l={UNIT_CAP} m=1 spiceprefix=X",
                    [(cap["top"], "tankp"), (cap["bottom"], node_a)])
    lines += device("cap_cmim", x, 400, f"name=CB{name} model=cap_cmim w={UNIT_CAP} l={UNIT_CAP} m=1 spiceprefix=X",
                    [(cap["top"], "tankn"), (cap["bottom"], node_b)])
    lines += device("sg13_lv_nmos", x, 200, f"name=MS{name} {SWITCH} m=1 model=sg13_lv_nmos spiceprefix=X",
                    [(mos["d"], node_a), (mos["g"], bit), (mos["s"], node_b), (mos["b"], "vss")])
    lines += device("sg13_lv_nmos", x + 100, 100, f"name=MDA{name} {BIAS} m=1 model=sg13_lv_nmos spiceprefix=X",
                    [(mos["d"], node_a), (mos["g"], bit), (mos["s"], "vss"), (mos["b"], "vss")])
    lines += device("sg13_lv_nmos", x + 100, 300, f"name=MDB{name} {BIAS} m=1 model=sg13_lv_nmos spiceprefix=X",
                    [(mos["d"], node_b), (mos["g"], bit), (mos["s"], "vss"), (mos["b"], "vss")])
    lines += device("sg13_lv_pmos", x + 100, 500, f"name=MUA{name} {BIAS} m=1 model=sg13_lv_pmos spiceprefix=X",
                    [(pmos["s"], "vbank"), (pmos["g"], bit), (pmos["d"], node_a), (pmos["b"], "vdd")])
    lines += device("sg13_lv_pmos", x + 100, 700, f"name=MUB{name} {BIAS} m=1 model=sg13_lv_pmos spiceprefix=X",
                    [(pmos["s"], "vbank"), (pmos["g"], bit), (pmos["d"], node_b), (pmos["b"], "vdd")])
    return lines


def schematic():
    lines = HEADER.splitlines()
    index = 0
    for bit in range(3):
        for _ in range(2 ** bit):
            lines += unit(index, f"band{bit}", 300 * index)
            index += 1
    for port, net in enumerate(["tankp", "tankn", "band2", "band1", "band0", "vbank", "vdd", "vss"]):
        lines.append(f"C {{iopin.sym}} -200 {-100 + 20 * port} 0 0 {{name=p{port + 1} lab={net}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sch").write_text(schematic())
