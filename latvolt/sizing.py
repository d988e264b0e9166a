"""Least-area pump sizing over the model."""

import math
import os
import hashlib
import sys
import tomllib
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

# A pair with no load, where a native diode's nodes peak highest
OPEN = "/open"


class SizingError(Exception):
    """A spec that can't be sized, with the row and corner that bind."""


@dataclass
class Candidate:
    device: str
    length: float
    stages: int
    natives: int = 0
    native_length: float | None = None
    feasible: bool = False
    area_um2: float = math.inf
    variables: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    shortfall: tuple = ()
    evaluations: int = 0
    note: str = ""
    unmet_figure: float | None = None
    origin: str = ""

    @property
    def name(self):
        text = f"{self.device} L {self.length:g} um, N {self.stages}"
        if self.natives:
            text += f", top {self.natives} {pump_model.NVT} L {self.native_length:g} um"
        if self.origin:
            text += f" ({self.origin})"
        return text

    @property
    def job(self):
        return self.device, self.length, self.stages, self.natives, self.native_length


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


def result_slacks(result, targets, device, unmet=None, natives=0, open_pair=False):
    """Slack of each steady-state row, the device ratings and the drive at one result.

    A chain with native diodes also holds their nodes' peak to the native
    rating, and at a pair with no load that is the only figure taken, held under
    the rating by the model's known shortfall there. A result the model could
    not give misses every one, so the list keeps its length for the optimiser.
    The native tables stop at the rating, so a chain whose native sources climb
    past it has no result and misses.
    """
    if open_pair:
        value = FAILED if result is None else slack(
            "max", result.native_peak_v + pump_model.no_load_shortfall(result.clamp_a > 0),
            pump_model.DEVICE_RATING_V[pump_model.NVT])
        return [("native_rating_open", value)]
    names = [name for name in STEADY if name in targets and name != unmet]
    names += ["device_rating"] + (["native_rating"] if natives else []) + ["driver_drive"]
    if result is None:
        return [(name, FAILED) for name in names]
    out = []
    for name in names[:-2 - bool(natives)]:
        sense, target, _ = targets[name]
        out.append((name, slack(sense, getattr(result, FIGURES[name]), target)))
    out.append(("device_rating",
                slack("max", result.stress_v, pump_model.DEVICE_RATING_V[device])))
    if natives:
        out.append(("native_rating", slack("max", result.native_peak_v,
                                           pump_model.DEVICE_RATING_V[pump_model.NVT])))
    out.append(("driver_drive", slack("min", result.drive_share, pump_model.DRIVE_SHARE_MIN)))
    return out


def is_open(pair):
    return pair.endswith(OPEN)


def design_clamp(spec):
    """The model's output clamp of a spec, None where the spec has none."""
    if spec.clamp is None:
        return None
    return pump_model.Clamp(spec.clamp["device"], spec.clamp["stack"], spec.clamp["w_um"],
                            spec.clamp["l_um"])


class Problem:
    """One device, length and stage count, with its continuous variables."""

    def __init__(self, spec, pump, device, length, stages, pairs, targets, unmet=None,
                 cycles=False, natives=0, native_length=None):
        self.spec, self.pump, self.cycles = spec, pump, cycles
        self.device, self.length, self.stages = device, length, stages
        self.natives, self.native_length = natives, native_length
        self.targets, self.unmet = targets, unmet

        # A chain with native diodes is also held to their rating with no load
        self.pairs = list(pairs) + ([pair + OPEN for pair in pairs] if natives else [])
        width = spec.devices[device]["w_um"]
        self.bounds = [width, spec.c_stage_pf, spec.driver_nfet_w_um, spec.driver_pfet_w_um]
        self.names = ["diode_w_um", "c_stage_pf", "driver_nfet_w_um", "driver_pfet_w_um"]
        if spec.fclk_free:
            self.bounds.append(spec.fclk_hz)
            self.names.append("fclk_hz")
        if natives:
            self.bounds.append(spec.devices[pump_model.NVT]["w_um"])
            self.names.append("native_w_um")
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
        extra = {}
        if self.spec.clamp is not None:
            extra["clamp"] = design_clamp(self.spec)
        if self.natives:
            extra.update(natives=self.natives, native_w=values["native_w_um"],
                         native_l=self.native_length)
        return pump_model.Design(
            stages=self.stages, diode_w=values["diode_w_um"], diode_l=self.length,
            c_stage_pf=values["c_stage_pf"], c_out_pf=self.spec.c_out_pf, device=self.device,
            driver_nfet_w_um=nfet, driver_pfet_w_um=pfet, **extra)

    def load(self, values, open_pair=False):
        return pump_model.Load(vin=self.spec.vin_v,
                               fclk=values.get("fclk_hz", self.spec.fclk_hz[0]),
                               current_a=0.0 if open_pair else self.spec.load_a)

    def pair_slacks(self, x, pair):
        return result_slacks(self.result(x, pair), self.targets, self.device, self.unmet,
                             self.natives, is_open(pair))

    def area(self, values):
        design = self.design(values)
        drivers = pump_model.driver_area(design)
        return pump_model.area_um2(design, drivers, floorplan="dense")

    def result(self, x, pair):
        """Steady-state figures at one corner and capacitance corner, cached."""
        key = (tuple(round(value, 9) for value in x), pair)
        if key not in self.cache:
            values = self.values(x)
            corner, cap = pair.split("/")[:2]
            self.evaluations += 1
            # With no load the model takes its equation itself, whatever cycles asks
            try:
                self.cache[key] = self.pump.evaluate(self.design(values),
                                                     self.load(values, is_open(pair)),
                                                     corner, cap, cycles=self.cycles)
            except (pump_model.ModelError, LayoutError):
                self.cache[key] = None
        return self.cache[key]

    def slacks(self, x, pairs):
        """Slack of every steady-state row, the device rating and the drive at each pair."""
        out = [value for pair in pairs for _, value in self.pair_slacks(x, pair)]
        if "area" in self.targets and self.unmet != "area":
            sense, target, _ = self.targets["area"]
            out.append(slack(sense, self.area(self.values(x)), target))
        return np.array(out)

    def unmet_value(self, x, pairs):
        """Worst figure of the unmet row over the pairs, in the row's sense."""
        sense = self.targets[self.unmet][0]
        figures = []
        for pair in pairs:
            if is_open(pair):
                continue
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
            for name, value in self.pair_slacks(x, pair):
                rows.setdefault(name, {})[pair] = value
        worst = {pump_model.worst(figures, "min")[0] for figures in rows.values()}

        # The unmet row is the objective, so its worst pair is held too
        if self.unmet is not None:
            sense = self.targets[self.unmet][0]
            figures = {pair: getattr(self.result(x, pair), FIGURES[self.unmet])
                       for pair in pairs if not is_open(pair) and self.result(x, pair)}
            if figures:
                worst.add(pump_model.worst(figures, sense)[0])
        return worst

    def _bound(self, name):
        return self.log_bounds[self.names.index(name)]

    def _point(self, **chosen):
        """A point in log space, each variable at its top unless chosen."""
        return np.array([chosen.get(name, high)
                         for name, (_, high) in zip(self.names, self.log_bounds)])

    def screens(self):
        """Strong points of the screen: largest stages and drivers, the diode at its
        widest and two thirds up, the clock at the middle and the top of its range,
        and native diodes at a third and at the top of their range."""
        low, high = self._bound("diode_w_um")
        clocks = [{}]
        if "fclk_hz" in self.names:
            low_f, high_f = self._bound("fclk_hz")
            clocks = [{"fclk_hz": (low_f + high_f) / 2}, {"fclk_hz": high_f}]
        natives = [{}]
        if "native_w_um" in self.names:
            low_n, high_n = self._bound("native_w_um")
            natives = [{"native_w_um": (2 * low_n + high_n) / 3}, {"native_w_um": high_n}]
        return [self._point(diode_w_um=width, **clock, **native)
                for width in (high, (low + 2 * high) / 3) for clock in clocks
                for native in natives]

    def weakest(self):
        """Point where a chain with no load climbs least: the smallest stage capacitor
        and drivers and the widest diodes, whose stray capacitance takes most of
        each swing and whose reverse current is largest."""
        chosen = {"c_stage_pf": self._bound("c_stage_pf")[0],
                  "driver_nfet_w_um": self._bound("driver_nfet_w_um")[0],
                  "driver_pfet_w_um": self._bound("driver_pfet_w_um")[0]}
        if "fclk_hz" in self.names:
            chosen["fclk_hz"] = self._bound("fclk_hz")[0]
        return self._point(**chosen)

    def strongest(self):
        """The largest stage capacitor and drivers and the widest diodes, at the
        lowest clock where it is free, as the weakest point takes it."""
        chosen = {}
        if "fclk_hz" in self.names:
            chosen["fclk_hz"] = self._bound("fclk_hz")[0]
        return self._point(**chosen)

    def starts(self):
        """Fixed starts in log space: the middle of the box, its strong corner, and
        strong drivers on small stages, since the area jumps where the stage
        capacitor takes another row of units. Native diodes start at a third of
        their range in the strong starts, since wide ones leak at the hot corners."""
        middle = np.array([(low + high) / 2 for low, high in self.log_bounds])
        low, high = self._bound("diode_w_um")
        chosen = {"diode_w_um": (low + 2 * high) / 3}
        if "fclk_hz" in self.names:
            chosen["fclk_hz"] = sum(self._bound("fclk_hz")) / 2
        if "native_w_um" in self.names:
            low_n, high_n = self._bound("native_w_um")
            chosen["native_w_um"] = (2 * low_n + high_n) / 3
        strong = self._point(**chosen)
        low_c, high_c = self._bound("c_stage_pf")
        small = self._point(**chosen, c_stage_pf=(2 * low_c + high_c) / 3)
        return [middle, strong, small]


def screen_order(pair):
    """Pairs where chains leak or stall first: sf hot, fs cold, ff hot, ss cold, then the
    rest, each pair with no load after its loaded one."""
    corner, cap = pair.split("/")[:2]
    first = {"sf_hot": 0, "fs_cold": 1, "ff_hot": 2, "ss_cold": 3}
    return (first.get(corner, len(first)), cap != "low", pair)


# Steps along the line from the weakest point to the strong one in the native screen
LINE_STEPS = 6


def line_screen(problem):
    """Note and shortfall where no point on the line from the weakest point to the
    strongest meets both VOUT at its target and the native rating with no load.

    Along the line the stage capacitor and the drivers grow from their least to
    their greatest, with both diodes at their widest. VOUT and the no-load peak
    both grow with them, so a chain that can't meet the two together on the line
    is taken to meet them nowhere. Each point stops at its first miss, the cold
    pairs with no load first, where native diodes leak least.
    """
    weak, strong = problem.weakest(), problem.strongest()
    opened = sorted((pair for pair in problem.pairs if is_open(pair)), key=cold_first)
    loaded = sorted((pair for pair in problem.pairs if not is_open(pair)), key=screen_order)
    checks = [(pair, "native_rating_open") for pair in opened]
    if "vout" in problem.targets and problem.unmet != "vout":
        checks += [(pair, "vout") for pair in loaded]
    misses = []
    for step in range(LINE_STEPS):
        point = weak + (strong - weak) * step / (LINE_STEPS - 1)
        miss = None
        for pair, row in checks:
            value = dict(problem.pair_slacks(point, pair))[row]
            if value < -TOLERANCE:
                miss = (value, row, pair)
                break
        if miss is None:
            return None
        misses.append(miss)
    value, row, pair = max(misses)
    note = (f"no point from the weakest to the strongest meets VOUT and the native "
            f"rating with no load together; the closest misses {row} at {pair}")
    return note, (row, pair, value)


def cold_first(pair):
    """Pairs at -20 C first, then 27 C, then 85 C, in name order within each."""
    order = {"cold": 0, "room": 1, "hot": 2}
    return (order.get(pair.split("/")[0].rsplit("_", 1)[-1], len(order)), pair)


def startup_figures(problem, x, pairs):
    """Model t90 in us at each pair, against the higher of the settled value and 1.6 V."""
    values = problem.values(x)
    design, load = problem.design(values), problem.load(values)
    floor = problem.spec.limits["vout"].value if "vout" in problem.spec.limits else 0.0
    figures = {}
    for pair in pairs:
        if is_open(pair):
            continue
        corner, cap = pair.split("/")
        settled = problem.result(x, pair)
        try:
            run = problem.pump.startup(design, load, corner, cap, stop_s=RUN_LENGTH_S,
                                       floor=floor,
                                       settled=settled.vout_v if settled else None)
            figures[pair] = run["t90_s"] * 1e6
        except pump_model.ModelError:
            figures[pair] = None
    return figures


def size_candidate(spec, pump, device, length, stages, pairs, unmet=None, natives=0,
                   native_length=None):
    """Least area (or best unmet figure) of one device, length, stage count and
    number and length of native diodes on top.

    The search runs on the model's equation, without the cycle model, so a
    leaky chain's figures are coarse until check() runs on the pick.
    """
    targets = row_targets(spec)
    problem = Problem(spec, pump, device, length, stages, pairs, targets, unmet,
                      natives=natives, native_length=native_length)
    candidate = Candidate(device, length, stages, natives, native_length)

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

    # Screen native diodes by their rating with no load, which the chain meets more
    # easily the weaker it is, while VOUT needs strength
    if natives:
        miss = line_screen(problem)
        if miss is not None:
            candidate.note, candidate.shortfall = miss
            candidate.evaluations = problem.evaluations
            return candidate

    best = None
    for start in problem.starts():
        active = problem.worst_pairs(start, problem.pairs)
        x = start
        for _ in range(ROUNDS):
            x = problem.solve(x, sorted(active))
            added = problem.worst_pairs(x, problem.pairs) - active
            if not added:
                break
            active |= added
        margins = problem.slacks(x, problem.pairs)
        lowest = float(margins.min()) if len(margins) else 0.0
        score = problem.objective(x, problem.pairs)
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
        if is_open(pair):
            continue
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
            if problem.spec.clamp is not None:
                figures[pair]["clamp_na"] = result.clamp_a * 1e9
            if problem.natives:
                figures[pair]["native_peak_v"] = result.native_peak_v
                opened = problem.result(x, pair + OPEN)
                if opened:
                    figures[pair]["native_peak_open_v"] = opened.native_peak_v
                    figures[pair]["vout_open_v"] = opened.vout_v
                    if problem.spec.clamp is not None:
                        figures[pair]["clamp_open_na"] = opened.clamp_a * 1e9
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
                      targets, spec.unmet, cycles=True, natives=candidate.natives,
                      native_length=candidate.native_length)
    x = np.log([candidate.variables[name] for name in problem.names])
    checked = Candidate(*candidate.job, origin=candidate.origin)

    # Stop at the first pair that misses, the leaky and stalling pairs first
    for pair in sorted(problem.pairs, key=screen_order):
        misses = [(value, name) for name, value in problem.pair_slacks(x, pair)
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
               for name, value in problem.pair_slacks(x, pair)]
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
    device, length, stages, natives, native_length = job
    return size_candidate(spec, pump, device, length, stages, pairs, unmet, natives,
                          native_length)


_PUMPS = {}


def _pump(limits_path):
    if limits_path not in _PUMPS:
        _PUMPS[limits_path] = pump_model.load_model(limits=limits_path)
    return _PUMPS[limits_path]


def pairs_of(corners):
    """Corner and capacitance corner pairs, in sorted order whatever order is given."""
    return [f"{corner}/{cap}" for corner in sorted(corners) for cap in CAP_CORNERS]


def jobs_of(spec):
    """Every chain of the spec's ranges: the lower device and length, the stage count,
    and the number and length of native diodes on top (0 to N + 1, the output diode
    counted), where the spec allows the native device beside another one."""
    lower = sorted(device for device in spec.devices if device != pump_model.NVT)
    if not lower:
        lower = [pump_model.NVT]
    native_lengths = (spec.devices[pump_model.NVT]["l_um"]
                      if pump_model.NVT in spec.devices and lower != [pump_model.NVT] else [])
    jobs = []
    for device in lower:
        for length in spec.devices[device]["l_um"]:
            for stages in range(spec.stages[0], spec.stages[1] + 1):
                jobs.append((device, length, stages, 0, None))
                jobs += [(device, length, stages, natives, native_length)
                         for natives in range(1, stages + 2)
                         for native_length in native_lengths]
    return jobs


# Relative slack on the spec's ranges when a written design is read back, since
# sizing files keep six significant digits
READ_BACK = 1e-6


def read_drawn(spec, path):
    """The chain and variables of an earlier sizing file, checked before any search runs.

    Returns (job, values, origin), or (None, None, reason) where the file is absent
    or its design lies outside the spec's ranges. A file that can't be read, of
    another chip, with a [drivers] table or with a variable of the wrong type is
    refused with its path and key. The output clamp is the spec's, so a file's
    [clamp] table is only read for its keys, and a design is weighed with the
    spec's clamp whether the file drew one or not.
    """
    from .pump import PumpError, read_clamp, read_sizing
    path = Path(path)
    if not path.exists():
        return None, None, f"no file {path}"
    try:
        chip, design = read_sizing(path)
        read_clamp(path)
        data = tomllib.loads(path.read_text())
    except PumpError as error:
        raise SizingError(f"can't weigh the drawn design: {error}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: can't read the drawn design ({error})") from None
    if chip != spec.chip:
        raise SizingError(f"{path}: holds chip {chip}, not {spec.chip}")
    if "drivers" in data:
        raise SizingError(f"{path}: has a [drivers] table, which the sizing does not take; "
                          "it weighs only designs drawn with the default drivers")
    natives = design.get("native_diodes", 0)
    job = (design["device"], design["diode_l_um"], design["stages"], natives,
           design["native_l_um"] if natives else None)
    names = ["diode_w_um", "c_stage_pf", "driver_nfet_w_um", "driver_pfet_w_um"]
    names += ["fclk_hz"] if spec.fclk_free else []
    names += ["native_w_um"] if natives else []
    values = {}
    for name in names:
        value = design.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: design.{name} = {value!r} must be a number")
        values[name] = float(value)
    if job not in jobs_of(spec):
        return None, None, (f"its chain ({job[0]} L {job[1]:g} um, N {job[2]}, top {job[3]}) "
                            "is not one of the spec's")
    digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    version = data["sizing"].get("model_version", "unknown")
    return job, values, f"the design of {path}, model version {version}, sha256 {digest}"


def drawn_candidate(spec, pump, path, pairs, drawn=None):
    """The design of an earlier sizing file as one more candidate, on the equation.

    A change of the model can move the search's points while the design already
    drawn still meets every row, so the pick weighs that design beside the
    search's candidates and keeps it where it ranks and checks best. Returns the
    candidate, or None and the reason where the file is absent or its design
    lies outside the spec's ranges. drawn is read_drawn's answer where it has
    already run.
    """
    job, values, origin = drawn or read_drawn(spec, path)
    if job is None:
        return None, origin
    values = dict(values)
    problem = Problem(spec, pump, job[0], job[1], job[2], pairs, row_targets(spec), spec.unmet,
                      natives=job[3], native_length=job[4])
    for name, (low, high) in zip(problem.names, problem.bounds):
        value = values[name]
        if not low * (1 - READ_BACK) <= value <= high * (1 + READ_BACK):
            return None, f"design.{name} = {value:g} is outside the spec's {low:g} to {high:g}"
        values[name] = min(max(value, low), high)
    candidate = Candidate(*job, origin=origin)
    record(candidate, problem, np.log([values[name] for name in problem.names]))
    return candidate, None


def same_point(candidate, other):
    """Whether two candidates hold the same chain and variables within the read-back slack."""
    return candidate.job == other.job and candidate.variables.keys() == other.variables.keys() \
        and all(math.isclose(value, other.variables[name], rel_tol=10 * READ_BACK)
                for name, value in candidate.variables.items())


def search(spec, corners=None, jobs=1, log=print, startup=True, drawn=None, drawn_only=False):
    """Every candidate of the spec's ranges, sized, and the pick.

    drawn names an earlier sizing file whose design the pick weighs beside the
    search's candidates (drawn_candidate). With drawn_only, that design is the
    only candidate: it is checked at every pair as the pick is, and no search runs.
    """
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
    jobs_list = [] if drawn_only else jobs_of(spec)
    if drawn_only and drawn is None:
        raise SizingError("drawn_only needs the sizing file of the drawn design")
    earlier = read_drawn(spec, drawn) if drawn is not None else None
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
    if earlier is not None:
        candidate, reason = drawn_candidate(spec, _pump(str(spec.limits_path)), drawn, pairs,
                                            earlier)
        if candidate is None and drawn_only:
            raise SizingError(f"the design of {drawn} can't be checked: {reason}")
        if candidate is None:
            log(f"the design of {drawn} is not weighed: {reason}")
        elif any(same_point(candidate, other) for other in found):
            log(f"the design of {drawn} is a point of the search already")
        else:
            found.append(candidate)
            state = "meets every row" if candidate.feasible else describe(candidate)
            log(f"{candidate.name}: {candidate.area_um2:,.0f} um2, {state} on the equation")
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


def drawn_taper():
    """The taper latvolt.pump draws the drivers' chains with, which the model takes."""
    from .pump import Drivers
    return Drivers().taper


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
    if chosen.origin:
        lines.append(f"kept = {toml_value(chosen.origin)}")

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
              f"driver_taper = {toml_value(drawn_taper())}",
              f"native_diodes = {chosen.natives}"]
    if chosen.natives:
        lines += [f"native_device = {toml_value(pump_model.NVT)}",
                  f"native_w_um = {toml_value(values['native_w_um'])}",
                  f"native_l_um = {toml_value(chosen.native_length)}"]
    lines.append(f"area_um2 = {toml_value(chosen.area_um2)}")
    if spec.clamp is not None:
        lines += ["", "[clamp]"] + [f"{key} = {toml_value(spec.clamp[key])}"
                                   for key in ("device", "stack", "w_um", "l_um")]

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
    if chosen.natives:
        lines += native_peak_lines(chosen, pairs, spec.clamp is not None)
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


def native_peak_lines(chosen, pairs, clamped=False):
    """Worst native peak at the load and with no load against the native rating, the
    no-load one held under it by the model's shortfall there."""
    rating = pump_model.DEVICE_RATING_V[pump_model.NVT]
    lines = []
    for name, key, held in (("native_peak", "native_peak_v", rating),
                            ("native_peak_open", "native_peak_open_v", rating
                             - pump_model.no_load_shortfall(clamped))):
        figures = {pair: chosen.figures[pair][key] for pair in pairs
                   if chosen.figures[pair] is not None and key in chosen.figures[pair]}
        if figures:
            pair, value = pump_model.worst(figures, "max")
            lines.append(f"{name} = {{corner = {toml_value(pair)}, value = {toml_value(value)}, "
                         f"max = {toml_value(rating)}"
                         + (f", held_to = {toml_value(held)}}}" if held != rating else "}"))
    return lines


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
    parser.add_argument("--drawn-only", action="store_true",
                        help="check the design of the output folder's sizing.toml at every "
                             "pair and write it again, with no search")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        spec = spec_file.load(options.spec)
        path = Path(options.out) / spec.chip / "sizing.toml"
        chosen, _, pairs = search(spec, options.corner, options.jobs, drawn=path,
                                  drawn_only=options.drawn_only)
    except (spec_file.SpecError, SizingError) as error:
        print(f"latvolt size: {error}", file=sys.stderr)
        print("latvolt size: nothing written", file=sys.stderr)
        return 2
    command = "latvolt size " + " ".join(arguments if arguments is not None else sys.argv[1:])
    corners = options.corner or list(spec.corners)
    text = sizing_text(spec, chosen, pairs, spec.unmet, command.strip(), corners)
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
