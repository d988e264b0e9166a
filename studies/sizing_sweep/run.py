"""Brute-force sweep of the sizing model over a coarse grid."""

import argparse
import csv
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import model as pump_model  # noqa: E402
from latvolt import spec as spec_file  # noqa: E402
from latvolt.layout.kit import LayoutError  # noqa: E402

HERE = Path(__file__).resolve().parent

# Coarse grid of the continuous choices; stage counts step by two. A native point
# costs about twenty lvt points, so its grid is coarser.
WIDTHS_UM = {"nfet_01v8_lvt": (7, 12, 20, 35, 60, 100), "nfet_03v3_nvt": (20, 100)}
C_STAGE_PF = {"nfet_01v8_lvt": (0.5, 1, 1.5, 2, 3, 4, 6, 8, 10), "nfet_03v3_nvt": (1, 3, 10)}
DRIVER_UM = {"nfet_01v8_lvt": (10, 50, 250, 1000, 2000), "nfet_03v3_nvt": (250, 1000, 2000)}
STAGE_STEP = 2

# Corners where chains leak or stall, tried first so that most points stop early
FIRST = ("sf_hot", "fs_cold", "ff_hot", "ss_cold")

# Rows of the sweep, each the model's figure and its sense
ROWS = {"vout": ("vout_v", "min"), "efficiency": ("efficiency_pct", "min"),
        "ripple": ("ripple_mv", "max")}

# Grid points checked with the cycle model and start-up, best first
CHECKS = 120


def grid(spec, device, length):
    """Grid points of one device and length inside the spec's ranges."""
    low, high = spec.devices[device]["w_um"]
    widths = [width for width in WIDTHS_UM[device] if low <= width <= high]
    caps = [c for c in C_STAGE_PF[device] if spec.c_stage_pf[0] <= c <= spec.c_stage_pf[1]]
    nfets = [w for w in DRIVER_UM[device]
             if spec.driver_nfet_w_um[0] <= w <= spec.driver_nfet_w_um[1]]
    pfets = [w for w in DRIVER_UM[device]
             if spec.driver_pfet_w_um[0] <= w <= spec.driver_pfet_w_um[1]]
    stages = range(spec.stages[0], spec.stages[1] + 1, STAGE_STEP)
    return [(count, width, c, nfet, pfet) for count in stages for width in widths
            for c in caps for nfet in nfets for pfet in pfets]


def pairs_of(corners):
    """Corner and capacitance pairs, the stalling and leaky corners first."""
    ordered = [corner for corner in FIRST if corner in corners]
    ordered += sorted(corner for corner in corners if corner not in FIRST)
    return [(corner, cap) for corner in ordered for cap in ("low", "typical")]


def targets(spec):
    """Each modelled row's target with the margin taken off its limit."""
    found = {}
    for name, (figure, sense) in ROWS.items():
        limit = spec.limits[name].value
        found[name] = limit * (1 + spec.margin) if sense == "min" else limit * (1 - spec.margin)
    found["area"] = spec.limits["area"].value * (1 - spec.margin)
    return found


def design_of(spec, device, length, point):
    count, width, c, nfet, pfet = point
    return pump_model.Design(stages=count, diode_w=width, diode_l=length, c_stage_pf=c,
                             c_out_pf=spec.c_out_pf, device=device, driver_nfet_w_um=nfet,
                             driver_pfet_w_um=pfet)


def area_of(design):
    drivers = pump_model.driver_area(design.driver_nfet_w_um, design.driver_pfet_w_um)
    return pump_model.area_um2(design, drivers, floorplan="dense")


def first_miss(pump, spec, design, pairs, goals, cycles):
    """First row and pair that a design misses, and the unmet row's worst figure."""
    load = pump_model.Load(vin=spec.vin_v, fclk=spec.fclk_hz[0], current_a=spec.load_a)
    if area_of(design) > goals["area"]:
        return "area", None
    worst = None
    for corner, cap in pairs:
        try:
            result = pump.evaluate(design, load, corner, cap, cycles=cycles)
        except (pump_model.ModelError, LayoutError):
            return f"model {corner}/{cap}", None
        for name, (figure, sense) in ROWS.items():
            value = getattr(result, figure)
            if name == spec.unmet:
                better = worst is None or (value < worst if sense == "min" else value > worst)
                worst = value if better else worst
                continue
            if (value < goals[name]) if sense == "min" else (value > goals[name]):
                return f"{name} {corner}/{cap}", None
        if result.stress_v > pump_model.DEVICE_RATING_V[design.device]:
            return f"device_rating {corner}/{cap}", None
        if result.drive_share < pump_model.DRIVE_SHARE_MIN:
            return f"driver_drive {corner}/{cap}", None
    return None, worst


def sweep_one(arguments):
    """Equation check of every grid point of one device, length and stage count."""
    spec_path, device, length, points, corners = arguments
    spec = spec_file.load(spec_path)
    pump = pump_model.load_model(limits=spec.limits_path)
    goals, pairs = targets(spec), pairs_of(corners)
    rows = []
    for point in points:
        design = design_of(spec, device, length, point)
        miss, worst = first_miss(pump, spec, design, pairs, goals, cycles=False)
        count, width, c, nfet, pfet = point
        rows.append({"device": device, "length_um": length, "stages": count,
                     "diode_w_um": width, "c_stage_pf": c, "driver_nfet_w_um": nfet,
                     "driver_pfet_w_um": pfet, "area_um2": area_of(design), "miss": miss or "",
                     "unmet_figure": worst, "checked": ""})
    return rows


def check_one(arguments):
    """A grid point again with the cycle model, and its start-up at every pair."""
    spec_path, row, corners = arguments
    spec = spec_file.load(spec_path)
    pump = pump_model.load_model(limits=spec.limits_path)
    goals, pairs = targets(spec), pairs_of(corners)
    design = design_of(spec, row["device"], row["length_um"],
                       (row["stages"], row["diode_w_um"], row["c_stage_pf"],
                        row["driver_nfet_w_um"], row["driver_pfet_w_um"]))
    miss, worst = first_miss(pump, spec, design, pairs, goals, cycles=True)
    if miss:
        return miss, None, None
    load = pump_model.Load(vin=spec.vin_v, fclk=spec.fclk_hz[0], current_a=spec.load_a)
    slowest = 0.0
    for corner, cap in pairs:
        run = pump.startup(design, load, corner, cap, stop_s=150e-6,
                           floor=spec.limits["vout"].value)
        slowest = max(slowest, run["t90_s"] * 1e6)
        if run["t90_s"] * 1e6 > spec.limits["startup"].value * (1 - spec.margin):
            return f"startup {corner}/{cap}", None, slowest
    return "yes", worst, slowest


def main():
    parser = argparse.ArgumentParser(description="Sweep the sizing model over a coarse grid")
    parser.add_argument("spec")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", action="append")
    options = parser.parse_args()
    spec = spec_file.load(options.spec)
    corners = options.corner or list(spec.corners)

    # One job per device, length and stage count
    work = []
    for device in sorted(spec.devices):
        for length in spec.devices[device]["l_um"]:
            points = grid(spec, device, length)
            for count in sorted({point[0] for point in points}):
                chunk = [point for point in points if point[0] == count]
                work.append((str(spec.path), device, length, chunk, corners))
    total = sum(len(job[3]) for job in work)
    print(f"sweep of {spec.chip}: {total} grid points in {len(work)} jobs at "
          f"{2 * len(corners)} pairs")

    rows = []
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        for index, found in enumerate(pool.map(sweep_one, work), 1):
            rows += found
            met = sum(1 for row in found if not row["miss"])
            job = work[index - 1]
            print(f"[{index}/{len(work)}] {job[1]} L {job[2]:g} N {job[3][0][0]}: "
                  f"{met} of {len(found)} points meet every row on the equation", flush=True)

        # Check the best points with the cycle model and start-up, a batch at a time
        met = [row for row in rows if not row["miss"]]
        if spec.unmet is None:
            met.sort(key=lambda row: row["area_um2"])
        else:
            sign = 1 if ROWS[spec.unmet][1] == "max" else -1
            met.sort(key=lambda row: sign * row["unmet_figure"])
        met = met[:CHECKS]
        best = None
        for begin in range(0, len(met), options.jobs):
            batch = met[begin:begin + options.jobs]
            results = list(pool.map(check_one, [(str(spec.path), row, corners)
                                                for row in batch]))
            for row, (state, worst, slowest) in zip(batch, results):
                row["checked"] = state
                row["t90_us"] = slowest
                if state == "yes":
                    row["unmet_figure"] = worst
                print(f"check of {row['device']} L {row['length_um']:g} N {row['stages']}, "
                      f"W {row['diode_w_um']:g} um, C {row['c_stage_pf']:g} pF, drivers "
                      f"{row['driver_nfet_w_um']:g}/{row['driver_pfet_w_um']:g} um: "
                      f"{'meets every row' if state == 'yes' else state}", flush=True)
            # The best of the first batch with a passing point, on its checked figure
            passed = [row for row in batch if row["checked"] == "yes"]
            if spec.unmet is None:
                best = min(passed, key=lambda row: row["area_um2"], default=None)
            else:
                sign = 1 if ROWS[spec.unmet][1] == "max" else -1
                best = min(passed, key=lambda row: sign * row["unmet_figure"], default=None)
            if best:
                for row in batch:
                    if row is not best and row["checked"] == "yes":
                        row["checked"] = "also"
                break

    # Points that meet every row on the equation, and the best after the check
    out = HERE / f"{spec.chip}.csv"
    columns = ["device", "length_um", "stages", "diode_w_um", "c_stage_pf",
               "driver_nfet_w_um", "driver_pfet_w_um", "area_um2", "unmet_figure", "t90_us",
               "checked"]
    but = f" but {spec.unmet}" if spec.unmet else ""
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by studies/sizing_sweep/run.py {' '.join(sys.argv[1:])}: "
                     f"grid points meeting every row{but} on the model's equation, of {total} "
                     f"swept; checked gives the cycle model and start-up check of the best "
                     f"points (yes for the sweep's best)\n")
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in [row for row in rows if not row["miss"]]:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else
                                   ("" if value is None else value))
                             for key, value in row.items()})
    print(f"{sum(1 for row in rows if not row['miss'])} of {total} points meet every row{but} "
          f"on the equation; wrote {out.relative_to(ROOT)}")
    if best is None:
        print("no checked point meets every row")
    counts = {}
    for row in rows:
        counts[row["miss"] or "none"] = counts.get(row["miss"] or "none", 0) + 1
    for miss, count in sorted(counts.items(), key=lambda item: -item[1])[:6]:
        print(f"  {count} points first miss at {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
