#!/usr/bin/env python3
"""Schematic Dickson chains over stages, load and corner."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import chain  # noqa: E402
from studies import chain_studies  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "model_grid"

STAGES = (4, 8, 12)
LOADS_UA = (1, 2, 4)
CORNERS = {"tt_room": ("tt", 27), "fs_cold": ("fs", -20)}
CHAIN = {"device": "nfet_01v8_lvt", "diode_w": 30.0, "diode_l": 0.5, "c_stage_pf": 4.0,
         "c_out_pf": 10.0, "vin": 0.6, "fclk": 10e6, "edge": 1e-9,
         "phase_resistance": 1000.0, "run_length": 150e-6}
JUNCTIONS = {"kit_split": "kit_split", "kit": "kit", "none": None}

FIGURES = ["vout_v", "ripple_mv", "t90_us", "t90_own_us", "settled_v", "settled_reason",
           "efficiency_pct", "m1_v", "m2_v", "m3_v", "pvin_w", "pphi1_w", "pphi2_w",
           "pload_w", "phi1_min_v", "phi1_max_v", "phi2_min_v", "phi2_max_v"]


def cases():
    table = {}
    for stages in STAGES:
        for load in LOADS_UA:
            for corner, (section, temp) in CORNERS.items():
                table[f"n{stages}_{load}ua_{corner}"] = {
                    "stages": stages, "load_ua": load, "corner": corner,
                    "section": section, "temp_c": temp}
    return table


def deck(settings, junction):
    return chain.deck(settings["stages"], section=settings["section"], temp=settings["temp_c"],
                      load_current=settings["load_ua"] * 1e-6, pwell_junction=junction,
                      **CHAIN)


def show(rows):
    print("\nschematic chains, lvt 30/0.5, 4 pF stages, 10 pF output, 10 MHz, "
          "1 kOhm phases, VIN 0.6 V, 150 us runs")
    print(f"{'case':18} {'vout_v':>8} {'ripple_mv':>9} {'t90_us':>8} {'t90_own_us':>10} "
          f"{'settled_v':>9} {'eff_%':>7} {'phi1_v':>15} {'phi2_v':>15} {'cpu_s':>6}")
    for row in rows:
        settled = row["settled_v"] or "none"
        phi1 = f"{row['phi1_min_v']}..{row['phi1_max_v']}"
        phi2 = f"{row['phi2_min_v']}..{row['phi2_max_v']}"
        print(f"{row['case']:18} {row['vout_v']:>8} {row['ripple_mv']:>9} {row['t90_us']:>8} "
              f"{row['t90_own_us']:>10} {settled:>9} {row['efficiency_pct']:>7} "
              f"{phi1:>15} {phi2:>15} {row['cpu_s']:>6}")
        if row["settled_reason"]:
            print(f"{'':18} not settled: {row['settled_reason']}")


def main():
    parser = argparse.ArgumentParser(description="Run the schematic chain grid")
    chain_studies.add_options(parser, chain.MAX_JOBS)
    parser.add_argument("--junction", choices=list(JUNCTIONS), default="kit_split",
                        help="p-well junction model (default kit_split)")
    args = parser.parse_args()

    table = cases()
    chain_studies.check_only(args.only, table)
    chain_studies.check_jobs(args.jobs, chain.MAX_JOBS)
    junction = JUNCTIONS[args.junction]
    decks = chain_studies.write_decks(table, args.only,
                                      lambda settings: deck(settings, junction))

    # Runs with another junction model go to their own folder and table
    build, results_csv = BUILD, HERE / "results.csv"
    if args.junction != "kit_split":
        build = BUILD / f"junction_{args.junction}"
        results_csv = build / "results.csv"

    print(f"running {len(decks)} schematic chains with the {args.junction} junction, "
          f"{args.jobs} at a time", flush=True)
    columns = chain_studies.result_columns(
        ["case", "stages", "load_ua", "corner", "section", "temp_c", "junction"], FIGURES,
        max(STAGES))
    show(chain_studies.run_and_write(decks, build, args.jobs, results_csv, columns, table,
                                     {"junction": args.junction}))


if __name__ == "__main__":
    main()
