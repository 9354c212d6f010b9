# Kit layers and layout access
# Written in Python, because KLayout has no Tcl.

import os
import sys
import traceback
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_TABLE = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


class CheckError(Exception):
    pass


def say(text):
    print(text, flush=True)


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def layer_table():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = os.path.join(root, *LAYER_TABLE)
    if not os.path.isfile(path):
        raise CheckError(f"no layer table at {path}")

    # Map names such as Metal1.drawing to layer and datatype
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").split("@")[0].strip()
        if name and "/" in source:
            layer, datatype = source.split("/")
            table[name] = (int(layer), int(datatype))
    return path, table


def open_cell(path, top):
    if not os.path.isfile(path):
        raise CheckError(f"GDS {path} is missing")
    if os.path.getsize(path) == 0:
        raise CheckError(f"GDS {path} is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS {path} is unreadable ({str(error).splitlines()[0]})")

    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())[:5]) or "none"
        raise CheckError(f"GDS {path} has no cell {top} (top cells: {names})")
    return layout, cell


class Layers:
    def __init__(self, layout, cell, names):
        self.layout = layout
        self.cell = cell
        self.path, table = layer_table()
        self.numbers = {}
        for name in names:
            if name not in table:
                raise CheckError(f"layer {name} is not in {self.path}")
            self.numbers[name] = table[name]
        self.regions = {}

    def describe(self):
        return ", ".join(f"{name} {layer}/{datatype}" for name, (layer, datatype) in self.numbers.items())

    def region(self, name):
        if name not in self.regions:
            layer, datatype = self.numbers[name]
            index = self.layout.find_layer(db.LayerInfo(layer, datatype))
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
                region.merge()
            self.regions[name] = region
        return self.regions[name]


def to_dbu(layout, value):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError(f"{value} um is off the database grid of {layout.dbu} um")
    return int(round(steps))


def place(layout, box):
    d = layout.dbu
    return f"({box.left * d:.3f}, {box.bottom * d:.3f}) to ({box.right * d:.3f}, {box.top * d:.3f}) um"


def main(rule, check):
    if len(sys.argv) != 3:
        say(f"usage: {os.path.basename(sys.argv[0])} FILE.gds TOPCELL")
        say(f"{rule} ERROR: wrong arguments")
        sys.exit(2)
    path, top = sys.argv[1], sys.argv[2]

    # Report every failure as an error
    # A check that cannot run must not read as a pass, so even a traceback ends in a verdict and exit 2.
    try:
        passed, summary = check(path, top)
    except CheckError as error:
        say(f"{rule} ERROR {top}: {error}")
        sys.exit(2)
    except Exception as error:
        traceback.print_exc(file=sys.stdout)
        say(f"{rule} ERROR {top}: {type(error).__name__}: {error}")
        sys.exit(2)

    say(f"{rule} {'PASS' if passed else 'FAIL'} {top}: {summary}")
    sys.exit(0 if passed else 1)
