"""Second look at LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS top cell."""
import sys

import klayout.db as db

# GDS layer and datatype from the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_LIMIT = 20.0

# Rule, layer, line wider than, parallel run above, minimum space, all in um
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
SPACING += [(f"M{n}.{rule}", f"Metal{n}", width, run, space) for n in range(2, 6)
            for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# Every drawn device is wired on Metal1. A block routes only on the upper metals it needs,
# so an absent upper metal leaves its rules nothing to judge.
REQUIRED_METALS = {"Metal1"}


def covered(area, ties, radius):
    """Whether every point of area lies within radius of a tie, all in database units."""
    # Grow the ties by a disk as swept edges and a 256-gon on each vertex, within 2 nm at 20 um
    disk = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
    edges = ties.edges()
    disks = db.Region([disk.moved(edge.p1.x, edge.p1.y) for edge in edges.each()])
    return (area - ties - edges.extended(0, 0, radius, radius, False) - disks).is_empty()


def farthest(area, ties):
    """Largest distance in database units from a point of area to the nearest tie."""
    # Double a bound from 1 um, then bisect below it
    high = 1000
    while not covered(area, ties, high):
        high *= 2
    low = 1
    while low < high:
        middle = (low + high) // 2
        if covered(area, ties, middle):
            high = middle
        else:
            low = middle + 1
    return low


def latchup(shapes, dbu):
    activ = shapes(ACTIV)
    if activ.is_empty():
        return f"LU.b cannot run, no Activ {ACTIV[0]}/{ACTIV[1]} in the layout", "error"

    # Outside the p-well as the kit's deck derives it, including the 1 nm rim of DigiSub
    digisub = shapes(DIGISUB)
    well = shapes(NWELL) + shapes(PWELL_BLOCK) + (digisub - digisub.sized(-round(0.001 / dbu)))
    nplus = activ - shapes(PSD) - shapes(NSD_BLOCK) - well
    ties = (activ & shapes(PSD)) - well

    limit = f"(limit {LATCHUP_LIMIT:g} um)"
    if nplus.is_empty():
        return f"LU.b no N+ area outside a well, nothing to judge {limit}", "pass"
    if ties.is_empty():
        return f"LU.b no substrate tie for the N+ area outside a well {limit}", "fail"

    # Every point of N+ counts, which is stricter than the deck's whole-shape interaction
    worst = farthest(nplus, ties)
    verdict = "pass" if worst <= round(LATCHUP_LIMIT / dbu) else "fail"
    return f"LU.b worst {worst * dbu:.2f} um {limit}", verdict


def spacing(shapes, dbu, rule, metal, width, run, space):
    limit = f"(limit {space:g} um)"
    lines = shapes(METALS[metal])
    if lines.is_empty():
        if metal in REQUIRED_METALS:
            number, datatype = METALS[metal]
            return f"{rule} cannot run, no {metal} {number}/{datatype} in the layout", "error"
        return f"{rule} no {metal} in the layout, nothing to judge {limit}", "pass"

    # Wide parts by opening, run above the limit by 1 nm, as in the kit's deck
    half = round(width / dbu) // 2
    candidates = lines - shapes(INDUCTOR) if rule == "TM2.bR" else lines
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return f"{rule} no {metal} line wider than {width:g} um, nothing to judge {limit}", "pass"

    # Spaces are measured up to twice the limit, since a wider one cannot decide the rule
    window = 2 * round(space / dbu)
    minimum_run = round(run / dbu) + round(0.001 / dbu)
    pairs = lines.separation_check(wide, window, False, db.Region.Euclidian, None, minimum_run, None)
    if pairs.is_empty():
        return f"{rule} worst above {2 * space:g} um {limit}", "pass"
    worst = min(pair.distance() for pair in pairs.each())
    verdict = "pass" if worst >= round(space / dbu) else "fail"
    return f"{rule} worst {worst * dbu:.3f} um {limit}", verdict


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2

    layout = db.Layout()
    try:
        layout.read(arguments[0])
    except RuntimeError as error:
        print(f"rules.py: cannot read {arguments[0]}: {error}", file=sys.stderr)
        return 2

    tops = layout.top_cells()
    if len(arguments) == 2:
        top = layout.cell(arguments[1])
        problem = f"has no cell {arguments[1]}"
    else:
        top = tops[0] if len(tops) == 1 else None
        problem = f"has {len(tops)} top cells, name one"
    if top is None:
        print(f"rules.py: {arguments[0]} {problem}", file=sys.stderr)
        return 2

    # Flattened and merged shapes of one layer
    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    results = [latchup(shapes, layout.dbu)]
    results += [spacing(shapes, layout.dbu, *rule) for rule in SPACING]
    for text, verdict in results:
        print(f"{text}: {verdict}")

    verdicts = {verdict for _, verdict in results}
    return 2 if "error" in verdicts else 1 if "fail" in verdicts else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
