# Rule test layouts
# Written in Python, because KLayout has no Tcl.

import os
import sys

import klayout.db as db

# Layer numbers from the layer table of the SG13G2 Layout Rules (Section 2)
# They are typed here rather than looked up in the kit's layer properties, so that a wrong lookup in a rule script fails a case.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Width, run and space of each rule, and the width of the narrow neighbour (um)
BOUNDS = {
    "Metal1": {"e": (0.30, 1.0, 0.22), "f": (10.0, 10.0, 0.60), "narrow": 0.16},
    "Metal2": {"e": (0.39, 1.0, 0.24), "f": (10.0, 10.0, 0.60), "narrow": 0.20},
    "Metal3": {"e": (0.39, 1.0, 0.24), "f": (10.0, 10.0, 0.60), "narrow": 0.20},
    "Metal4": {"e": (0.39, 1.0, 0.24), "f": (10.0, 10.0, 0.60), "narrow": 0.20},
    "Metal5": {"e": (0.39, 1.0, 0.24), "f": (10.0, 10.0, 0.60), "narrow": 0.20},
    "TopMetal2": {"bR": (5.0, 50.0, 5.0), "narrow": 2.0},
}
# Step off a bound by one grid step
STEP = 0.005

layout = db.Layout()
layout.dbu = 0.001


def um(value):
    return int(round(value / layout.dbu))


def box(cell, layer, left, bottom, right, top):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(um(left), um(bottom), um(right), um(top)))


# Wide-metal cases

def line_pair(name, layer, width, run, space):
    cell = layout.create_cell(name)
    margin = max(1.0, run / 10)
    box(cell, layer, 0, 0, run + 2 * margin, width)
    bottom = width + space
    box(cell, layer, margin, bottom, margin + run, bottom + BOUNDS[layer]["narrow"])


def bound_set(prefix, layer, rule):
    width, run, space = BOUNDS[layer][rule]
    wider = width + STEP
    longer = run + STEP
    line_pair(f"{prefix}_space_under", layer, wider, longer, space - STEP)
    line_pair(f"{prefix}_space_at", layer, wider, longer, space)
    line_pair(f"{prefix}_width_at", layer, width, longer, space - STEP)
    line_pair(f"{prefix}_run_at", layer, wider, run, space - STEP)
    line_pair(f"{prefix}_run_under", layer, wider, run - STEP, space - STEP)


def notch(name, gap):
    cell = layout.create_cell(name)
    box(cell, "Metal1", 0, 0, 1.0 + gap, 0.5)
    box(cell, "Metal1", 0, 0, 0.5, 3.0)
    box(cell, "Metal1", 0.5 + gap, 0, 1.0 + gap, 3.0)


def facing_wide(name, space):
    cell = layout.create_cell(name)
    box(cell, "Metal1", 0, 0, 5.0, 0.5)
    box(cell, "Metal1", 0, 0.5 + space, 5.0, 1.0 + space)


def shifted_neighbour(name, shared):
    cell = layout.create_cell(name)
    box(cell, "Metal2", 0, 0, 5.0, 0.395)
    box(cell, "Metal2", 5.0 - shared, 0.395 + 0.235, 8.0 - shared, 0.395 + 0.235 + 0.2)


def short_wide_part(name, length):
    cell = layout.create_cell(name)
    box(cell, "Metal1", 0, 0, 5.0, 0.16)
    box(cell, "Metal1", 2.0, 0, 2.0 + length, 0.5)
    box(cell, "Metal1", 0, -0.215 - 0.16, 5.0, -0.215)


def wide_metal_cases():
    # Step over and onto every bound
    bound_set("m1e", "Metal1", "e")
    bound_set("m1f", "Metal1", "f")
    bound_set("m2e", "Metal2", "e")
    bound_set("m2f", "Metal2", "f")
    bound_set("tm2", "TopMetal2", "bR")

    # Reach the other layers
    for layer in ("Metal3", "Metal4", "Metal5"):
        width, run, space = BOUNDS[layer]["e"]
        tag = layer[-1]
        line_pair(f"m{tag}e_space_under", layer, width + STEP, run + STEP, space - STEP)
        line_pair(f"m{tag}e_space_at", layer, width + STEP, run + STEP, space)
    width, run, space = BOUNDS["Metal5"]["f"]
    line_pair("m5f_space_under", "Metal5", width + STEP, run + STEP, space - STEP)

    # Try notches, wide neighbours and partial runs
    notch("m1e_notch_under", 0.215)
    notch("m1e_notch_at", 0.22)
    facing_wide("m1e_facing_wide", 0.215)
    shifted_neighbour("m2e_shifted_run_under", 1.0 - STEP)
    shifted_neighbour("m2e_shifted_run_over", 1.0 + STEP)
    short_wide_part("m1e_short_wide_part", 1.0 - STEP)
    short_wide_part("m1e_long_wide_part", 1.0 + STEP)

    layout.create_cell("empty")


# LU.b cases

def nplus(cell, left, bottom, right, top):
    box(cell, "Activ", left, bottom, right, top)


def tie(cell, left, bottom, right, top):
    box(cell, "Activ", left, bottom, right, top)
    box(cell, "pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def latchup_cases():
    # Tie beside a small N+ area
    cell = layout.create_cell("lub_tie_at")
    nplus(cell, 0, 0, 2, 2)
    tie(cell, 20.0, 0, 21.0, 2)
    cell = layout.create_cell("lub_tie_beyond")
    nplus(cell, 0, 0, 2, 2)
    tie(cell, 20.0 + STEP, 0, 21.0 + STEP, 2)

    # Tie across a corner, 19.94 and 20.01 um from the far N+ corner
    cell = layout.create_cell("lub_corner_near")
    nplus(cell, -0.2, -0.2, 0, 0)
    tie(cell, 13.9, 13.9, 15.0, 15.0)
    cell = layout.create_cell("lub_corner_far")
    nplus(cell, -0.2, -0.2, 0, 0)
    tie(cell, 13.95, 13.95, 15.0, 15.0)

    # Long strip with one or two ties
    cell = layout.create_cell("lub_strip_one_end")
    nplus(cell, 0, 0, 30, 1)
    tie(cell, -1.5, 0, -0.5, 1)
    cell = layout.create_cell("lub_strip_both_ends")
    nplus(cell, 0, 0, 39, 1)
    tie(cell, -1.5, 0, -0.5, 1)
    tie(cell, 39.5, 0, 40.5, 1)

    # P+ that is no tie
    cell = layout.create_cell("lub_nwell_pplus")
    nplus(cell, 0, 0, 2, 2)
    box(cell, "NWell", 3, -2, 10, 4)
    tie(cell, 4, 0, 6, 2)
    tie(cell, 27, 0, 28, 2)
    cell = layout.create_cell("lub_blocked_tie")
    nplus(cell, 0, 0, 2, 2)
    tie(cell, 5, 0, 6, 2)
    box(cell, "PWell.block", 4, -1, 7, 3)

    # Cells with nothing to check
    cell = layout.create_cell("lub_nwell_tap")
    box(cell, "NWell", -1, -1, 3, 3)
    nplus(cell, 0, 0, 2, 2)
    cell = layout.create_cell("lub_tie_only")
    tie(cell, 0, 0, 1, 1)
    cell = layout.create_cell("lub_unimplanted")
    nplus(cell, 0, 0, 2, 2)
    box(cell, "nSD.block", -0.5, -0.5, 2.5, 2.5)

    # N+ with no tie at all
    cell = layout.create_cell("lub_no_tie")
    nplus(cell, 0, 0, 2, 2)

    # N+ in a placed subcell
    device = layout.create_cell("lub_device")
    nplus(device, 0, 0, 2, 2)
    for name, tie_left in (("lub_placed_near", 119.0), ("lub_placed_far", 120.0 + STEP)):
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(100.0), um(100.0))))
        tie(cell, tie_left, 100, tie_left + 1, 102)


def main():
    if len(sys.argv) != 2:
        print("usage: make_cases.py OUTPUT_FOLDER")
        sys.exit(2)
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    wide_metal_cases()
    latchup_cases()
    path = os.path.join(folder, "rule_cases.gds")
    layout.write(path)
    print(f"wrote {len(list(layout.top_cells()))} cases to {path}", flush=True)

    # Write streams that must not read
    with open(path, "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    with open(os.path.join(folder, "text.gds"), "w") as stream:
        stream.write("not a layout stream\n")
    open(os.path.join(folder, "empty.gds"), "w").close()
    print(f"wrote truncated.gds, text.gds and empty.gds to {folder}", flush=True)


main()
