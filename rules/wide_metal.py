# Wide-metal spacing
# Written in Python, because KLayout has no Tcl.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_layout
from kit_layout import count, say

TITLE = "Wide-metal spacing"
LISTED = 20

# Rule, layer, line wider than, run above, space (um)
# TM2.bR is measured inside IND areas too, which the kit's deck leaves out, because the macro has no inductor.
RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def shared_run(edge, other):
    length = edge.length()
    if length == 0:
        return 0.0
    ux = (edge.p2.x - edge.p1.x) / length
    uy = (edge.p2.y - edge.p1.y) / length
    ends = [(p.x - edge.p1.x) * ux + (p.y - edge.p1.y) * uy for p in (other.p1, other.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def spacing_errors(layout, metal, width, run, space):
    # Keep only the parts of a line wider than the bound
    # Opening by half the width drops a line of exactly that width, which is what "wider than" asks.
    half = kit_layout.to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return wide, []

    # Find every space or notch under the bound
    # A separation check of the metal against its own wide part misses two wide lines facing each other,
    # because each line shields its own wide edge. The space check has no such blind spot.
    candidates = metal.space_check(kit_layout.to_dbu(layout, space), False, db.Region.Projection, None, None, None)
    candidates = candidates.interacting(wide)
    border = wide.edges()
    limit = kit_layout.to_dbu(layout, run)

    # Measure the run along the wide part only
    errors = []
    for pair in candidates.each():
        longest = 0.0
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges(near) & border).each():
                longest = max(longest, shared_run(piece, far))
        if longest > limit:
            errors.append((pair, longest))
    errors.sort(key=lambda error: (error[0].bbox().left, error[0].bbox().bottom))
    return wide, errors


def check(path, top):
    say(f"{TITLE}: reading {path}, cell {top}")
    layout, cell = kit_layout.open_cell(path, top)
    names = sorted({f"{layer}.drawing" for _, layer, _, _, _ in RULES})
    layers = kit_layout.Layers(layout, cell, names)
    say(f"{TITLE}: layers from {layers.path}: {layers.describe()}")

    counts = {}
    for rule, layer, width, run, space in RULES:
        metal = layers.region(f"{layer}.drawing")
        wide, errors = spacing_errors(layout, metal, width, run, space)
        say(f"{TITLE}: {rule} on {layer}, {count(wide.count(), 'part')} wider than {width:g} um, "
            f"space {space:g} um over a run above {run:g} um, {count(len(errors), 'violation')}")

        # List the violations
        for pair, length in errors[:LISTED]:
            say(f"{rule} violation: {layer} space {pair.distance() * layout.dbu:.3f} um over a run of "
                f"{length * layout.dbu:.3f} um at {kit_layout.place(layout, pair.bbox())}")
        if len(errors) > LISTED:
            say(f"{rule}: {count(len(errors) - LISTED, 'more violation')} not listed")
        if errors:
            counts[rule] = len(errors)

    if not counts:
        return True, f"no violation of {len(RULES)} rules on Metal1 to Metal5 and TopMetal2"
    listing = ", ".join(f"{rule} {number}" for rule, number in counts.items())
    return False, f"{count(sum(counts.values()), 'violation')} ({listing})"


if __name__ == "__main__":
    kit_layout.main(TITLE, check)
