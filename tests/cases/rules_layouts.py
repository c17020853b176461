import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Case:
    def __init__(self, leave_out=(), pmos=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rules_case")
        self.leave_out = leave_out

        # substrate tie, an NMOS and, in an n-well, a PMOS with its well tap
        self.box("Activ", 0, 0, 1, 1)
        self.box("pSD", -0.2, -0.2, 1.2, 1.2)
        self.box("Cont", 0.42, 0.42, 0.58, 0.58)
        self.box("Activ", 5, 0, 8, 2)
        self.box("GatPoly", 6.4, -0.5, 6.6, 2.5)
        if pmos:
            self.box("NWell", 40, 0, 50, 10)
            self.box("Activ", 42, 2, 45, 4)
            self.box("pSD", 41.8, 1.8, 45.2, 4.2)
            self.box("Cont", 42.2, 2.2, 42.36, 2.36)
            self.box("Activ", 47, 2, 48, 3)

        # a narrow line on each metal
        for number in range(1, 6):
            self.box(f"Metal{number}", -20, 10 * number, -19.7, 10 * number + 5)
        self.box("TopMetal2", -20, 60, -18, 62)

    def box(self, name, left, bottom, right, top):
        if name not in self.leave_out:
            index = self.layout.layer(*LAYERS[name])
            self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def pair(self, name, width, other_width, space, run, x=100.0, y=0.0):
        self.box(name, x, y, x + width, y + run)
        self.box(name, x + width + space, y, x + width + space + other_width, y + run)


def lines(name, width, other_width, space, run=5.0):
    def draw(case):
        case.pair(name, width, other_width, space, run)
    return draw


def far_active(left, right):
    def draw(case):
        case.box("Activ", left, 0, right, 1)
    return draw


def two_unequal(spaces):
    def draw(case):
        for space in spaces:
            case.pair("Metal2", 0.4, 0.2, space, 3.0, y=0.0 if space < 0.22 else 30.0)
    return draw


def two_far(first, second):
    def draw(case):
        for left in (first, second):
            case.box("Activ", left, 0, left + 1, 1)
    return draw


def gate_beyond(case):
    case.box("Activ", 10, 0, 30, 1)
    case.box("GatPoly", 20.5, -0.5, 30.5, 1.5)


def pmos_beside(case):
    case.box("Activ", 52, 0, 53, 1)


def tie_without_contact(case):
    case.box("Activ", 0, 40, 1, 41)
    case.box("Activ", 5, 40, 6, 41)
    case.box("pSD", -0.2, 39.8, 1.2, 41.2)


def two_tops(case):
    case.layout.create_cell("second_top")


CASES = {
    "clean": lambda case: None,
    "latchup_part_far": far_active(10, 30),
    "latchup_part_near": far_active(10, 20.5),
    "latchup_gate_beyond": gate_beyond,
    "latchup_pmos_not_tie": pmos_beside,
    "latchup_tie_without_contact": tie_without_contact,
    "latchup_worst_first": two_far(-31, 25),
    "latchup_worst_last": two_far(25, -31),
    "m1_narrow_close": lines("Metal1", 0.3, 0.3, 0.2),
    "m1_wide_close": lines("Metal1", 0.4, 0.3, 0.2),
    "m1_wide_apart": lines("Metal1", 0.4, 0.3, 0.22),
    "m1_wide_both_close": lines("Metal1", 0.4, 0.4, 0.2),
    "m1_wide_short_run": lines("Metal1", 0.4, 0.3, 0.2, run=1.0),
    "m1_huge_close": lines("Metal1", 10.5, 10.5, 0.5, run=12.0),
    "m1_huge_apart": lines("Metal1", 10.5, 10.5, 0.6, run=12.0),
    "m1_huge_narrow_close": lines("Metal1", 10.0, 10.0, 0.5, run=12.0),
    "m1_huge_short_run": lines("Metal1", 10.5, 10.5, 0.5, run=10.0),
    "m5_huge_close": lines("Metal5", 10.5, 0.4, 0.5, run=12.0),
    "tm2_wide_close": lines("TopMetal2", 6.0, 2.0, 4.0, run=60.0),
    "tm2_wide_apart": lines("TopMetal2", 6.0, 2.0, 5.0, run=60.0),
    "tm2_wide_both_close": lines("TopMetal2", 6.0, 6.0, 4.0, run=60.0),
    "tm2_narrow_close": lines("TopMetal2", 5.0, 5.0, 4.0, run=60.0),
    "tm2_wide_short_run": lines("TopMetal2", 6.0, 2.0, 4.0, run=50.0),
    "spacing_worst_first": two_unequal([0.21, 0.23]),
    "spacing_worst_last": two_unequal([0.23, 0.21]),
    "two_tops": two_tops,
}
for number in range(2, 6):
    CASES[f"m{number}_narrow_close"] = lines(f"Metal{number}", 0.39, 0.39, 0.22)
    CASES[f"m{number}_wide_close"] = lines(f"Metal{number}", 0.4, 0.39, 0.22)
    CASES[f"m{number}_wide_apart"] = lines(f"Metal{number}", 0.4, 0.39, 0.24)
    CASES[f"m{number}_wide_both_close"] = lines(f"Metal{number}", 0.4, 0.4, 0.22)


def pmos_without_well(case):
    case.box("Activ", 42, 2, 45, 4)
    case.box("pSD", 41.8, 1.8, 45.2, 4.2)
    case.box("GatPoly", 43.4, 1.5, 43.6, 4.5)
    case.box("Cont", 42.2, 2.2, 42.36, 2.36)


# cells with no n-well, for --no-well
WELL_FREE = {
    "no_well": lambda case: None,
    "no_well_pmos": pmos_without_well,
}


def main():
    name, path = sys.argv[1], sys.argv[2]
    if name.startswith("without_"):
        case = Case(leave_out=[name.removeprefix("without_")])
    elif name in WELL_FREE:
        case = Case(pmos=False)
        WELL_FREE[name](case)
    else:
        case = Case()
        CASES[name](case)
    case.layout.write(path)


main()
