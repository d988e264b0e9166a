"""Diode-connected lvt nfet in a p-well isolated by deep n-well."""

import klayout.db as db

from . import kit

# Gaps from the p-tap guard ring out to the n-well, and from the
# deep n-well edge out to the substrate ring centre line, in um
PWELL_GAP = 0.40
SUB_GAP = 1.00
RING_WIDTH = 0.35
NWELL_INSIDE = 1.03

# The kit's generators centre the N+ tap 0.03 um outside the deep n-well
# edge, and the substrate ring's implant reaches 0.21 um past its centre line
TAP_OFFSET = 0.03
SUB_IMPLANT = 0.21


def tag(value):
    return f"{value:g}".replace(".", "p")


def names(w, l):
    fet = f"lvt_w{tag(w)}_l{tag(l)}"
    return fet, f"{fet}_dnw", f"{fet}_sub"


def plan(w, l, boxes=None):
    """Device requests, and the ring sizes once the transistor is known."""
    fet, dnw, sub = names(w, l)
    if boxes is None:
        return [("fet", fet, "nfet_01v8_lvt", w, l, 1, 1, 1, 0)]
    left, bottom, right, top = boxes[fet]
    half_x = kit.snap(max(-left, right) + PWELL_GAP + NWELL_INSIDE)
    half_y = kit.snap(max(-bottom, top) + PWELL_GAP + NWELL_INSIDE)
    return [("dnw", dnw, 2 * half_x, 2 * half_y),
            ("subring", sub, 2 * (half_x + SUB_GAP), 2 * (half_y + SUB_GAP))]


def shapes(cell, name):
    layer = kit.layer(cell.layout(), name)
    return [shape.dbbox() for shape in cell.shapes(layer).each()]


def draw(layout, w, l, devdir, name="pump_diode"):
    """Place the transistor, well ring and substrate ring, and wire them.

    Returns the cell and its pins as boxes keyed by port name.
    """
    fet_name, dnw_name, sub_name = names(w, l)
    fet = kit.load_device(layout, devdir / f"{fet_name}.gds")
    dnw = kit.load_device(layout, devdir / f"{dnw_name}.gds")
    sub = kit.load_device(layout, devdir / f"{sub_name}.gds")
    top = layout.create_cell(name)
    for device in (fet, dnw, sub):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    # Source and drain stripes, gate pad and p-tap ring of the transistor
    metal = sorted(shapes(fet, "met1"), key=lambda rect: rect.height())
    if len(metal) != 3:
        raise kit.LayoutError(f"{fet_name}: expected two stripes and one gate pad on met1")
    gate, stripes = metal[0], sorted(metal[1:], key=lambda rect: rect.left)
    source, drain = stripes
    guard = db.DBox()
    for rect in shapes(fet, "li1"):
        guard += rect
    dnw_box = shapes(dnw, "dnwell")[0]
    sub_line = dnw_box.enlarged(SUB_GAP)
    half = RING_WIDTH / 2

    # Tie the p-tap ring to gate and drain across the top
    ring_y = guard.top - kit.WIDTH["li1"] / 2
    kit.cut_array(top, "mcon", guard.left, ring_y - half, guard.right, ring_y + half)
    kit.box(top, "met1", gate.left, gate.bottom, drain.right, ring_y)
    kit.box(top, "met1", drain.left, drain.top - 0.05, drain.right, gate.bottom + 0.05)

    # Anode and cathode up to met2
    anode = (0.0, gate.bottom, drain.right, ring_y - half)
    kit.cut_array(top, "via1", *anode)
    step = source.left - 0.35
    kit.cut_array(top, "via1", step, source.top - 0.6, source.right, source.top)

    # Contacts over the well ring and the substrate ring
    well_line = dnw_box.enlarged(TAP_OFFSET)
    kit.ring(top, "mcon", well_line.left, well_line.bottom, well_line.right,
             well_line.top, RING_WIDTH)
    kit.ring(top, "mcon", sub_line.left, sub_line.bottom, sub_line.right,
             sub_line.top, RING_WIDTH)

    # Anode and cathode on met2 to the top edge
    edge = sub_line.top + SUB_IMPLANT
    pins = {
        "A": db.DBox(anode[0], edge - 0.4, anode[2], edge),
        "K": db.DBox(step, edge - 0.4, step + 0.46, edge),
        "NW": db.DBox(-1.0, well_line.bottom - half, 1.0, well_line.bottom + half),
        "VSS": db.DBox(-1.0, sub_line.bottom - half, 1.0, sub_line.bottom + half),
    }
    kit.box(top, "met2", anode[0], anode[1], anode[2], edge)
    kit.box(top, "met2", step, source.top - 0.6, step + 0.46, edge)
    for port, metal_layer in (("A", "met2"), ("K", "met2"), ("NW", "met1"), ("VSS", "met1")):
        rect = pins[port]
        kit.pin(top, metal_layer, port, rect.left, rect.bottom, rect.right, rect.top)
    return top, pins
