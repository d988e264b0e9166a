# Optimiser's pick on the schematic beside the model

import importlib.util
import math
from pathlib import Path

import pytest

from latvolt import report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/pick_schematic"

spec = importlib.util.spec_from_file_location("pick_schematic",
                                              ROOT / "studies/pick_schematic/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

CORNERS = ["tt_room", "fs_cold"]


def test_error_sense_both_orders():
    print("model 2.0 V against schematic 1.6 V, and the reverse")
    model = {"tt_room": {"vout": 2.0, "efficiency": 10.0, "startup": 60.0, "ripple": 12.0},
             "fs_cold": {"vout": 1.6, "efficiency": 8.0, "startup": 90.0, "ripple": 15.0}}
    schematic = {"tt_room": {"vout": 1.6, "efficiency": 12.5, "startup": 50.0, "ripple": 12.0},
                 "fs_cold": {"vout": 2.0, "efficiency": 6.4, "startup": 100.0, "ripple": 10.0}}
    lines = {line["corner"]: line for line in study.compare(model, schematic)}

    # Model less schematic over schematic, by hand
    assert lines["tt_room"]["vout_error_pct"] == pytest.approx(25.0)
    assert lines["fs_cold"]["vout_error_pct"] == pytest.approx(-20.0)
    assert lines["tt_room"]["efficiency_error_pct"] == pytest.approx(-20.0)
    assert lines["fs_cold"]["efficiency_error_pct"] == pytest.approx(25.0)
    assert lines["tt_room"]["startup_error_pct"] == pytest.approx(20.0)
    assert lines["fs_cold"]["ripple_error_pct"] == pytest.approx(50.0)
    assert lines["tt_room"]["vout_model"] == 2.0 and lines["tt_room"]["vout_schematic"] == 1.6


def test_zero_schematic_figure_has_no_error():
    model = {"tt_room": {"vout": 1.0, "efficiency": 1.0, "startup": 1.0, "ripple": 1.0}}
    schematic = {"tt_room": {"vout": 0.0, "efficiency": 1.0, "startup": 1.0, "ripple": 1.0}}
    assert math.isnan(study.compare(model, schematic)[0]["vout_error_pct"])


def test_case_files_read():
    print("the two-corner case files")
    model = study.model_figures(CASES / "sizing.toml", CORNERS)
    schematic = study.schematic_figures(CASES / "values.csv", CORNERS)
    assert model["fs_cold"] == {"vout": 1.8, "efficiency": 7.0, "startup": 70.0, "ripple": 14.0}
    assert schematic["fs_cold"] == {"vout": 1.75, "efficiency": 7.5, "startup": 77.0,
                                    "ripple": 14.5}

    # The low-capacitance corner and the samples are left out
    assert model["tt_room"]["vout"] == 3.4
    assert schematic["tt_room"]["vout"] == 3.7


def values_without(tmp_path, predicate, extra=""):
    lines = (CASES / "values.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in lines if not predicate(line)) + extra)
    return path


def test_missing_row_at_a_corner_fails(tmp_path):
    path = values_without(tmp_path, lambda line: line.startswith("ripple,fs_cold,"))
    with pytest.raises(study.StudyError, match="no ripple at fs_cold"):
        study.schematic_figures(path, CORNERS)


def test_duplicate_and_layout_lines_fail(tmp_path):
    path = values_without(tmp_path, lambda line: False, "vout,tt_room,3.6,V,schematic\n")
    with pytest.raises(study.StudyError, match="given twice"):
        study.schematic_figures(path, CORNERS)
    path = values_without(tmp_path, lambda line: line.startswith("vout,tt_room,"),
                          "vout,tt_room,3.6,V,layout\n")
    with pytest.raises(study.StudyError, match="layout netlist"):
        study.schematic_figures(path, CORNERS)


def test_garbled_values_fail(tmp_path):
    path = values_without(tmp_path, lambda line: False, "vout,ss_cold,1.7V,V,schematic\n")
    with pytest.raises(report.ReportError, match="not a number"):
        study.schematic_figures(path, CORNERS)
    with pytest.raises(report.ReportError, match="no such file"):
        study.schematic_figures(tmp_path / "absent.csv", CORNERS)


def test_model_without_corner_or_number_fails(tmp_path):
    text = (CASES / "sizing.toml").read_text()
    with pytest.raises(study.StudyError, match='no \\[corner."ss_cold/typical"\\]'):
        study.model_figures(CASES / "sizing.toml", CORNERS + ["ss_cold"])
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace("t90_us = 70.0", 't90_us = "slow"'))
    with pytest.raises(study.StudyError, match="t90_us = 'slow' is not a number"):
        study.model_figures(path, CORNERS)
    path.write_text(text.replace("[corner", "[[corner"))
    with pytest.raises(study.StudyError, match="can't be read"):
        study.model_figures(path, CORNERS)


def test_command_writes_nothing_on_bad_input(tmp_path, capsys):
    before = {path: path.read_bytes() for path in study.HERE.glob("*.csv")}
    assert study.main(["tag_2ua", str(tmp_path / "absent.csv")]) == 2
    assert "no such file" in capsys.readouterr().err
    assert {path: path.read_bytes() for path in study.HERE.glob("*.csv")} == before
