# Deep n-well guard mutations

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db

RULE = Path(__file__).resolve().parents[1] / "rules" / "dnw_guard.py"

# Load the rule script for its layer table and deep n-well order
_spec = importlib.util.spec_from_file_location("dnw_guard", RULE)
dnw_guard = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dnw_guard)


def run(path, *options):
    """Run the check as a script and print what it reported."""
    result = subprocess.run([sys.executable, str(RULE), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    print(f"exit code {result.returncode}")
    return result


def _read(path, cell):
    """Read a GDS file and return its layout and the named cell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path} has no cell {cell}")
    return layout, top


def _boxes(layout, top):
    shapes, _ = dnw_guard.flatten(layout, top)
    return [dnw.bbox().to_dtype(layout.dbu) for dnw in dnw_guard.deep_nwells(shapes)]


def dnw_boxes(path, cell):
    """Boxes of the deep n-wells in um, numbered from 0 in the check's order."""
    return _boxes(*_read(path, cell))


def _edit(path, cell, layers, area, out):
    """Delete the named layers inside an area, flattening those layers.

    area(layout, top) gives the area as a Region in database units.
    """
    layout, top = _read(path, cell)
    cut = area(layout, top)
    for name in layers:
        index = layout.layer(*dnw_guard.LAYERS[name])

        # Copy the result out first, since a Region over the layout is read lazily
        kept = list((db.Region(top.begin_shapes_rec(index)) - cut).each())
        texts = list(db.Texts(top.begin_shapes_rec(index)).each())

        # Clear the layer in every cell, then put back the flat result and texts
        layout.clear_layer(index)
        for shape in kept + texts:
            top.shapes(index).insert(shape)
    layout.write(str(out))
    return out


def clear_band(path, cell, layers, out, index=0, start=-1.2, stop=0.6):
    """Delete the named layers in a band along one deep n-well's edge.

    start and stop are offsets from the edge in um, negative inwards.
    The defaults hold the kit's n-well ring (1.03 um in, 0.4 um out) and
    its N+ tap.
    """
    def area(layout, top):
        box = _boxes(layout, top)[index]
        outer = db.Region(box.enlarged(stop, stop).to_itype(layout.dbu))
        return outer - db.Region(box.enlarged(start, start).to_itype(layout.dbu))

    return _edit(path, cell, layers, area, out)


def remove_cuts(path, cell, out, index=0, start=-1.2, stop=0.6, layers=("licon", "mcon")):
    """Delete the contact cuts in a band along one deep n-well's edge."""
    return clear_band(path, cell, layers, out, index, start, stop)


def gap_box(path, cell, index=0, side="left", start=-1.2, stop=0.6, width=0.6):
    """Box in um across the band at the middle of one side of a deep n-well."""
    box = dnw_boxes(path, cell)[index]
    centre = box.center()
    if side == "left":
        return db.DBox(box.left - stop, centre.y - width / 2, box.left - start, centre.y + width / 2)
    if side == "right":
        return db.DBox(box.right + start, centre.y - width / 2, box.right + stop, centre.y + width / 2)
    if side == "bottom":
        return db.DBox(centre.x - width / 2, box.bottom - stop, centre.x + width / 2, box.bottom - start)
    return db.DBox(centre.x - width / 2, box.top + start, centre.x + width / 2, box.top + stop)


def cut_gap(path, cell, layers, box, out):
    """Delete the named layers inside one box given in um."""
    def area(layout, top):
        return db.Region(box.to_itype(layout.dbu))

    return _edit(path, cell, layers, area, out)


def relabel(path, cell, old, new, out):
    """Rename every text old to new, in every cell and layer."""
    layout, _ = _read(path, cell)
    for each in layout.each_cell():
        for index in layout.layer_indexes():
            found = [shape for shape in each.shapes(index).each(db.Shapes.STexts)
                     if shape.text_string == old]
            for shape in found:
                shape.text_string = new
    layout.write(str(out))
    return out
