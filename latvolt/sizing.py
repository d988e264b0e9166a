"""Least-area pump sizing over the model."""

import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import model as pump_model
from .layout.kit import LayoutError
from . import spec as spec_file

CAP_CORNERS = ("typical", "low")

# Figure of each modelled row, in the row's unit
FIGURES = {"vout": "vout_v", "efficiency": "efficiency_pct", "ripple": "ripple_mv",
           "startup": "t90_us", "area": "area_um2"}

# Rows that come from a steady-state result at a corner
STEADY = ("vout", "efficiency", "ripple")

# Search counts: SLSQP iterations per start, rounds that add corners, and
# the step of the finite differences in log space
ITERATIONS = 60
ROUNDS = 4
STEP = 1e-3

# A constraint counts as met within this share of its target
TOLERANCE = 1e-3

# A failed evaluation reads as this far below every target
FAILED = -1.0

# Most candidates that the pick checks with the cycle model and start-up, best first
CHECKS = 120

# Start-up run of the model, as the bench runs it
RUN_LENGTH_S = 150e-6


class SizingError(Exception):
    """A spec that can't be sized, with the row and corner that bind."""


@dataclass
class Candidate:
    device: str
    length: float
    stages: int
    feasible: bool = False
    area_um2: float = math.inf
    variables: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    shortfall: tuple = ()
    evaluations: int = 0
    note: str = ""
    unmet_figure: float | None = None

    @property
    def name(self):
        return f"{self.device} L {self.length:g} um, N {self.stages}"


def row_targets(spec):
    """Target of each modelled binding row, the margin taken off its limit.

    A _mc row holds the same figure in mismatch samples at tt_room, which the
    model can't draw, so it is held by the corner row and left out here.
    """
    targets = {}
    for name, limit in spec.binding().items():
        base = name.removesuffix("_mc")
        if base not in FIGURES:
            raise SizingError(f"{spec.path}: row {name} has no figure in the model")
        if name.endswith("_mc"):
            continue
        factor = 1 + spec.margin if limit.sense == "min" else 1 - spec.margin
        targets[name] = (limit.sense, limit.value * factor, limit.value)
    return targets


def slack(sense, value, target):
    """Share by which a figure clears its target, negative where it misses."""
    if value is None or not math.isfinite(value):
        return FAILED
    if sense == "min":
        return value / target - 1
    return 1 - value / target


def result_slacks(result, targets, device, unmet=None):
    """Slack of each steady-state row, the device rating and the drive at one result.

    A result the model could not give misses every one, so the list keeps its
    length for the optimiser.
    """
    names = [name for name in STEADY if name in targets and name != unmet]
    if result is None:
        return [(name, FAILED) for name in names + ["device_rating", "driver_drive"]]
    out = []
    for name in names:
        sense, target, _ = targets[name]
        out.append((name, slack(sense, getattr(result, FIGURES[name]), target)))
    out.append(("device_rating",
                slack("max", result.stress_v, pump_model.DEVICE_RATING_V[device])))
    out.append(("driver_drive", slack("min", result.drive_share, pump_model.DRIVE_SHARE_MIN)))
    return out


class Problem:
    """One device, length and stage count, with its continuous variables."""

    def __init__(self, spec, pump, device, length, stages, pairs, targets, unmet=None,
                 cycles=False):
        self.spec, self.pump, self.cycles = spec, pump, cycles
        self.device, self.length, self.stages = device, length, stages
        self.pairs, self.targets, self.unmet = pairs, targets, unmet
        width = spec.devices[device]["w_um"]
        self.bounds = [width, spec.c_stage_pf, spec.driver_nfet_w_um, spec.driver_pfet_w_um]
        self.names = ["diode_w_um", "c_stage_pf", "driver_nfet_w_um", "driver_pfet_w_um"]
        if spec.fclk_free:
            self.bounds.append(spec.fclk_hz)
            self.names.append("fclk_hz")
        self.log_bounds = [(math.log(low), math.log(high)) for low, high in self.bounds]
        self.cache = {}
        self.evaluations = 0

    def values(self, x):
        values = {}
        for name, value, (low, high) in zip(self.names, x, self.bounds):
            values[name] = min(max(math.exp(value), low), high)
        return values

    def design(self, values):
        nfet, pfet = values["driver_nfet_w_um"], values["driver_pfet_w_um"]
        return pump_model.Design(
            stages=self.stages, diode_w=values["diode_w_um"], diode_l=self.length,
            c_stage_pf=values["c_stage_pf"], c_out_pf=self.spec.c_out_pf, device=self.device,
            driver_nfet_w_um=nfet, driver_pfet_w_um=pfet)

    def load(self, values):
        return pump_model.Load(vin=self.spec.vin_v,
                               fclk=values.get("fclk_hz", self.spec.fclk_hz[0]),
                               current_a=self.spec.load_a)

    def area(self, values):
        design = self.design(values)
        drivers = pump_model.driver_area(design.driver_nfet_w_um, design.driver_pfet_w_um)
        return pump_model.area_um2(design, drivers, floorplan="dense")

    def result(self, x, pair):
        """Steady-state figures at one corner and capacitance corner, cached."""
        key = (tuple(round(value, 9) for value in x), pair)
        if key not in self.cache:
            values = self.values(x)
            corner, cap = pair.split("/")
            self.evaluations += 1
            try:
                self.cache[key] = self.pump.evaluate(self.design(values), self.load(values),
                                                     corner, cap, cycles=self.cycles)
            except (pump_model.ModelError, LayoutError):
                self.cache[key] = None
        return self.cache[key]

    def slacks(self, x, pairs):
        """Slack of every steady-state row, the device rating and the drive at each pair."""
        out = [value for pair in pairs
               for _, value in result_slacks(self.result(x, pair), self.targets, self.device,
                                             self.unmet)]
        if "area" in self.targets and self.unmet != "area":
            sense, target, _ = self.targets["area"]
            out.append(slack(sense, self.area(self.values(x)), target))
        return np.array(out)

    def unmet_value(self, x, pairs):
        """Worst figure of the unmet row over the pairs, in the row's sense."""
        sense = self.targets[self.unmet][0]
        figures = []
        for pair in pairs:
            result = self.result(x, pair)
            figures.append(getattr(result, FIGURES[self.unmet]) if result else None)
        if any(value is None for value in figures):
            return None
        return min(figures) if sense == "min" else max(figures)

    def objective(self, x, pairs):
        if self.unmet is None:
            return self.area(self.values(x)) / 1e4
        sense, target, _ = self.targets[self.unmet]
        value = self.unmet_value(x, pairs)
        return -slack(sense, value, target)

    def solve(self, start, pairs):
        constraints = [{"type": "ineq", "fun": lambda x: self.slacks(x, pairs)}]
        found = minimize(lambda x: self.objective(x, pairs), start, method="SLSQP",
                         bounds=self.log_bounds, constraints=constraints,
                         options={"maxiter": ITERATIONS, "ftol": 1e-5, "eps": STEP})
        return np.clip(found.x, [low for low, _ in self.log_bounds],
                       [high for _, high in self.log_bounds])

    def worst_pairs(self, x, pairs):
        """Worst pair of each row, as the worst-corner pick makes it."""
        rows = {}
        for pair in pairs:
            for name, value in result_slacks(self.result(x, pair), self.targets, self.device,
                                             self.unmet):
                rows.setdefault(name, {})[pair] = value
        return {pump_model.worst(figures, "min")[0] for figures in rows.values()}

    def screens(self):
        """Strong points of the screen: largest stages and drivers, the diode at its
        widest and two thirds up, the clock at the middle and the top of its range."""
        points = []
        for width in (self.log_bounds[0][1],
                      (self.log_bounds[0][0] + 2 * self.log_bounds[0][1]) / 3):
            clocks = [None]
            if len(self.log_bounds) > 4:
                clocks = [sum(self.log_bounds[4]) / 2, self.log_bounds[4][1]]
            for clock in clocks:
                point = [width] + [high for _, high in self.log_bounds[1:4]]
                if clock is not None:
                    point.append(clock)
                points.append(np.array(point))
        return points

    def starts(self):
        """Fixed starts in log space: the middle of the box, its strong corner, and
        strong drivers on small stages, since the area jumps where the stage
        capacitor takes another row of units."""
        middle = [(low + high) / 2 for low, high in self.log_bounds]
        strong = [high for _, high in self.log_bounds]
        strong[0] = (self.log_bounds[0][0] + 2 * self.log_bounds[0][1]) / 3
        if len(strong) > 4:
            strong[4] = middle[4]
        small = list(strong)
        small[1] = (2 * self.log_bounds[1][0] + self.log_bounds[1][1]) / 3
        return [np.array(middle), np.array(strong), np.array(small)]


def screen_order(pair):
    """Pairs where chains leak or stall first: sf hot, fs cold, ff hot, ss cold, then the rest."""
    corner, cap = pair.split("/")
    first = {"sf_hot": 0, "fs_cold": 1, "ff_hot": 2, "ss_cold": 3}
    return (first.get(corner, len(first)), cap != "low", pair)


def startup_figures(problem, x, pairs):
    """Model t90 in us at each pair, against the higher of the settled value and 1.6 V."""
    values = problem.values(x)
    design, load = problem.design(values), problem.load(values)
    floor = problem.spec.limits["vout"].value if "vout" in problem.spec.limits else 0.0
    figures = {}
    for pair in pairs:
        corner, cap = pair.split("/")
        try:
            run = problem.pump.startup(design, load, corner, cap, stop_s=RUN_LENGTH_S,
                                       floor=floor)
            figures[pair] = run["t90_s"] * 1e6
        except pump_model.ModelError:
            figures[pair] = None
    return figures


def size_candidate(spec, pump, device, length, stages, pairs, unmet=None):
    """Least area (or best unmet figure) of one device, length and stage count.

    The search runs on the model's equation, without the cycle model, so a
    leaky chain's figures are coarse until check() runs on the pick.
    """
    targets = row_targets(spec)
    problem = Problem(spec, pump, device, length, stages, pairs, targets, unmet)
    candidate = Candidate(device, length, stages)

    # Screen with the strong starts: a chain that can't reach its output at any of
    # them won't. The cold and hot pairs go first, so a stalled chain stops early.
    if "vout" in targets and unmet != "vout":
        sense, target, _ = targets["vout"]
        misses = []
        for strong in problem.screens():
            miss = None
            for pair in sorted(pairs, key=screen_order):
                value = getattr(problem.result(strong, pair), "vout_v", None)
                if slack(sense, value, target) < -TOLERANCE:
                    miss = (slack(sense, value, target), pair, value)
                    break
            if miss is None:
                break
            misses.append(miss)
        else:
            value, pair, vout = max(misses, key=lambda miss: (miss[0], miss[1]))
            shown = "no steady state" if vout is None else f"{vout:.3f} V"
            candidate.note = f"VOUT {shown} at the strong starts at {pair}"
            candidate.shortfall = ("vout", pair, value)
            candidate.evaluations = problem.evaluations
            return candidate

    best = None
    for start in problem.starts():
        active = problem.worst_pairs(start, pairs)
        x = start
        for _ in range(ROUNDS):
            x = problem.solve(x, sorted(active))
            added = problem.worst_pairs(x, pairs) - active
            if not added:
                break
            active |= added
        margins = problem.slacks(x, pairs)
        lowest = float(margins.min()) if len(margins) else 0.0
        score = problem.objective(x, pairs)
        key = (lowest < -TOLERANCE, score if lowest >= -TOLERANCE else -lowest)
        if best is None or key < best[0]:
            best = (key, x)
    record(candidate, problem, best[1])
    return candidate


def record(candidate, problem, x):
    """Variables, figures at every pair and the least slack of a candidate at x."""
    pairs = problem.pairs
    values = problem.values(x)
    candidate.variables = values
    candidate.area_um2 = problem.area(values)
    figures = {}
    for pair in pairs:
        result = problem.result(x, pair)
        figures[pair] = None
        if result:
            switching, leakage = problem.pump.driver_power(
                problem.design(values), problem.load(values), pair.split("/")[0])
            figures[pair] = {"vout_v": result.vout_v, "efficiency_pct": result.efficiency_pct,
                             "ripple_mv": result.ripple_mv, "stress_v": result.stress_v,
                             "swing_share": result.swing_share,
                             "drive_share": result.drive_share,
                             "driver_switching_uw": switching * 1e6,
                             "driver_leakage_uw": leakage * 1e6, "method": result.method}
    candidate.figures = figures
    candidate.shortfall = shortfall(problem, x, pairs)
    candidate.feasible = candidate.shortfall[2] >= -TOLERANCE
    if problem.unmet is not None:
        candidate.unmet_figure = problem.unmet_value(x, pairs)
    candidate.evaluations = problem.evaluations


def check(spec, pump, candidate, pairs, startup=True):
    """The candidate again with the cycle model where the equation ran leaky, and its start-up."""
    targets = row_targets(spec)
    problem = Problem(spec, pump, candidate.device, candidate.length, candidate.stages, pairs,
                      targets, spec.unmet, cycles=True)
    x = np.log([candidate.variables[name] for name in problem.names])
    checked = Candidate(candidate.device, candidate.length, candidate.stages)

    # Stop at the first pair that misses, the leaky and stalling pairs first
    for pair in sorted(pairs, key=screen_order):
        misses = [(value, name) for name, value in
                  result_slacks(problem.result(x, pair), targets, problem.device, spec.unmet)
                  if value < -TOLERANCE]
        if misses:
            value, name = min(misses)
            checked.variables = candidate.variables
            checked.area_um2 = candidate.area_um2
            checked.shortfall = (name, pair, value)
            checked.evaluations = problem.evaluations + candidate.evaluations
            return checked
    record(checked, problem, x)
    checked.evaluations += candidate.evaluations
    if checked.feasible and startup and "startup" in targets:
        times = startup_figures(problem, x, pairs)
        for pair, value in times.items():
            if checked.figures[pair] is not None:
                checked.figures[pair]["t90_us"] = value
        sense, target, _ = targets["startup"]
        lowest = min((slack(sense, value, target), pair) for pair, value in times.items())
        if lowest[0] < -TOLERANCE:
            checked.feasible = False
            checked.shortfall = ("startup", lowest[1], lowest[0])
    return checked


def shortfall(problem, x, pairs):
    """Row, pair and slack of the largest miss, or of the least slack where all hold."""
    entries = [(value, name, pair) for pair in sorted(pairs)
               for name, value in result_slacks(problem.result(x, pair), problem.targets,
                                                problem.device, problem.unmet)]
    if "area" in problem.targets and problem.unmet != "area":
        sense, target, _ = problem.targets["area"]
        entries.append((slack(sense, problem.area(problem.values(x)), target), "area", "-"))
    value, name, pair = min(entries)
    return name, pair, value


def describe(candidate):
    name, pair, value = candidate.shortfall
    if candidate.note:
        return candidate.note
    return f"{name} misses its target by {-100 * value:.1f} % at {pair}"


def _work(arguments):
    spec_path, limits_path, job, pairs, unmet = arguments
    spec = spec_file.load(spec_path)
    pump = _pump(limits_path)
    device, length, stages = job
    return size_candidate(spec, pump, device, length, stages, pairs, unmet)


_PUMPS = {}


def _pump(limits_path):
    if limits_path not in _PUMPS:
        _PUMPS[limits_path] = pump_model.load_model(limits=limits_path)
    return _PUMPS[limits_path]


def pairs_of(corners):
    """Corner and capacitance corner pairs, in sorted order whatever order is given."""
    return [f"{corner}/{cap}" for corner in sorted(corners) for cap in CAP_CORNERS]


def search(spec, corners=None, jobs=1, log=print, startup=True):
    """Every candidate of the spec's ranges, sized, and the pick."""
    unmet = spec.unmet
    corners = spec.corners if corners is None else tuple(corners)
    for corner in corners:
        if corner not in spec.corners:
            raise SizingError(f"corner {corner} is not in {spec.limits_path.name}")
    if len(set(corners)) != len(corners):
        raise SizingError("a corner is named twice")
    targets = row_targets(spec)
    if unmet is not None and unmet not in targets:
        raise SizingError(f"{spec.path}: unmet row {unmet} has no figure in the model")
    pairs = pairs_of(corners)
    jobs_list = [(device, length, stages)
                 for device in sorted(spec.devices)
                 for length in spec.devices[device]["l_um"]
                 for stages in range(spec.stages[0], spec.stages[1] + 1)]
    log(f"sizing {spec.chip}: {len(jobs_list)} candidates at {len(pairs)} corner pairs, "
        f"{jobs} at once")
    arguments = [(str(spec.path), str(spec.limits_path), job, pairs, unmet)
                 for job in jobs_list]
    found = []
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            for index, candidate in enumerate(pool.map(_work, arguments), 1):
                found.append(candidate)
                report(log, index, len(arguments), candidate)
    else:
        for index, argument in enumerate(arguments, 1):
            candidate = _work(argument)
            found.append(candidate)
            report(log, index, len(arguments), candidate)
    return pick(spec, found, pairs, startup, log, jobs), found, pairs


def report(log, index, count, candidate):
    state = "meets every row" if candidate.feasible else describe(candidate)
    area = f"{candidate.area_um2:,.0f} um2" if math.isfinite(candidate.area_um2) else "-"
    log(f"[{index}/{count}] {candidate.name}: {area}, {state} "
        f"({candidate.evaluations} evaluations)")


def ranked(spec, found):
    """Candidates that meet every row on the equation, best first; ties to the first name."""
    feasible = [candidate for candidate in found if candidate.feasible]
    if spec.unmet is None:
        return sorted(feasible, key=lambda candidate: (round(candidate.area_um2, 3),
                                                       candidate.name))
    sign = -1 if row_targets(spec)[spec.unmet][0] == "min" else 1
    return sorted(feasible, key=lambda candidate: (sign * candidate.unmet_figure,
                                                   candidate.name))


def refusal(spec, candidate, closest=True):
    name, pair, value = candidate.shortfall
    return SizingError(f"{spec.path}: no size meets every row. The "
                       f"{'closest' if closest else 'best'}, {candidate.name}, misses {name} "
                       f"at {pair} by {-100 * value:.1f} % of its target"
                       + (f" ({candidate.note})" if candidate.note else ""))


def _check_work(arguments):
    spec_path, candidate, pairs, startup = arguments
    spec = spec_file.load(spec_path)
    return check(spec, _pump(str(spec.limits_path)), candidate, pairs, startup)


def pick(spec, found, pairs, startup=True, log=print, jobs=1):
    """Best candidate that still meets every row with the cycle model and its start-up.

    Candidates are checked best first, a batch of jobs at a time, and the best
    of a batch that passes is the pick, since every better one has failed.
    """
    order = ranked(spec, found)
    if not order:
        closest = max(found, key=lambda candidate: (candidate.shortfall[2],
                                                    -found.index(candidate)))
        raise refusal(spec, closest)
    order = order[:CHECKS]
    log(f"checking {len(order)} candidates with the cycle model and start-up, best first")
    first = None
    for begin in range(0, len(order), jobs):
        batch = order[begin:begin + jobs]
        arguments = [(str(spec.path), candidate, pairs, startup) for candidate in batch]
        if jobs > 1:
            with ProcessPoolExecutor(max_workers=jobs) as pool:
                checked = list(pool.map(_check_work, arguments))
        else:
            checked = [_check_work(argument) for argument in arguments]
        for index, result in enumerate(checked, begin + 1):
            log(f"check {index}/{len(order)} of {result.name}: "
                f"{'meets every row' if result.feasible else describe(result)}")
            first = first or result
        for result in checked:
            if result.feasible:
                return result
    raise refusal(spec, first, closest=False)


def project_path(path):
    """A path inside the project, written from its top folder."""
    path = Path(path).resolve()
    if path.is_relative_to(spec_file.ROOT):
        return str(path.relative_to(spec_file.ROOT))
    return str(path)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else '"nan"'
    return '"' + str(value).replace('"', "'") + '"'


def sizing_text(spec, chosen, pairs, unmet, command, corners_given):
    """Text of sizing.toml for the pick."""
    targets = row_targets(spec)
    lines = [f"# generated by latvolt.sizing ({command}); do not edit",
             "", "[sizing]",
             f"chip = {toml_value(spec.chip)}",
             f"spec = {toml_value(project_path(spec.path))}",
             f"model_version = {toml_value(pump_model.VERSION)}",
             f"margin = {toml_value(spec.margin)}",
             f"corners = [{', '.join(toml_value(corner) for corner in corners_given)}]",
             f"cap_corners = [{', '.join(toml_value(cap) for cap in CAP_CORNERS)}]"]
    if unmet:
        lines.append(f"unmet = [{toml_value(unmet)}]")

    values = chosen.variables
    nfet, pfet = values["driver_nfet_w_um"], values["driver_pfet_w_um"]
    lines += ["", "[design]",
              f"stages = {chosen.stages}",
              f"device = {toml_value(chosen.device)}",
              f"diode_w_um = {toml_value(values['diode_w_um'])}",
              f"diode_l_um = {toml_value(chosen.length)}",
              f"c_stage_pf = {toml_value(values['c_stage_pf'])}",
              f"c_out_pf = {toml_value(spec.c_out_pf)}",
              f"fclk_hz = {toml_value(values.get('fclk_hz', spec.fclk_hz[0]))}",
              f"driver_nfet_w_um = {toml_value(nfet)}",
              f"driver_pfet_w_um = {toml_value(pfet)}",
              f"driver_taper = {toml_value(pump_model.TAPER)}",
              f"area_um2 = {toml_value(chosen.area_um2)}"]

    # Worst pair of each row
    lines += ["", "# worst corner of each binding row, and the target the margin sets", "[worst]"]
    for name, (sense, target, limit) in targets.items():
        if name == "area":
            figures = {"-": chosen.area_um2}
        else:
            key = FIGURES[name]
            figures = {pair: chosen.figures[pair][key] for pair in pairs
                       if chosen.figures[pair] is not None and key in chosen.figures[pair]}
        if not figures:
            continue
        pair, value = pump_model.worst(figures, sense)
        lines.append(f"{name} = {{corner = {toml_value(pair)}, value = {toml_value(value)}, "
                     f"{sense} = {toml_value(limit)}, target = {toml_value(target)}}}")
    for name, limit in spec.binding().items():
        if name.endswith("_mc"):
            lines.append(f"# {name}: the model has no mismatch, so it is held by "
                         f"{name.removesuffix('_mc')} at tt_room")

    # Figures at every pair
    for pair in pairs:
        figures = chosen.figures[pair]
        lines += ["", f'[corner."{pair}"]']
        for key, value in figures.items():
            lines.append(f"{key} = {toml_value(value)}")
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write through a temporary file, so a failed run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".toml.part")
    temporary.write_text(text)
    os.replace(temporary, path)


def main(arguments=None):
    import argparse
    parser = argparse.ArgumentParser(prog="latvolt size",
                                     description="Size the pump of a chip spec file")
    parser.add_argument("spec")
    parser.add_argument("--out", default="design", help="folder of design/<chip>/sizing.toml")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--corner", action="append", help="size at these corners only")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        spec = spec_file.load(options.spec)
        chosen, _, pairs = search(spec, options.corner, options.jobs)
    except (spec_file.SpecError, SizingError) as error:
        print(f"latvolt size: {error}", file=sys.stderr)
        print("latvolt size: nothing written", file=sys.stderr)
        return 2
    command = "latvolt size " + " ".join(arguments if arguments is not None else sys.argv[1:])
    corners = options.corner or list(spec.corners)
    text = sizing_text(spec, chosen, pairs, spec.unmet, command.strip(), corners)
    path = Path(options.out) / spec.chip / "sizing.toml"
    write(path, text)
    print(f"picked {chosen.name}, area {chosen.area_um2:,.0f} um2; wrote {path}")
    if spec.unmet:
        sense, target, limit = row_targets(spec)[spec.unmet]
        key = FIGURES[spec.unmet]
        pair, value = pump_model.worst({pair: figures[key] for pair, figures
                                        in chosen.figures.items()}, sense)
        print(f"UNMET: {spec.unmet} is {value:.4g} at {pair} against the {sense} of "
              f"{limit:g}; the spec names it unmet, and signoff/pending keeps it open")
    return 0
