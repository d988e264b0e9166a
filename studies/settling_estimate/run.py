#!/usr/bin/env python3
"""Start-up settling estimate of tag_2ua against a 400 us run."""

import argparse
import csv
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
from studies import pump_decks  # noqa: E402
from studies.pump_decks import StudyError  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "benches" / "settling_estimate"
CHIP = "tag_2ua"
LIMITS = ROOT / "signoff" / "pump_2ua.limits.toml"
SIZING = ROOT / "design" / CHIP / "sizing.toml"
BODY = ROOT / "benches" / "pump_startup.sp"

# Bench run, reference run and the agreement asked of their t90 figures
BENCH_RUN = 150e-6
LONG_RUN = 400e-6
AGREEMENT_US = 2.0

# Most ngspice runs at once
JOBS = 3

COLUMNS = ["corner", "run", "run_us", "vout_v", "m1_v", "m2_v", "m3_v", "settled_v",
           "settled_reason", "t90_us", "t90_settled_us", "cpu_s", "netlist"]


def slowest_corner():
    """The corner where the sizing model's start-up is longest."""
    worst = tomllib.loads(SIZING.read_text())["worst"]["startup"]["corner"]
    return worst.split("/")[0]


def deck(cell, corner, body):
    return pump_decks.deck(f"dickson_{CHIP} start-up at {corner['name']}", cell, CHIP, corner,
                           corner["vdd"], body)


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise StudyError(f"not a number in {line.strip()!r}") from None
    return found


def bench_row(name, cell):
    """The committed bench body at its own 150 us."""
    corner = pump_decks.corner_settings(LIMITS, name)
    log, cpu = pump_decks.run(BUILD / name / "bench", deck(cell, corner, f'.include "{BODY}"'))
    found = figures(log)
    needed = ["vout_v", "m1_v", "m2_v", "m3_v", "settled_v", "t90_us", "t90_settled_us"]
    missing = [figure for figure in needed if figure not in found]
    if missing:
        raise StudyError(f"{name}: the bench printed no {', '.join(missing)}")
    reason = next((line.split(":", 1)[1].strip() for line in log.splitlines()
                   if line.startswith("settling:")), "")
    row = {"corner": name, "run": "bench", "run_us": BENCH_RUN * 1e6, "cpu_s": cpu,
           "settled_reason": reason} | {figure: found[figure] for figure in needed}
    print(f"  {name} bench, 150 us: settled {row['settled_v']:.4f} V, t90 {row['t90_us']:.2f} us, "
          f"t90 against the settled value {row['t90_settled_us']:.2f} us, {cpu:.0f} CPU s",
          flush=True)
    return row


def long_row(name, cell):
    """A 400 us run, its last three windows giving the reference settled value."""
    corner = pump_decks.corner_settings(LIMITS, name)
    folder = BUILD / name / "long"
    _, cpu = pump_decks.run(folder, deck(cell, corner, pump_decks.waveform_body(BODY, LONG_RUN)))
    time, vout = waveform.read_wrdata(folder / pump_decks.WAVEFORM, ["time", "v(vout)"])
    result = waveform.startup_figures(time, vout, LONG_RUN)
    row = {"corner": name, "run": "long", "run_us": LONG_RUN * 1e6, "cpu_s": cpu,
           "vout_v": result["vout_v"], "m1_v": result["m1_v"], "m2_v": result["m2_v"],
           "m3_v": result["m3_v"], "settled_v": result["settled_v"],
           "settled_reason": result["settled_reason"] or "",
           "t90_us": result["t90_us"], "t90_settled_us": result["t90_own_us"]}
    if result["settled_v"] is None:
        raise StudyError(f"{name}: the 400 us run did not settle ({result['settled_reason']})")
    print(f"  {name} 400 us: settled {row['settled_v']:.4f} V, t90 {row['t90_us']:.2f} us, "
          f"t90 against the settled value {row['t90_settled_us']:.2f} us, {cpu:.0f} CPU s",
          flush=True)
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append",
                        help="corner of signoff/pump_2ua.limits.toml (default: the model's "
                             "slowest start-up corner); may be repeated")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        print("run.py: PDK_ROOT is not set", file=sys.stderr)
        return 2
    names = args.corner or [slowest_corner()]

    try:
        for name in names:
            pump_decks.corner_settings(LIMITS, name)
        print(f"writing the dickson_{CHIP} netlist", flush=True)
        cell, netlist = pump_decks.pump_cell(SIZING, CHIP, BUILD / "cell")
        print(f"  netlist {netlist}", flush=True)

        # Run the bench and the long run of every corner
        print(f"running {len(names)} corner(s), {JOBS} runs at a time", flush=True)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            jobs = [(pool.submit(bench_row, name, cell), pool.submit(long_row, name, cell))
                    for name in names]
            rows = [job.result() for pair in jobs for job in pair]
    except (StudyError, subprocess.CalledProcessError, waveform.WaveformError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    # Write the table and judge each corner
    with open(HERE / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            row["netlist"] = netlist
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"wrote {HERE / 'results.csv'}")
    status = 0
    for bench, long in zip(rows[::2], rows[1::2]):
        for figure in ("t90_us", "t90_settled_us"):
            gap = abs(bench[figure] - long[figure])
            verdict = "agree" if gap <= AGREEMENT_US else "DISAGREE"

            # Both at their run length means neither run reached the target
            if bench[figure] == bench["run_us"] and long[figure] == long["run_us"]:
                gap, verdict = 0.0, "agree, neither run reaches the target"
            print(f"  {bench['corner']} {figure}: 150 us {bench[figure]:.2f}, 400 us "
                  f"{long[figure]:.2f}, gap {gap:.2f} us, {verdict}")
            status |= gap > AGREEMENT_US
    return status


if __name__ == "__main__":
    sys.exit(main())
