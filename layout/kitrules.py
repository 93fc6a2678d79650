import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0  # LU.b, um from a ptap

# rule, layer, width exceeded, parallel run exceeded, minimum space (um)
WIDE_SPACE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACE.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_SPACE.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
WIDE_SPACE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if all(regions[name].is_empty() for name in LAYERS if name.startswith(("Activ", "Metal", "TopMetal"))):
        raise InputError(f"{top.name} in {path} has no Activ and no metal")
    return layout, regions


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


# LU.B

def latchup(regions, dbu):
    # As in the kit's deck, N+ is Activ without pSD or nSD:block, and the p-well is everything
    # outside NWell and PWell:block. The deck's 1 nm gap at the edge of DigiSub is left out.
    def outside_wells(region):
        return region - regions["NWell"] - regions["PWell.block"]

    nplus = outside_wells(regions["Activ"] - regions["pSD"] - regions["nSD.block"])
    ptap = outside_wells(regions["Activ"] & regions["pSD"])

    # The reach is a 256-gon inscribed in the 20 um circle, so it errs on the strict side by
    # under 2 nm. The kit's deck grows the ties as octagons and only flags N+ shapes that the
    # grown ties miss entirely, whereas every point of the N+ area is held to the reach here.
    radius = round(LATCHUP_REACH / dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
    far = nplus - ptap.minkowski_sum(circle)
    return [f"N+ active beyond {LATCHUP_REACH:g} um of a ptap at {box_text(polygon.bbox(), dbu)}"
            for polygon in far.each_merged()]


# WIDE-METAL SPACING

def wide_space(regions, dbu, layer, width, run, space):
    metal = regions[layer]
    candidates = metal - regions["IND"] if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Shielding is off because the wide part's edges lie on the line's own edges and hide the
    # neighbor. Shielded, as in the kit's deck, two 0.5 um Metal1 lines 0.2 um apart pass M1.e.
    # A pair of wide lines then gives a pair of markers each way, which are merged into one.
    # One grid step is added to the run, so a run of exactly the limit passes.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    violations = []
    for marker in pairs.polygons().merged().each():
        box = marker.bbox()
        distance = min(pair.distance() for pair in pairs.each() if pair.bbox().inside(box))
        violations.append(f"space {distance * dbu:.3f} um below {space:g} um at {box_text(box, dbu)}")
    return violations


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: kitrules.py GDS [TOPCELL]", file=sys.stderr)
        return 2

    # Any failure to read or to check exits 2, to keep it apart from a clean or a failing check
    try:
        # The regions read their shapes from the layout, which must stay alive until the end
        layout, regions = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
        dbu = layout.dbu
        results = [("LU.b", latchup(regions, dbu))]
        results += [(rule, wide_space(regions, dbu, *limits)) for rule, *limits in WIDE_SPACE]
    except Exception as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2

    counts = {}
    for rule, violations in results:
        for violation in violations:
            print(f"{rule} {violation}")
        counts[rule] = len(violations)

    print("violations: " + ", ".join(f"{rule} {count}" for rule, count in counts.items()))
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
