#!/usr/bin/env python3
"""Extracted dickson_ref with ideal phases."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import chain, params  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "reference_case"
GDS = ROOT / "build" / "gds" / "dickson_ref.gds"
EXTRACTED = ROOT / "build" / "extracted" / "dickson_ref.spice"
PORTS = ".subckt dickson_ref VIN VOUT PHI1 PHI2 VSS"

VIN = 0.6
RUN_LENGTH = 150e-6
EDGE_SHARE = 0.01
CORNERS = {"tt_room": ("tt", 27), "fs_cold": ("fs", -20), "sf_cold": ("sf", -20)}
CLOCKS = {"10mhz": 10e6, "100mhz": 100e6}
LOADS = {"2ua": {"load_current": 2e-6}, "54kohm": {"load_resistance": 54e3}}

FIGURES = ["vout_v", "ripple_mv", "t90_us", "t90_own_us", "settled_v", "settled_reason",
           "efficiency_pct", "m1_v", "m2_v", "m3_v", "pvin_w", "pphi1_w", "pphi2_w",
           "pload_w", "phi1_min_v", "phi1_max_v", "phi2_min_v", "phi2_max_v"]


def cases():
    """Every case in table order, with its settings."""
    table = {}
    for corner, (section, temp) in CORNERS.items():
        for clock, fclk in CLOCKS.items():
            for load, setting in LOADS.items():
                table[f"{corner}_{clock}_{load}"] = {
                    "corner": corner, "section": section, "temp_c": temp,
                    "fclk_mhz": fclk / 1e6, "load": load, "fclk": fclk, **setting}
    return table


def make(*command):
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"{' '.join(command)} failed with exit {result.returncode}")


def extracted_netlist(stages):
    """Extract dickson_ref again where the netlist is missing or older than the layout."""
    if not GDS.exists():
        make("make", "cells")
    if not GDS.exists():
        sys.exit(f"make cells wrote no {GDS}")
    if not EXTRACTED.exists() or EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
        make("signoff", "extract", "signoff/pump_2ua.toml", "dickson_ref")
    if not EXTRACTED.exists() or EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
        sys.exit(f"signoff extract left {EXTRACTED} missing or older than {GDS}")

    # Check the ports and the pumped nodes that the deck measures
    text = EXTRACTED.read_text()
    if not re.search(rf"^{re.escape(PORTS)}\s*$", text, flags=re.M):
        sys.exit(f"{EXTRACTED}: no line {PORTS!r}")
    nets = set(re.findall(r"\S+", text))
    absent = [f"n{k}" for k in range(1, stages + 1) if f"n{k}" not in nets]
    if absent:
        sys.exit(f"{EXTRACTED}: no net {', '.join(absent)}")
    return EXTRACTED


def deck(settings, netlist, stages):
    fclk = settings["fclk"]
    body = ["* extracted worked case", f".include {netlist}",
            "Xdut vin vout phi1 phi2 0 dickson_ref"]
    nodes = [(f"n{k}", f"xdut.n{k}") for k in range(1, stages + 1)]
    title = (f"dickson_ref extracted, ideal phases, {settings['section']} "
             f"{settings['temp_c']} C, {settings['fclk_mhz']:g} MHz, {settings['load']}")
    return chain.assemble(title, settings["section"], settings["temp_c"], body, nodes, VIN,
                          fclk, EDGE_SHARE / fclk, 0.0, settings.get("load_current"),
                          settings.get("load_resistance"), RUN_LENGTH)


def show(rows):
    print("\ndickson_ref extracted, ideal phases, VIN 0.6 V, 150 us runs")
    header = (f"{'case':26} {'vout_v':>7} {'ripple_mv':>9} {'t90_us':>7} {'t90_own_us':>10} "
              f"{'settled_v':>9} {'eff_%':>6} {'cpu_s':>6}")
    print(header)
    for row in rows:
        settled = row["settled_v"] or "none"
        print(f"{row['case']:26} {row['vout_v']:>7} {row['ripple_mv']:>9} {row['t90_us']:>7} "
              f"{row['t90_own_us']:>10} {settled:>9} {row['efficiency_pct']:>6} "
              f"{row['cpu_s']:>6}")
        if row["settled_reason"]:
            print(f"{'':26} not settled: {row['settled_reason']}")


def main():
    parser = argparse.ArgumentParser(description="Run the extracted dickson_ref cases")
    parser.add_argument("--jobs", type=int, default=chain.MAX_JOBS,
                        help=f"ngspice runs at once, 1 to {chain.MAX_JOBS}")
    parser.add_argument("--only", metavar="NAME", help="rerun one case")
    args = parser.parse_args()

    table = cases()
    if args.only and args.only not in table:
        sys.exit(f"no case {args.only!r}; the cases are {', '.join(table)}")
    if not 1 <= args.jobs <= chain.MAX_JOBS:
        sys.exit(f"--jobs {args.jobs} must be 1 to {chain.MAX_JOBS}")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")

    # Write every deck before running any
    stages = params.load(ROOT / "cells" / "params.toml")["dickson_ref"]["stages"]
    netlist = extracted_netlist(stages)
    chosen = [args.only] if args.only else list(table)
    try:
        decks = {name: deck(table[name], netlist, stages) for name in chosen}
    except chain.ChainError as error:
        sys.exit(str(error))

    print(f"running {len(decks)} extracted cases, {args.jobs} at a time", flush=True)
    results, errors = chain.run_cases(decks, BUILD, args.jobs)
    if errors:
        sys.exit(f"{len(errors)} of {len(decks)} runs failed, results.csv left as it was: "
                 f"{', '.join(errors)}")

    columns = (["case", "corner", "section", "temp_c", "fclk_mhz", "load"] + FIGURES
               + [f"n{k}_mean_v" for k in range(1, stages + 1)] + ["cpu_s", "warnings"])
    rows = {name: {"case": name, **table[name], **figures} for name, figures in results.items()}
    try:
        written = chain.write_results(HERE / "results.csv", columns, rows, list(table))
    except chain.ChainError as error:
        sys.exit(str(error))
    print(f"wrote {HERE / 'results.csv'}")
    show(written)


if __name__ == "__main__":
    main()
