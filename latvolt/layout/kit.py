"""SKY130 layers, contact rules and the Magic device generator call."""

import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawing layer
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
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
    "capm": (89, 44),
}

# Label and pin datatypes of the routing layers
LABEL_LAYERS = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

# Cut size, cut spacing and metal enclosure on each side, in um
CUTS = {
    "mcon": (0.17, 0.19, ("li1", 0.0), ("met1", 0.06)),
    "via1": (0.15, 0.17, ("met1", 0.085), ("met2", 0.085)),
    "via2": (0.20, 0.20, ("met2", 0.085), ("met3", 0.085)),
    "via3": (0.20, 0.20, ("met3", 0.09), ("met4", 0.09)),
}

# Least width and spacing of each routing layer, in um
WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
SPACE = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

# Layer order of the contact stack
STACK = ["li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

GRID = 0.005
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


class LayoutError(Exception):
    """A cell that can't be drawn as asked."""


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    """Draw one rectangle on a named layer."""
    rect = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    if rect.width() <= 0 or rect.height() <= 0:
        raise LayoutError(f"empty {name} box in {cell.name}: {rect}")
    cell.shapes(layer(cell.layout(), name)).insert(rect)
    return rect


def cut_array(cell, cut, left, bottom, right, top):
    """Fill a box with contact cuts and draw both metals over it.

    The box is the overlap of the two metals; the cuts keep the
    larger enclosure on every side, so either metal may run off in any
    direction.
    """
    size, space, (lower, lower_enc), (upper, upper_enc) = CUTS[cut]
    margin = max(lower_enc, upper_enc)
    counts = []
    for low, high in ((left, right), (bottom, top)):
        room = high - low - 2 * margin
        count = math.floor((room + space) / (size + space) + 1e-9)
        if count < 1:
            raise LayoutError(f"{cut} box {high - low:.3f} um is too small in {cell.name}")
        counts.append(count)
    ly = cell.layout()
    for name in (lower, upper):
        box(cell, name, left, bottom, right, top)
    pitch = size + space
    span_x = counts[0] * pitch - space
    span_y = counts[1] * pitch - space
    x0 = snap((left + right - span_x) / 2)
    y0 = snap((bottom + top - span_y) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = x0 + i * pitch
            y = y0 + j * pitch
            cell.shapes(layer(ly, cut)).insert(
                db.DBox(snap(x), snap(y), snap(x + size), snap(y + size)))
    return counts[0] * counts[1]


def stack(cell, bottom_layer, top_layer, left, bottom, right, top):
    """Contact stack between two routing layers over one box."""
    low = STACK.index(bottom_layer)
    high = STACK.index(top_layer)
    if low >= high:
        raise LayoutError(f"no stack from {bottom_layer} to {top_layer}")
    for index in range(low + 1, high, 2):
        cut_array(cell, STACK[index], left, bottom, right, top)


def pin(cell, metal, name, left, bottom, right, top):
    """Label a port on metal, with its pin shape."""
    ly = cell.layout()
    (label_layer, pin_layer) = LABEL_LAYERS[metal]
    rect = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(ly.layer(*pin_layer)).insert(rect)
    cell.shapes(ly.layer(*label_layer)).insert(
        db.DText(name, db.DTrans(rect.center().x, rect.center().y)))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the sky130A Magic set-up can't be found")
    if not Path(root, MAGICRC).is_file():
        raise LayoutError(f"no sky130A Magic set-up under PDK_ROOT={root}")
    return root


def magic_devices(requests, outdir):
    """Draw device cells with the kit's Magic generators.

    requests is a list of Tcl calls of latvolt::fet, mim, dnw or subring
    without their two leading arguments (name and folder are added).
    Returns the bounding box of each cell in um, keyed by name.
    """
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    script = outdir / "devices_run.tcl"
    lines = ["drc off", f"source {Path(__file__).resolve().with_name('devices.tcl')}"]
    for proc, name, *args in requests:
        lines.append(f"latvolt::{proc} {name} {outdir} " + " ".join(str(a) for a in args))
    lines.append("quit -noprompt")
    script.write_text("\n".join(lines) + "\n")
    rcfile = Path(pdk_root(), MAGICRC)

    # Remove old outputs, so that a device Magic fails to write is never stale
    for _, name, *_ in requests:
        (outdir / f"{name}.gds").unlink(missing_ok=True)

    # Run in the output folder, since Magic leaves .mag and .ext files behind
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=outdir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        timeout=300)
    (outdir / "devices_run.out").write_text(result.stdout + result.stderr)
    boxes = {}
    for match in re.finditer(r"^latvolt-device (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                             result.stdout, re.M):
        # Magic reports internal units of 5 nm with this rc file
        boxes[match.group(1)] = tuple(int(v) * GRID for v in match.group(2, 3, 4, 5))
    missing = [name for _, name, *_ in requests
               if name not in boxes or not (outdir / f"{name}.gds").is_file()]
    if result.returncode != 0 or missing:
        raise LayoutError(f"Magic did not draw {', '.join(missing) or 'every device'}; "
                          f"see {outdir / 'devices_run.out'}")
    return boxes


def load_device(layout, path):
    """Read one device GDS into a layout, once, and return its cell."""
    name = Path(path).stem
    cell = layout.cell(name)
    if cell is not None:
        return cell
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {name}")
    return cell


def ring(cell, cut, left, bottom, right, top, width):
    """Metal ring with a row of cuts on each side, centred on a box.

    The box gives the centre lines. The side columns stop short of the
    corners so that their cuts keep the cut spacing from the rows.
    """
    size, space, (low_layer, _), (up_layer, _) = CUTS[cut]
    half = width / 2
    rows = [(left - half, bottom - half, right + half, bottom + half),
            (left - half, top - half, right + half, top + half)]
    columns = [(left - half, bottom + half + space, left + half, top - half - space),
               (right - half, bottom + half + space, right + half, top - half - space)]
    for rect in rows + columns:
        cut_array(cell, cut, *rect)
    for x in (left, right):
        for name in (low_layer, up_layer):
            box(cell, name, x - half, bottom, x + half, top)
