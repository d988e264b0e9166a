#!/usr/bin/env python3
"""Lowest VIN of tag_2ua: the vinmin ramp against a bisection of fresh start-ups."""

import argparse
import csv
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import waveform  # noqa: E402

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

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|undefined parameter|"
                    r"unable to open", re.I)
COLUMNS = ["corner", "kind", "hold_us", "ramp_end_us", "rate_mv_per_us", "vin_v", "vout_v",
           "settled_v", "settled_reason", "holds", "vin_min_v", "run_end_us", "cpu_s",
           "netlist"]


class StudyError(Exception):
    """A corner, a netlist or a run that gave no figures."""


def corner_settings(name):
    """Section, temperature and parameters of a corner of the locked table."""
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner
    raise StudyError(f"{LIMITS}: no corner {name!r}")


def pump_cell(folder):
    """Write the pump's netlist from its sizing, as a plain subcircuit."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "latvolt.pump", str(SIZING), "--out", str(folder)],
                   check=True, cwd=ROOT, env=environment, stdout=subprocess.DEVNULL)
    rcfile = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/xschem/xschemrc")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory", "-o", str(folder),
                    "-N", f"dickson_{CHIP}.spice", str(folder / f"dickson_{CHIP}.sch")],
                   check=True, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    # Uncomment the subcircuit lines and drop the closing .end
    text = (folder / f"dickson_{CHIP}.spice").read_text()
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    if f".subckt dickson_{CHIP} VIN CLK VOUT VSS" not in text:
        raise StudyError(f"netlist of dickson_{CHIP} has no subcircuit with ports VIN CLK VOUT VSS")
    path = folder / f"dickson_{CHIP}_cell.spice"
    path.write_text(text)
    devices = "".join(line + "\n" for line in text.splitlines() if not line.startswith("**"))
    return path, hashlib.sha256(devices.encode()).hexdigest()[:12]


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


def try_body():
    """The start-up body's sources and load, run for 300 us with the waveform written."""
    text = STARTUP_BODY.read_text()
    if text.count(".control") != 1:
        raise StudyError(f"{STARTUP_BODY}: expected one .control block")
    return text.split(".control")[0] + "\n".join([
        ".control", "set num_threads=1", f"tran 50n {TRY_RUN * 1e6:g}u",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        "wrdata waveform.txt v(vout)", ".endc", ""])


def deck(cell, corner, body_path, vdd):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    params = " ".join(f"{name}={value}" for name, value in
                      [("vdd", f"{vdd:.6g}"), *corner["params"].items()])
    return "\n".join([f"* dickson_{CHIP} at {corner['name']}",
                      f'.lib "{library}" {corner["process"]}', f".temp {corner['temp']}",
                      f".param {params}", f'.include "{cell}"',
                      f"Xdut VIN CLK VOUT 0 dickson_{CHIP}", f'.include "{body_path}"',
                      ".end", ""])


def run(folder, body, cell, corner, vdd):
    """Run ngspice -b in its own folder; return the log and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    spinit = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/ngspice/spinit")
    (folder / ".spiceinit").write_text(spinit.read_text())
    (folder / "body.sp").write_text(body)
    (folder / "deck.sp").write_text(deck(cell, corner, folder / "body.sp", vdd))
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / "deck.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise StudyError(f"{folder}: ngspice exit {os.waitstatus_to_exitcode(status)}")
    bad = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if bad:
        raise StudyError(f"{folder}: {bad[0]}")
    return log, usage.ru_utime + usage.ru_stime


def ramp_row(name, cell, hold_us, end_us):
    corner = corner_settings(name)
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
    corner = corner_settings(name)
    folder = BUILD / name / f"try_{vin * 1e3:.1f}mV"
    _, cpu = run(folder, try_body(), cell, corner, vin)
    time, vout = waveform.read_wrdata(folder / "waveform.txt", ["time", "v(vout)"])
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
            corner_settings(name)
        print(f"writing the dickson_{CHIP} netlist", flush=True)
        cell, netlist = pump_cell(BUILD / "cell")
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
