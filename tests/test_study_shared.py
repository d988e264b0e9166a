"""Shared steps of the pump and chain studies."""

import argparse
import hashlib
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from latvolt import chain
from studies import chain_studies, pump_decks

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pump_2ua.limits.toml"
STARTUP_BODY = ROOT / "benches" / "pump_startup.sp"

DIVIDER = ["* divider", "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k", ".options num_threads=1",
           ".control", "set num_threads=1", "op", "let vb = v(b)", 'echo "vb = $&vb"']


def divider(*extra):
    return "\n".join(DIVIDER + list(extra) + [".endc", ".end", ""])


# Log lines that void a pump run

@pytest.mark.parametrize("line", [
    "Error: unknown model", "  fatal: no memory", "doAnalyses: TRAN:  Timestep too small",
    "simulation(s) aborted", "ngspice: interrupted due to error",
    "foo: no such command available in ngspice", "undefined parameter [vdd]",
    "unable to open file"])
def test_voiding_lines(line):
    print(f"voiding: {line!r}")
    assert pump_decks.ERRORS.search(line)


@pytest.mark.parametrize("line", [
    "error_pct = 3", "vinmin: VOUT falls through 1 V on the ramp",
    "settling: geometric limit of the window steps", "Note: No compatibility mode selected!"])
def test_ordinary_lines(line):
    print(f"ordinary: {line!r}")
    assert not pump_decks.ERRORS.search(line)


# Corners, bodies and decks

def test_corner_settings():
    print("fs_cold from the locked limits table")
    corner = pump_decks.corner_settings(LIMITS, "fs_cold")
    assert corner["name"] == "fs_cold" and "process" in corner and "params" in corner


def test_unknown_corner_fails():
    print("a corner that the table does not hold")
    with pytest.raises(pump_decks.StudyError, match="no corner 'fs_warm'"):
        pump_decks.corner_settings(LIMITS, "fs_warm")


def test_missing_or_garbled_limits_fail(tmp_path):
    print("missing and garbled limits tables")
    with pytest.raises(FileNotFoundError):
        pump_decks.corner_settings(tmp_path / "none.toml", "fs_cold")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = fs_cold\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        pump_decks.corner_settings(garbled, "fs_cold")


def test_waveform_body():
    print("start-up body cut to 40 us with the waveform written")
    body = pump_decks.waveform_body(STARTUP_BODY, 40e-6)
    assert body.count(".control") == 1 and "tran 50n 40u" in body
    assert f"wrdata {pump_decks.WAVEFORM} v(vout)" in body
    assert "tran 50n 150u" not in body and "meas tran" not in body


@pytest.mark.parametrize("blocks", [0, 2])
def test_waveform_body_needs_one_control_block(tmp_path, blocks):
    print(f"bench body with {blocks} control blocks")
    path = tmp_path / "body.sp"
    path.write_text("Vvin VIN 0 1\n" + ".control\ntran 1n 1u\n.endc\n" * blocks)
    with pytest.raises(pump_decks.StudyError, match="expected one .control block"):
        pump_decks.waveform_body(path, 40e-6)


def test_deck_lines(tmp_path):
    print("deck of a stand-in corner")
    corner = {"name": "xx_test", "process": "tt", "temp": -20, "params": {"iload": 2e-6}}
    text = pump_decks.deck("dickson_tag_2ua at xx_test", tmp_path / "cell.spice", "tag_2ua",
                           corner, "0.6", ".include \"body.sp\"")
    lines = text.splitlines()
    assert lines[0] == "* dickson_tag_2ua at xx_test"
    assert lines[1].startswith('.lib "') and lines[1].endswith('sky130.lib.spice" tt')
    assert lines[2:] == [".temp -20", ".param vdd=0.6 iload=2e-06",
                         f'.include "{tmp_path / "cell.spice"}"',
                         "Xdut VIN CLK VOUT 0 dickson_tag_2ua", '.include "body.sp"', ".end"]


# Pump cell

def test_pump_cell(tmp_path):
    print("tag_2ua cell from its sizing")
    path, digest = pump_decks.pump_cell(ROOT / "design" / "tag_2ua" / "sizing.toml", "tag_2ua",
                                        tmp_path)
    text = path.read_text()
    assert ".subckt dickson_tag_2ua VIN CLK VOUT VSS" in text and ".ends" in text
    assert not any(line.strip() == ".end" for line in text.splitlines())
    devices = "".join(line + "\n" for line in text.splitlines() if not line.startswith("**"))
    assert digest == hashlib.sha256(devices.encode()).hexdigest()[:12]


def test_pump_cell_without_sizing_fails(tmp_path):
    print("pump cell from a sizing that is not there")
    with pytest.raises(subprocess.CalledProcessError):
        pump_decks.pump_cell(tmp_path / "sizing.toml", "tag_2ua", tmp_path / "cell")


# ngspice runs

def test_run_gives_log_and_cpu(tmp_path):
    print("divider in ngspice")
    (tmp_path / pump_decks.WAVEFORM).write_text("stale\n")
    log, cpu = pump_decks.run(tmp_path, divider())
    assert "vb = 0.5" in log and cpu >= 0
    assert (tmp_path / ".spiceinit").is_file()
    assert not (tmp_path / pump_decks.WAVEFORM).exists()


def test_run_with_error_line_fails(tmp_path):
    print("divider with an unknown command, which ngspice reports and exits 0")
    with pytest.raises(pump_decks.StudyError, match="no such command"):
        pump_decks.run(tmp_path, divider("foo_command"))


def test_run_with_missing_include_fails(tmp_path):
    print("divider that includes a missing file")
    with pytest.raises(pump_decks.StudyError):
        pump_decks.run(tmp_path, divider().replace("R2 b 0 1k", '.include "none.sp"'))


# Chain study options

def test_options():
    print("--jobs and --only")
    parser = argparse.ArgumentParser()
    chain_studies.add_options(parser, 3)
    assert vars(parser.parse_args([])) == {"jobs": 3, "only": None}
    assert vars(parser.parse_args(["--jobs", "2", "--only", "a"])) == {"jobs": 2, "only": "a"}


@pytest.mark.parametrize("jobs", [1, 3])
def test_jobs_in_range(monkeypatch, jobs):
    print(f"{jobs} jobs of 3")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "kit"))
    chain_studies.check_jobs(jobs, 3)


@pytest.mark.parametrize("jobs", [0, 4])
def test_jobs_out_of_range(jobs):
    print(f"{jobs} jobs of 3")
    with pytest.raises(SystemExit, match=f"--jobs {jobs} must be 1 to 3"):
        chain_studies.check_jobs(jobs, 3)


def test_jobs_without_kit(monkeypatch):
    print("PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        chain_studies.check_jobs(1, 3)


def test_only():
    print("--only a known and an unknown case")
    table = {"first": {}, "second": {}}
    chain_studies.check_only(None, table)
    chain_studies.check_only("second", table)
    with pytest.raises(SystemExit, match="no case 'third'; the cases are first, second"):
        chain_studies.check_only("third", table)


# Chain study decks, runs and results

def test_write_decks():
    print("decks of every case, then of one")
    table = {"first": {"value": 1}, "second": {"value": 2}}
    assert chain_studies.write_decks(table, None, lambda settings: f"deck {settings['value']}") \
        == {"first": "deck 1", "second": "deck 2"}
    assert chain_studies.write_decks(table, "second", lambda settings: "deck") == {"second": "deck"}


def test_write_decks_refused():
    print("a deck that chain.deck refuses")

    def refused(settings):
        raise chain.ChainError("edge does not fit")

    with pytest.raises(SystemExit, match="edge does not fit"):
        chain_studies.write_decks({"first": {}}, None, refused)


def test_result_columns():
    print("columns of a two-stage table")
    assert chain_studies.result_columns(["case"], ["vout_v"], 2) == \
        ["case", "vout_v", "n1_mean_v", "n2_mean_v", "cpu_s", "warnings"]


def stand_in_runs(failing=()):
    def run_cases(decks, build, jobs):
        results = {name: {"vout_v": 1.0 + index, "settled_reason": None, "warnings": []}
                   for index, name in enumerate(decks) if name not in failing}
        return results, {name: "ngspice exit 1" for name in failing}
    return run_cases


def test_run_and_write(monkeypatch, tmp_path, capsys):
    print("two cases run out of table order, written in it")
    monkeypatch.setattr(chain, "run_cases", stand_in_runs())
    table = {"first": {"corner": "tt_room"}, "second": {"corner": "fs_cold"}}
    results = tmp_path / "results.csv"
    columns = ["case", "junction", "corner", "vout_v", "warnings"]
    rows = chain_studies.run_and_write({"second": "", "first": ""}, tmp_path, 1, results,
                                       columns, table, {"junction": "kit_split"})
    assert [row["case"] for row in rows] == ["first", "second"]
    assert results.read_text().splitlines() == [
        "case,junction,corner,vout_v,warnings", "first,kit_split,tt_room,2,",
        "second,kit_split,fs_cold,1,"]
    assert f"wrote {results}" in capsys.readouterr().out


def test_failed_run_leaves_results(monkeypatch, tmp_path):
    print("one failed run of two: the table is left as it was")
    monkeypatch.setattr(chain, "run_cases", stand_in_runs(failing=("second",)))
    results = tmp_path / "results.csv"
    results.write_text("as it was\n")
    with pytest.raises(SystemExit, match="1 of 2 runs failed, results.csv left as it was: second"):
        chain_studies.run_and_write({"first": "", "second": ""}, tmp_path, 1, results, ["case"],
                                    {"first": {}, "second": {}})
    assert results.read_text() == "as it was\n"


def test_notes(capsys):
    print("notes under a row")
    capsys.readouterr()
    chain_studies.print_notes({"settled_reason": "", "warnings": ""}, 4)
    chain_studies.print_notes({"settled_reason": "steps grow", "warnings": "trouble"}, 4)
    assert capsys.readouterr().out == "     not settled: steps grow\n     ngspice: trouble\n"


# Reports

def write_runs(path, count):
    path.write_text("case,vout_v\n" + "".join(f"n{k},1.0\n" for k in range(count)))
    return path


def test_read_runs(tmp_path):
    print("a results file of three runs")
    assert len(chain_studies.read_runs(write_runs(tmp_path / "runs.csv", 3), 3, "run.py")) == 3


@pytest.mark.parametrize("count", [2, 4])
def test_read_runs_wrong_count(tmp_path, count):
    print(f"{count} runs where 3 are expected")
    with pytest.raises(SystemExit, match=f"report: .* has {count} runs, expected 3"):
        chain_studies.read_runs(write_runs(tmp_path / "runs.csv", count), 3, "run.py")


def test_read_runs_missing(tmp_path):
    print("no results file")
    with pytest.raises(SystemExit, match="report: no .*; run studies/x/run.py first"):
        chain_studies.read_runs(tmp_path / "none.csv", 3, "studies/x/run.py")


def test_error():
    print("model error over ngspice, both ways round")
    assert chain_studies.error(1.1, 1.0) == pytest.approx(10.0)
    assert chain_studies.error(1.0, 1.1) == pytest.approx(-100 / 11)


@pytest.mark.parametrize("order", [1, -1])
def test_misses(capsys, order):
    print(f"tt_room points around the 15 % limit, order {order}")
    capsys.readouterr()
    table = [{"case": "at", "corner": "tt_room", "error_model_pct": 15.0},
             {"case": "over", "corner": "tt_room", "error_model_pct": 15.001},
             {"case": "under", "corner": "tt_room", "error_model_pct": -15.001},
             {"case": "cold", "corner": "fs_cold", "error_model_pct": 50.0}][::order]
    misses = chain_studies.report_misses(table, 15.0)
    assert sorted(line["case"] for line in misses) == ["over", "under"]
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "report: 2 tt_room points miss by more than 15 %"
    assert sorted(out[1:]) == ["  over: +15.0 %", "  under: -15.0 %"]
