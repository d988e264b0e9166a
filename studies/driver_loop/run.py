#!/usr/bin/env python3
"""Dickson chains driven by one real inverter per phase."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import chain  # noqa: E402
from studies import chain_studies  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "driver_loop"

# Most ngspice runs at once for this study
JOBS = 3

CORNERS = {"tt_room": ("tt", 27), "fs_cold": ("fs", -20), "ss_cold": ("ss", -20),
           "sf_cold": ("sf", -20), "ff_hot": ("ff", 85)}
DRIVERS = ((200, 76), (600, 300), (1000, 500))
CHAIN = {"stages": 12, "device": "nfet_01v8_lvt", "diode_w": 30.0, "diode_l": 0.5,
         "c_stage_pf": 4.0, "c_out_pf": 10.0, "vin": 0.6, "fclk": 10e6, "edge": 1e-9,
         "load_current": 2e-6, "run_length": 150e-6, "pwell_junction": "kit_split"}

FIGURES = ["vout_v", "settled_v", "settled_reason", "t90_us", "t90_own_us", "ripple_mv",
           "efficiency_pct", "m1_v", "m2_v", "m3_v", "pvin_w", "pdrv_w", "pphi1_in_w",
           "pphi2_in_w", "pload_w", "phi1_min_v", "phi1_max_v", "phi2_min_v", "phi2_max_v",
           "phi1_high_end_v", "phi1_low_end_v", "phi2_high_end_v", "phi2_low_end_v"]


def cases():
    table = {}
    for nfet_w, pfet_w in DRIVERS:
        for corner, (section, temp) in CORNERS.items():
            table[f"inv{nfet_w}_{pfet_w}_{corner}"] = {
                "corner": corner, "section": section, "temp_c": temp,
                "nfet_w_um": nfet_w, "pfet_w_um": pfet_w}
    return table


def deck(settings):
    return chain.deck(section=settings["section"], temp=settings["temp_c"],
                      driver=(settings["nfet_w_um"], settings["pfet_w_um"]), **CHAIN)


def show(rows):
    print("\n12-stage chains, lvt 30/0.5, 4 pF stages, 10 pF output, 2 uA, 10 MHz, VIN 0.6 V, "
          "one inverter per phase, 150 us runs")
    print(f"{'case':24} {'vout_v':>8} {'settled_v':>9} {'t90_us':>7} {'ripple_mv':>9} "
          f"{'eff_%':>6} {'pdrv_uw':>8} {'pin_uw':>7} {'phi1_v':>15} {'phi2_v':>15} "
          f"{'cpu_s':>6}")
    for row in rows:
        settled = row["settled_v"] or "none"
        phi1 = f"{float(row['phi1_min_v']):.4f}..{float(row['phi1_max_v']):.4f}"
        phi2 = f"{float(row['phi2_min_v']):.4f}..{float(row['phi2_max_v']):.4f}"
        inputs = 1e6 * (float(row["pphi1_in_w"]) + float(row["pphi2_in_w"]))
        print(f"{row['case']:24} {row['vout_v']:>8} {settled:>9} {float(row['t90_us']):>7.2f} "
              f"{float(row['ripple_mv']):>9.2f} {float(row['efficiency_pct']):>6.2f} "
              f"{1e6 * float(row['pdrv_w']):>8.3f} {inputs:>7.3f} {phi1:>15} {phi2:>15} "
              f"{float(row['cpu_s']):>6.1f}")
        chain_studies.print_notes(row, 24)


def main():
    parser = argparse.ArgumentParser(description="Run the inverter-driven chains")
    chain_studies.add_options(parser, JOBS)
    args = parser.parse_args()

    table = cases()
    chain_studies.check_only(args.only, table)
    chain_studies.check_jobs(args.jobs, JOBS)
    decks = chain_studies.write_decks(table, args.only, deck)

    results_csv = HERE / "results.csv"
    print(f"running {len(decks)} inverter-driven chains, {args.jobs} at a time", flush=True)
    columns = chain_studies.result_columns(
        ["case", "corner", "section", "temp_c", "nfet_w_um", "pfet_w_um"], FIGURES,
        CHAIN["stages"])
    show(chain_studies.run_and_write(decks, BUILD, args.jobs, results_csv, columns, table))


if __name__ == "__main__":
    main()
