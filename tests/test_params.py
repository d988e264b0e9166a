# Cell parameter file

import subprocess
import sys
from pathlib import Path

import pytest

from latvolt import params

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests/cases/params_good.toml"


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "params.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_good_file_reads():
    print("reading the committed parameter file")
    data = params.load(ROOT / "cells/params.toml")
    assert data["dickson_ref"]["stages"] == 8
    assert isinstance(data["pump_diode"]["w"], float)


@pytest.mark.parametrize("old, new, message", [
    ("w = 10.0       # um\n", "", "missing key pump_diode.w"),
    ("[pump_cap]\nc_pf = 1.0\n", "", "missing cell [pump_cap]"),
    ("c_pf = 1.0\n", "c_pf = 1.0\nc_nf = 2.0\n", "unknown key pump_cap.c_nf"),
    ("[pump_cap]", "[pump_res]\nr = 1.0\n[pump_cap]", "unknown cell [pump_res]"),
    ("l = 0.5        # um", "l = 0.149", "pump_diode.l = 0.149 is outside"),
    ("l = 0.5        # um", "l = 4.001", "pump_diode.l = 4.001 is outside"),
    ("stages = 8", "stages = 17", "dickson_ref.stages = 17 is outside"),
    ("stages = 8", "stages = 8.5", "must be a whole number"),
    ("c_pf = 1.0", 'c_pf = "1 pF"', "must be a number"),
    ("c_pf = 1.0", "c_pf = -1.0", "is outside"),
    ("stages = 8", "stages = 8 8", "not readable TOML"),
])
def test_bad_file_refused(tmp_path, old, new, message):
    print(f"expecting: {message}")
    path = edited(tmp_path, old, new)
    with pytest.raises(params.ParamError, match=message.replace("[", r"\[").replace("]", r"\]")):
        params.load(path)


def test_limits_just_inside(tmp_path):
    print("lengths at both ends of the range are accepted")
    for value in ("0.15", "4.0"):
        assert params.load(edited(tmp_path, "l = 0.5        # um", f"l = {value}"))


def test_missing_and_garbled_file(tmp_path):
    print("a missing and a garbled file are refused")
    with pytest.raises(params.ParamError, match="no such file"):
        params.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_bytes(b"\x00\xff[pump\x9c")
    with pytest.raises(params.ParamError, match="not readable"):
        params.load(garbled)


def test_bad_file_writes_nothing(tmp_path):
    print("the schematic writer and the layout build write nothing on a bad file")
    bad = edited(tmp_path, "stages = 8", "stages = 0")
    out = tmp_path / "out"
    out.mkdir()
    for module in ("latvolt.schematic", "latvolt.layout"):
        result = subprocess.run([sys.executable, "-m", module, "--params", str(bad),
                                 "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0
        assert "dickson_ref.stages = 0 is outside" in result.stderr
    assert list(out.iterdir()) == []
