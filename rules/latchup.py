# LU.b substrate tie distance
# Written in Python, because KLayout has no Tcl.

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_layout
from kit_layout import count, say

RULE = "LU.b"
REACH = 20.0
DISC_POINTS = 256
LISTED = 50
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]


def disc(radius):
    # Put every vertex on the circle
    # The polygon then lies inside the circle, so the zone falls short of 20 um by 1.5 nm at most and never passes a far N+ area.
    points = []
    for k in range(DISC_POINTS):
        angle = 2 * math.pi * k / DISC_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def check(path, top):
    say(f"{RULE}: reading {path}, cell {top}")
    layout, cell = kit_layout.open_cell(path, top)
    layers = kit_layout.Layers(layout, cell, LAYERS)
    say(f"{RULE}: layers from {layers.path}: {layers.describe()}")

    # Derive N+ and substrate ties
    activ = layers.region("Activ.drawing")
    psd = layers.region("pSD.drawing")
    nwell = layers.region("NWell.drawing")
    nplus = activ - psd - layers.region("nSD.block") - nwell
    ties = (activ & psd) - nwell - layers.region("PWell.block")
    say(f"{RULE}: {count(nplus.count(), 'N+ area')} outside NWell, {count(ties.count(), 'substrate tie')}")

    if nplus.is_empty():
        return True, "no N+ outside NWell, nothing to check"

    # Find N+ beyond reach of every tie
    zone = ties.minkowski_sum(disc(kit_layout.to_dbu(layout, REACH)))
    far = nplus - zone
    if far.is_empty():
        return True, f"every N+ area outside NWell lies within {REACH:g} um of a substrate tie"

    # List the far pieces
    pieces = sorted(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for polygon in pieces[:LISTED]:
        area = polygon.area() * layout.dbu ** 2
        say(f"{RULE} violation: Activ (N+) at {kit_layout.place(layout, polygon.bbox())}, "
            f"{area:.3f} um2 farther than {REACH:g} um from a substrate tie")
    if len(pieces) > LISTED:
        say(f"{RULE}: {count(len(pieces) - LISTED, 'more violation')} not listed")

    if ties.is_empty():
        return False, f"{count(len(pieces), 'N+ area')} and no substrate tie in the cell"
    return False, f"{count(len(pieces), 'N+ area')} farther than {REACH:g} um from a substrate tie"


if __name__ == "__main__":
    kit_layout.main(RULE, check)
