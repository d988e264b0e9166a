"""MIM capacitor array for a requested capacitance."""

import math

import klayout.db as db

from . import kit

# Kit model of sky130_fd_pr__cap_mim_m3_1 at nominal: fF per um2 of the
# drawn size, each side grown by 0.15 um
AREA_FF = 2.0
GROWTH = 0.15
UNIT_MAX = 30.0
UNIT_MIN = 2.0

# Spacing of units, as the kit's generator spaces them, and bus sizes
UNIT_SPACE = 1.2
STRAP = 2.0
BUS = 2.0
BUS_GAP = 1.5


def unit_capacitance(side):
    """Capacitance of one square unit in fF."""
    return AREA_FF * (side + GROWTH) ** 2


def units(c_pf):
    """Number of square units, their side in um and the array's columns and rows."""
    target = c_pf * 1000.0
    count = math.ceil(target / unit_capacitance(UNIT_MAX) - 1e-9)
    share = target / count
    side = math.sqrt(share / AREA_FF) - GROWTH
    side = round(side, 2)
    if side < UNIT_MIN:
        raise kit.LayoutError(f"{c_pf} pF needs a unit under {UNIT_MIN} um")
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    return count, side, columns, rows


def unit_name(side):
    return f"mim_{side:g}".replace(".", "p")


def plan(c_pf):
    _, side, _, _ = units(c_pf)
    return [("mim", unit_name(side), side, side)]


def shapes(cell, name):
    layer = kit.layer(cell.layout(), name)
    return [shape.dbbox() for shape in cell.shapes(layer).each()]


def draw(layout, c_pf, devdir, name="pump_cap"):
    """Array the units, join top plates and bottom plates on buses.

    The top plate bus (TOP, met4) runs above the array and the bottom
    plate bus (BOT, met3 under met4) below it. Returns the cell and its
    pins as boxes.
    """
    count, side, columns, rows = units(c_pf)
    unit = kit.load_device(layout, devdir / f"{unit_name(side)}.gds")
    plate = shapes(unit, "met3")[0]
    metal4 = sorted(shapes(unit, "met4"), key=lambda rect: rect.width())
    stub, top_plate = metal4[0], metal4[-1]
    pitch_x = plate.width() + UNIT_SPACE
    pitch_y = plate.height() + UNIT_SPACE
    cell = layout.create_cell(name)

    # Units from the lower left, row by row
    places = []
    for index in range(count):
        column, row = index % columns, index // columns
        offset = db.DVector(kit.snap(column * pitch_x - plate.left),
                            kit.snap(row * pitch_y - plate.bottom))
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(offset)))
        places.append((column, row, offset))

    left = 0.0
    right = (columns - 1) * pitch_x + plate.width()
    bottom = 0.0
    array_top = max(row for _, row, _ in places) * pitch_y + plate.height()

    # Top plates up to the bus above the array
    bus_top = (array_top + BUS_GAP, array_top + BUS_GAP + BUS)
    centre = top_plate.center().x
    for column in range(columns):
        placed = [offset for c, _, offset in places if c == column]
        x = placed[0].x + centre
        low = min(offset.y for offset in placed) + top_plate.bottom
        kit.box(cell, "met4", x - STRAP / 2, low, x + STRAP / 2, bus_top[0])
    kit.box(cell, "met4", left, bus_top[0], right, bus_top[1])

    # Bottom plates, through the generator's via3 stubs, down to the bus
    bus_bottom = (bottom - BUS_GAP - BUS, bottom - BUS_GAP)
    for column in range(columns):
        placed = [offset for c, _, offset in places if c == column]
        x0 = placed[0].x + stub.left
        high = max(offset.y for offset in placed) + stub.top
        kit.box(cell, "met4", x0, bus_bottom[1], x0 + stub.width(), high)
    kit.stack(cell, "met3", "met4", left, bus_bottom[0], right, bus_bottom[1])

    pins = {
        "TOP": db.DBox(left, bus_top[0], right, bus_top[1]),
        "BOT": db.DBox(left, bus_bottom[0], right, bus_bottom[1]),
    }
    kit.pin(cell, "met4", "TOP", left, bus_top[0], left + BUS, bus_top[1])
    kit.pin(cell, "met3", "BOT", left, bus_bottom[0], left + BUS, bus_bottom[1])
    return cell, pins
