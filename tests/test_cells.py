# Cell sizes, schematics and layout helpers

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from latvolt.layout import kit, pump_cap, pump_diode

ROOT = Path(__file__).resolve().parents[1]


def test_unit_capacitance_by_hand():
    # 1 pF in one unit: 2 fF/um2 x (22.21 + 0.15)^2 = 2 x 499.97 = 999.94 fF
    print("1 pF and 10 pF arrays against a hand calculation")
    count, side, columns, rows = pump_cap.units(1.0)
    assert (count, side, columns, rows) == (1, 22.21, 1, 1)
    assert pump_cap.unit_capacitance(side) == pytest.approx(999.94, abs=0.01)

    # 10 pF needs six units of at most 30 um: 2 x (28.72 + 0.15)^2 x 6 = 10001.7 fF
    count, side, columns, rows = pump_cap.units(10.0)
    assert (count, side, columns, rows) == (6, 28.72, 3, 2)
    assert count * pump_cap.unit_capacitance(side) == pytest.approx(10001.7, abs=0.1)


def test_unit_limits():
    print("a unit just over 30 um splits; one under 2 um is refused")
    largest = pump_cap.unit_capacitance(pump_cap.UNIT_MAX) / 1000
    assert pump_cap.units(largest)[0] == 1
    assert pump_cap.units(largest * 1.001)[0] == 2
    assert pump_cap.units(0.00925)[1] == 2.0
    with pytest.raises(kit.LayoutError):
        pump_cap.units(0.0092)


def test_committed_schematics_match_writer(tmp_path):
    print("cells/*.spice are what the writer makes from cells/params.toml")
    subprocess.run([sys.executable, "-m", "latvolt.schematic", "--out", str(tmp_path)],
                   cwd=ROOT, check=True)
    for name in ("pump_diode", "pump_cap", "dickson_ref"):
        assert (tmp_path / f"{name}.spice").read_text() == (ROOT / f"cells/{name}.spice").read_text()


def test_dickson_schematic_by_hand():
    print("dickson_ref: nine diodes, stages on alternate phases, six output units")
    lines = (ROOT / "cells/dickson_ref.spice").read_text().splitlines()
    diodes = [line.split() for line in lines if line.startswith("XD")]
    caps = [line.split() for line in lines if line.startswith("XC")]
    assert len(diodes) == 9 and len(caps) == 8 + 6
    assert diodes[0][1:5] == ["VIN", "VIN", "n1", "VIN"]
    assert diodes[8][1:5] == ["n8", "n8", "VOUT", "n8"]
    assert caps[0][1:3] == ["n1", "PHI1"] and caps[1][1:3] == ["n2", "PHI2"]
    assert all(cap[1:3] == ["VOUT", "VSS"] for cap in caps[8:])


def test_well_ring_takes_the_larger_side():
    print("the deep n-well fits the larger half of the transistor, in both orders")
    one = pump_diode.plan(10, 0.5, {"lvt_w10_l0p5": (-1.0, -5.0, 2.0, 6.0)})
    two = pump_diode.plan(10, 0.5, {"lvt_w10_l0p5": (-2.0, -6.0, 1.0, 5.0)})
    assert one == two
    width, height = one[0][2], one[0][3]
    assert width == pytest.approx(2 * (2.0 + pump_diode.PWELL_GAP + pump_diode.NWELL_INSIDE))
    assert height == pytest.approx(2 * (6.0 + pump_diode.PWELL_GAP + pump_diode.NWELL_INSIDE))


def test_cut_array_fits_and_refuses():
    print("via1 cuts: one fits in 0.32 um, none in 0.31 um, two in 0.64 um")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    assert kit.cut_array(cell, "via1", 0, 0, 0.32, 0.32) == 1
    assert kit.cut_array(cell, "via1", 0, 0, 0.64, 0.32) == 2
    with pytest.raises(kit.LayoutError):
        kit.cut_array(cell, "via1", 0, 0, 0.31, 0.32)


def test_device_read_once():
    print("a device GDS read twice into one layout keeps one copy of its shapes")
    path = ROOT / "build/gds/devices/mim_22p21.gds"
    assert path.is_file(), f"{path} is not built: run make cells"
    layout = db.Layout()
    first = kit.load_device(layout, path)
    shapes = sum(first.shapes(index).size() for index in layout.layer_indexes())
    second = kit.load_device(layout, path)
    assert second.cell_index() == first.cell_index()
    assert sum(second.shapes(index).size() for index in layout.layer_indexes()) == shapes
