"""LU.b substrate tie reach"""

# N+ active is Activ under neither pSD nor nSD:block, outside NWell and PWell:block, as the kit's nact_fet. A tie is
# Activ under pSD in that same p-well that holds a Cont, where the kit's ptap needs no contact. Every point of N+
# active must lie within 20 um (Euclidean) of a tie: ties are grown by a 256-sided circle and every merged piece of
# N+ active left outside counts once, where the kit's deck passes a whole shape that touches its grown ties.
# ThickGateOx and nBuLay change nothing here, as in the kit's deck. Note that the collector strip of the kit's npn13G2
# is N+ active too, and that the cell draws its p+ ring without contacts, so the ring is no tie.

import math
import sys

import klayout.db as db

from gds_layers import LayoutError, command, dbu, shapes

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

REACH_UM = 20.0
SIDES = 256


def circle(radius):
    """Polygon inscribed in a circle, with corners on both axes"""
    points = []
    for index in range(SIDES):
        angle = 2 * math.pi * index / SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def nplus_and_ties(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"no Activ {ACTIV[0]}/{ACTIV[1]} under {cell.name}")
    psd = shapes(layout, cell, PSD)

    # split the p-well into N+ active and contacted ties
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd & pwell).interacting(shapes(layout, cell, CONT))
    return nplus, ties


def lu_b_violations(layout, cell):
    """Pieces of N+ active farther than 20 um from every tie"""
    nplus, ties = nplus_and_ties(layout, cell)
    print(f"LU.b: {nplus.count()} N+ active shapes outside NWell, {ties.count()} contacted ties",
          file=sys.stderr, flush=True)
    reach = ties.minkowski_sum(circle(dbu(layout, REACH_UM)))
    return (nplus - reach).merged()


def measure(layout, cell):
    violations = lu_b_violations(layout, cell)
    for polygon in violations.each():
        print(f"LU.b: N+ active beyond {REACH_UM} um of a tie at {polygon.bbox().to_dtype(layout.dbu)} um",
              file=sys.stderr)
    return violations.count()


def main(argv=None):
    return command(argv, "LU.b", measure)


if __name__ == "__main__":
    sys.exit(main())
