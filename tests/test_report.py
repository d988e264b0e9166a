# Worst-corner report of a signoff run

import csv
import hashlib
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
FIXTURES = ROOT / "tests/fixtures/report"

# Worst of every row of the two real runs, read from the files by sorting each row's lines
REAL_RUNS = {
    "pump_2ua": {
        "sha256": "255c6c0dfe352b100c68bfdf2efe59dbb399e1892e9eca232ea1fad6bbaf4774",
        "failing": "efficiency, area",
        "worst": {
            "vout": (1.74628, "ss_cold", "pass"),
            "efficiency": (7.4821, "fs_cold", "fail"),
            "startup": (98.9446, "sf_cold", "pass"),
            "ripple": (14.4909, "ss_cold", "pass"),
            "vout_mc": (3.69721, "tt_room sample 14", "pass"),
            "efficiency_mc": (14.8992, "tt_room sample 22", "pass"),
            "startup_mc": (52.5109, "tt_room sample 27", "pass"),
            "ripple_mc": (12.3788, "tt_room sample 36", "pass"),
            "area": (None, None, "no value"),
            "vin_min": (0.584098, "ss_cold", "fail"),
            "leakage": (0.551789, "sf_hot", "pass"),
        },
    },
    "pump_1ua": {
        "sha256": "53a67980edbb04580f13e8de0385b9fd424e50313c7c1defac86a293eb12ef0f",
        "failing": "efficiency, startup, area",
        "worst": {
            "vout": (1.91991, "fs_cold", "pass"),
            "efficiency": (7.75449, "fs_hot", "fail"),
            "startup": (103.728, "sf_cold", "fail"),
            "ripple": (10.4604, "sf_cold", "pass"),
            "vout_mc": (3.55843, "tt_room sample 16", "pass"),
            "efficiency_mc": (14.6013, "tt_room sample 33", "pass"),
            "startup_mc": (56.7896, "tt_room sample 19", "pass"),
            "ripple_mc": (6.74531, "tt_room sample 36", "pass"),
            "area": (None, None, "no value"),
            "vin_min": (0.572903, "ss_cold", "fail"),
            "leakage": (0.353296, "sf_hot", "pass"),
        },
    },
}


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


def printed(out, name):
    """The table line of one row."""
    lines = [line for line in out.splitlines() if line.startswith(f"{name} ")]
    assert len(lines) == 1, out
    return lines[0]


def csv_rows(path):
    with open(path, newline="") as stream:
        return {row["row"]: row for row in csv.DictReader(stream)}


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


@pytest.mark.parametrize("name, old, value, margin, percent", [
    # efficiency, min 12 %: (12.75 - 12) / 12 and (9 - 12) / 12
    ("efficiency", "efficiency,ss_hot,12.6,%,schematic\r\n", 12.75, 0.75, 6.25),
    ("efficiency", "efficiency,ss_hot,12.6,%,schematic\r\n", 9.0, -3.0, -25.0),
    # startup, max 100 us: (100 - 82) / 100 and (100 - 120) / 100
    ("startup", "startup,ss_cold,82.0,us,schematic\r\n", 82.0, 18.0, 18.0),
    ("startup", "startup,ss_cold,82.0,us,schematic\r\n", 120.0, -20.0, -20.0),
    # ripple, max 40 mV: (40 - 50) / 40
    ("ripple", "ripple,ff_hot,30.5,mV,schematic\r\n", 50.0, -10.0, -25.0),
])
def test_percent_by_hand(tmp_path, capsys, name, old, value, margin, percent):
    print(f"{name} worst {value!r}: margin {margin!r}, {percent!r} % of the limit")
    # Every number is exact in binary, so they compare with ==.
    place, unit = old.split(",")[1], old.split(",")[3]
    lines = replaced(case_lines(), old, f"{name},{place},{value!r},{unit},schematic\r\n")
    path = written(tmp_path, lines)
    worst = worsts(path)[name]
    assert worst.value.number == value
    assert worst.margin == margin
    assert worst.percent == percent
    table = tmp_path / "report.csv"
    code, out, _ = run(capsys, path, "--limits", LIMITS, "--csv", table)
    assert code == (0 if margin >= 0 else 1)
    assert f" {margin:+.6g}  " in printed(out, name) and f" {percent:+.4g}  " in printed(out, name)
    row = csv_rows(table)[name]
    assert (row["margin"], row["margin_pct"]) == (repr(margin), repr(percent))


@pytest.mark.parametrize("sides, value, sense, margin, percent", [
    # a negative limit: the percent keeps the sign of the margin
    ("min = -2.0", -1.0, "min", 1.0, 50.0),
    ("min = -2.0", -3.0, "min", -1.0, -50.0),
    ("max = -1.0", -1.5, "max", 0.5, 50.0),
    ("max = -1.0", -0.5, "max", -0.5, -50.0),
    # two sides: the percent is of the nearer limit, not of the other one
    ("min = 1.0\nmax = 3.0", 2.25, "max", 0.75, 25.0),
    ("min = 1.0\nmax = 3.0", 1.5, "min", 0.5, 50.0),
    ("min = 1.0\nmax = 3.0", 0.5, "min", -0.5, -50.0),
    ("min = 1.0\nmax = 3.0", 3.75, "max", -0.75, -25.0),
])
def test_percent_of_the_nearer_limit(tmp_path, sides, value, sense, margin, percent):
    print(f"{sides.replace(chr(10), ', ')}, value {value!r}: {percent!r} % on the {sense} side")
    limits = tmp_path / "offset.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n\n'
                      f'[[spec]]\nname = "offset"\nfigure = "dc.offset_mv"\n{sides}\n'
                      'unit = "mV"\n')
    path = written(tmp_path, [f"offset,tt,{value!r},mV,layout\r\n"])
    worst = worsts(path, limits)["offset"]
    assert (worst.sense, worst.margin, worst.percent) == (sense, margin, percent)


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


@pytest.mark.parametrize("name, kind, sense, bound, unit, code", [
    ("area", "binding", "max", "60000", "um2", 1),
    ("vout_mc", "binding", "min", "1.6", "V", 1),
    ("leakage", "stretch", "max", "1", "nA", 0),
])
def test_missing_row_has_no_value(tmp_path, capsys, name, kind, sense, bound, unit, code):
    print(f"the case without its {name} lines: {kind}, exit {code}")
    lines = [line for line in case_lines() if not line.startswith(f"{name},")]
    table = tmp_path / "report.csv"
    found, out, err = run(capsys, written(tmp_path, lines), "--limits", LIMITS, "--csv", table)
    print(f"  {printed(out, name)}")
    assert found == code and err == ""
    assert printed(out, name).split() == [name, kind, sense, bound, unit, "-", "-", "-", "-",
                                          "-", "0", "no", "value"]
    assert len(out.splitlines()) == 2 + 11 + 1 + (code == 1) + 1
    if kind == "binding":
        assert "8 of 9 binding rows pass" in out and f"failing: {name}\n" in out
    else:
        assert "9 of 9 binding rows pass" in out and "failing:" not in out
    assert "1 row with no value" in out
    row = csv_rows(table)[name]
    assert [row[key] for key in ("kind", "sense", "limit", "unit")] == [kind, sense,
                                                                      repr(float(bound)), unit]
    assert [row[key] for key in ("worst", "where", "netlist", "margin", "margin_pct")] == ["-"] * 5
    assert row["values"] == "0" and row["status"] == "no value"

    # The rows that have values are reported as before
    worst = worsts(written(tmp_path, lines))
    assert worst[name].value is None and worst[name].status == "no value"
    assert not worst[name].passing and worst[name].percent is None
    assert worst["ripple"].margin == 9.5 and worst["ripple"].status == "pass"


@pytest.mark.parametrize("names, failing, code", [
    (("area", "vin_min"), "area", 1),
    (("vout", "area"), "vout, area", 1),
    (("vin_min", "leakage"), None, 0),
])
def test_two_missing_rows(tmp_path, capsys, names, failing, code):
    print(f"the case without {' and '.join(names)}")
    dropped = tuple(f"{name}," for name in names)
    lines = [line for line in case_lines() if not line.startswith(dropped)]
    found, out, _ = run(capsys, written(tmp_path, lines), "--limits", LIMITS)
    assert found == code
    for name in names:
        assert printed(out, name).endswith("  0  no value")
    assert "2 rows with no value" in out
    if failing:
        assert f"failing: {failing}\n" in out
    else:
        assert "failing:" not in out and "9 of 9 binding rows pass" in out


def test_one_row_of_eleven(tmp_path, capsys):
    print("a file with ripple alone: ten rows with no value, eight of them binding")
    lines = [line for line in case_lines() if line.startswith("ripple,")]
    code, out, _ = run(capsys, written(tmp_path, lines), "--limits", LIMITS)
    assert code == 1
    assert printed(out, "ripple").endswith("  15  pass")
    assert "1 of 9 binding rows pass, 2 stretch rows shown, 10 rows with no value" in out
    assert ("failing: vout, efficiency, startup, vout_mc, efficiency_mc, startup_mc, ripple_mc, "
            "area\n") in out


def test_no_value_with_a_failing_row(tmp_path, capsys):
    print("area missing and vout under its limit: both named as failing, each with its own status")
    lines = [line for line in case_lines() if not line.startswith("area,")]
    lines = replaced(lines, "vout,ss_cold,1.7,V,schematic\r\n", "vout,ss_cold,1.5,V,schematic\r\n")
    code, out, _ = run(capsys, written(tmp_path, lines), "--limits", LIMITS)
    assert code == 1
    assert printed(out, "vout").endswith("fail") and printed(out, "area").endswith("no value")
    assert "7 of 9 binding rows pass" in out and "failing: vout, area\n" in out


def test_two_sided_row_with_no_value(tmp_path, capsys):
    print("a min and max row with no value shows both sides")
    limits = tmp_path / "two.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n\n'
                      '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 20\nunit = "dB"\n\n'
                      '[[spec]]\nname = "bias"\nfigure = "dc.bias_ua"\nmin = 1.0\nmax = 3.0\n'
                      'unit = "uA"\n')
    table = tmp_path / "report.csv"
    code, out, _ = run(capsys, written(tmp_path, ["gain,tt,26.0,dB,layout\r\n"]),
                       "--limits", limits, "--csv", table)
    print(f"  {printed(out, 'bias')}")
    assert code == 1
    assert printed(out, "bias").split()[:5] == ["bias", "binding", "min/max", "1/3", "uA"]
    row = csv_rows(table)["bias"]
    assert (row["sense"], row["limit"], row["status"]) == ("min/max", "1.0/3.0", "no value")


def test_missing_row_keeps_other_refusals(tmp_path, capsys):
    print("area missing, and an unknown row, a wrong unit, a garbled value or a short sample count")
    lines = [line for line in case_lines() if not line.startswith("area,")]
    refused(capsys, written(tmp_path, lines + ["noise,tt_room,1.0,mV,schematic\r\n"]),
            "row noise is not in")
    refused(capsys, written(tmp_path, replaced(lines, "ripple,ff_hot,30.5,mV,schematic\r\n",
                                               "ripple,ff_hot,0.0305,V,schematic\r\n")),
            "row ripple is in 'V', the limits give 'mV'")
    refused(capsys, written(tmp_path, replaced(lines, "ripple,ff_hot,30.5,mV,schematic\r\n",
                                               "ripple,ff_hot,30.5mV,mV,schematic\r\n")),
            "value '30.5mV' of row ripple is not a number")
    refused(capsys, written(tmp_path, [line for line in lines
                                       if not line.startswith("ripple_mc,tt_room sample 7,")]),
            "row ripple_mc holds 39 samples at tt_room")
    extra = "ripple_mc,tt_room sample 41,25.0,mV,schematic\r\n"
    refused(capsys, written(tmp_path, lines + [extra]), "row ripple_mc holds 41 samples at tt_room")
    refused(capsys, written(tmp_path, []), "no values")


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


def real_run(chip):
    return FIXTURES / f"{chip}_values.csv", ROOT / f"signoff/{chip}.limits.toml"


def real_lines(chip):
    with open(real_run(chip)[0], newline="") as stream:
        lines = stream.readlines()
    assert lines[0] == HEADER
    return lines[1:]


@pytest.mark.parametrize("chip", list(REAL_RUNS))
def test_real_run_is_the_copied_file(chip):
    print(f"{chip}: the fixture still has the sha256 of the run's values.csv")
    data = real_run(chip)[0].read_bytes()
    assert hashlib.sha256(data).hexdigest() == REAL_RUNS[chip]["sha256"]
    assert data.count(b"\r\n") == 251 and not data.replace(b"\r\n", b"").count(b"\n")


@pytest.mark.parametrize("chip", list(REAL_RUNS))
def test_real_run_worsts(tmp_path, chip):
    print(f"{chip}: the worst of every row, forwards and backwards")
    values, limits = real_run(chip)
    lines = real_lines(chip)
    expected = REAL_RUNS[chip]["worst"]
    for path in (values, written(tmp_path, lines[::-1], "backwards.csv")):
        found = worsts(path, limits)
        assert list(found) == list(expected)
        for name, (number, where, status) in expected.items():
            worst = found[name]
            print(f"  {path.name} {name}: "
                  f"{'-' if worst.value is None else worst.value.number} {worst.status}")
            assert worst.status == status
            if number is None:
                assert worst.value is None and worst.count == 0
            else:
                assert (worst.value.number, worst.value.where) == (number, where)
                assert worst.value.netlist == "schematic"
                assert worst.count == (40 if name.endswith("_mc") else 15)


@pytest.mark.parametrize("chip", list(REAL_RUNS))
def test_real_run_report(tmp_path, capsys, chip):
    print(f"{chip}: latvolt report exits 1, area has no value")
    values, limits = real_run(chip)
    table = tmp_path / "report.csv"
    code, out, err = run(capsys, values, "--limits", limits, "--csv", table)
    print(f"  {printed(out, 'area')}")
    assert code == 1 and err == ""
    assert printed(out, "area").split() == ["area", "binding", "max", "60000", "um2", "-", "-",
                                            "-", "-", "-", "0", "no", "value"]
    assert f"failing: {REAL_RUNS[chip]['failing']}\n" in out
    assert "2 stretch rows shown, 1 row with no value" in out
    rows = csv_rows(table)
    for name, (number, where, status) in REAL_RUNS[chip]["worst"].items():
        assert rows[name]["status"] == status
        assert rows[name]["worst"] == ("-" if number is None else repr(number))
        assert rows[name]["where"] == ("-" if where is None else where)


@pytest.mark.parametrize("chip", list(REAL_RUNS))
def test_real_run_damaged_fails(tmp_path, capsys, chip):
    print(f"{chip}: cut short, a sample dropped, a row renamed, or missing")
    values, limits = real_run(chip)
    lines = real_lines(chip)
    refused(capsys, written(tmp_path, lines[:-1] + [lines[-1][:9]], "cut.csv"),
            "has 2 fields", limits=limits)
    refused(capsys, written(tmp_path, [line for line in lines
                                       if not line.startswith("vout_mc,tt_room sample 40,")],
                            "short.csv"),
            "row vout_mc holds 39 samples at tt_room", limits=limits)
    refused(capsys, written(tmp_path, [line.replace("vin_min,", "vinmin,", 1) for line in lines],
                            "renamed.csv"),
            "row vinmin is not in", limits=limits)
    refused(capsys, tmp_path / f"{chip}_values.csv", "no such file", limits=limits)
