# Chip spec files

from pathlib import Path

import pytest

from latvolt import sizing, spec

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests/cases/specs/tag_good.toml"


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text, old
    path = tmp_path / "tag_good.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("chip", ["tag_2ua", "tag_1ua"])
def test_chip_files_read(chip):
    print(f"reading specs/{chip}.toml against its locked table")
    data = spec.load(ROOT / f"specs/{chip}.toml")
    assert data.chip == chip
    assert data.vin_v == pytest.approx(0.6)
    assert data.fclk_hz == (pytest.approx(10e6), pytest.approx(10e6))
    assert data.load_a == pytest.approx(2e-6 if chip == "tag_2ua" else 1e-6)
    assert data.c_out_pf == pytest.approx(10.0)
    assert data.limits["area"].value == 60000
    assert data.limits["vin_min"].stretch and not data.limits["vout"].stretch
    assert set(data.binding()) == {"vout", "efficiency", "startup", "ripple", "vout_mc",
                                   "efficiency_mc", "startup_mc", "ripple_mc", "area"}
    assert len(data.corners) == 15


def test_units_convert():
    print("quantities with prefixes, and a unit of another dimension refused")
    assert spec.quantity("0.6 V", "voltage", "x") == pytest.approx(0.6)
    assert spec.quantity("600 mV", "voltage", "x") == pytest.approx(0.6)
    assert spec.quantity("10 MHz", "frequency", "x") == pytest.approx(1e7)
    assert spec.quantity("60000 um2", "area", "x") == pytest.approx(6e-8)
    assert spec.quantity("12 %", "percent", "x") == pytest.approx(12)
    assert spec.quantity("2e-6 A", "current", "x") == pytest.approx(2e-6)
    for text, dimension in (("0.6 A", "voltage"), ("10 um", "area"), ("12 pct", "percent"),
                            ("1 xV", "voltage")):
        with pytest.raises(spec.SpecError, match="not a unit of"):
            spec.quantity(text, dimension, "x")


@pytest.mark.parametrize("old, new, message", [
    ('margin = "10 %"\n', "", "missing key margin"),
    ('load = "2 uA"\n', "", "missing key operating.load"),
    ('vout = {min = "1.6 V"}\n', "", "missing key limit.vout"),
    ('stages = [4, 20]\n', "", "missing key search.stages"),
    ('w = ["7 um", "100 um"]\n', "", "missing key devices.nfet_01v8_lvt.w"),
    ('margin = "10 %"', 'margin = "10 %"\nseed = 1', "unknown key seed"),
    ('load = "2 uA"', 'load = "2 uA"\nvdd = "0.6 V"', "unknown key operating.vdd"),
    ('ripple = {max = "40 mV"}', 'ripple = {max = "40 mV"}\nnoise = {max = "1 mV"}',
     "unknown key limit.noise"),
    ("[devices.nfet_03v3_nvt]", "[devices.nfet_05v0_nvt]", "unknown device"),
    ('vin = "0.6 V"', 'vin = "0.6 A"', "operating.vin.*not a unit of voltage"),
    ('c_out = "10 pF"', 'c_out = "10 pH"', "operating.c_out.*not a unit of capacitance"),
    ('area = {max = "60000 um2"}', 'area = {max = "60000 um"}', "limit.area.max.*not a unit"),
    ('vin = "0.6 V"', "vin = 0.6", "operating.vin must be a string with its unit"),
    ('vin = "0.6 V"', 'vin = "0.6"', "operating.vin.*has no unit"),
    ('vin = "0.6 V"', 'vin = "zero point six V"', "operating.vin.*not a number"),
    ('stages = [4, 20]', 'stages = [4.5, 20]', "search.stages must be a pair of whole"),
    ('stages = [4, 20]', 'stages = [20, 4]', "search.stages.*must rise"),
    ('stages = [4, 20]', 'stages = [4, 33]', "search.stages.*must rise"),
    ('load = "2 uA"', 'load = "0 uA"', "operating.load.*more than zero"),
    ('c_out = "10 pF"', 'c_out = "-10 pF"', "operating.c_out.*more than zero"),
    ('margin = "10 %"', 'margin = "0 %"', "margin.*more than zero"),
    ('margin = "10 %"', 'margin = "50 %"', "margin.*under 50 %"),
    ('c_stage = ["0.5 pF", "10 pF"]', 'c_stage = ["10 pF", "0.5 pF"]', "search.c_stage: low"),
    ('w = ["7 um", "100 um"]', 'w = ["6 um", "100 um"]', "devices.nfet_01v8_lvt.w is outside"),
    ('l = ["0.5 um", "0.6 um", "0.9 um"]', 'l = ["0.5 um", "0.7 um"]',
     "devices.nfet_03v3_nvt.l\\[1\\].*not a tabulated length"),
    ('driver_nfet_w = ["10 um", "2000 um"]', 'driver_nfet_w = ["10 um", "6000 um"]',
     "search.driver_nfet_w is outside"),
    ('vout = {min = "1.6 V"}', 'vout = {min = "1.5 V"}', "limit.vout.min.*differs from"),
    ('vout = {min = "1.6 V"}', 'vout = {min = "1601 mV"}', "limit.vout.min.*differs from"),
    ('vout = {min = "1.6 V"}', 'vout = {max = "1.6 V"}', "unknown key limit.vout.max"),
    ('efficiency = {min = "12 %"}', 'efficiency = {min = "12 %", stretch = true}',
     "limit.efficiency.stretch = true differs"),
    ('leakage = {max = "1 nA", stretch = true}', 'leakage = {max = "1 nA"}',
     "limit.leakage.stretch = false differs"),
    ('vin = "0.6 V"', 'vin = "0.5 V"', "operating.vin differs from corner tt_room"),
    ('load = "2 uA"', 'load = "1 uA"', "operating.load differs from corner tt_room"),
    ('fclk = "10 MHz"', 'fclk = ["12 MHz", "20 MHz"]', "operating.fclk does not hold"),
    ('chip = "tag_good"', 'chip = "tag_other"', "differs from the file's name"),
    ('limits = "signoff/pump_2ua.limits.toml"', 'limits = "signoff/nokit.limits.toml"',
     "locked table .* does not exist"),
    ("[search]", "[search\n", "not readable TOML"),
    ('margin = "10 %"', 'margin = "10 %"\nunmet = "noise"', "unmet = 'noise' is not a row"),
    ('margin = "10 %"', 'margin = "10 %"\nunmet = "area"', "must be one of"),
    ('margin = "10 %"', 'margin = "10 %"\nunmet = "vout_mc"', "must be one of"),
    ('margin = "10 %"', 'margin = "10 %"\nunmet = "leakage"', "must be one of"),
    ('margin = "10 %"', 'margin = "10 %"\nunmet = "startup"', "must be one of"),
    ('margin = "10 %"', 'margin = "0.9 %"', "margin.*must be 1 % or more"),
    ('c_out = "10 pF"', 'c_out = "5 fF"', "operating.c_out is under"),
    ('c_stage = ["0.5 pF", "10 pF"]', 'c_stage = ["1 fF", "10 pF"]', "search.c_stage starts under"),
    ('limits = "signoff/pump_2ua.limits.toml"', 'limits = "signoff"', "is a folder"),
    ('margin = "10 %"', 'margin = "10 %"\nunmet = ["vout"]', "is not a row"),
])
def test_bad_spec_refused(tmp_path, old, new, message):
    print(f"refused: {message}")
    path = edited(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=message) as caught:
        spec.load(path)
    assert str(path) in str(caught.value)


def test_missing_file_refused(tmp_path):
    print("a spec file that isn't there is refused")
    with pytest.raises(spec.SpecError, match="no such file"):
        spec.load(tmp_path / "tag_none.toml")


def test_clock_range_reads(tmp_path):
    print("a clock left free as a range holds the locked clock")
    path = edited(tmp_path, 'fclk = "10 MHz"', 'fclk = ["5 MHz", "20 MHz"]')
    data = spec.load(path)
    assert data.fclk_free and data.fclk_hz == (pytest.approx(5e6), pytest.approx(20e6))


def test_refused_spec_writes_nothing(tmp_path, capsys):
    print("latvolt size on a garbled spec returns 2 and writes nothing")
    path = edited(tmp_path, 'vin = "0.6 V"', 'vin = "0.6 Q"')
    out = tmp_path / "design"
    assert sizing.main([str(path), "--out", str(out)]) == 2
    assert not out.exists()
    assert "operating.vin" in capsys.readouterr().err


def test_unmet_row_reads(tmp_path):
    print("a binding row named unmet is kept, with its locked limit")
    data = spec.load(edited(tmp_path, 'margin = "10 %"', 'margin = "10 %"\nunmet = "efficiency"'))
    assert data.unmet == "efficiency" and data.limits["efficiency"].value == 12
    assert spec.load(GOOD).unmet is None


def test_chip_held_to_its_own_table(tmp_path):
    print("tag_2ua can't name another table, even one that reads")
    text = (ROOT / "specs/tag_2ua.toml").read_text().replace(
        'limits = "signoff/pump_2ua.limits.toml"', 'limits = "signoff/pump_1ua.limits.toml"')
    path = tmp_path / "tag_2ua.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match="is not tag_2ua's locked table"):
        spec.load(path)


CLAMP = '\n[clamp]\ndevice = "pfet_01v8_hvt"\nstack = 3\nw = "8.24 um"\nl = "3 um"\n'


def with_clamp(tmp_path, old=None, new=None):
    text = CLAMP if old is None else CLAMP.replace(old, new, 1)
    assert old is None or old in CLAMP, old
    path = tmp_path / "tag_good.toml"
    path.write_text(GOOD.read_text() + text)
    return path


def test_clamp_reads(tmp_path):
    print("an output clamp of the clamp table, and a spec without one")
    assert spec.load(GOOD).clamp is None
    clamp = spec.load(with_clamp(tmp_path)).clamp
    assert clamp == {"device": "pfet_01v8_hvt", "stack": 3, "w_um": pytest.approx(8.24),
                     "l_um": 3.0}
    for width in ("3 um", "5 um", "6 um", "10 um"):
        print(f"  a clamp {width} wide is drawn in the table's finger bin")
        assert spec.load(with_clamp(tmp_path, 'w = "8.24 um"', f'w = "{width}"')).clamp


@pytest.mark.parametrize("old, new, message", [
    ('stack = 3\n', "", "missing key clamp.stack"),
    ('l = "3 um"\n', 'l = "3 um"\nnf = 2\n', "unknown key clamp.nf"),
    ('"pfet_01v8_hvt"', '"pfet_01v8_lvt"', "not a device of the clamp table"),
    ('"pfet_01v8_hvt"', "7", "not a device of the clamp table"),
    ("stack = 3", "stack = 1", "whole number from 2 to 8"),
    ("stack = 3", "stack = 9", "whole number from 2 to 8"),
    ("stack = 3", "stack = 3.0", "whole number from 2 to 8"),
    ("stack = 3", "stack = true", "whole number from 2 to 8"),
    ('w = "8.24 um"', 'w = "0.41 um"', "clamp.w is outside 0.42 to 1010 um"),
    ('w = "8.24 um"', 'w = "2.99 um"', "fingers of 2.99 um, outside the 3 to 5 um"),
    ('w = "8.24 um"', 'w = "5.5 um"', "fingers of 2.75 um, outside the 3 to 5 um"),
    ('w = "8.24 um"', 'w = "-1 um"', "clamp.w"),
    ('w = "8.24 um"', 'w = "8.24 V"', "not a unit of"),
    ('l = "3 um"', 'l = "2.9 um"', "not a tabulated length"),
])
def test_bad_clamp_refused(tmp_path, old, new, message):
    print(f"clamp edit {old.strip()!r} -> {new.strip()!r} refused")
    with pytest.raises(spec.SpecError, match=message):
        spec.load(with_clamp(tmp_path, old, new))


def test_clamp_not_a_table_refused(tmp_path):
    print("clamp given as a value")
    path = tmp_path / "tag_good.toml"
    path.write_text(GOOD.read_text().replace('margin = "10 %"\n', 'margin = "10 %"\nclamp = 3\n'))
    with pytest.raises(spec.SpecError, match="clamp must be a table"):
        spec.load(path)
