#!/usr/bin/env python3
"""Lowest VIN of tag_2ua: the vinmin ramp against a bisection of fresh start-ups."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import waveform  # noqa: E402
from studies import pump_decks  # noqa: E402
from studies.pump_decks import StudyError  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "benches" / "vinmin_bisection"
CHIP = "tag_2ua"
LIMITS = ROOT / "signoff" / "pump_2ua.limits.toml"
SIZING = ROOT / "design" / CHIP / "sizing.toml"
VINMIN_BODY = ROOT / "benches" / "pump_vinmin.sp"
STARTUP_BODY = ROOT / "benches" / "pump_startup.sp"

# Ramp settings as (hold at vdd, time the ramp reaches 0.2 V), in us; the first is the bench's
BENCH_RAMP = (100, 900)
RAMPS = [BENCH_RAMP, (100, 300), (100, 500), (150, 950), (100, 1700)]
RAMP_FLOOR_V = 0.2

# Bisection: the bracket, a try's run length, the pass level and the bracket width to stop at
BRACKET_V = (0.30, 0.60)
TRY_RUN = 300e-6
HOLD_LEVEL_V = 1.0
RESOLUTION_V = 0.002

# Most ngspice runs at once
JOBS = 3

COLUMNS = ["corner", "kind", "hold_us", "ramp_end_us", "rate_mv_per_us", "vin_v", "vout_v",
           "settled_v", "settled_reason", "holds", "vin_min_v", "run_end_us", "cpu_s",
           "netlist"]


def replace(text, old, new, count):
    if text.count(old) != count:
        raise StudyError(f"{VINMIN_BODY}: expected {old!r} {count} time(s)")
    return text.replace(old, new)


def ramp_body(hold_us, end_us):
    """The vinmin body with its hold and ramp end moved."""
    hold, end = BENCH_RAMP
    text = VINMIN_BODY.read_text()
    text = replace(text, f"{hold}u {{vdd}} {end}u {RAMP_FLOOR_V:g})",
                   f"{hold_us}u {{vdd}} {end_us}u {RAMP_FLOOR_V:g})", 1)
    text = replace(text, f"time gt {hold}u", f"time gt {hold_us}u", 1)
    text = replace(text, f"time ge {hold}u", f"time ge {hold_us}u", 1)
    return replace(text, f"tran 50n {end}u", f"tran 50n {end_us}u", 1)


def run(folder, body, cell, corner, vdd):
    """Write the body beside its deck and run both in ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "body.sp").write_text(body)
    text = pump_decks.deck(f"dickson_{CHIP} at {corner['name']}", cell, CHIP, corner,
                           f"{vdd:.6g}", f'.include "{folder / "body.sp"}"')
    return pump_decks.run(folder, text)


def ramp_row(name, cell, hold_us, end_us):
    corner = pump_decks.corner_settings(LIMITS, name)
    folder = BUILD / name / f"ramp_{hold_us}_{end_us}"
    log, cpu = run(folder, ramp_body(hold_us, end_us), cell, corner, corner["vdd"])
    found = re.findall(r"(?m)^vin_min_v = (\S+)$", log)
    if len(found) != 1:
        raise StudyError(f"{folder}: the bench printed vin_min_v {len(found)} times")
    stop = re.search(r"condition met: stop", log)
    reason = next((line.split(":", 1)[1].strip() for line in log.splitlines()
                   if line.startswith("vinmin:")), "")
    rate = 1e3 * (corner["vdd"] - RAMP_FLOOR_V) / (end_us - hold_us)
    row = {"corner": name, "kind": "ramp", "hold_us": hold_us, "ramp_end_us": end_us,
           "rate_mv_per_us": rate, "vin_min_v": float(found[0]), "settled_reason": reason,
           "run_end_us": "stopped" if stop else end_us, "cpu_s": cpu}
    print(f"  {name} ramp, hold {hold_us} us, {rate:.2f} mV/us: VIN {row['vin_min_v']:.4f} V, "
          f"{cpu:.0f} CPU s", flush=True)
    return row


def try_row(name, cell, vin):
    """A fresh start-up at fixed VIN; it holds where its settled value reaches 1.0 V."""
    corner = pump_decks.corner_settings(LIMITS, name)
    folder = BUILD / name / f"try_{vin * 1e3:.1f}mV"
    _, cpu = run(folder, pump_decks.waveform_body(STARTUP_BODY, TRY_RUN), cell, corner, vin)
    time, vout = waveform.read_wrdata(folder / pump_decks.WAVEFORM, ["time", "v(vout)"])
    result = waveform.startup_figures(time, vout, TRY_RUN)

    # Judge by the settled value, or by the last mean where the tail does not converge
    level = result["settled_v"] if result["settled_v"] is not None else result["vout_v"]
    row = {"corner": name, "kind": "try", "vin_v": vin, "vout_v": result["vout_v"],
           "settled_v": result["settled_v"], "settled_reason": result["settled_reason"] or "",
           "holds": int(level >= HOLD_LEVEL_V), "run_end_us": TRY_RUN * 1e6, "cpu_s": cpu}
    print(f"  {name} try at VIN {vin:.4f} V: VOUT {result['vout_v']:.4f} V, settled "
          f"{result['settled_v'] or 0:.4f} V, {'holds' if row['holds'] else 'fails'}, "
          f"{cpu:.0f} CPU s", flush=True)
    return row


def bisection(name, cell, pool, rows):
    """Three tries a round, each round keeping the quarter that holds the threshold."""
    low, high = BRACKET_V
    ends = list(pool.map(lambda vin: try_row(name, cell, vin), (low, high)))
    rows += ends
    if ends[0]["holds"] or not ends[1]["holds"]:
        raise StudyError(f"{name}: VIN {low} V must fail and {high} V must hold")
    while high - low > RESOLUTION_V:
        points = [low + (high - low) * share for share in (0.25, 0.5, 0.75)]
        tries = list(pool.map(lambda vin: try_row(name, cell, vin), points))
        rows += tries
        for vin, result in zip(points, tries):
            if result["holds"]:
                high = vin
                break
            low = vin
    print(f"  {name} bisection: fails at {low:.4f} V, holds at {high:.4f} V", flush=True)
    return {"corner": name, "kind": "bisection", "vin_min_v": (low + high) / 2,
            "settled_reason": f"fails at {low:.4f} V, holds at {high:.4f} V"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["fs_cold"],
                        help="corners of signoff/pump_2ua.limits.toml (default: fs_cold)")
    parser.add_argument("--ramps-only", action="store_true", help="skip the bisection")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        print("run.py: PDK_ROOT is not set", file=sys.stderr)
        return 2

    rows = []
    try:
        for name in args.corners:
            pump_decks.corner_settings(LIMITS, name)
        print(f"writing the dickson_{CHIP} netlist", flush=True)
        cell, netlist = pump_decks.pump_cell(SIZING, CHIP, BUILD / "cell")
        print(f"  netlist {netlist}; {JOBS} runs at a time", flush=True)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            for name in args.corners:
                print(f"{name}: ramps", flush=True)
                rows += list(pool.map(lambda ramp: ramp_row(name, cell, *ramp), RAMPS))
                if not args.ramps_only:
                    print(f"{name}: bisection from {BRACKET_V[0]} to {BRACKET_V[1]} V",
                          flush=True)
                    rows.append(bisection(name, cell, pool, rows))
    except (StudyError, subprocess.CalledProcessError, waveform.WaveformError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    # Write the table with the ramp's error against the bisection
    with open(HERE / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            row["netlist"] = netlist
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else
                                   ("" if value is None else value)) for key, value in row.items()})
    print(f"wrote {HERE / 'results.csv'}")
    for name in args.corners:
        found = [row for row in rows if row["corner"] == name and row["kind"] == "bisection"]
        if not found:
            continue
        reference = found[0]["vin_min_v"]
        for row in rows:
            if row["corner"] == name and row["kind"] == "ramp":
                print(f"  {name} ramp {row['rate_mv_per_us']:.2f} mV/us, hold {row['hold_us']} us: "
                      f"{row['vin_min_v']:.4f} V, {1e3 * (row['vin_min_v'] - reference):+.1f} mV "
                      f"from the bisection, {row['cpu_s']:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
