"""Settled no-load output bracketed between runs."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

# Widest bracket that stands for a settled value, in volts
CLOSED_WIDTH = 0.050

# Slack on the width, so that starts halved in decimal steps aren't refused on rounding
WIDTH_SLACK = 1e-9

# Figures every run prints: VOUT's mean over three windows of whole periods, oldest first,
# and the peaks of the top pumped node and of VOUT over the last window
FIGURES = ("vout_prior_v", "vout_early_v", "vout_late_v", "top_peak_v", "vout_peak_v")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BracketError(Exception):
    """A run or a set of runs that gives no bracket."""


@dataclass(frozen=True)
class Run:
    name: str
    start_v: float
    prior_v: float
    early_v: float
    late_v: float
    top_peak_v: float
    vout_peak_v: float

    @property
    def rose(self):
        return self.late_v > self.early_v

    @property
    def direction(self):
        return "rose" if self.rose else "fell"

    @property
    def steady(self):
        """Whether the output moved the same way between the first two windows."""
        return (self.early_v > self.prior_v) == self.rose and self.early_v != self.prior_v


@dataclass(frozen=True)
class Bracket:
    rising: Run
    falling: Run

    @property
    def width_v(self):
        return self.falling.start_v - self.rising.start_v

    @property
    def closed(self):
        return self.width_v <= CLOSED_WIDTH + WIDTH_SLACK


def parse_run(name, start_v, text):
    """A run from its start level and the text that ngspice printed."""
    if not math.isfinite(start_v):
        raise BracketError(f"{name}: start level {start_v} is not a finite number")

    # Collect each figure's line, refusing one printed twice
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise BracketError(f"{name}: {match.group(1)} is printed twice")
            found[match.group(1)] = match.group(2)
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise BracketError(f"{name}: no {', '.join(missing)} in the run's output")

    # Refuse a figure that isn't one finite number
    values = {}
    for figure in FIGURES:
        try:
            values[figure] = float(found[figure])
        except ValueError:
            raise BracketError(f"{name}: {figure} = {found[figure]!r} is not a number") from None
        if not math.isfinite(values[figure]):
            raise BracketError(f"{name}: {figure} = {found[figure]!r} is not finite")

    run = Run(name, start_v, values["vout_prior_v"], values["vout_early_v"],
              values["vout_late_v"], values["top_peak_v"], values["vout_peak_v"])
    if run.late_v == run.early_v:
        raise BracketError(f"{name}: the output neither rose nor fell "
                           f"({run.early_v!r} V in both windows)")
    return run


def read_run(path, start_v):
    """A run from its start level and its ngspice log."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BracketError(f"{path}: no such run file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BracketError(f"{path}: not readable ({error})") from None
    return parse_run(str(path), start_v, text)


def bracket(runs):
    """The highest start that rose and the lowest start that fell."""
    runs = list(runs)
    if not runs:
        raise BracketError("no runs to bracket")
    rising = [run for run in runs if run.rose]
    falling = [run for run in runs if not run.rose]

    # Refuse runs that all move one way
    if not rising or not falling:
        way = "rose" if rising else "fell"
        starts = ", ".join(f"{run.start_v:.4f}" for run in sorted(runs, key=_start))
        raise BracketError(f"unbracketed: every run {way} (starts {starts} V)")

    # Pick by start, then by name, so that the order of the runs can't matter
    top_rising = max(rising, key=lambda run: (run.start_v, run.name))
    low_falling = min(falling, key=lambda run: (run.start_v, run.name))
    if top_rising.start_v >= low_falling.start_v:
        raise BracketError(
            f"{top_rising.name} rose from {top_rising.start_v:.4f} V, at or above "
            f"{low_falling.name}, which fell from {low_falling.start_v:.4f} V, so no single "
            f"settled state lies between the starts")
    return Bracket(top_rising, low_falling)


def _start(run):
    return run.start_v
