"""Worst-corner report of a signoff run."""

import csv
import io
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import spec as spec_file

ROOT = Path(__file__).resolve().parents[1]

# Columns that signoff writes to spec/values.csv, in order
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout", "schematic", "configured"}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SAMPLE = re.compile(r" sample (\d+)$")
CONTROL = re.compile(r"[\x00-\x1f\x7f]")

HEADINGS = ["Row", "Kind", "Sense", "Limit", "Unit", "Worst", "Where", "Netlist",
            "Margin", "Margin %", "Values", "Status"]


class ReportError(Exception):
    """A values file or limits file that can't be reported."""


@dataclass(frozen=True)
class Limit:
    name: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int
    stretch: bool
    statistic: str

    def bounds(self):
        """(sense, bound, sign) of each side, sign +1 where the value must stay above."""
        return [(sense, bound, sign) for sense, bound, sign
                in (("min", self.minimum, 1), ("max", self.maximum, -1)) if bound is not None]

    def inside(self, value):
        return all(sign * (value - bound) >= 0 for _, bound, sign in self.bounds())

    def margin(self, value):
        """(margin, sense, bound) of the nearer side, positive inside the limit."""
        return min((sign * (value - bound), sense, bound) for sense, bound, sign in self.bounds())


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    number: float
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Worst:
    """The worst value of a row, or only its limit where the file holds no value for it."""
    limit: Limit
    value: Value | None = None
    sense: str | None = None
    bound: float | None = None
    margin: float | None = None
    count: int = 0
    passing: bool = False

    @property
    def percent(self):
        """Margin in percent of the limit, or None for a limit of zero or a row with no value."""
        if self.value is None or self.bound == 0:
            return None
        return self.margin * 100 / abs(self.bound)

    @property
    def status(self):
        if self.value is None:
            return "no value"
        return "pass" if self.passing else "fail"


def read_limits(path):
    """The [[spec]] rows of a locked limits file, by name, in file order."""
    try:
        rows, _ = spec_file.locked_table(Path(path), "--limits")
    except spec_file.SpecError as error:
        raise ReportError(str(error)) from None
    limits = {}
    for index, row in enumerate(rows):
        where = f"{path}: [[spec]] entry {index + 1}"
        if not isinstance(row, dict):
            raise ReportError(f"{where} is not a table")
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise ReportError(f"{where} has no name")
        where = f"{path}: row {name}"
        if name in limits:
            raise ReportError(f"{where} is named twice")

        # Check bounds, unit and the optional keys
        bounds = {}
        for sense in ("min", "max"):
            bound = row.get(sense)
            if bound is None:
                continue
            if isinstance(bound, bool) or not isinstance(bound, (int, float)) \
                    or not math.isfinite(bound):
                raise ReportError(f"{where}: {sense} = {bound!r} is not a finite number")
            bounds[sense] = float(bound)
        if not bounds:
            raise ReportError(f"{where} has neither min nor max, so it has no worst corner")
        if len(bounds) == 2 and bounds["min"] > bounds["max"]:
            raise ReportError(f"{where} has min above max")
        unit = row.get("unit", "")
        samples = row.get("samples", 0)
        stretch = row.get("stretch", False)
        statistic = row.get("statistic", "worst")
        if not isinstance(unit, str):
            raise ReportError(f"{where}: unit must be a string")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise ReportError(f"{where}: samples must be a whole number")
        if not isinstance(stretch, bool):
            raise ReportError(f"{where}: stretch must be true or false")
        if not isinstance(statistic, str):
            raise ReportError(f"{where}: statistic must be a string")
        limits[name] = Limit(name, bounds.get("min"), bounds.get("max"), unit, samples,
                             stretch, statistic)
    return limits


def read_values(path):
    """Every line of a signoff spec/values.csv, checked for its columns and numbers."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise ReportError(f"{path} is a folder, not a values file") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path} is not UTF-8 text") from None
    except OSError as error:
        raise ReportError(f"{path} can't be read ({error.strerror})") from None
    if not text.strip():
        raise ReportError(f"{path} is empty")

    # Parse strictly, so a broken quote stops the report
    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    try:
        lines = list(reader)
    except csv.Error as error:
        raise ReportError(f"{path}: line {reader.line_num} can't be parsed ({error})") from None
    if lines[0] != COLUMNS:
        raise ReportError(f"{path}: wrong columns {','.join(lines[0])!r}, "
                          f"signoff writes {','.join(COLUMNS)!r}")
    if len(lines) == 1:
        raise ReportError(f"{path} holds the column names and no values")

    values = []
    for line, cells in enumerate(lines[1:], start=2):
        where = f"{path}: line {line}"
        if len(cells) != len(COLUMNS):
            raise ReportError(f"{where} has {len(cells)} fields, not {len(COLUMNS)}")
        if any(CONTROL.search(cell) for cell in cells):
            raise ReportError(f"{where} holds a control character")
        row, place, number, unit, netlist = cells
        if not row or not place:
            raise ReportError(f"{where} has an empty row or where field")
        if not NUMBER.fullmatch(number) or not math.isfinite(float(number)):
            raise ReportError(f"{where}: value {number!r} of row {row} is not a number")
        if netlist not in NETLISTS:
            raise ReportError(f"{where}: netlist {netlist!r} is not one of "
                              f"{', '.join(sorted(NETLISTS))}")
        values.append(Value(row, place, float(number), unit, netlist, line))
    return values


def check_samples(limit, values, path):
    """Refuse a row with samples whose values come from another count of samples."""
    if not limit.samples:
        return
    if limit.statistic != "worst":
        words = f"{limit.statistic} of {limit.samples} samples"
        if any(words not in value.where for value in values):
            raise ReportError(f"{path}: row {limit.name} is not the {words} that the limits ask for")
        return
    seeds = set()
    for value in values:
        match = SAMPLE.search(value.where)
        if not match:
            raise ReportError(f"{path}: line {value.line}: row {limit.name} takes samples, "
                              f"and {value.where!r} names none")
        seeds.add((SAMPLE.sub("", value.where), match.group(1)))
    for place, count in sorted(Counter(place for place, _ in seeds).items()):
        if count != limit.samples:
            raise ReportError(f"{path}: row {limit.name} holds {count} samples at {place}, "
                              f"the limits ask for {limit.samples}")


def worst_of(limit, values):
    """The worst value of a row, whatever order the file gives."""
    def badness(value):
        margin, sense, _ = limit.margin(value.number)
        # Break a tie of rounded margins on the value itself, then on the place
        signed = value.number if sense == "min" else -value.number
        return margin, signed, value.where, value.netlist, value.line

    chosen = min(values, key=badness)
    margin, sense, bound = limit.margin(chosen.number)
    passing = all(limit.inside(value.number) for value in values)
    return Worst(limit, chosen, sense, bound, margin, len(values), passing)


def report(values_path, limits_path):
    """The worst of every row of the limits, in their order."""
    limits = read_limits(limits_path)
    values = read_values(values_path)

    # Group by row, each line checked against its row
    grouped = {name: [] for name in limits}
    for value in values:
        if value.row not in limits:
            raise ReportError(f"{values_path}: line {value.line}: row {value.row} is not in "
                              f"{limits_path}")
        unit = limits[value.row].unit
        if value.unit != unit:
            raise ReportError(f"{values_path}: line {value.line}: row {value.row} is in "
                              f"{value.unit!r}, the limits give {unit!r}")
        grouped[value.row].append(value)

    # Keep a row with no value as its limit alone, reported and never passing
    for name, found in grouped.items():
        if found:
            check_samples(limits[name], found, values_path)
    return [worst_of(limits[name], found) if found else Worst(limits[name])
            for name, found in grouped.items()]


def fields(worst, exact=False):
    """One table line, rounded for reading or exact for the CSV file."""
    limit, value = worst.limit, worst.value
    kind = "stretch" if limit.stretch else "binding"

    # List every side of a row with no value, because no value picks the nearer one
    if value is None:
        sides = limit.bounds()
        bounds = [repr(bound) if exact else f"{bound:.7g}" for _, bound, _ in sides]
        return [limit.name, kind, "/".join(sense for sense, _, _ in sides), "/".join(bounds),
                limit.unit, "-", "-", "-", "-", "-", "0", worst.status]

    if exact:
        numbers = [repr(worst.bound), repr(value.number), repr(worst.margin),
                   "" if worst.percent is None else repr(worst.percent)]
    else:
        numbers = [f"{worst.bound:.7g}", f"{value.number:.7g}", f"{worst.margin:+.6g}",
                   "-" if worst.percent is None else f"{worst.percent:+.4g}"]
    bound, number, margin, percent = numbers
    return [limit.name, kind, worst.sense, bound, limit.unit, number, value.where,
            value.netlist, margin, percent, str(worst.count), worst.status]


def table_text(worsts):
    lines = [HEADINGS] + [fields(worst) for worst in worsts]
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADINGS))]
    numeric = {"Limit", "Worst", "Margin", "Margin %", "Values"}
    text = []
    for line in lines:
        cells = [cell.rjust(width) if heading in numeric else cell.ljust(width)
                 for cell, width, heading in zip(line, widths, HEADINGS)]
        text.append("  ".join(cells).rstrip())
    text.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(text) + "\n"


def write_csv(path, worsts):
    """Write the table through a temporary file, so a failed write leaves no half file."""
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(temporary, "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow([heading.lower().replace(" %", "_pct") for heading in HEADINGS])
            table.writerows(fields(worst, exact=True) for worst in worsts)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise ReportError(f"{path} can't be written ({error.strerror})") from None


def default_limits(values_path):
    """signoff/NAME.limits.toml for build/signoff/NAME[.sim...]/spec/values.csv."""
    path = Path(values_path)
    if path.parent.name != "spec" or not path.parent.parent.name:
        raise ReportError(f"{values_path} is not in a signoff spec/ folder; give --limits")
    name = path.parent.parent.name.split(".")[0]
    limits = ROOT / "signoff" / f"{name}.limits.toml"
    if not limits.exists():
        raise ReportError(f"{limits} does not exist for run {name}; give --limits")
    return limits


def main(arguments=None):
    import argparse
    parser = argparse.ArgumentParser(
        prog="latvolt report",
        description="Worst corner of every spec row of a signoff run, and its margin",
        epilog="The margin is positive inside the limit. A row of the limits that the file "
               "holds no value for is shown as \"no value\" and fails if it is binding. "
               "Exit 0 when every binding row passes, 1 when one fails, 2 when the files "
               "can't be reported.")
    parser.add_argument("values", help="build/signoff/NAME/spec/values.csv")
    parser.add_argument("--limits", help="locked limits file (default signoff/NAME.limits.toml)")
    parser.add_argument("--csv", metavar="FILE", help="also write the table to this CSV file")
    options = parser.parse_args(arguments)

    try:
        limits = Path(options.limits) if options.limits else default_limits(options.values)
        worsts = report(options.values, limits)
        if options.csv:
            if Path(options.csv).resolve() == Path(options.values).resolve():
                raise ReportError(f"--csv {options.csv} would overwrite the values file")
            write_csv(options.csv, worsts)
    except ReportError as error:
        print(f"latvolt report: {error}", file=sys.stderr)
        print("latvolt report: no report", file=sys.stderr)
        return 2

    # Print the table and a count of the binding rows
    print(table_text(worsts), end="")
    binding = [worst for worst in worsts if not worst.limit.stretch]
    failing = [worst.limit.name for worst in binding if not worst.passing]
    stretch = len(worsts) - len(binding)
    empty = sum(worst.value is None for worst in worsts)
    shown = f"{stretch} stretch row{'s' * (stretch != 1)} shown"
    if empty:
        shown += f", {empty} row{'s' * (empty != 1)} with no value"
    print(f"{len(binding) - len(failing)} of {len(binding)} binding rows pass, {shown}; "
          f"limits {limits}")
    if failing:
        print(f"failing: {', '.join(failing)}")
    if options.csv:
        print(f"wrote {options.csv}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
