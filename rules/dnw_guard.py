#!/usr/bin/env python3
# Deep n-well guard check

import argparse
import sys
from pathlib import Path

import klayout.db as db

# Own layer table, kept apart from the generators' so that a wrong entry
# there is not repeated here
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}

LABELS = {
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

METALS = ["met1", "met2", "met3", "met4"]
VIAS = ["via1", "via2", "via3"]

# Half the cut spacing, rounded up, in um
VIA_JOIN = {"via1": 0.09, "via2": 0.11, "via3": 0.11}


class InputError(Exception):
    """A GDS file that can't be checked."""


def read_top(path, cell_name=None):
    """Read a GDS file and return its layout and the cell to check."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"can't read {path}: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise InputError(f"{path} has no cell {cell_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path} has {len(tops)} top cells ({names}), pick one with --cell")
    return layout, tops[0]


def flatten(layout, top):
    """Merged shapes of every layer and the texts on every metal, flattened."""
    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def texts(specs):
        found = db.Texts()
        for spec in specs:
            index = layout.find_layer(*spec)
            if index is not None:
                found += db.Texts(top.begin_shapes_rec(index))
        return found

    shapes = {name: region(spec) for name, spec in LAYERS.items()}

    # Join each via array into one polygon, so that the net walk handles
    # a few arrays instead of tens of thousands of MIM contact cuts. The
    # growth closes the cut spacing but stays under the enclosure plus
    # metal spacing that parts the cuts of two nets.
    for via, grow in VIA_JOIN.items():
        shapes[via + " arrays"] = shapes[via].sized(round(grow / layout.dbu)).merged()
    shapes["ntap"] = shapes["tap"] & shapes["nsdm"]
    shapes["ptap"] = shapes["tap"] & shapes["psdm"]
    labels = {name: texts(specs) for name, specs in LABELS.items()}
    return shapes, labels


def deep_nwells(shapes):
    """Deep n-well polygons, by left edge, then by bottom edge."""
    polygons = list(shapes["dnwell"].each())
    polygons.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return [db.Region(polygon) for polygon in polygons]


def enclosing(ring, target):
    """Polygons of ring whose holes hold the whole target."""
    found = db.Region()
    if target.is_empty():
        return found
    for polygon in ring.each():
        if polygon.holes() and (target - db.Region(polygon).holes()).is_empty():
            found.insert(polygon)
    return found


def hole_box(polygon, target):
    """Bounding box of the holes of a ring polygon that hold the target."""
    box = db.Box()
    for hole in db.Region(polygon).holes().interacting(target).each():
        box += hole.bbox()
    return box


def strips(ring, hole):
    """Strip of each side of a ring, as a box.

    A strip runs along one edge of the hole and reaches out to the
    nearest point off the ring, so a side's strip holds neither the
    corners nor tap drawn out past the ring's own width.
    """
    outer = ring.bbox()

    # Reach one unit past the ring, so that every span holds a point off it
    spans = {
        "left": db.Box(outer.left - 1, hole.bottom, hole.left, hole.top),
        "bottom": db.Box(hole.left, outer.bottom - 1, hole.right, hole.bottom),
        "right": db.Box(hole.right, hole.bottom, outer.right + 1, hole.top),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top + 1),
    }
    found = {}
    for side, span in spans.items():
        off = (db.Region(span) - ring).bbox()
        if side == "left":
            found[side] = db.Box(off.right, hole.bottom, hole.left, hole.top)
        elif side == "bottom":
            found[side] = db.Box(hole.left, off.top, hole.right, hole.bottom)
        elif side == "right":
            found[side] = db.Box(hole.right, hole.bottom, off.left, hole.top)
        else:
            found[side] = db.Box(hole.left, hole.top, hole.right, off.bottom)
    return found


def ring_contacts(polygon, target, shapes):
    """Sides of one ring lacking each kind of contact, and the ring's mcons.

    A cut counts only where it lies wholly on the ring's own tap and
    within one side's strip.
    """
    ring = db.Region(polygon)
    licons = shapes["licon"].inside(ring).inside(shapes["li1"])
    li1 = shapes["li1"].interacting(licons)
    mcons = shapes["mcon"].inside(ring).inside(li1).inside(shapes["met1"])
    lacking = {"licon": [], "mcon with met1": []}
    for side, strip in strips(ring, hole_box(polygon, target)).items():
        area = db.Region(strip)
        for name, cuts in (("licon", licons), ("mcon with met1", mcons)):
            if cuts.inside(area).is_empty():
                lacking[name].append(side)
    return lacking, mcons


def contacted(rings, target, shapes, ring_name, part):
    """Contact faults of a ring around the target, and that ring's mcons.

    Any one ring with contacts on every side will do. Otherwise the
    innermost ring's faults are given.
    """
    polygons = sorted(rings.each(), key=lambda polygon: hole_box(polygon, target).area())
    results = [ring_contacts(polygon, target, shapes) for polygon in polygons]
    for lacking, mcons in results:
        if not any(lacking.values()):
            return [], mcons

    # Name the lacking sides of the innermost ring
    lacking, mcons = results[0]
    faults = []
    for name, sides in lacking.items():
        if sides:
            plural = "s" if len(sides) > 1 else ""
            faults.append((part, f"no {name} on the {ring_name}'s {', '.join(sides)} side{plural}"))
    return faults, mcons


def net_labels(seed, shapes, labels):
    """Label strings on the metal net reached from the seed met1 polygons."""
    reached = [seed] + [db.Region() for _ in VIAS]
    count = -1

    # Grow the net through the vias, up and down, until it stops growing
    while count != sum(region.count() for region in reached):
        count = sum(region.count() for region in reached)
        for level, via in enumerate(VIAS):
            lower, upper = METALS[level], METALS[level + 1]
            arrays = shapes[via + " arrays"]
            cuts = arrays.interacting(reached[level]) + arrays.interacting(reached[level + 1])
            reached[level] = reached[level] | shapes[lower].interacting(cuts)
            reached[level + 1] = reached[level + 1] | shapes[upper].interacting(cuts)

    names = set()
    for level, metal in enumerate(METALS):
        for text in labels[metal].interacting(reached[level]).each():
            names.add(text.string)
    return sorted(names)


def check(dnw, shapes, labels, tie=None):
    """Missing guard parts of one deep n-well, as (part, message) pairs."""
    missing = []
    nwell = shapes["nwell"]

    # Check the n-well ring straddles the whole outline and leaves a p-well
    outline = dnw.sized(1) - dnw.sized(-1)
    if not (outline - nwell).is_empty():
        missing.append(("n-well ring", "no closed n-well ring over the deep n-well edge"))
    elif (dnw - nwell).is_empty():
        missing.append(("n-well ring", "n-well covers the whole deep n-well, no p-well inside"))

    # Find the N+ tap ring around the p-well
    pwell = dnw - nwell - shapes["ntap"]
    ring = enclosing(shapes["ntap"], pwell)
    if ring.is_empty():
        missing.append(("N+ tap ring", "no continuous N+ tap ring around the p-well"))

        # Walk the tie from the tap on the edge, since a broken ring has no sides
        loose = shapes["ntap"].interacting(outline)
        li1 = shapes["li1"].interacting(shapes["licon"].inside(loose))
        mcons = shapes["mcon"].inside(loose).inside(li1).inside(shapes["met1"])
    else:
        if not (ring - nwell).is_empty():
            missing.append(("N+ tap ring", "N+ tap ring is partly off the n-well"))

        # Check licon and mcon with met1 on every side of the tap ring
        faults, mcons = contacted(ring, pwell, shapes, "N+ tap ring", "tap contacts")
        missing += faults

    # Check the ring met1 reaches a labelled net
    metal = shapes["met1"].interacting(mcons)
    if not metal.is_empty():
        names = net_labels(metal, shapes, labels)
        if tie and tie not in names:
            found = ", ".join(names) or "none"
            missing.append(("tie", f"ring met1 is not tied to {tie} (net labels: {found})"))
        elif not names:
            missing.append(("tie", "ring met1 is not tied to a labelled net"))

    # Check the P+ tie inside the p-well
    ties = shapes["ptap"] & pwell
    if shapes["licon"].inside(ties).is_empty():
        missing.append(("P+ tie", "no P+ tie with licon in the p-well"))

    # Check the P+ substrate ring around the deep n-well and its n-well
    well = dnw | nwell.interacting(dnw)
    rings = enclosing(shapes["ptap"] - dnw, well)
    if rings.is_empty():
        missing.append(("substrate ring", "no closed P+ substrate ring around the n-well ring"))
        return missing

    # Check licon and mcon with met1 on every side of the substrate ring
    faults, _ = contacted(rings, well, shapes, "P+ substrate ring", "substrate contacts")
    return missing + faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the guard rings around every deep n-well of a GDS cell.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="top cell to check, when the file has several")
    parser.add_argument("--tie", metavar="NAME",
                        help="label that the ring's met1 net must carry (default: any label)")
    parser.add_argument("--expect", type=int, metavar="N",
                        help="exact number of deep n-wells (default: at least one)")
    args = parser.parse_args(argv)

    print(f"dnw_guard: reading {args.gds}", flush=True)
    try:
        layout, top = read_top(args.gds, args.cell)
    except InputError as error:
        print(f"dnw_guard: error: {error}", file=sys.stderr)
        return 2
    shapes, labels = flatten(layout, top)
    dnws = deep_nwells(shapes)
    print(f"dnw_guard: cell {top.name}, deep n-wells: {len(dnws)}", flush=True)

    # Check the count first, since zero is only right when asked for
    count_ok = len(dnws) == args.expect if args.expect is not None else bool(dnws)
    if not count_ok:
        wanted = "at least 1" if args.expect is None else str(args.expect)
        print(f"dnw_guard: {len(dnws)} deep n-wells in {top.name}, expected {wanted}")

    failed = 0
    for number, dnw in enumerate(dnws, 1):
        missing = check(dnw, shapes, labels, args.tie)
        box = dnw.bbox().to_dtype(layout.dbu)
        centre = box.center()
        parts = list(dict.fromkeys(part for part, _ in missing))
        status = "missing " + ", ".join(parts) if missing else "ok"
        print(f"dnw {number} at ({centre.x:.3f}, {centre.y:.3f}) "
              f"{box.width():.3f} x {box.height():.3f} um: {status}")
        for _, message in missing:
            print(f"dnw {number}: {message}")
        failed += bool(missing)
        sys.stdout.flush()

    if failed:
        print(f"dnw_guard: FAIL, incomplete deep n-wells: {failed} of {len(dnws)}")
    elif not count_ok:
        print("dnw_guard: FAIL, wrong number of deep n-wells")
    else:
        print(f"dnw_guard: pass, complete deep n-wells: {len(dnws)}")
    return 1 if failed or not count_ok else 0

if __name__ == "__main__":
    sys.exit(main())
