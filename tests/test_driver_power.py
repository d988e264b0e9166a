"""The driver power attempts' report: reading, the power split's sum, the worst corner, the pick."""

import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = load("driver_power_report", "studies/driver_power/report.py")


def row(corner, trial="drawn", chip="tag_1ua", **changes):
    """One corner's figures, the parts summing to the input power."""
    entry = {"trial": trial, "attempt": 0, "chip": chip, "corner": corner, "vout_v": 2.2,
             "efficiency_pct": 28.0, "t90_us": 10.0, "input_uw": 8.0, "chain_uw": 5.0,
             "switching_uw": 2.9, "leakage_uw": 0.08, "clock_uw": 0.02}
    parts = sum(entry[name] for name in ("chain_uw", "switching_uw", "leakage_uw", "clock_uw"))
    entry.update(changes)
    if all(isinstance(entry[name], float) for name in ("chain_uw", "switching_uw",
                                                       "leakage_uw", "clock_uw")):
        parts = sum(entry[name] for name in ("chain_uw", "switching_uw", "leakage_uw",
                                             "clock_uw"))
    entry.setdefault("split_total_uw", parts)
    entry.setdefault("split_gap_pct", 100 * (parts - entry["input_uw"]) / entry["input_uw"])
    if corner in report.SWING_CORNERS:
        for duty in report.DUTIES:
            entry.setdefault(f"rail_gap_pct_{duty}", 1.0)
            entry.setdefault(f"both_high_ns_{duty}", 1.0)
            entry.setdefault(f"both_low_ns_{duty}", 2.0)
            entry.setdefault(f"longest_edge_ns_{duty}", 5.0)
            entry.setdefault(f"worst_stage_{duty}", "phi1")
    return entry


def write(path, rows, columns=report.COLUMNS):
    with open(path, "w", newline="") as stream:
        stream.write("# test table\n")
        writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n",
                                extrasaction="ignore")
        writer.writeheader()
        for entry in rows:
            writer.writerow(entry)
    return path


def table(tmp_path, changes=None, name="drawn_tag_1ua.csv", trial="drawn"):
    changes = changes or {}
    rows = [row(corner, trial=trial, **changes.get(corner, {})) for corner in report.CORNERS]
    return write(tmp_path / name, rows)


def test_a_whole_table_reads(tmp_path):
    rows = report.read_results(table(tmp_path))
    assert [entry["corner"] for entry in rows] == list(report.CORNERS)
    assert report.split_over(rows) == []
    assert report.total_input(rows) == pytest.approx(7 * 8.0)


@pytest.mark.parametrize("column", ["leakage_uw", "switching_uw", "input_uw",
                                    "rail_gap_pct_d40"])
def test_a_missing_power_column_fails(tmp_path, column):
    rows = [row(corner) for corner in report.CORNERS]
    path = write(tmp_path / "drawn_tag_1ua.csv", rows,
                 [name for name in report.COLUMNS if name != column])
    with pytest.raises(report.ReportError, match=f"no column {column}"):
        report.read_results(path)


def test_a_garbled_or_missing_figure_fails(tmp_path):
    with pytest.raises(report.ReportError, match="switching_uw"):
        report.read_results(table(tmp_path, {"fs_hot": {"switching_uw": "2.9.1"}}))
    with pytest.raises(report.ReportError, match="not a finite number"):
        report.read_results(table(tmp_path, {"tt_room": {"leakage_uw": "nan"}}))
    rows = [row(corner) for corner in report.CORNERS[:-1]]
    with pytest.raises(report.ReportError, match="no row for fs_hot"):
        report.read_results(write(tmp_path / "drawn_tag_1ua.csv", rows))
    with pytest.raises(report.ReportError, match="can't read"):
        report.read_results(tmp_path / "absent.csv")


@pytest.mark.parametrize("gap, over", [(1.99, False), (2.01, True), (-2.01, True)])
def test_the_split_sum_just_past_the_limit(tmp_path, gap, over):
    # The chain's part set so that the parts miss the input power by gap %
    chain = 8.0 * (1 + gap / 100) - (2.9 + 0.08 + 0.02)
    rows = report.read_results(table(tmp_path, {"sf_hot": {"chain_uw": chain}}))
    found = report.split_over(rows)
    assert bool(found) == over
    if over:
        assert found[0][0] == "sf_hot" and found[0][1] == pytest.approx(gap)


def test_a_gap_column_not_from_its_parts_is_caught(tmp_path):
    rows = report.read_results(table(tmp_path, {"ff_hot": {"split_gap_pct": 0.5}}))
    assert [corner for corner, _ in report.split_over(rows)] == ["ff_hot"]


@pytest.mark.parametrize("first, second", [("sf_hot", "fs_hot"), ("fs_hot", "sf_hot")])
def test_worst_corner_in_both_orders(first, second):
    rows = [row(first, efficiency_pct=12.78), row(second, efficiency_pct=13.38)]
    assert report.worst_corner(rows) == (first, 12.78)
    assert report.worst_corner(list(reversed(rows))) == (first, 12.78)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_pick_takes_the_least_total_in_both_orders(tmp_path, order):
    tables = {"a": [row(corner, trial="a", input_uw=8.0) for corner in report.CORNERS],
              "b": [row(corner, trial="b", input_uw=7.9, chain_uw=4.9)
                    for corner in report.CORNERS]}
    assert report.pick({name: tables[name] for name in order}) == "b"


def test_pick_leaves_out_a_trial_past_the_swing_vout_or_efficiency():
    wide = [row(corner, trial="wide", input_uw=7.0, chain_uw=4.0) for corner in report.CORNERS]
    wide[1]["rail_gap_pct_d40"] = 2.01
    low = [row(corner, trial="low", input_uw=7.5, chain_uw=4.5) for corner in report.CORNERS]
    low[5]["vout_v"] = 1.59
    leaky = [row(corner, trial="leaky", input_uw=7.2, chain_uw=4.2) for corner in report.CORNERS]
    leaky[6]["efficiency_pct"] = 11.99
    drawn = [row(corner) for corner in report.CORNERS]
    trials = {"wide": wide, "low": low, "leaky": leaky, "drawn": drawn}
    assert report.pick(trials) == "drawn"
    assert report.pick({"wide": wide, "low": low, "leaky": leaky}) is None
    assert report.swings(leaky) and not report.meets_rows(leaky)
    leaky[6]["efficiency_pct"] = 12.0
    assert report.pick(trials) == "leaky"
    wide[1]["rail_gap_pct_d40"] = 2.0
    assert report.pick(trials) == "wide"


def test_hand_efficiency_by_hand():
    # 1 uA at 2.2 V is 2.2 uW, over parts of 8 uW: 27.5 %
    entry = row("tt_room", efficiency_pct=27.5)
    assert report.hand_efficiency(entry, 1e-6) == pytest.approx(27.5)
    assert report.hand_gap_pct(entry, 1e-6) == pytest.approx(0.0)
    # Twice the load current doubles it, which the 2 % limit catches
    assert abs(report.hand_gap_pct(entry, 2e-6)) > report.HAND_LIMIT_PCT


def test_gather_refuses_a_table_under_another_name(tmp_path):
    table(tmp_path, name="other_tag_1ua.csv")
    with pytest.raises(report.ReportError, match="not what its name says"):
        report.gather(tmp_path)


@pytest.mark.parametrize("chip", ["tag_2ua", "tag_1ua"])
def test_committed_drawn_tables_sum_and_hand_efficiency(chip):
    print(f"the drawn drivers' table of {chip}: the split's sum and the efficiency by hand")
    rows = report.read_results(ROOT / f"studies/driver_power/results/drawn_{chip}.csv")
    assert report.split_over(rows) == []
    for entry in rows:
        gap = report.hand_gap_pct(entry, report.load_current(chip, entry["corner"]))
        print(f"  {entry['corner']}: bench {entry['efficiency_pct']:.3f} %, by hand {gap:+.2f} %")
        assert abs(gap) <= report.HAND_LIMIT_PCT
