#!/usr/bin/env python3
"""Summary of the driver power attempts, from each trial's results table."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from studies import pump_decks  # noqa: E402

HERE = Path(__file__).resolve().parent
RESULTS = HERE / "results"
CHIPS = {"tag_2ua": "signoff/pump_2ua.limits.toml", "tag_1ua": "signoff/pump_1ua.limits.toml"}
CORNERS = ("ss_cold", "fs_cold", "sf_cold", "tt_room", "ff_hot", "sf_hot", "fs_hot")
SWING_CORNERS = ("ss_cold", "fs_cold", "sf_cold")
DUTIES = ("d50", "d40")

# Limits: the parts of the power split against the start-up bench's input power,
# the efficiency summed by hand against the bench's, the swing rule, and the
# specification's VOUT and efficiency rows
SUM_LIMIT_PCT = 2.0
HAND_LIMIT_PCT = 2.0
GAP_LIMIT_PCT = 2.0
VOUT_MIN_V = 1.6
EFFICIENCY_MIN_PCT = 12.0

NUMBERS = ("vout_v", "efficiency_pct", "t90_us", "input_uw", "chain_uw", "switching_uw",
           "leakage_uw", "clock_uw", "split_total_uw", "split_gap_pct")
SWING = tuple(f"{name}_{duty}" for duty in DUTIES
              for name in ("rail_gap_pct", "both_high_ns", "both_low_ns", "longest_edge_ns"))
NAMES = tuple(f"worst_stage_{duty}" for duty in DUTIES)
COLUMNS = ("trial", "attempt", "chip", "corner") + NUMBERS + SWING + NAMES


class ReportError(Exception):
    """A results table that is missing, garbled or incomplete."""


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return value


def read_results(path):
    """The rows of one trial's table for one chip, every corner once and every figure read."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: can't read it ({error.strerror})") from None
    body = [line for line in lines if not line.startswith("#")]
    if not body:
        raise ReportError(f"{path}: no header")
    reader = csv.DictReader(body)
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ReportError(f"{path}: no column {', '.join(missing)}")
    rows = {}
    for index, raw in enumerate(reader, start=2):
        where = f"{path.name} line {index}"
        if None in raw or any(value is None for value in raw.values()):
            raise ReportError(f"{where}: the line has another number of fields than the header")
        row = {"trial": raw["trial"], "chip": raw["chip"], "corner": raw["corner"],
               "attempt": int(number(raw["attempt"], f"{where}, attempt"))}
        for name in NUMBERS:
            row[name] = number(raw[name], f"{where}, {name}")
        if row["corner"] in SWING_CORNERS:
            for name in SWING:
                row[name] = number(raw[name], f"{where}, {name}")
            for name in NAMES:
                if not raw[name]:
                    raise ReportError(f"{where}: no {name}")
                row[name] = raw[name]
        if row["corner"] not in CORNERS:
            raise ReportError(f"{where}: corner {row['corner']!r} is not one of the seven")
        if row["corner"] in rows:
            raise ReportError(f"{where}: corner {row['corner']} is given twice")
        rows[row["corner"]] = row
    absent = [corner for corner in CORNERS if corner not in rows]
    if absent:
        raise ReportError(f"{path}: no row for {', '.join(absent)}")
    if len({(row["trial"], row["chip"]) for row in rows.values()}) != 1:
        raise ReportError(f"{path}: rows of more than one trial or chip")
    return [rows[corner] for corner in CORNERS]


def split_over(rows, limit=SUM_LIMIT_PCT):
    """Corners whose parts miss the start-up bench's input power by more than the limit.

    The gap is taken again from the parts, so a table whose gap column was not
    written from its own parts is caught too.
    """
    over = []
    for row in rows:
        parts = row["chain_uw"] + row["switching_uw"] + row["leakage_uw"] + row["clock_uw"]
        gap = 100 * (parts - row["input_uw"]) / row["input_uw"]
        if not abs(gap) <= limit or not math.isclose(gap, row["split_gap_pct"], abs_tol=0.01):
            over.append((row["corner"], gap))
    return over


def worst_corner(rows):
    """The corner of least efficiency and its efficiency; the first of equal ones."""
    worst = min(rows, key=lambda row: row["efficiency_pct"])
    return worst["corner"], worst["efficiency_pct"]


def total_input(rows):
    """Input power summed over the seven corners, in uW."""
    return sum(row["input_uw"] for row in rows)


def worst_gap(rows):
    """Largest rail gap over the cold corners and both duties, with its corner, duty and stage."""
    found = [(row[f"rail_gap_pct_{duty}"], row["corner"], duty, row[f"worst_stage_{duty}"])
             for row in rows if row["corner"] in SWING_CORNERS for duty in DUTIES]
    return max(found, key=lambda entry: entry[0])


def swings(rows):
    """Whether a trial holds the swing rule at every cold corner and duty."""
    return worst_gap(rows)[0] <= GAP_LIMIT_PCT


def meets_rows(rows):
    """Whether a trial meets the VOUT and efficiency rows at every corner."""
    return all(row["vout_v"] >= VOUT_MIN_V and row["efficiency_pct"] >= EFFICIENCY_MIN_PCT
               for row in rows)


def holds(rows):
    """Whether a trial holds the swing rule and meets the VOUT and efficiency rows."""
    return swings(rows) and meets_rows(rows)


def pick(trials):
    """The trial of least total input power among those that hold; None where none does.

    A trial holds where it keeps the swing rule and meets the VOUT and efficiency
    rows at every corner.

    trials maps each name to its rows; the first of equal totals wins.
    """
    holding = [name for name, rows in trials.items() if holds(rows)]
    if not holding:
        return None
    return min(holding, key=lambda name: total_input(trials[name]))


def hand_efficiency(row, iload):
    """Efficiency in % from the load power over the sum of the split's parts."""
    parts = row["chain_uw"] + row["switching_uw"] + row["leakage_uw"] + row["clock_uw"]
    return 100 * 1e6 * iload * row["vout_v"] / parts


def hand_gap_pct(row, iload):
    """The hand sum's efficiency less the bench's, over the bench's, in %."""
    return 100 * (hand_efficiency(row, iload) - row["efficiency_pct"]) / row["efficiency_pct"]


def load_current(chip, corner):
    return pump_decks.corner_settings(ROOT / CHIPS[chip], corner)["params"]["iload"]


def gather(folder=RESULTS):
    """Every results table by chip and trial."""
    found = {chip: {} for chip in CHIPS}
    for path in sorted(Path(folder).glob("*.csv")):
        rows = read_results(path)
        chip, trial = rows[0]["chip"], rows[0]["trial"]
        if chip not in found or path.name != f"{trial}_{chip}.csv":
            raise ReportError(f"{path}: holds {trial} for {chip}, not what its name says")
        found[chip][trial] = rows
    return found


def print_chip(chip, trials):
    print(f"\n{chip}\n")
    print("| trial | attempt | input over 7 corners (uW) | least efficiency (%) | at "
          "| least VOUT (V) | worst rail gap (% of VIN) | swing rule | rows |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, rows in sorted(trials.items(), key=lambda item: (item[1][0]["attempt"], item[0])):
        corner, efficiency = worst_corner(rows)
        gap, gap_corner, duty, stage = worst_gap(rows)
        print(f"| {name} | {rows[0]['attempt']} | {total_input(rows):.1f} | {efficiency:.2f} "
              f"| {corner} | {min(row['vout_v'] for row in rows):.3f} "
              f"| {gap:.2f} ({gap_corner}, {duty}, {stage}) "
              f"| {'holds' if swings(rows) else 'fails'} "
              f"| {'met' if meets_rows(rows) else 'missed'} |")
    chosen = pick(trials)
    print(f"\nleast input power holding the swing rule and meeting the rows: {chosen or 'none'}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder of the tables")
    parser.add_argument("--hand", nargs=3, metavar=("TRIAL", "CHIP", "CORNER"),
                        help="print the efficiency summed by hand at one corner")
    options = parser.parse_args(arguments)
    try:
        found = gather(options.results)
        for chip, trials in found.items():
            for name, rows in trials.items():
                over = split_over(rows)
                if over:
                    raise ReportError(f"{name}_{chip}: the parts miss the input power by more "
                                      f"than {SUM_LIMIT_PCT} % at " + ", ".join(
                                          f"{corner} ({gap:+.2f} %)" for corner, gap in over))
            if trials:
                print_chip(chip, trials)
        if options.hand:
            trial, chip, corner = options.hand
            rows = found.get(chip, {}).get(trial)
            if rows is None:
                raise ReportError(f"no results for {trial} on {chip}")
            row = next(row for row in rows if row["corner"] == corner)
            iload = load_current(chip, corner)
            gap = hand_gap_pct(row, iload)
            print(f"\n{trial} {chip} {corner}: {1e6 * iload:g} uA x {row['vout_v']:.4f} V / "
                  f"({row['chain_uw']:.3f} + {row['switching_uw']:.3f} + "
                  f"{row['leakage_uw']:.4f} + {row['clock_uw']:.4f} uW) = "
                  f"{hand_efficiency(row, iload):.3f} %, bench {row['efficiency_pct']:.3f} %, "
                  f"{gap:+.2f} %")
            if not abs(gap) <= HAND_LIMIT_PCT:
                raise ReportError(f"the hand sum misses the bench's efficiency by {gap:+.2f} %, "
                                  f"more than {HAND_LIMIT_PCT} %")
    except ReportError as error:
        print(f"driver_power report: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
