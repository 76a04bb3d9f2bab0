"""Writes the GDS cases for layout/rules.py into the folder named on the command line."""
import os
import sys

import klayout.db as db

# GDS layer and datatype from the kit's layer map
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Rule, layer, line wider than, run above, minimum space, then a governed width and run (um)
METAL_E = (0.39, 1.0, 0.24, 1.0, 2.0)
METAL_F = (10.0, 10.0, 0.6, 12.0, 12.0)
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22, 1.0, 2.0), ("M1.f", "Metal1", *METAL_F)]
SPACING += [(f"M{n}.{rule}", f"Metal{n}", *values) for n in range(2, 6)
            for rule, values in (("e", METAL_E), ("f", METAL_F))]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 6.0, 60.0)]

# Metal1 far from every case, for the rules that need the layer
METAL1 = [("Metal1", -100, -100, -99.8, -99)]


def write(folder, name, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for top in tops:
        cell = layout.create_cell(top)
        for layer, *corners in shapes:
            box = db.Box(*[round(value * 1000) for value in corners])
            cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x, y, width=2, height=2):
    return [("Activ", x, y, x + width, y + height), ("pSD", x, y, x + width, y + height)]


def nplus(x, y, width=2, height=2):
    return [("Activ", x, y, x + width, y + height)]


def ring(inner, outer):
    """Substrate tie ring around the origin, as four boxes."""
    return (tie(-outer, -outer, 2 * outer, outer - inner) + tie(-outer, inner, 2 * outer, outer - inner)
            + tie(-outer, -inner, outer - inner, 2 * inner) + tie(inner, -inner, outer - inner, 2 * inner))


def latchup_cases():
    # The far edge of the N+ box lies at x = 0, so the gap to the tie is the worst distance
    for gap in (19.99, 20.0, 20.01):
        yield f"LU.b_tie_{gap:.2f}", nplus(0, 0) + tie(gap, 0)

    # Corner to corner, 14.13 and 14.15 um along each axis
    yield "LU.b_diagonal_19.98", nplus(0, 0) + tie(14.13, 14.13)
    yield "LU.b_diagonal_20.01", nplus(0, 0) + tie(14.15, 14.15)

    yield "LU.b_no_tie", nplus(0, 0)
    yield "LU.b_strip_30", nplus(0, 0, 30, 2) + tie(-2, 0)
    yield "LU.b_nplus_in_nwell", nplus(0, 0) + [("NWell", -1, -1, 3, 3)]
    yield "LU.b_tie_in_nwell", nplus(0, 0) + tie(10, 0) + [("NWell", 9, -1, 13, 3)]
    yield "LU.b_tie_without_psd", nplus(0, 0) + nplus(10, 0)
    yield "LU.b_small_ring", nplus(-1, -1) + ring(4, 6)
    yield "LU.b_wide_ring", nplus(-1, -1) + ring(26, 28)


def pair(layer, width, run, space, neighbour):
    """A line and a narrow neighbour above it, facing it over the given run."""
    return [(layer, 0, 0, run + 2, width), (layer, 1, width + space, 1 + run, width + space + neighbour)]


def spacing_cases():
    for rule, layer, width, run, space, governed_width, governed_run in SPACING:
        neighbour = 2.0 if layer == "TopMetal2" else 0.2
        base = METAL1 + tie(-110, -110)
        for step in (0.01, 0, -0.01):
            value = space + step
            yield f"{rule}_space_{value:.2f}", base + pair(layer, governed_width, governed_run, value, neighbour)
        for step in (-0.01, 0, 0.01):
            value = width + step
            yield f"{rule}_width_{value:.2f}", base + pair(layer, value, governed_run, space - 0.01, neighbour)
            value = run + step
            yield f"{rule}_run_{value:.2f}", base + pair(layer, governed_width, value, space - 0.01, neighbour)

    # The kit does not check TM2.bR inside inductor regions
    shapes = METAL1 + tie(-110, -110) + pair("TopMetal2", 6.0, 60.0, 4.99, 2.0)
    yield "TM2.bR_inductor", shapes + [("IND", -1, -1, 63, 7)]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in latchup_cases():
        write(folder, name, METAL1 + shapes)
    for name, shapes in spacing_cases():
        write(folder, name, shapes)

    write(folder, "no_activ", METAL1)
    write(folder, "no_metal1", tie(0, 0))
    write(folder, "two_top_cells", METAL1 + tie(0, 0), tops=("top", "other"))
    with open(os.path.join(folder, "not_gds.gds"), "w") as stream:
        stream.write("not a GDS stream\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    main(sys.argv[1])
