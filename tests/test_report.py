# Worst-corner report of a signoff run

import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from latvolt import cli, report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/report"
ALL_ROWS = CASES / "pump_2ua_all_rows.csv"
LIMITS = ROOT / "signoff/pump_2ua.limits.toml"
HEADER = "row,where,value,unit,netlist\r\n"


def case_lines():
    """Data lines of the hand case, each with its line ending."""
    with open(ALL_ROWS, newline="") as stream:
        lines = stream.readlines()
    assert lines[0] == HEADER
    return lines[1:]


def written(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(lines), newline="")
    return path


def replaced(lines, old, new):
    """The case lines with exactly one line changed."""
    assert sum(line == old for line in lines) == 1, old
    return [new if line == old else line for line in lines]


def worsts(path, limits=LIMITS):
    return {worst.limit.name: worst for worst in report.report(path, limits)}


def run(capsys, *arguments):
    """Exit code, output and errors of latvolt report, the test's own progress lines kept apart."""
    progress = capsys.readouterr()
    code = report.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    sys.stdout.write(progress.out)
    return code, output.out, output.err


def refused(capsys, path, message, limits=LIMITS):
    """The report exits 2 with a message and prints no table."""
    code, out, err = run(capsys, path, "--limits", limits)
    print(f"  {err.splitlines()[0] if err else '(no message)'}")
    assert code == 2
    assert out == ""
    assert message in err


def test_hand_case_reads():
    print("reading the hand case against the locked pump_2ua limits")
    found = worsts(ALL_ROWS)
    assert list(found) == ["vout", "efficiency", "startup", "ripple", "vout_mc",
                           "efficiency_mc", "startup_mc", "ripple_mc", "area", "vin_min",
                           "leakage"]
    expected = {"vout": (1.7, "ss_cold"), "efficiency": (12.6, "ss_hot"),
                "startup": (82.0, "ss_cold"), "ripple": (30.5, "ff_hot"),
                "vout_mc": (1.78, "tt_room sample 23"), "ripple_mc": (27.25, "tt_room sample 23"),
                "area": (45000.0, "the bounding box of dickson_tag_2ua"),
                "vin_min": (0.43, "ss_cold"), "leakage": (0.62, "ff_hot")}
    for name, (value, where) in expected.items():
        worst = found[name]
        print(f"  {name}: {worst.value.number} at {worst.value.where}")
        assert (worst.value.number, worst.value.where) == (value, where)
        assert worst.passing
    assert found["vout_mc"].count == 40 and found["area"].count == 1
    assert found["vin_min"].sense == "max" and found["vin_min"].limit.stretch


def test_margin_by_hand(tmp_path, capsys):
    print("ripple worst 30.5 mV against a max of 40 mV: margin 9.5 mV, 23.75 %")
    # Both numbers are exact in binary, so they compare with ==.
    worst = worsts(ALL_ROWS)["ripple"]
    assert worst.margin == 9.5
    assert worst.percent == 23.75
    table = tmp_path / "report.csv"
    code, out, _ = run(capsys, ALL_ROWS, "--limits", LIMITS, "--csv", table)
    assert code == 0
    with open(table, newline="") as stream:
        rows = {row["row"]: row for row in csv.DictReader(stream)}
    assert rows["ripple"]["margin"] == "9.5" and rows["ripple"]["margin_pct"] == "23.75"
    assert rows["ripple"]["status"] == "pass" and rows["ripple"]["kind"] == "binding"
    ripple = [line for line in out.splitlines() if line.startswith("ripple ")]
    assert len(ripple) == 1 and "+9.5" in ripple[0] and "+23.75" in ripple[0]
    assert not list(tmp_path.glob("*.tmp"))


@pytest.mark.parametrize("name, value, where", [
    ("vout", 1.7, "ss_cold"),
    ("ripple", 30.5, "ff_hot"),
    ("vin_min", 0.43, "ss_cold"),
    ("vout_mc", 1.78, "tt_room sample 23"),
])
def test_order_gives_the_same_worst(tmp_path, name, value, where):
    print(f"{name}: the case forwards and backwards")
    lines = case_lines()
    forwards = worsts(written(tmp_path, lines, "forwards.csv"))[name]
    backwards = worsts(written(tmp_path, lines[::-1], "backwards.csv"))[name]
    print(f"  forwards {forwards.value.where}, backwards {backwards.value.where}")
    assert (forwards.value.number, forwards.value.where) == (value, where)
    assert (backwards.value.number, backwards.value.where) == (value, where)
    assert forwards.margin == backwards.margin


@pytest.mark.parametrize("name, old, tied", [
    ("vout", "vout,ff_room,1.97,V,schematic\r\n", "vout,ff_room,1.7,V,schematic\r\n"),
    ("ripple", "ripple,ss_cold,19.5,mV,schematic\r\n", "ripple,ss_cold,30.5,mV,schematic\r\n"),
    ("vin_min", "vin_min,tt_room,0.4,V,schematic\r\n", "vin_min,tt_room,0.43,V,schematic\r\n"),
])
def test_tied_corners_in_both_orders(tmp_path, name, old, tied):
    print(f"{name}: two corners share the worst value")
    lines = replaced(case_lines(), old, tied)
    forwards = worsts(written(tmp_path, lines, "forwards.csv"))[name]
    backwards = worsts(written(tmp_path, lines[::-1], "backwards.csv"))[name]
    print(f"  forwards {forwards.value.where}, backwards {backwards.value.where}")
    assert forwards.value.where == backwards.value.where
    assert forwards.value.number == backwards.value.number


@pytest.mark.parametrize("name, unit, low, high, worst", [
    ("vout", "V", 1.65, 1.9, 1.65),
    ("efficiency", "%", 12.001, 12.002, 12.001),
    ("ripple", "mV", 25.0, 39.0, 39.0),
    ("vin_min", "V", 0.41, 0.44, 0.44),
])
def test_unequal_values_either_first(tmp_path, name, unit, low, high, worst):
    print(f"{name}: {low} and {high}, worst {worst}, in both orders")
    lines = [line for line in case_lines() if not line.startswith(f"{name},")]
    pair = [f"{name},tt_room,{low!r},{unit},schematic\r\n",
            f"{name},ss_cold,{high!r},{unit},schematic\r\n"]
    for order in (pair, pair[::-1]):
        found = worsts(written(tmp_path, lines + order))[name]
        assert found.value.number == worst
        assert found.count == 2


@pytest.mark.parametrize("name, old, value, passing", [
    ("vout", "vout,ss_cold,1.7,V,schematic\r\n", math.nextafter(1.6, 0), False),
    ("vout", "vout,ss_cold,1.7,V,schematic\r\n", 1.6, True),
    ("vout", "vout,ss_cold,1.7,V,schematic\r\n", math.nextafter(1.6, 2), True),
    ("ripple", "ripple,ff_hot,30.5,mV,schematic\r\n", math.nextafter(40.0, 50), False),
    ("ripple", "ripple,ff_hot,30.5,mV,schematic\r\n", 40.0, True),
    ("ripple", "ripple,ff_hot,30.5,mV,schematic\r\n", math.nextafter(40.0, 0), True),
    ("vout_mc", "vout_mc,tt_room sample 23,1.78,V,schematic\r\n", 1.599999, False),
    ("vin_min", "vin_min,ss_cold,0.43,V,schematic\r\n", 0.450001, False),
])
def test_limit_edges(tmp_path, capsys, name, old, value, passing):
    print(f"{name} = {value!r}: {'passes' if passing else 'fails'}")
    unit = old.split(",")[3]
    place = old.split(",")[1]
    lines = replaced(case_lines(), old, f"{name},{place},{value!r},{unit},schematic\r\n")
    path = written(tmp_path, lines)
    worst = worsts(path)[name]
    assert worst.value.number == value
    assert worst.passing == passing
    assert (worst.margin >= 0) == passing
    code, out, _ = run(capsys, path, "--limits", LIMITS)
    line = next(line for line in out.splitlines() if line.startswith(f"{name} "))
    assert line.endswith("pass" if passing else "fail")
    stretch = report.read_limits(LIMITS)[name].stretch
    assert code == (0 if passing or stretch else 1)
    if not passing and not stretch:
        assert f"failing: {name}" in out


def test_two_sided_row_edges(tmp_path):
    print("a row with min and max, just past and just inside each side")
    limits = tmp_path / "two.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n\n'
                      '[[spec]]\nname = "bias"\nfigure = "dc.bias_ua"\nmin = 1.0\nmax = 3.0\n'
                      'unit = "uA"\n')
    for value, passing in ((math.nextafter(1.0, 0), False), (1.0, True),
                           (math.nextafter(3.0, 4), False), (3.0, True), (2.0, True)):
        path = written(tmp_path, [f"bias,tt,2.0,uA,layout\r\n", f"bias,ss,{value!r},uA,layout\r\n"])
        worst = worsts(path, limits)["bias"]
        print(f"  {value!r}: worst {worst.value.number} on the {worst.sense} side, "
              f"{'pass' if worst.passing else 'fail'}")
        assert worst.passing == passing
        if value != 2.0:
            assert worst.value.number == value


def test_zero_limit_has_no_percent(tmp_path, capsys):
    print("a max of zero gives a margin and no percent")
    limits = tmp_path / "zero.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n\n'
                      '[[spec]]\nname = "errors"\nfigure = "read.bit_errors"\nmax = 0\n'
                      'unit = "bits"\n')
    path = written(tmp_path, ["errors,tt,0.0,bits,layout\r\n"])
    worst = worsts(path, limits)["errors"]
    assert worst.passing and worst.margin == 0 and worst.percent is None
    code, out, _ = run(capsys, path, "--limits", limits)
    assert code == 0 and "errors" in out


def test_missing_file_fails(tmp_path, capsys):
    print("a values file that does not exist")
    refused(capsys, tmp_path / "values.csv", "no such file")
    refused(capsys, tmp_path, "is a folder")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("\r\n\r\n", "is empty"),
    (HEADER, "no values"),
    ("row,where,value,unit\r\nvout,tt_room,1.8,V\r\n", "wrong columns"),
    ("row,corner,value,unit,netlist\r\nvout,tt_room,1.8,V,schematic\r\n", "wrong columns"),
    (HEADER + "vout,tt_room,1.8,V\r\n", "line 2 has 4 fields"),
    (HEADER + "vout,tt_room,1.8,V,schematic,extra\r\n", "line 2 has 6 fields"),
    (HEADER + "vout,tt_room,abc,V,schematic\r\n", "'abc' of row vout is not a number"),
    (HEADER + "vout,tt_room,nan,V,schematic\r\n", "is not a number"),
    (HEADER + "vout,tt_room,inf,V,schematic\r\n", "is not a number"),
    (HEADER + "vout,tt_room,1e999,V,schematic\r\n", "is not a number"),
    (HEADER + "vout,tt_room,,V,schematic\r\n", "is not a number"),
    (HEADER + "vout,tt_room,1.8 V,V,schematic\r\n", "is not a number"),
    (HEADER + "vout,tt_room,1_8,V,schematic\r\n", "is not a number"),
    (HEADER + 'vout,"tt_room,1.8,V,schematic\r\n', "can't be parsed"),
    (HEADER + "vout,tt_room,1.8,V,schematic\r\n\r\nvout,ss_cold,1.7,V,schematic\r\n",
     "line 3 has 0 fields"),
    (HEADER + "vout,tt_room\x00,1.8,V,schematic\r\n", "control character"),
    (HEADER + "vout,tt_room,1.8,V,extracted\r\n", "netlist 'extracted'"),
    (HEADER + ",tt_room,1.8,V,schematic\r\n", "empty row"),
])
def test_garbled_file_fails(tmp_path, capsys, text, message):
    print(f"garbled: {text[len(HEADER):]!r}" if text.startswith(HEADER) else f"garbled: {text!r}")
    path = tmp_path / "values.csv"
    path.write_text(text, newline="")
    refused(capsys, path, message)


def test_garbled_line_among_good_ones_fails(tmp_path, capsys):
    print("one bad value in the middle of the hand case")
    lines = replaced(case_lines(), "ripple,ff_hot,30.5,mV,schematic\r\n",
                     "ripple,ff_hot,30.5mV,mV,schematic\r\n")
    refused(capsys, written(tmp_path, lines), "value '30.5mV' of row ripple is not a number")


def test_binary_file_fails(tmp_path, capsys):
    print("a values file that is not text")
    path = tmp_path / "values.csv"
    path.write_bytes(b"\xff\xfe\x00row")
    refused(capsys, path, "not UTF-8")


@pytest.mark.parametrize("name", ["area", "vout_mc", "leakage"])
def test_missing_row_fails(tmp_path, capsys, name):
    print(f"the case without its {name} lines")
    lines = [line for line in case_lines() if not line.startswith(f"{name},")]
    refused(capsys, written(tmp_path, lines), f"lacks the row {name} that")


def test_missing_rows_named(tmp_path, capsys):
    print("the case without area and vin_min")
    lines = [line for line in case_lines() if not line.startswith(("area,", "vin_min,"))]
    refused(capsys, written(tmp_path, lines), "lacks the rows area, vin_min that")


def test_unknown_row_and_unit_fail(tmp_path, capsys):
    print("a row the limits do not name, and a row in another unit")
    refused(capsys, written(tmp_path, case_lines() + ["noise,tt_room,1.0,mV,schematic\r\n"]),
            "row noise is not in")
    lines = replaced(case_lines(), "ripple,ff_hot,30.5,mV,schematic\r\n",
                     "ripple,ff_hot,0.0305,V,schematic\r\n")
    refused(capsys, written(tmp_path, lines), "row ripple is in 'V', the limits give 'mV'")


def test_sample_count_checked(tmp_path, capsys):
    print("a samples row with one sample short, and one with no sample in its place")
    lines = [line for line in case_lines() if not line.startswith("ripple_mc,tt_room sample 7,")]
    refused(capsys, written(tmp_path, lines), "row ripple_mc holds 39 samples at tt_room")
    lines = replaced(case_lines(), "vout_mc,tt_room sample 23,1.78,V,schematic\r\n",
                     "vout_mc,tt_room,1.78,V,schematic\r\n")
    refused(capsys, written(tmp_path, lines), "row vout_mc takes samples")


def test_stretch_rows_marked_and_not_gating(tmp_path, capsys):
    print("stretch rows are printed as stretch, and a failing one leaves the exit at 0")
    lines = replaced(case_lines(), "leakage,ff_hot,0.62,nA,schematic\r\n",
                     "leakage,ff_hot,1.5,nA,schematic\r\n")
    code, out, _ = run(capsys, written(tmp_path, lines), "--limits", LIMITS)
    rows = {line.split()[0]: line.split() for line in out.splitlines()[2:13]}
    assert rows["vin_min"][1] == "stretch" and rows["leakage"][1] == "stretch"
    assert rows["leakage"][-1] == "fail" and rows["vout"][1] == "binding"
    assert code == 0
    assert "9 of 9 binding rows pass, 2 stretch rows shown" in out


def test_bad_input_writes_no_csv(tmp_path, capsys):
    print("a garbled file leaves the CSV output alone")
    table = tmp_path / "report.csv"
    table.write_text("earlier report\n")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "vout,tt_room,abc,V,schematic\r\n", newline="")
    code, out, _ = run(capsys, path, "--limits", LIMITS, "--csv", table)
    assert code == 2 and out == ""
    assert table.read_text() == "earlier report\n"
    assert not list(tmp_path.glob("*.tmp"))
    code, out, err = run(capsys, ALL_ROWS, "--limits", LIMITS, "--csv", ALL_ROWS)
    assert code == 2 and out == "" and "would overwrite" in err


def test_bad_limits_fail(tmp_path, capsys):
    print("a limits file that is missing, or has a row without min or max")
    refused(capsys, ALL_ROWS, "does not exist", limits=tmp_path / "none.limits.toml")
    limits = tmp_path / "open.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n\n'
                      '[[spec]]\nname = "vout"\nfigure = "startup.vout_v"\nunit = "V"\n'
                      'stretch = true\n')
    refused(capsys, ALL_ROWS, "neither min nor max", limits=limits)


def test_default_limits_from_run_folder(tmp_path, capsys):
    print("build/signoff/pump_2ua/spec/values.csv takes signoff/pump_2ua.limits.toml")
    folder = tmp_path / "build/signoff/pump_2ua/spec"
    folder.mkdir(parents=True)
    path = written(folder, case_lines())
    code, out, _ = run(capsys, path)
    assert code == 0 and str(LIMITS) in out
    sim = tmp_path / "build/signoff/pump_2ua.sim.startup/spec"
    sim.mkdir(parents=True)
    assert report.default_limits(written(sim, case_lines())) == LIMITS
    code, _, err = run(capsys, written(tmp_path, case_lines()))
    assert code == 2 and "give --limits" in err


def test_command_line_wiring(capsys):
    print("latvolt report through the command table and python -m latvolt")
    assert cli.main(["report", str(ALL_ROWS), "--limits", str(LIMITS)]) == 0
    assert "ripple" in capsys.readouterr().out
    done = subprocess.run([sys.executable, "-m", "latvolt", "report", str(ALL_ROWS),
                           "--limits", str(LIMITS)], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].split() == [
        "Row", "Kind", "Sense", "Limit", "Unit", "Worst", "Where", "Netlist", "Margin",
        "Margin", "%", "Values", "Status"]

