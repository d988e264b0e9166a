# Deep n-well guard check tests

import random

import klayout.db as db
import pytest

import guard_mutations as mutate
from guard_mutations import dnw_guard, run

CELL = "guard_case"


def _layer(cell, name):
    return cell.shapes(cell.layout().layer(*dnw_guard.LAYERS[name]))


def _ring(cell, name, box, outer, inner):
    """Rectangular ring between two offsets from a box, in um."""
    ring = db.Region(box.enlarged(outer, outer).to_itype(0.001))
    ring -= db.Region(box.enlarged(inner, inner).to_itype(0.001))
    _layer(cell, name).insert(ring)


def _cuts(cell, name, box, offset, pitch, size=0.17):
    """Square cuts along every side of a box grown by offset, in um."""
    line = box.enlarged(offset, offset)
    centres = []
    steps_x = int((line.width() - pitch) / pitch)
    steps_y = int((line.height() - pitch) / pitch)
    for step in range(steps_x):
        x = line.left + pitch * (step + 1)
        centres += [(x, line.bottom), (x, line.top)]
    for step in range(steps_y):
        y = line.bottom + pitch * (step + 1)
        centres += [(line.left, y), (line.right, y)]
    for x, y in centres:
        x, y = round(x, 3), round(y, 3)
        _layer(cell, name).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def build(path, origins=((0, 0),), label="VOUT", label_metal="met1"):
    """Write a cell with complete guards around 12 x 10 um deep n-wells."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for x, y in origins:
        dnw = db.DBox(x - 6, y - 5, x + 6, y + 5)
        _layer(cell, "dnwell").insert(dnw)

        # Draw the n-well ring and N+ tap as the kit does, plus mcon and met1
        _ring(cell, "nwell", dnw, 0.4, -1.03)
        _ring(cell, "tap", dnw, 0.215, -0.155)
        _ring(cell, "nsdm", dnw, 0.34, -0.28)
        _ring(cell, "li1", dnw, 0.115, -0.055)
        _ring(cell, "met1", dnw, 0.175, -0.115)
        _cuts(cell, "licon", dnw, 0.03, 0.34)
        _cuts(cell, "mcon", dnw, 0.03, 0.36)

        # Label the ring met1, or a met2 strap over it through via1
        if label:
            spot = db.DBox(x - 6.115, y - 0.5, x - 5.825, y + 0.5)
            if label_metal == "met2":
                _layer(cell, "met2").insert(db.DBox(x - 9, y - 0.5, x - 5.8, y + 0.5))
                _layer(cell, "via1").insert(db.DBox(x - 6.045, y - 0.075, x - 5.895, y + 0.075))
                spot = db.DBox(x - 9, y - 0.5, x - 8, y + 0.5)
            label_layer, pin_layer = dnw_guard.LABELS[label_metal]
            cell.shapes(layout.layer(*pin_layer)).insert(spot)
            cell.shapes(layout.layer(*label_layer)).insert(db.DText(label, db.DTrans(spot.center())))

        # Draw the P+ tie in the middle of the p-well
        _layer(cell, "tap").insert(db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25))
        _layer(cell, "psdm").insert(db.DBox(x - 0.375, y - 0.375, x + 0.375, y + 0.375))
        _layer(cell, "li1").insert(db.DBox(x - 0.165, y - 0.165, x + 0.165, y + 0.165))
        _layer(cell, "licon").insert(db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085))

        # Draw the P+ substrate ring outside the n-well ring
        _ring(cell, "tap", dnw, 1.69, 1.4)
        _ring(cell, "psdm", dnw, 1.815, 1.275)
        _ring(cell, "li1", dnw, 1.69, 1.4)
        _ring(cell, "met1", dnw, 1.69, 1.4)
        _cuts(cell, "licon", dnw, 1.545, 0.34)
        _cuts(cell, "mcon", dnw, 1.545, 0.36)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(tmp_path_factory.mktemp("guard") / "clean.gds")


# Each case: what it is, how to break the clean cell, options, exit code, a line expected
CASES = [
    ("clean cell", None, [], 0,
     "dnw 1 at (0.000, 0.000) 12.000 x 10.000 um: ok"),
    ("n-well ring removed",
     lambda src, out: mutate.clear_band(src, CELL, ["nwell"], out), [], 1,
     "dnw 1: no closed n-well ring over the deep n-well edge"),
    ("gap in the n-well ring",
     lambda src, out: mutate.cut_gap(src, CELL, ["nwell"],
                                     mutate.gap_box(src, CELL, side="left"), out), [], 1,
     "dnw 1: no closed n-well ring over the deep n-well edge"),
    ("gap in the N+ tap ring",
     lambda src, out: mutate.cut_gap(src, CELL, ["tap"],
                                     mutate.gap_box(src, CELL, side="top", start=-0.5, stop=0.5),
                                     out), [], 1,
     "dnw 1: no continuous N+ tap ring around the p-well"),
    ("N+ tap ring without contacts",
     lambda src, out: mutate.remove_cuts(src, CELL, out), [], 1,
     "dnw 1: no licon on the N+ tap ring's left, bottom, right, top sides"),
    ("N+ tap ring without contacts on its right side",
     lambda src, out: mutate.cut_gap(src, CELL, ["licon", "mcon"],
                                     mutate.gap_box(src, CELL, side="right", start=-0.5,
                                                    stop=0.5, width=11), out), [], 1,
     "dnw 1: no mcon with met1 on the N+ tap ring's right side"),
    ("P+ tie in the p-well removed",
     lambda src, out: mutate.cut_gap(src, CELL, ["tap"], db.DBox(-1, -1, 1, 1), out), [], 1,
     "dnw 1: no P+ tie with licon in the p-well"),
    ("substrate ring removed",
     lambda src, out: mutate.clear_band(src, CELL, ["tap"], out, start=1.0, stop=2.5), [], 1,
     "dnw 1: no closed P+ substrate ring around the n-well ring"),
    ("gap in the substrate ring",
     lambda src, out: mutate.cut_gap(src, CELL, ["tap"],
                                     mutate.gap_box(src, CELL, side="bottom", start=1.0,
                                                    stop=2.5), out), [], 1,
     "dnw 1: no closed P+ substrate ring around the n-well ring"),
    ("--tie VOUT on a ring labelled NW",
     lambda src, out: mutate.relabel(src, CELL, "VOUT", "NW", out), ["--tie", "VOUT"], 1,
     "dnw 1: ring met1 is not tied to VOUT (net labels: NW)"),
    ("--tie VOUT on a ring labelled VOUT", None, ["--tie", "VOUT"], 0,
     "dnw 1 at (0.000, 0.000) 12.000 x 10.000 um: ok"),
    ("--expect 2 on one deep n-well", None, ["--expect", "2"], 1,
     "dnw_guard: 1 deep n-wells in guard_case, expected 2"),
    ("no deep n-well",
     lambda src, out: mutate.cut_gap(src, CELL, ["dnwell"], db.DBox(-50, -50, 50, 50), out),
     [], 1, "dnw_guard: 0 deep n-wells in guard_case, expected at least 1"),
    ("no deep n-well with --expect 0",
     lambda src, out: mutate.cut_gap(src, CELL, ["dnwell"], db.DBox(-50, -50, 50, 50), out),
     ["--expect", "0"], 0, "dnw_guard: pass, complete deep n-wells: 0"),
]


@pytest.mark.parametrize("name, mutation, options, code, line", CASES,
                         ids=[case[0] for case in CASES])
def test_case(clean, tmp_path, name, mutation, options, code, line):
    print(f"case: {name}, expecting exit code {code}")
    path = mutation(clean, tmp_path / "case.gds") if mutation else clean
    result = run(path, *options)
    assert result.returncode == code
    assert line in result.stdout.splitlines()


@pytest.mark.parametrize("label, label_metal, code", [
    (None, "met1", 1), ("VOUT", "met2", 0)], ids=["no label", "label on met2 via via1"])
def test_label(tmp_path, label, label_metal, code):
    print(f"case: ring met1 with label {label} on {label_metal}, --tie VOUT when labelled")
    path = build(tmp_path / "label.gds", label=label, label_metal=label_metal)
    result = run(path, *(["--tie", "VOUT"] if label else []))
    assert result.returncode == code
    if not label:
        assert "dnw 1: ring met1 is not tied to a labelled net" in result.stdout


def test_second_of_two_broken(tmp_path):
    print("case: two deep n-wells, n-well ring of the second removed")
    path = build(tmp_path / "two.gds", origins=((0, 0), (30, 0)))
    broken = mutate.clear_band(path, CELL, ["nwell"], tmp_path / "broken.gds", index=1)
    result = run(broken)
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert "dnw 1 at (0.000, 0.000) 12.000 x 10.000 um: ok" in lines
    assert "dnw 2: no closed n-well ring over the deep n-well edge" in lines
    assert not [line for line in lines if line.startswith("dnw 1:")]


def test_cell_choice(clean, tmp_path):
    print("case: two top cells, checked with and without --cell")
    layout = db.Layout()
    layout.read(str(clean))
    layout.create_cell("spare")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert run(path).returncode == 2
    assert run(path, "--cell", CELL).returncode == 0


def test_missing_file(tmp_path):
    print("case: missing file")
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    print("case: garbled file of random bytes")
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run(path)
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_neighbour_net_at_least_spacing(tmp_path):
    print("a VOUT wire at the least met1 spacing beside the ring does not tie it")
    path = build(tmp_path / "neighbour.gds", label="NW")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)

    # Ring met1 outer edge at x = -6.175; the wire sits 0.14 um outside it,
    # with its via1 at the least enclosure on the side that faces the ring
    _layer(cell, "met1").insert(db.DBox(-6.615, -1.0, -6.315, 1.0))
    _layer(cell, "via1").insert(db.DBox(-6.52, -0.075, -6.37, 0.075))
    _layer(cell, "met2").insert(db.DBox(-6.8, -1.0, -6.3, 1.0))
    label_layer, pin_layer = dnw_guard.LABELS["met2"]
    cell.shapes(layout.layer(*pin_layer)).insert(db.DBox(-6.8, 0.5, -6.3, 1.0))
    cell.shapes(layout.layer(*label_layer)).insert(db.DText("VOUT", db.DTrans(-6.55, 0.75)))
    layout.write(str(path))

    result = run(path, "--tie", "VOUT")
    assert result.returncode == 1
    assert "ring met1 is not tied to VOUT (net labels: NW)" in result.stdout
