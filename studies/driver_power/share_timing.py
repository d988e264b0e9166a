#!/usr/bin/env python3
"""Share switch against the final drivers"""

import argparse
import math
import sys
from pathlib import Path

# A device counts as on once its gate is this far past its source rail. Each
# gate is taken against the rail (VSS for an nfet, VIN for a pfet), which for
# the share switch, whose sources sit between the rails, overstates its drive.
ON_THRESHOLD_V = 0.2

COLUMNS = ("time", "vin", "share_n", "share_p", "gate_p1", "gate_n1", "gate_p2", "gate_n2")
SWITCH = (("share_n", "nfet"), ("share_p", "pfet"))
DRIVERS = (("gate_p1", "pfet"), ("gate_n1", "nfet"), ("gate_p2", "pfet"), ("gate_n2", "nfet"))


class ShareTimingError(Exception):
    """A waveform table that can't be read, or a switch that is on while a driver drives."""


def read_table(text, where="table"):
    """Columns of a waveform table by name: comment lines, a header, then rows of numbers."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ShareTimingError(f"{where}: no header and no rows")
    header_number, header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ShareTimingError(f"{where}: line {header_number} has no column "
                               f"{', '.join(missing)}")
    if len(set(header)) != len(header):
        raise ShareTimingError(f"{where}: line {header_number} names a column twice")

    columns = {name: [] for name in header}
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ShareTimingError(f"{where}: line {number} has {len(fields)} fields, the "
                                   f"header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ShareTimingError(f"{where}: line {number} is garbled: "
                                   f"{' '.join(fields)[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ShareTimingError(f"{where}: line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise ShareTimingError(f"{where}: fewer than two rows")
    for index in range(1, len(times)):
        if not times[index] > times[index - 1]:
            raise ShareTimingError(f"{where}: time does not rise at row {index + 1}")
    return columns


def drive(columns, name, kind, index):
    """How far a device is past the on-threshold at one row, in V (positive: on)."""
    gate = columns[name][index]
    overdrive = gate if kind == "nfet" else columns["vin"][index] - gate
    return overdrive - ON_THRESHOLD_V


def crossings(start, stop, before, after):
    """Where a quantity linear over [start, stop] passes zero, if it does inside."""
    if (before > 0) == (after > 0) or before == after:
        return []
    return [start + (stop - start) * before / (before - after)]


def overlaps(columns):
    """Stretches where the switch and a driver are both on, as (start, stop, driver).

    Every quantity is taken as linear between rows, so each row interval is cut
    at every threshold crossing and each piece judged at its middle.
    """
    times = columns["time"]
    stretches = []
    for index in range(len(times) - 1):
        start, stop = times[index], times[index + 1]
        signals = SWITCH + DRIVERS
        cuts = {start, stop}
        for name, kind in signals:
            cuts.update(crossings(start, stop, drive(columns, name, kind, index),
                                  drive(columns, name, kind, index + 1)))
        cuts = sorted(cuts)
        for left, right in zip(cuts, cuts[1:]):
            share = (left + right) / 2 - start
            weight = share / (stop - start)

            def level(name, kind):
                return ((1 - weight) * drive(columns, name, kind, index)
                        + weight * drive(columns, name, kind, index + 1))

            if not any(level(name, kind) > 0 for name, kind in SWITCH):
                continue
            on = [name for name, kind in DRIVERS if level(name, kind) > 0]
            if not on:
                continue
            if stretches and stretches[-1][1] == left and stretches[-1][2] == on[0]:
                stretches[-1] = (stretches[-1][0], right, on[0])
            else:
                stretches.append((left, right, on[0]))
    return stretches


def worst_overlap(text, where="table"):
    """The longest time the switch is on while a driver drives: (seconds, driver, start).

    With no overlap it returns (0.0, None, None).
    """
    stretches = overlaps(read_table(text, where))
    if not stretches:
        return 0.0, None, None
    start, stop, name = max(stretches, key=lambda stretch: stretch[1] - stretch[0])
    return stop - start, name, start


def check(text, where="table", limit_s=0.0):
    """Raise unless the switch overlaps no drive for longer than limit_s."""
    seconds, name, start = worst_overlap(text, where)
    if seconds > limit_s:
        raise ShareTimingError(f"{where}: the switch is on for {seconds * 1e9:.3f} ns while "
                               f"{name} drives, from {start * 1e9:.3f} ns")
    return seconds


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Worst overlap of the share switch with a "
                                                 "final driver in a waveform table")
    parser.add_argument("table", nargs="+", type=Path)
    options = parser.parse_args(arguments)
    failed = 0
    for path in options.table:
        try:
            seconds = check(path.read_text(), str(path))
            print(f"{path}: no overlap (worst {seconds * 1e9:.3f} ns, on-threshold "
                  f"{ON_THRESHOLD_V} V)")
        except (OSError, ShareTimingError) as error:
            print(f"share_timing: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
