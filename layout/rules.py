import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit(f"error: {sys.executable} has no klayout.db; run this with $PYTHON_EXE")

TIE_DISTANCE = 20.0  # LU.b

M1_WIDE_WIDTH, M1_WIDE_RUN, M1_WIDE_SPACE = 0.3, 1.0, 0.22  # M1.e
MN_WIDE_WIDTH, MN_WIDE_RUN, MN_WIDE_SPACE = 0.39, 1.0, 0.24  # M2.e to M5.e
HUGE_WIDTH, HUGE_RUN, HUGE_SPACE = 10.0, 10.0, 0.6  # M1.f to M5.f
TM2_WIDE_WIDTH, TM2_WIDE_RUN, TM2_WIDE_SPACE = 5.0, 50.0, 5.0  # TM2.bR

SPACINGS = [("M1.e", "Metal1", M1_WIDE_WIDTH, M1_WIDE_RUN, M1_WIDE_SPACE)]
SPACINGS += [(f"M{n}.e", f"Metal{n}", MN_WIDE_WIDTH, MN_WIDE_RUN, MN_WIDE_SPACE) for n in range(2, 6)]
SPACINGS += [(f"M{n}.f", f"Metal{n}", HUGE_WIDTH, HUGE_RUN, HUGE_SPACE) for n in range(1, 6)]
SPACINGS += [("TM2.bR", "TopMetal2", TM2_WIDE_WIDTH, TM2_WIDE_RUN, TM2_WIDE_SPACE)]

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# GatPoly and the block layers may be absent. NWell may not: without it the P+ of every PMOS
# would count as a substrate tie. A cell with no PMOS is checked with --no-well, which asks instead that
# it has no NWell and no gate over P+. A cell with no TopMetal2 is checked with --no-top-metal, which asks
# that it has none, so that TM2.bR holds.
LATCHUP_LAYERS = ["Activ", "pSD", "Cont", "NWell"]

GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    print("layout rules: FAIL")
    sys.exit(2)


def read_layout(path):
    if not os.path.isfile(path):
        fail(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    tops[0].flatten(True)
    return layout, tops[0]


def circle(radius):
    # Inscribed, so that a distance is never taken as shorter than it is
    count = 256
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / count)),
                                round(radius * math.sin(2 * math.pi * step / count)))
                       for step in range(count)])


def latchup(layers, dbu):
    wells = layers["NWell"] + layers["PWell:block"]
    n_active = layers["Activ"] - layers["pSD"] - layers["nSD:block"] - wells - layers["GatPoly"]
    # Count only P+ with a contact as a tie, which the kit's deck does not ask
    ties = ((layers["Activ"] & layers["pSD"]) - wells).overlapping(layers["Cont"])
    if n_active.is_empty():
        return 0, None
    if ties.is_empty():
        return n_active.count(), "no substrate tie in the layout"

    def beyond(distance):
        return n_active - ties.minkowski_sum(circle(distance))

    far = beyond(round(TIE_DISTANCE / dbu))
    if far.is_empty():
        return 0, None

    # Bisect for the farthest N+ point, in database units
    count = far.count()
    extent = n_active.bbox() + ties.bbox()
    low, high = round(TIE_DISTANCE / dbu), math.ceil(math.hypot(extent.width(), extent.height()))
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(middle)
        if rest.is_empty():
            high = middle
        else:
            low, far = middle, rest
    center = next(far.each()).bbox().center()
    return count, (f"worst {high * dbu:.3f} um from a tie (at most {TIE_DISTANCE:g}) "
                   f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")


def spacing(metal, candidates, wide, run, space, dbu):
    half = round(wide / 2 / dbu)
    lines = candidates.sized(-half).sized(half)
    limits = (round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None)

    # A line's own wide part shields it in the separation check, as it does in the kit's deck,
    # so that two wide lines are missed there: check them against each other as well.
    pairs = list(metal.separation_check(lines, *limits).each())
    pairs += list(lines.space_check(*limits).each())
    if not pairs:
        return 0, None
    worst = min(pairs, key=lambda pair: pair.distance())
    center = worst.bbox().center()
    return len(pairs), (f"worst space {worst.distance() * dbu:.3f} um (at least {space:g}) "
                        f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")


def measure(rule, needed, missing, check):
    absent = [f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in needed if name in missing]
    if absent:
        print(f"{rule}: not measured, the layout has no {' or '.join(absent)}, which this rule needs")
        return False
    count, worst = check()
    print(f"{rule}: {count} violation{'' if count == 1 else 's'}" + (f", {worst}" if worst else ""))
    return count == 0


def main():
    arguments = sys.argv[1:]
    flags = {"--no-well", "--no-top-metal"}
    no_well = "--no-well" in arguments
    no_top_metal = "--no-top-metal" in arguments
    paths = [argument for argument in arguments if argument not in flags]
    if len(paths) != 1 or len(arguments) != len(paths) + no_well + no_top_metal:
        sys.exit("usage: rules.py GDS [--no-well] [--no-top-metal]")
    layout, top = read_layout(paths[0])
    dbu = layout.dbu
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = db.Region() if index is None else db.Region(top.shapes(index))
    missing = {name for name, region in layers.items() if region.is_empty()}

    needed = LATCHUP_LAYERS
    if no_well:
        if "NWell" not in missing:
            fail("--no-well was given, but the layout has NWell (31/0)")
        pmos = layers["Activ"] & layers["pSD"] & layers["GatPoly"]
        if not pmos.is_empty():
            center = pmos.bbox().center()
            fail(f"--no-well was given, but a gate crosses P+ Activ at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")
        needed = [name for name in LATCHUP_LAYERS if name != "NWell"]
    if no_top_metal and "TopMetal2" not in missing:
        fail("--no-top-metal was given, but the layout has TopMetal2 (134/0)")

    passed = measure("LU.b", needed, missing, lambda: latchup(layers, dbu))
    for rule, metal, wide, run, space in SPACINGS:
        if metal == "TopMetal2" and no_top_metal:
            print(f"{rule}: 0 violations")
            continue
        # Lines under IND are not taken as wide, as in the kit's deck
        candidates = layers[metal] - layers["IND"] if metal == "TopMetal2" else layers[metal]
        passed &= measure(rule, [metal], missing,
                          lambda: spacing(layers[metal], candidates, wide, run, space, dbu))
    print(f"layout rules: {'PASS' if passed else 'FAIL'}")
    sys.exit(0 if passed else 1)


main()
