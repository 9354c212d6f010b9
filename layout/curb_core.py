# CURB pump core and flying capacitors
#
# Written for KLayout with IHP's PCells, because the devices that Magic's
# generators draw leave Metal1 and Metal2 pieces under the kit's minimum
# area (M1.d, M2.d). Python is used as KLayout has no Tcl.

import os
import pya

out_dir = "build/gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

layers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
text_layers = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
    "Metal5": (67, 25), "TopMetal1": (126, 25),
}
pin_layers = {
    "Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2),
    "Metal5": (67, 2), "TopMetal1": (126, 2),
}


def layer(name):
    return layout.layer(*layers[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))


def pcell(cell, name, params, x, y):
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"layout: no PCell {name} in SG13_dev")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return device


def via(cell, bottom, top, x, y, columns=1, rows=1):
    return pcell(cell, "via_stack", {
        "b_layer": bottom, "t_layer": top,
        "vn_columns": columns, "vn_rows": rows,
        "vt1_columns": columns, "vt1_rows": rows,
    }, x, y)


def label(cell, name, text, x, y, size=0.5):
    cell.shapes(layout.layer(*pin_layers[name])).insert(
        pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    cell.shapes(layout.layer(*text_layers[name])).insert(pya.DText(text, x, y))


def contact_row(cell, x1, x2, y):
    pitch = 0.36
    count = max(1, int((x2 - x1 - 0.16) / pitch) + 1)
    start = (x1 + x2) / 2 - ((count - 1) * pitch + 0.16) / 2
    for k in range(count):
        x = start + k * pitch
        rect(cell, "Cont", x, y - 0.08, x + 0.16, y + 0.08)


def boxes_of(cell, name, x, y):
    found = []
    for shape in cell.shapes(layer(name)).each():
        found.append(shape.dbbox().moved(x, y))
    return sorted(found, key=lambda box: box.left)


# Place a MOS and draw its gate bar above the channel
def mos(cell, kind, width, length, fingers, x, y):
    device = {"lv_nmos": "nmos", "lv_pmos": "pmos", "hv_nmos": "nmosHV"}[kind]
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
    part = pcell(cell, device, params, x, y)

    gates = boxes_of(part, "GatPoly", x, y)
    strips = []
    for box in boxes_of(part, "Metal1", x, y):
        if not strips or abs(strips[-1].left - box.left) > 0.01:
            strips.append(box)

    left = min(box.left for box in gates)
    right = max(box.right for box in gates)
    if right - left < 0.3:
        centre = (left + right) / 2
        left, right = centre - 0.15, centre + 0.15
    bottom = max(box.top for box in gates)
    rect(cell, "GatPoly", left, bottom, right, bottom + 0.4)
    contact_row(cell, left + 0.07, right - 0.07, bottom + 0.2)
    rect(cell, "Metal1", left + 0.02, bottom + 0.07, right - 0.02, bottom + 0.33)
    return strips, (left + 0.02, right - 0.02, bottom + 0.2)


# Join the even strips in a bar under the device
def source_bar(cell, strips, y, extend_to=None):
    sources = strips[0::2]
    for strip in sources:
        rect(cell, "Metal1", strip.left, y - 0.45, strip.right, strip.bottom + 0.1)
    left = sources[0].left
    right = sources[-1].right if extend_to is None else max(sources[-1].right, extend_to)
    rect(cell, "Metal1", left, y - 0.75, right, y - 0.45)
    return y - 0.6


def centre(box):
    return (box.left + box.right) / 2


# Tie ring on Activ with a row of contacts under Metal1
def tie_ring(cell, x1, y1, x2, y2, p_type):
    for (a, b, c, d) in [(x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)]:
        rect(cell, "Activ", a - 0.2, b - 0.2, c + 0.2, d + 0.2)
        rect(cell, "Metal1", a - 0.15, b - 0.15, c + 0.15, d + 0.15)
        if p_type:
            rect(cell, "pSD", a - 0.3, b - 0.3, c + 0.3, d + 0.3)
        if b == d:
            contact_row(cell, a + 0.3, c - 0.3, b)
        else:
            count = int((d - b - 0.76) / 0.5) + 1
            for k in range(count):
                yc = b + 0.3 + 0.08 + k * 0.5
                rect(cell, "Cont", a - 0.08, yc - 0.08, a + 0.08, yc + 0.08)


# Landing pad at the kit's minimum metal area, for the middle layers of a via stack
def pad(cell, name, x, y, size=0.4):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, name, x1, x2, y, width=0.3):
    rect(cell, name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(cell, name, x, y1, y2, width=0.3):
    rect(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


# One half of the pump core, drawn right of the axis at x = 0
def pump_half():
    half = layout.create_cell("curb_pump_half")

    # NMOS row inside the substrate ring
    tie_ring(half, 1.5, 0.5, 22.0, 10.0, True)
    mn_strips, mn_gate = mos(half, "lv_nmos", 20, 0.13, 4, 3.0, 3.0)
    msn_strips, msn_gate = mos(half, "lv_nmos", 1, 0.13, 1, 7.0, 3.0)
    mkg_strips, mkg_gate = mos(half, "hv_nmos", 0.3, 2, 1, 10.0, 3.0)
    mkp_strips, mkp_gate = mos(half, "hv_nmos", 0.3, 5, 1, 13.0, 3.0)
    mrp_strips, mrp_gate = mos(half, "hv_nmos", 0.3, 1, 1, 12.5, 6.0)

    # PMOS row inside the VPUMP well ring
    rect(half, "NWell", 0.8, 11.3, 22.7, 21.7)
    tie_ring(half, 1.5, 12.0, 22.0, 21.0, False)
    mp_strips, mp_gate = mos(half, "lv_pmos", 40, 0.13, 8, 3.0, 14.0)
    msp_strips, msp_gate = mos(half, "lv_pmos", 2, 0.13, 1, 10.0, 14.0)
    mdp_strips, mdp_gate = mos(half, "lv_pmos", 0.15, 10, 1, 10.0, 18.0)

    # gate capacitors, Csn nearer the axis
    csn_x, csp_x, caps_y = 2.0, 23.5, 26.0
    pcell(half, "cmim", {"w": "18.2u", "l": "18.2u"}, csn_x, caps_y)
    pcell(half, "cmim", {"w": "25.8u", "l": "25.8u"}, csp_x, caps_y)

    # VIN: sources of Mn and Msn, gate of Mkp
    vin_y = source_bar(half, mn_strips, 3.0, extend_to=msn_strips[0].right)
    rect(half, "Metal1", msn_strips[0].left, vin_y, msn_strips[0].right, msn_strips[0].bottom + 0.1)
    for x in (3.4, 5.0):
        via(half, "Metal1", "Metal2", x, vin_y)
    hwire(half, "Metal2", 0.0, 17.0, vin_y)
    via(half, "Metal1", "Metal2", 17.0, mkp_gate[2])
    vwire(half, "Metal2", 17.0, vin_y, mkp_gate[2])

    # VSS: substrate ring to the axis and the Mkg source
    hwire(half, "Metal1", 0.0, 1.5, 0.5)
    vwire(half, "Metal1", centre(mkg_strips[1]), 0.5, mkg_strips[1].top, 0.16)

    # P: drains of Mn and Mp, gates of Msn and Msp, on a trunk at x = 8.6
    p_trunk = 8.6
    for strip in mn_strips[1::2]:
        via(half, "Metal1", "Metal2", centre(strip), 5.5)
    rect(half, "Metal1", msn_gate[0], msn_gate[2], msn_gate[1], 5.65)
    via(half, "Metal1", "Metal2", (msn_gate[0] + msn_gate[1]) / 2, 5.5)
    hwire(half, "Metal2", centre(mn_strips[1]), p_trunk, 5.5)
    for strip in mp_strips[1::2]:
        via(half, "Metal1", "Metal2", centre(strip), 16.5)
    rect(half, "Metal1", msp_gate[0], msp_gate[2], msp_gate[1], 16.65)
    via(half, "Metal1", "Metal2", (msp_gate[0] + msp_gate[1]) / 2, 16.5)
    hwire(half, "Metal2", centre(mp_strips[1]), (msp_gate[0] + msp_gate[1]) / 2, 16.5)
    for y in (5.5, 16.5):
        via(half, "Metal2", "Metal3", p_trunk, y)
    vwire(half, "Metal3", p_trunk, 5.5, 16.5)

    # GN: gate of Mn, drain of Msn, top of Csn, on a trunk at x = 2.0
    gn_trunk, gn_top = 2.0, 23.6
    via(half, "Metal1", "Metal2", 3.6, mn_gate[2])
    hwire(half, "Metal2", gn_trunk, 3.6, mn_gate[2])
    via(half, "Metal1", "Metal2", centre(msn_strips[1]), 3.5)
    hwire(half, "Metal2", gn_trunk, centre(msn_strips[1]), 3.5)
    for y in (3.5, mn_gate[2]):
        via(half, "Metal2", "Metal3", gn_trunk, y)
    vwire(half, "Metal3", gn_trunk, 3.5, gn_top)
    via(half, "Metal3", "TopMetal1", gn_trunk, gn_top, 2, 2)
    rect(half, "TopMetal1", gn_trunk - 1.05, gn_top - 1.05, csn_x + 2.5, caps_y + 2.5)

    # GP: gates of Mp and Mdp, drains of Msp, Mdp, Mkp and Mkg, source of Mrp, top of Csp
    gp_trunk, gp_top = 9.6, 22.5
    via(half, "Metal1", "Metal2", centre(mkg_strips[0]), 3.2)
    via(half, "Metal1", "Metal2", centre(mkp_strips[0]), 3.2)
    hwire(half, "Metal2", gp_trunk, centre(mkp_strips[0]), 3.2)
    via(half, "Metal1", "Metal2", centre(msp_strips[1]), 15.0)
    hwire(half, "Metal2", gp_trunk, centre(msp_strips[1]), 15.0)
    rect(half, "Metal1", mdp_strips[0].left, mdp_strips[0].bottom, mdp_strips[0].right, mdp_gate[2] + 0.13)
    rect(half, "Metal1", mdp_strips[0].left, mdp_gate[2] - 0.13, 20.2, mdp_gate[2] + 0.13)
    via(half, "Metal1", "Metal2", 10.3, mdp_gate[2])
    hwire(half, "Metal2", gp_trunk, 10.3, mdp_gate[2])
    via(half, "Metal1", "Metal2", 5.0, mp_gate[2])
    hwire(half, "Metal2", 5.0, gp_trunk, mp_gate[2])
    for y in (3.2, 15.0, mdp_gate[2], mp_gate[2]):
        via(half, "Metal2", "Metal3", gp_trunk, y)
    vwire(half, "Metal3", gp_trunk, 3.2, gp_top)
    via(half, "Metal3", "TopMetal1", gp_trunk, gp_top, 2, 2)
    hwire(half, "TopMetal1", gp_trunk - 0.82, csp_x + 2.5, gp_top, 1.64)
    vwire(half, "TopMetal1", csp_x + 1.68, gp_top - 0.82, caps_y + 1.5, 1.64)

    # PARK: gate of Mkg, out to the axis
    park_y = 9.3
    via(half, "Metal1", "Metal2", (mkg_gate[0] + mkg_gate[1]) / 2, mkg_gate[2])
    vwire(half, "Metal2", (mkg_gate[0] + mkg_gate[1]) / 2, mkg_gate[2], park_y)
    hwire(half, "Metal2", 0.0, (mkg_gate[0] + mkg_gate[1]) / 2 + 0.15, park_y)

    # Mkp, Mkg and Mrp have short strips, so pad them out to the Metal1 minimum area
    for strip in mkp_strips + mkg_strips + mrp_strips:
        rect(half, "Metal1", strip.left - 0.07, strip.bottom - 0.05, strip.right + 0.07, strip.bottom + 0.33)

    # Mrp: GP on Metal3 to the trunk, VPUMP up to the well ring, GN on Metal4 to its trunk
    mrp_y = mrp_strips[0].bottom + 0.14
    via(half, "Metal1", "Metal3", centre(mrp_strips[0]), mrp_y)
    pad(half, "Metal2", centre(mrp_strips[0]), mrp_y)
    hwire(half, "Metal3", gp_trunk, centre(mrp_strips[0]), mrp_y)
    via(half, "Metal1", "Metal2", centre(mrp_strips[1]), mrp_y)
    vwire(half, "Metal2", centre(mrp_strips[1]), mrp_y, 12.0)
    via(half, "Metal1", "Metal2", centre(mrp_strips[1]), 12.0)
    mrp_gate_x = (mrp_gate[0] + mrp_gate[1]) / 2
    via(half, "Metal1", "Metal4", mrp_gate_x, mrp_gate[2])
    for metal in ("Metal2", "Metal3"):
        pad(half, metal, mrp_gate_x, mrp_gate[2])
    hwire(half, "Metal4", gn_trunk, mrp_gate_x, mrp_gate[2])
    via(half, "Metal3", "Metal4", gn_trunk, mrp_gate[2])

    # CLKP: Mkp source up to the bottom plate of Csp
    clkp_x = csp_x
    via(half, "Metal1", "Metal2", centre(mkp_strips[1]), 3.2)
    hwire(half, "Metal2", centre(mkp_strips[1]), clkp_x, 3.2)
    via(half, "Metal2", "Metal5", clkp_x, 3.2, 2, 2)
    vwire(half, "Metal5", clkp_x, 3.2, caps_y, 0.6)

    # VPUMP: Mp, Msp and Mdp sources to the well ring, ring to the axis
    vpump_y = source_bar(half, mp_strips, 14.0)
    vwire(half, "Metal1", mp_strips[0].left + 0.15, 12.0, vpump_y, 0.3)
    rect(half, "Metal1", msp_strips[0].left, 12.0, msp_strips[0].right, msp_strips[0].bottom + 0.1)
    rect(half, "Metal1", mdp_strips[1].left, mdp_strips[1].bottom, 22.0, mdp_strips[1].top)
    hwire(half, "Metal1", 0.0, 1.5, 12.0)

    return half, {
        "VIN": ("Metal2", 0.3, vin_y), "PARK": ("Metal2", 0.3, park_y),
        "VSS": ("Metal1", 0.3, 0.5), "VPUMP": ("Metal1", 0.3, 12.0),
        "P": ("Metal3", p_trunk, 11.0), "GN": ("Metal3", gn_trunk, 11.0),
        "GP": ("Metal3", gp_trunk, 11.0), "CLKP": ("Metal5", clkp_x, 11.0),
        "CLKN": ("Metal5", csn_x + 9.1, caps_y - 0.3),
    }


# Pump core, half 1 mirrored to the left of the axis
def pump_core():
    core = layout.create_cell("curb_pump_core")
    half, pins = pump_half()
    core.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))
    core.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
    for name, (metal, x, y) in pins.items():
        if name in ("VIN", "PARK", "VSS", "VPUMP"):
            label(core, metal, name, 0.0, y, 0.3)
        else:
            label(core, metal, f"{name}1", -x, y, 0.3)
            label(core, metal, f"{name}2", x, y, 0.3)
    return core


# Flying capacitors, 4 by 4 active units inside a ring of dummies
def flycap():
    fly = layout.create_cell("curb_flycap")
    unit, pitch, columns, rows = 40.8, 44.0, 6, 6
    origin_x = -columns * pitch / 2 + (pitch - unit) / 2
    origin_y = (pitch - unit) / 2

    def role(column, row):
        if column in (0, columns - 1) or row in (0, rows - 1):
            return "dummy"
        return "C1" if column < columns // 2 else "C2"

    def corner(column, row):
        return origin_x + column * pitch, origin_y + row * pitch

    for column in range(columns):
        for row in range(rows):
            x, y = corner(column, row)
            pcell(fly, "cmim", {"w": f"{unit}u", "l": f"{unit}u"}, x, y)

    # join neighbours of one role on both plates
    strap = 10.0
    for column in range(columns):
        for row in range(rows):
            x, y = corner(column, row)
            here = role(column, row)
            if column + 1 < columns and role(column + 1, row) == here:
                mid = y + unit / 2
                rect(fly, "Metal5", x + unit, mid - strap / 2, x + pitch, mid + strap / 2)
                rect(fly, "TopMetal1", x + unit - 1.0, mid - strap / 2, x + pitch + 1.0, mid + strap / 2)
            if row + 1 < rows and role(column, row + 1) == here:
                mid = x + unit / 2
                rect(fly, "Metal5", mid - strap / 2, y + unit, mid + strap / 2, y + pitch)
                rect(fly, "TopMetal1", mid - strap / 2, y + unit - 1.0, mid + strap / 2, y + pitch + 1.0)

    # short each dummy pair of plates in the gaps of the ring
    for column in range(columns - 1):
        for row in (0, rows - 1):
            x, y = corner(column, row)
            via(fly, "Metal5", "TopMetal1", x + unit + (pitch - unit) / 2, y + unit / 2, 2, 2)
    for row in range(rows - 1):
        for column in (0, columns - 1):
            x, y = corner(column, row)
            via(fly, "Metal5", "TopMetal1", x + unit / 2, y + unit + (pitch - unit) / 2, 2, 2)

    # substrate ring, tied to the dummies at the four corners
    left, right = origin_x - 4.0, origin_x + (columns - 1) * pitch + unit + 4.0
    bottom, top = origin_y - 4.0, origin_y + (rows - 1) * pitch + unit + 4.0
    tie_ring(fly, left, bottom, right, top, True)
    for (x, y) in [(left, bottom), (right, bottom), (left, top), (right, top)]:
        via(fly, "Metal1", "Metal5", x, y, 2, 2)
        tx = origin_x if x == left else origin_x + (columns - 1) * pitch + unit
        ty = origin_y if y == bottom else origin_y + (rows - 1) * pitch + unit
        rect(fly, "Metal5", min(x, tx) - 0.35, min(y, ty) - 0.35, max(x, tx) + 0.35, max(y, ty) + 0.35)

    # ports on the first active unit of each array
    for name, column in (("1", 1), ("2", columns - 2)):
        x, y = corner(column, 1)
        label(fly, "TopMetal1", f"P{name}", x + unit / 2, y + unit / 2, 1.0)
        label(fly, "Metal5", f"PLATE{name}", x + unit / 2, y - 0.3, 0.3)
    label(fly, "Metal1", "VSS", left, (bottom + top) / 2, 0.3)
    return fly


# Write one GDS a cell
os.makedirs(out_dir, exist_ok=True)
for build in (pump_core, flycap):
    cell = build()
    print(f"layout: {cell.name} {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
    options = pya.SaveLayoutOptions()
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    path = os.path.join(out_dir, f"{cell.name}.gds")
    layout.write(path, options)
    print(f"layout: wrote {path}")
