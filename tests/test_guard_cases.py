# Guard-ring contact cases on copies of the built pump diode

from pathlib import Path

import klayout.db as db
import pytest

import guard_mutations as mutate
from guard_mutations import dnw_guard, run
from latvolt.layout import kit
from latvolt.layout.pump_diode import RING_WIDTH, SUB_GAP, SUB_IMPLANT

ROOT = Path(__file__).resolve().parents[1]
DIODE = ROOT / "build/gds/pump_diode.gds"
CELL = "pump_diode"
GROUP = "shared_case"

# Substrate ring band around its centre line, as offsets out from the deep n-well edge
SUB_BAND = (SUB_GAP - 0.4, SUB_GAP + 0.4)

# Second substrate ring, drawn around the built one
OUTER_GAP = SUB_GAP + 1.5
OUTER_BAND = (OUTER_GAP - 0.4, OUTER_GAP + 0.4)

# Drawn substrate ring: tap and cut width, and the kit generator's licon pitch
SUB_TAP = 0.17
LICON_PITCH = 0.34

# Step just past a limit, one manufacturing grid step
STEP = kit.GRID

CUTS = ("licon", "mcon")


@pytest.fixture(scope="module")
def built():
    # The cell comes from make cells; a missing one fails here, never skips
    assert DIODE.is_file(), f"{DIODE} is not built: run make cells"
    return DIODE


def faults(result, number=1):
    return [line for line in result.stdout.splitlines() if line.startswith(f"dnw {number}:")]


def contact_lines(ring, sides, number=1, kinds=("licon", "mcon with met1")):
    plural = "s" if len(sides) > 1 else ""
    return [f"dnw {number}: no {kind} on the {ring}'s {', '.join(sides)} side{plural}"
            for kind in kinds]


# Layout editing

def load(path, cell):
    return mutate._read(path, cell)


def take(layout, top, name):
    """Flatten one layer into the top cell, cleared everywhere, and return its polygons."""
    index = layout.layer(*dnw_guard.LAYERS[name])

    # Copy the shapes out first, since a Region over the layout is read lazily
    polygons = list(db.Region(top.begin_shapes_rec(index)).each())
    layout.clear_layer(index)
    return index, polygons


def to_region(layout, boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(layout.dbu))
    return region


def drop_cuts(path, cell, boxes, out, layers=CUTS, keep=0):
    """Delete the cuts lying wholly inside any of the boxes, given in um.

    The keep cuts of each layer nearest the first box's centre are spared.
    """
    layout, top = load(path, cell)
    area = to_region(layout, boxes)
    centre = boxes[0].to_itype(layout.dbu).center()
    for name in layers:
        index, polygons = take(layout, top, name)
        inside = []
        for polygon in polygons:
            if (db.Region(polygon) - area).is_empty():
                inside.append(polygon)
            else:
                top.shapes(index).insert(polygon)
        assert len(inside) > keep, f"{len(inside)} {name} cuts found to delete in {boxes}"
        inside.sort(key=lambda polygon: polygon.bbox().center().distance(centre))
        for polygon in inside[:keep]:
            top.shapes(index).insert(polygon)
    layout.write(str(out))
    return out


def move_cuts(path, cell, box, shift, out, layers=CUTS):
    """Move the cuts lying wholly inside a box by shift um in x.

    li1 and met1 are drawn over the moved cuts as well, so that only
    the tap under a cut decides whether it counts.
    """
    layout, top = load(path, cell)
    area = to_region(layout, [box])
    step = db.Trans(round(shift / layout.dbu), 0)
    cover = db.Box()
    for name in layers:
        index, polygons = take(layout, top, name)
        for polygon in polygons:
            if (db.Region(polygon) - area).is_empty():
                cover += polygon.bbox() + polygon.bbox().transformed(step)
                polygon = polygon.transformed(step)
            top.shapes(index).insert(polygon)
    assert not cover.empty(), f"no cuts found to move in {box}"
    margin = round(0.06 / layout.dbu)
    for name in ("li1", "met1"):
        top.shapes(layout.layer(*dnw_guard.LAYERS[name])).insert(cover.enlarged(margin, margin))
    layout.write(str(out))
    return out


def side_box(dnw, side, start, stop):
    """Box in um over one whole side of a band around a deep n-well, corners included.

    start and stop are offsets out from the deep n-well edge.
    """
    if side == "left":
        return db.DBox(dnw.left - stop, dnw.bottom - stop, dnw.left - start, dnw.top + stop)
    if side == "right":
        return db.DBox(dnw.right + start, dnw.bottom - stop, dnw.right + stop, dnw.top + stop)
    if side == "bottom":
        return db.DBox(dnw.left - stop, dnw.bottom - stop, dnw.right + stop, dnw.bottom - start)
    return db.DBox(dnw.left - stop, dnw.top + start, dnw.right + stop, dnw.top + stop)


def draw_ring(cell, line):
    """P+ substrate ring centred on a box in um, as the kit's generator draws one.

    The tap, implant and licon rows are drawn here, and the mcon rows with
    li1 and met1 by the layout's own ring helper.
    """
    layout = cell.layout()

    def band(name, half):
        ring = db.Region(line.enlarged(half, half).to_itype(layout.dbu))
        ring -= db.Region(line.enlarged(-half, -half).to_itype(layout.dbu))
        cell.shapes(layout.layer(*dnw_guard.LAYERS[name])).insert(ring)

    # Draw the tap and its implant
    band("tap", SUB_TAP / 2)
    band("psdm", SUB_TAP / 2 + SUB_IMPLANT)

    # Place licon rows corner to corner, and columns between them
    centres = []
    count_x = int(line.width() / LICON_PITCH + 1e-9)
    count_y = int(line.height() / LICON_PITCH + 1e-9)
    for step in range(count_x + 1):
        x = line.left + step * line.width() / count_x
        centres += [(x, line.bottom), (x, line.top)]
    for step in range(1, count_y):
        y = line.bottom + step * line.height() / count_y
        centres += [(line.left, y), (line.right, y)]
    licon = layout.layer(*dnw_guard.LAYERS["licon"])
    half = SUB_TAP / 2
    for x, y in centres:
        x, y = kit.snap(x), kit.snap(y)
        cell.shapes(licon).insert(db.DBox(x - half, y - half, x + half, y + half))

    # Draw the mcon rows with li1 and met1
    kit.ring(cell, "mcon", line.left, line.bottom, line.right, line.top, RING_WIDTH)


def ring_boxes(path, cell, kind):
    """Outer box and hole box in um of the first deep n-well's N+ tap or substrate ring."""
    layout, top = load(path, cell)
    shapes, _ = dnw_guard.flatten(layout, top)
    dnw = dnw_guard.deep_nwells(shapes)[0]
    nwell = shapes["nwell"]
    if kind == "tap":
        target = dnw - nwell - shapes["ntap"]
        rings = dnw_guard.enclosing(shapes["ntap"], target)
    else:
        target = dnw | nwell.interacting(dnw)
        rings = dnw_guard.enclosing(shapes["ptap"] - dnw, target)
    assert rings.count() == 1, f"{path}: expected one {kind} ring, found {rings.count()}"
    polygon = next(rings.each())
    hole = db.Region(polygon).holes().interacting(target).bbox()
    return polygon.bbox().to_dtype(layout.dbu), hole.to_dtype(layout.dbu)


def cut_span(path, cell, box, name="licon"):
    """Left and right edges in um over the cuts lying wholly inside a box."""
    layout, top = load(path, cell)
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*dnw_guard.LAYERS[name])))
    span = cuts.inside(to_region(layout, [box])).bbox().to_dtype(layout.dbu)
    assert not span.empty(), f"no {name} in {box}"
    return span.left, span.right


# Clean cell

def test_built_diode_passes(built):
    print("built pump_diode passes with the substrate contacts checked")
    result = run(built, "--tie", "NW")
    assert result.returncode == 0
    assert faults(result) == []


# Substrate ring contacts removed

@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_substrate_side_without_contacts_fails(built, tmp_path, side):
    print(f"pump_diode with the substrate ring's contacts removed from its {side} side")
    dnw = mutate.dnw_boxes(built, CELL)[0]
    out = drop_cuts(built, CELL, [side_box(dnw, side, *SUB_BAND)], tmp_path / "bad.gds")
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert "missing substrate contacts" in result.stdout
    assert faults(result) == contact_lines("P+ substrate ring", [side])


def test_substrate_without_contacts_fails(built, tmp_path):
    print("pump_diode with every substrate ring contact removed")
    out = mutate.remove_cuts(built, CELL, tmp_path / "bad.gds", start=SUB_BAND[0], stop=SUB_BAND[1])
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert faults(result) == contact_lines("P+ substrate ring", ["left", "bottom", "right", "top"])


def test_substrate_side_without_mcon_fails(built, tmp_path):
    print("pump_diode with the substrate ring's right mcons removed and its licons kept")
    dnw = mutate.dnw_boxes(built, CELL)[0]
    out = drop_cuts(built, CELL, [side_box(dnw, "right", *SUB_BAND)], tmp_path / "bad.gds",
                    layers=("mcon",))
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert faults(result) == contact_lines("P+ substrate ring", ["right"], kinds=["mcon with met1"])


@pytest.mark.parametrize("keep", [1, 0])
def test_substrate_side_least_contacts(built, tmp_path, keep):
    print(f"pump_diode with {keep} licon and {keep} mcon left on the substrate ring's left side")
    dnw = mutate.dnw_boxes(built, CELL)[0]
    out = drop_cuts(built, CELL, [side_box(dnw, "left", *SUB_BAND)], tmp_path / "case.gds", keep=keep)
    result = run(out, "--tie", "NW")
    assert result.returncode == (0 if keep else 1)
    assert faults(result) == ([] if keep else contact_lines("P+ substrate ring", ["left"]))


# Contacts moved off their ring

MOVES = [(kind, direction, reach)
         for kind in ("tap", "substrate")
         for direction in ("inside", "outside")
         for reach in ("flush", "over", "off")]


@pytest.mark.parametrize("kind, direction, reach", MOVES,
                         ids=[f"{kind} {direction} {reach}" for kind, direction, reach in MOVES])
def test_contacts_moved(built, tmp_path, kind, direction, reach):
    # Flush puts the cuts' edge on the tap's edge, over puts it one grid step past, and off
    # moves the cuts one grid step clear of the tap
    side = "left" if kind == "tap" else "right"
    ring_name = "N+ tap ring" if kind == "tap" else "P+ substrate ring"
    outer, hole = ring_boxes(built, CELL, kind)
    if side == "left":
        column = db.DBox(outer.left, outer.bottom, hole.left, outer.top)
    else:
        column = db.DBox(hole.right, outer.bottom, outer.right, outer.top)
    low, high = cut_span(built, CELL, column)

    # Distances from the cuts to the tap's inner and outer edge, and the inward sign
    if side == "left":
        room_in, room_out, inward = hole.left - high, low - outer.left, 1
    else:
        room_in, room_out, inward = low - hole.right, outer.right - high, -1
    width = high - low
    extra = {"flush": 0.0, "over": STEP, "off": width + STEP}[reach]
    room = room_in if direction == "inside" else room_out
    shift = round((room + extra) * (inward if direction == "inside" else -inward), 3) or 0.0
    print(f"pump_diode with the {ring_name}'s {side} contacts moved {shift:+.3f} um, "
          f"{reach} {direction}")

    out = move_cuts(built, CELL, column, shift, tmp_path / "case.gds")
    result = run(out, "--tie", "NW")
    if reach == "flush":
        assert result.returncode == 0
        assert faults(result) == []
    else:
        assert result.returncode == 1
        assert faults(result) == contact_lines(ring_name, [side])


def test_mcon_moved_off_tap_onto_li1_fails(built, tmp_path):
    print("pump_diode with the N+ tap ring's left mcons moved off the tap inwards, li1 and met1 with them")
    outer, hole = ring_boxes(built, CELL, "tap")
    column = db.DBox(outer.left, outer.bottom, hole.left, outer.top)
    low, _ = cut_span(built, CELL, column, "mcon")
    out = move_cuts(built, CELL, column, hole.left - low + STEP, tmp_path / "bad.gds",
                    layers=("mcon",))
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert faults(result) == contact_lines("N+ tap ring", ["left"], kinds=["mcon with met1"])


def test_contacts_on_tap_tab_fail(built, tmp_path):
    print("pump_diode with the N+ tap ring's left contacts moved onto a tab of tap out past the ring")
    outer, hole = ring_boxes(built, CELL, "tap")
    column = db.DBox(outer.left, outer.bottom, hole.left, outer.top)
    middle = outer.center().y
    tab = db.DBox(outer.left - 0.4, middle - 0.3, outer.left, middle + 0.3)
    low, high = cut_span(built, CELL, column)
    moved = drop_cuts(built, CELL, [column], tmp_path / "moved.gds")

    # Draw the tab with n-well under it and one licon and mcon on it
    layout, top = load(moved, CELL)
    centre = tab.left + 0.2
    cut = db.DBox(centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
    drawn = {"tap": tab, "nsdm": tab.enlarged(0.125, 0.125), "nwell": tab.enlarged(0.1, 0.1),
             "li1": db.DBox(cut.left - 0.06, cut.bottom, high, cut.top),
             "met1": db.DBox(cut.left - 0.06, cut.bottom - 0.06, high, cut.top + 0.06),
             "licon": cut, "mcon": cut}
    for name, box in drawn.items():
        top.shapes(layout.layer(*dnw_guard.LAYERS[name])).insert(box)
    out = tmp_path / "bad.gds"
    layout.write(str(out))

    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert faults(result) == contact_lines("N+ tap ring", ["left"])


# Two substrate rings, one inside the other

def nested(built, tmp_path, inner, outer):
    """The diode inside a second substrate ring, with the named sides' contacts removed."""
    dnw = mutate.dnw_boxes(built, CELL)[0]
    layout, top = load(built, CELL)
    draw_ring(top, dnw.enlarged(OUTER_GAP, OUTER_GAP))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    boxes = []
    if inner:
        boxes.append(side_box(dnw, inner, *SUB_BAND))
    if outer:
        boxes.append(side_box(dnw, outer, *OUTER_BAND))
    return drop_cuts(path, CELL, boxes, tmp_path / "case.gds")


@pytest.mark.parametrize("inner, outer, lacking", [
    ("left", None, None), (None, "left", None), ("left", "top", "left"), ("top", "left", "top")],
    ids=["inner lacks left", "outer lacks left", "inner left, outer top", "inner top, outer left"])
def test_nested_substrate_rings(built, tmp_path, inner, outer, lacking):
    print(f"pump_diode inside a second substrate ring, inner lacking {inner}, outer lacking {outer}")
    out = nested(built, tmp_path, inner, outer)
    result = run(out, "--tie", "NW")
    if lacking is None:
        assert result.returncode == 0
        assert faults(result) == []
    else:
        assert result.returncode == 1
        assert faults(result) == contact_lines("P+ substrate ring", [lacking])


@pytest.mark.parametrize("order", ["as read", "reversed"])
def test_innermost_ring_named_in_either_order(built, tmp_path, order):
    print(f"two substrate rings handed to the check {order}, inner lacking left, outer lacking top")
    layout, top = load(nested(built, tmp_path, "left", "top"), CELL)
    shapes, _ = dnw_guard.flatten(layout, top)
    dnw = dnw_guard.deep_nwells(shapes)[0]
    well = dnw | shapes["nwell"].interacting(dnw)
    polygons = list(dnw_guard.enclosing(shapes["ptap"] - dnw, well).each())
    assert len(polygons) == 2
    if order == "reversed":
        polygons.reverse()

    # Insert one by one, since an unmerged region keeps this order
    rings = db.Region()
    for polygon in polygons:
        rings.insert(polygon)
    found, _ = dnw_guard.contacted(rings, well, shapes, "P+ substrate ring", "substrate contacts")
    lines = [f"dnw 1: {message}" for _, message in found]
    print("\n".join(lines))
    assert lines == contact_lines("P+ substrate ring", ["left"])


# One substrate ring shared by several deep n-wells

def shared(built, tmp_path, count):
    """Copies of the diode without their own substrate rings, inside one shared ring."""
    bare = mutate.clear_band(built, CELL, ["tap", "psdm", "li1", "met1", "licon", "mcon"],
                             tmp_path / "bare.gds", start=SUB_BAND[0], stop=SUB_BAND[1])
    layout, diode = load(bare, CELL)
    dnw = mutate.dnw_boxes(built, CELL)[0]
    pitch = kit.snap(dnw.width() + 2 * SUB_GAP + 1.0)
    group = layout.create_cell(GROUP)
    for index in range(count):
        group.insert(db.DCellInstArray(diode.cell_index(), db.DTrans(index * pitch, 0.0)))
    line = db.DBox(dnw.left, dnw.bottom, dnw.right + (count - 1) * pitch, dnw.top)
    line = line.enlarged(SUB_GAP, SUB_GAP)
    draw_ring(group, line)
    path = tmp_path / "shared.gds"
    layout.write(str(path))
    return path, line


@pytest.mark.parametrize("count", [2, 3])
def test_shared_substrate_ring_passes(built, tmp_path, count):
    print(f"{count} pump diodes inside one shared substrate ring")
    path, _ = shared(built, tmp_path, count)
    result = run(path, "--tie", "NW", "--expect", str(count))
    assert result.returncode == 0
    for number in range(1, count + 1):
        assert f"dnw {number} at" in result.stdout
        assert faults(result, number) == []
    assert f"dnw_guard: pass, complete deep n-wells: {count}" in result.stdout


def test_bare_diode_lacks_only_its_substrate_ring(built, tmp_path):
    print("pump_diode without its own substrate ring, as the shared-ring cases place it")
    bare = mutate.clear_band(built, CELL, ["tap", "psdm", "li1", "met1", "licon", "mcon"],
                             tmp_path / "bare.gds", start=SUB_BAND[0], stop=SUB_BAND[1])
    result = run(bare, "--tie", "NW")
    assert result.returncode == 1
    assert faults(result) == ["dnw 1: no closed P+ substrate ring around the n-well ring"]


@pytest.mark.parametrize("count, side", [(2, "top"), (3, "left")])
def test_shared_ring_side_without_contacts_fails(built, tmp_path, count, side):
    print(f"{count} pump diodes inside one shared substrate ring with its {side} contacts removed")
    path, line = shared(built, tmp_path, count)
    out = drop_cuts(path, GROUP, [side_box(line, side, -0.4, 0.4)], tmp_path / "bad.gds")
    result = run(out, "--tie", "NW", "--expect", str(count))
    assert result.returncode == 1
    for number in range(1, count + 1):
        assert faults(result, number) == contact_lines("P+ substrate ring", [side], number)
    assert f"dnw_guard: FAIL, incomplete deep n-wells: {count} of {count}" in result.stdout


# Unreadable input

def test_truncated_copy_fails(built, tmp_path):
    print("first half of the built pump_diode GDS")
    path = tmp_path / "truncated.gds"
    data = built.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    result = run(path, "--tie", "NW")
    assert result.returncode == 2
    assert "can't read" in result.stderr
