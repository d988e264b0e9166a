"""Brute-force sweep of the sizing model over a coarse grid."""

import argparse
import csv
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import model as pump_model  # noqa: E402
from latvolt import spec as spec_file  # noqa: E402
from latvolt.layout.kit import LayoutError  # noqa: E402

HERE = Path(__file__).resolve().parent

# Coarse grid of an lvt chain; stage counts step by two
WIDTHS_UM = (7, 12, 20, 35, 60, 100)
C_STAGE_PF = (0.5, 1, 1.5, 2, 3, 4, 6, 8, 10)
DRIVER_UM = (10, 50, 250, 1000, 2000)
STAGE_STEP = 2

# Native diodes on top of the lvt chain, at every stage count. A native point
# evaluates twice the pairs of an lvt one, with and without load, and there are
# up to N + 1 of them, so the lvt part of its grid is coarser.
NATIVE_WIDTHS_UM = (5, 12, 30, 80)
NATIVE_LOWER_WIDTHS_UM = (12, 35)
NATIVE_C_STAGE_PF = (1, 2, 4, 10)
NATIVE_NFET_UM = (250, 1000, 2000)
NATIVE_PFET_UM = (250, 1000)

# Corners where chains leak or stall, tried first so that most points stop early
FIRST = ("sf_hot", "fs_cold", "ff_hot", "ss_cold")

# Rows of the sweep, each the model's figure and its sense
ROWS = {"vout": ("vout_v", "min"), "efficiency": ("efficiency_pct", "min"),
        "ripple": ("ripple_mv", "max")}

# Grid points checked with the cycle model and start-up, best first, a batch at a time.
# A native point that passes takes about 7 CPU minutes on the cycle model and 18 more
# for its start-up, so a batch holds two to keep a chip's sweep within an hour.
CHECKS = 8
CHECK_BATCH = 2

# A native table queried past its top source level
PAST_TABLE = re.compile(r"^nvt_\w+ at \S+: source voltage (\S+) is outside the table's "
                        r"\S+ to (\S+)$")

# A pair's name inside a miss
PAIR = re.compile(r" [a-z]+_[a-z]+/(?:low|typical)(/open)?")

COLUMNS = ["device", "length_um", "stages", "diode_w_um", "natives", "native_w_um",
           "native_l_um", "c_stage_pf", "driver_nfet_w_um", "driver_pfet_w_um", "area_um2",
           "native_peak_open_v", "unmet_figure", "t90_us", "checked"]


def inside(values, bounds):
    return [value for value in values if bounds[0] <= value <= bounds[1]]


def lower_devices(spec):
    """Devices a chain may take from VIN up; the native one only goes on top."""
    return sorted(device for device in spec.devices if device != pump_model.NVT)


def grid(spec):
    """Every grid point inside the spec's ranges, each a row of the sweep."""
    caps = inside(C_STAGE_PF, spec.c_stage_pf)
    nfets = inside(DRIVER_UM, spec.driver_nfet_w_um)
    pfets = inside(DRIVER_UM, spec.driver_pfet_w_um)
    points = []
    for device in lower_devices(spec):
        widths = inside(WIDTHS_UM, spec.devices[device]["w_um"])
        for length in spec.devices[device]["l_um"]:
            for count in range(spec.stages[0], spec.stages[1] + 1, STAGE_STEP):
                points += [point(device, length, count, width, c, nfet, pfet)
                           for width in widths for c in caps for nfet in nfets
                           for pfet in pfets]
            points += native_grid(spec, device, length)
    return points


def native_grid(spec, device, length):
    """Grid points with 1 to N + 1 native diodes on top, at every stage count."""
    if pump_model.NVT not in spec.devices:
        return []
    native = spec.devices[pump_model.NVT]
    native_widths = inside(NATIVE_WIDTHS_UM, native["w_um"])
    widths = inside(NATIVE_LOWER_WIDTHS_UM, spec.devices[device]["w_um"])
    caps = inside(NATIVE_C_STAGE_PF, spec.c_stage_pf)
    nfets = inside(NATIVE_NFET_UM, spec.driver_nfet_w_um)
    pfets = inside(NATIVE_PFET_UM, spec.driver_pfet_w_um)
    points = []
    for count in range(spec.stages[0], spec.stages[1] + 1):
        for natives in range(1, count + 2):
            # An all-native chain has no lvt diode, so its lvt width is held at one value
            lower = widths if natives <= count else widths[:1]
            points += [point(device, length, count, width, c, nfet, pfet, natives,
                             native_w, native_l)
                       for native_l in native["l_um"] for native_w in native_widths
                       for width in lower for c in caps for nfet in nfets for pfet in pfets]
    return points


def point(device, length, count, width, c, nfet, pfet, natives=0, native_w=None,
          native_l=None):
    return {"device": device, "length_um": length, "stages": count, "diode_w_um": width,
            "natives": natives, "native_w_um": native_w, "native_l_um": native_l,
            "c_stage_pf": c, "driver_nfet_w_um": nfet, "driver_pfet_w_um": pfet}


def pairs_of(corners, natives):
    """Corner, capacitance and load of each pair, the stalling and leaky corners first.

    A chain with native diodes is also run with no load at every pair, the
    cold corners first, where the natives leak least and the chain climbs
    highest.
    """
    ordered = [corner for corner in FIRST if corner in corners]
    ordered += sorted(corner for corner in corners if corner not in FIRST)
    pairs = [(corner, cap, False) for corner in ordered for cap in ("low", "typical")]
    if natives:
        temperature = {"cold": 0, "room": 1, "hot": 2}
        opened = sorted(corners, key=lambda name: (temperature.get(name.rsplit("_", 1)[-1], 3),
                                                   name))
        pairs += [(corner, cap, True) for corner in opened for cap in ("low", "typical")]
    return pairs


def pair_name(pair):
    corner, cap, opened = pair
    return f"{corner}/{cap}" + ("/open" if opened else "")


def targets(spec):
    """Each modelled row's target with the margin taken off its limit."""
    found = {}
    for name, (figure, sense) in ROWS.items():
        limit = spec.limits[name].value
        found[name] = limit * (1 + spec.margin) if sense == "min" else limit * (1 - spec.margin)
    found["area"] = spec.limits["area"].value * (1 - spec.margin)
    return found


def design_of(spec, row):
    natives = {}
    if row["natives"]:
        natives = {"natives": row["natives"], "native_w": row["native_w_um"],
                   "native_l": row["native_l_um"]}
    return pump_model.Design(stages=row["stages"], diode_w=row["diode_w_um"],
                             diode_l=row["length_um"], c_stage_pf=row["c_stage_pf"],
                             c_out_pf=spec.c_out_pf, device=row["device"],
                             driver_nfet_w_um=row["driver_nfet_w_um"],
                             driver_pfet_w_um=row["driver_pfet_w_um"], **natives)


def area_of(design):
    drivers = pump_model.driver_area(design)
    return pump_model.area_um2(design, drivers, floorplan="dense")


def model_miss(error, pair):
    """Name of the miss where the model gives no figure at a pair."""
    found = PAST_TABLE.match(str(error))
    if found and float(found.group(1)) > float(found.group(2)):
        return f"native_rating {pair_name(pair)}: past the native tables' {found.group(2)} V"
    return f"model {pair_name(pair)}: {error}"


@dataclass
class Outcome:
    """First miss of a design and the pair it was found at, else its figures."""

    miss: str | None = None
    pair: tuple | None = None
    worst: float | None = None
    peak: float | None = None
    evaluations: int = 0


def first_miss(pump, spec, design, pairs, goals, cycles):
    """First row and pair that a design misses, else the unmet row's worst figure and the
    highest native peak with no load.

    Each pair with no load is run on the model's equation, even where cycles
    asks for the cycle model at the load.
    """
    rating = pump_model.DEVICE_RATING_V[pump_model.NVT]
    if area_of(design) > goals["area"]:
        return Outcome("area")
    found = Outcome()
    for pair in pairs:
        corner, cap, opened = pair
        load = pump_model.Load(vin=spec.vin_v, fclk=spec.fclk_hz[0],
                               current_a=0.0 if opened else spec.load_a)
        found.evaluations += 1
        try:
            result = pump.evaluate(design, load, corner, cap, cycles=cycles and not opened)
        except (pump_model.ModelError, LayoutError) as error:
            return missed(found, model_miss(error, pair), pair)

        # Only the native diodes' peak is held with no load
        if opened:
            if result.native_peak_v > rating:
                return missed(found, "native_rating", pair)
            found.peak = max(found.peak or 0.0, result.native_peak_v)
            continue

        for name, (figure, sense) in ROWS.items():
            value = getattr(result, figure)
            if name == spec.unmet:
                worst = found.worst
                better = worst is None or (value < worst if sense == "min" else value > worst)
                found.worst = value if better else worst
                continue
            if (value < goals[name]) if sense == "min" else (value > goals[name]):
                return missed(found, name, pair)
        if result.stress_v > pump_model.DEVICE_RATING_V[design.device]:
            return missed(found, "device_rating", pair)
        if pump_model.has_natives(design) and result.native_peak_v > rating:
            return missed(found, "native_rating", pair)
        if result.drive_share < pump_model.DRIVE_SHARE_MIN:
            return missed(found, "driver_drive", pair)
    return found


def missed(found, name, pair):
    """The outcome of a miss, named with its pair unless the name holds it."""
    miss = name if "/" in name else f"{name} {pair_name(pair)}"
    return Outcome(miss, pair, evaluations=found.evaluations)


_PUMPS = {}


def pump_of(spec):
    """The model of a spec's limits, loaded once in each worker."""
    key = str(spec.limits_path)
    if key not in _PUMPS:
        _PUMPS[key] = pump_model.load_model(limits=spec.limits_path)
    return _PUMPS[key]


def sweep_one(arguments):
    """Equation check of every grid point of one job.

    The pair a point misses at goes to the front for the job's next points,
    which are its neighbours on the grid and tend to miss there too. This
    changes which miss is named, never whether a point misses.
    """
    start = time.process_time()
    spec_path, points, corners = arguments
    spec = spec_file.load(spec_path)
    pump = pump_of(spec)
    goals = targets(spec)
    pairs = pairs_of(corners, points[0]["natives"])
    rows, evaluations = [], 0
    for row in points:
        design = design_of(spec, row)
        found = first_miss(pump, spec, design, pairs, goals, cycles=False)
        evaluations += found.evaluations
        if found.pair is not None:
            pairs.remove(found.pair)
            pairs.insert(0, found.pair)
        rows.append(dict(row, area_um2=area_of(design), miss=found.miss or "",
                         unmet_figure=found.worst, native_peak_open_v=found.peak, checked=""))
    return rows, evaluations, time.process_time() - start


def check_one(arguments):
    """A grid point again with the cycle model at every loaded pair."""
    start = time.process_time()
    spec_path, row, corners = arguments
    spec = spec_file.load(spec_path)
    found = first_miss(pump_of(spec), spec, design_of(spec, row),
                       pairs_of(corners, row["natives"]), targets(spec), cycles=True)
    return found, time.process_time() - start


def startup_one(arguments):
    """Model t90 in us of a grid point at one pair, against the higher of its settled
    output and the VOUT limit."""
    start = time.process_time()
    spec_path, row, (corner, cap, _) = arguments
    spec = spec_file.load(spec_path)
    load = pump_model.Load(vin=spec.vin_v, fclk=spec.fclk_hz[0], current_a=spec.load_a)
    run = pump_of(spec).startup(design_of(spec, row), load, corner, cap, stop_s=150e-6,
                                floor=spec.limits["vout"].value)
    return run["t90_s"] * 1e6, time.process_time() - start


def startup(pool, spec, row, corners, jobs):
    """Start-up of a grid point at every loaded pair, a few pairs at once, until one misses.

    Returns the miss or None, the slowest t90 in us and the CPU seconds.
    """
    pairs = pairs_of(corners, 0)
    limit = spec.limits["startup"].value * (1 - spec.margin)
    slowest, cpu = 0.0, 0.0
    for begin in range(0, len(pairs), jobs):
        chunk = pairs[begin:begin + jobs]
        results = list(pool.map(startup_one, [(str(spec.path), row, pair) for pair in chunk]))
        cpu += sum(seconds for _, seconds in results)
        slowest = max([slowest] + [t90 for t90, _ in results])
        for pair, (t90, _) in zip(chunk, results):
            if t90 > limit:
                return f"startup {pair_name(pair)}", slowest, cpu
    return None, slowest, cpu


def jobs_of(spec_path, points, corners):
    """One job per device, length and stage count, and per native count and length."""
    chunks = {}
    for row in points:
        key = (row["device"], row["length_um"], row["stages"], row["natives"],
               row["native_l_um"] or 0.0)
        chunks.setdefault(key, []).append(row)
    return [(str(spec_path), chunk, corners) for chunk in chunks.values()]


def job_name(row):
    text = f"{row['device']} L {row['length_um']:g} N {row['stages']}"
    if row["natives"]:
        text += f", top {row['natives']} native L {row['native_l_um']:g}"
    return text


def point_name(row):
    text = (f"{row['device']} L {row['length_um']:g} N {row['stages']}, "
            f"W {row['diode_w_um']:g} um")
    if row["natives"]:
        text += (f", top {row['natives']} native {row['native_w_um']:g}/"
                 f"{row['native_l_um']:g} um")
    return (text + f", C {row['c_stage_pf']:g} pF, drivers "
            f"{row['driver_nfet_w_um']:g}/{row['driver_pfet_w_um']:g} um")


def rank_key(spec):
    """Sort key of a row, the best first: least area, or the best unmet figure."""
    if spec.unmet is None:
        return lambda row: row["area_um2"]
    sign = 1 if ROWS[spec.unmet][1] == "max" else -1
    return lambda row: sign * row["unmet_figure"]


def screen_one(arguments):
    """Whether any native point of one stage count holds the native rating with no load.

    Each point runs the pairs with no load, the cold ones first, until its
    first miss. The screen stops at the first point that misses none.
    """
    start = time.process_time()
    spec_path, points, corners = arguments
    spec = spec_file.load(spec_path)
    pump = pump_of(spec)
    goals = targets(spec)
    pairs = [pair for pair in pairs_of(corners, natives=True) if pair[2]]
    evaluations = 0
    for index, row in enumerate(points, 1):
        found = first_miss(pump, spec, design_of(spec, row), pairs, goals, cycles=False)
        evaluations += found.evaluations
        if found.miss is None:
            return index, evaluations, time.process_time() - start
        if found.pair is not None:
            pairs.remove(found.pair)
            pairs.insert(0, found.pair)
    return None, evaluations, time.process_time() - start


def screen(pool, spec, points, corners, jobs):
    """Native stage counts to sweep, and the ones cut, with the screen's CPU seconds.

    Stage counts are screened from the least up. Once two counts in a row
    have no native point that holds the rating with no load, the counts above
    them are cut unscreened, because each stage adds about VIN to the chain's
    climb with no load.
    """
    counts = sorted({row["stages"] for row in points})
    kept, cut, cpu, run = [], [], 0.0, 0
    for begin in range(0, len(counts), jobs):
        batch = counts[begin:begin + jobs]
        work = [(str(spec.path), [row for row in points if row["stages"] == count], corners)
                for count in batch]
        for count, job, (index, evaluations, seconds) in zip(batch, work,
                                                              pool.map(screen_one, work)):
            cpu += seconds
            size = len(job[1])
            if index is None:
                cut.append(count)
                run += 1
                print(f"screen of native points at N {count}: every one of {size} misses the "
                      f"area or the native rating with no load, {evaluations} evaluations; "
                      f"cut", flush=True)
            else:
                kept.append(count)
                run = 0
                print(f"screen of native points at N {count}: point {index} of {size} holds "
                      f"the native rating with no load, {evaluations} evaluations; swept",
                      flush=True)
        if run >= 2:
            rest = counts[begin + len(batch):]
            if rest:
                cut += rest
                print(f"native points at N {rest[0]} to {rest[-1]} cut unscreened, after two "
                      f"stage counts in a row cut", flush=True)
            break
    return kept, cut, cpu


def span(counts):
    """Stage counts as runs, such as 6 to 20."""
    runs = []
    for count in counts:
        if runs and count == runs[-1][1] + 1:
            runs[-1][1] = count
        else:
            runs.append([count, count])
    return ", ".join(f"{low}" if low == high else f"{low} to {high}" for low, high in runs)


def main():
    parser = argparse.ArgumentParser(description="Sweep the sizing model over a coarse grid")
    parser.add_argument("spec")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--stages", type=int, action="append",
                        help="sweep only these stage counts (a trial run)")
    parser.add_argument("--checks", type=int, default=CHECKS,
                        help=f"best points to check at most (default {CHECKS})")
    parser.add_argument("--out", type=Path, help="CSV to write (default beside this script)")
    options = parser.parse_args()
    spec = spec_file.load(options.spec)
    corners = options.corner or list(spec.corners)
    unknown = sorted(set(corners) - set(spec.corners))
    if unknown:
        raise SystemExit(f"{spec.chip}: no corner {', '.join(unknown)} in the locked table")

    # Grid of the spec's ranges
    points = grid(spec)
    if options.stages:
        points = [row for row in points if row["stages"] in options.stages]
    if not points:
        raise SystemExit(f"{spec.chip}: no grid point to sweep")
    native = [row for row in points if row["natives"]]
    print(f"sweep of {spec.chip}: {len(points)} grid points, {len(native)} of them with native "
          f"diodes, at {2 * len(corners)} pairs, and with no load as well where there are "
          f"natives", flush=True)

    cpu = {"screen": 0.0, "sweep": 0.0, "check": 0.0}
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        # Screen the native stage counts with no load
        kept, cut, cpu["screen"] = screen(pool, spec, native, corners, options.jobs)
        points = [row for row in points if not row["natives"] or row["stages"] in kept]
        work = jobs_of(spec.path, points, corners)
        print(f"sweep of {len(points)} grid points in {len(work)} jobs", flush=True)

        # Equation check of every point left
        rows, evaluations = [], 0
        for index, (found, count, seconds) in enumerate(pool.map(sweep_one, work), 1):
            rows += found
            evaluations += count
            cpu["sweep"] += seconds
            met = sum(1 for row in found if not row["miss"])
            print(f"[{index}/{len(work)}] {job_name(found[0])}: {met} of {len(found)} points "
                  f"meet every row on the equation, {count} evaluations, {seconds:.0f} CPU s",
                  flush=True)
        print(f"equation sweep: {evaluations} evaluations, {cpu['sweep'] / 60:.1f} CPU minutes",
              flush=True)

        # Check the best points with the cycle model, a batch at a time
        met = sorted((row for row in rows if not row["miss"]), key=rank_key(spec))
        met = met[:options.checks]
        best = None
        for begin in range(0, len(met), CHECK_BATCH):
            batch = met[begin:begin + CHECK_BATCH]
            results = list(pool.map(check_one, [(str(spec.path), row, corners)
                                                for row in batch]))
            for row, (found, seconds) in zip(batch, results):
                cpu["check"] += seconds
                row["checked"] = found.miss or "steady"
                if not found.miss:
                    row["unmet_figure"], row["native_peak_open_v"] = found.worst, found.peak
                print(f"check of {point_name(row)}: "
                      f"{found.miss or 'meets every steady-state row'}, {seconds:.0f} CPU s",
                      flush=True)

            # Start-up of the batch's passing points, the best on its checked figure first.
            # The first that starts in time is the sweep's best, and the others are left
            # unstarted, which saves most of the check's time.
            for row in sorted((row for row in batch if row["checked"] == "steady"),
                              key=rank_key(spec)):
                miss, row["t90_us"], seconds = startup(pool, spec, row, corners, options.jobs)
                cpu["check"] += seconds
                print(f"start-up of {point_name(row)}: {miss or 'in time'}, slowest t90 "
                      f"{row['t90_us']:.1f} us, {seconds:.0f} CPU s", flush=True)
                if miss:
                    row["checked"] = miss
                    continue
                row["checked"], best = "yes", row
                break
            for row in batch:
                if row["checked"] == "steady":
                    row["checked"] = "also"
            if best:
                break

    # Points that meet every row on the equation, and the best after the check
    out = options.out or HERE / f"{spec.chip}.csv"
    total = len(points)
    but = f" but {spec.unmet}" if spec.unmet else ""
    dropped = f" (native points at N {span(cut)} cut by the no-load screen)" if cut else ""
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by studies/sizing_sweep/run.py {' '.join(sys.argv[1:])}: "
                     f"grid points meeting every row{but} on the model's equation, of {total} "
                     f"swept{dropped}; checked gives the cycle model and start-up check of the "
                     f"best points (yes for the sweep's best, also for others of its batch "
                     f"that meet every steady-state row, their start-up not run)\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in [row for row in rows if not row["miss"]]:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else
                                   ("" if value is None else value))
                             for key, value in row.items()})
    met = sum(1 for row in rows if not row["miss"])
    print(f"{met} of {total} points meet every row{but} on the equation; wrote {out}")

    # Native points by stage count, and the commonest first misses
    for count in kept:
        native = [row for row in rows if row["natives"] and row["stages"] == count]
        passed = sum(1 for row in native if not row["miss"])
        print(f"  native points at N {count}: {passed} of {len(native)} meet every row{but}")
    counts = {}
    for row in rows:
        kind = PAIR.sub(lambda found: " open" if found.group(1) else "", row["miss"]) or "none"
        kind = kind.split(":")[0] if kind.startswith("model") else kind
        counts[kind] = counts.get(kind, 0) + 1
    for miss, count in sorted(counts.items(), key=lambda item: -item[1])[:8]:
        print(f"  {count} points first miss at {miss}")
    own = time.process_time() / 60
    print(f"CPU time: {own + sum(cpu.values()) / 60:.1f} minutes, of which screen "
          f"{cpu['screen'] / 60:.1f}, equation sweep {cpu['sweep'] / 60:.1f}, check "
          f"{cpu['check'] / 60:.1f}, main process {own:.1f}")
    if best is None:
        print("no checked point meets every row")
        return 0
    print(f"sweep's best: {point_name(best)}, checked {spec.unmet or 'area'} "
          f"{best['unmet_figure'] if spec.unmet else best['area_um2']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
