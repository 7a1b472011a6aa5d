"""Wide metal spacing rules"""

# The kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR, in the form of its deck. The wide part of a layer is what survives
# shrinking and regrowing it by half the width, so only parts wider than the width count, and a tapered line is
# wide only where it is. Every shape on the layer must keep the space from that wide part, Euclidean, wherever the
# projection of one edge onto the other (the parallel run) is longer than the run. Each edge pair counts once, so
# two wide lines too close give two. The kit's deck checks with shielding and then misses a gap between two wide
# lines, which this check does not.
# TM2.bR is a recommended rule in the kit, and as there TopMetal2 under IND is never wide.

import sys

import klayout.db as db

from gds_layers import LayoutError, command, dbu, shapes

IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layers, width, run and space in um
RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


def wide_space_pairs(metal, width, run, space, excluded=None):
    """Edge pairs closer than space to a part wider than width, over a run longer than run (all in dbu)"""
    half = width // 2
    wide = metal - excluded if excluded is not None else metal
    wide = wide.sized(-half).sized(half)

    # Check without shielding, because each wide line's own edges would shield it from another wide line.
    return metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run + 1, None, False)


def wide_metal_violations(layout, cell):
    """Edge pairs of every rule, as (rule, layer, pairs)"""
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise LayoutError(f"no shapes on {', '.join(METALS)} under {cell.name}")
    ind = shapes(layout, cell, IND)

    found = []
    for rule, names, width, run, space in RULES:
        for name in names:
            if metals[name].is_empty():
                continue
            excluded = ind if name == "TopMetal2" else None
            pairs = wide_space_pairs(metals[name], dbu(layout, width), dbu(layout, run), dbu(layout, space),
                                     excluded)
            found.append((rule, name, pairs))
    return found


def measure(layout, cell):
    total = 0
    for rule, name, pairs in wide_metal_violations(layout, cell):
        print(f"{rule} on {name}: {pairs.count()} edge pairs", file=sys.stderr, flush=True)
        for pair in pairs.each():
            print(f"{rule}: {pair.to_dtype(layout.dbu)}", file=sys.stderr)
        total += pairs.count()
    return total


def main(argv=None):
    return command(argv, "wide metal", measure)


if __name__ == "__main__":
    sys.exit(main())
