#!/usr/bin/env python3
"""Grid chains on the pump's own driver chains."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import chain, pump  # noqa: E402
from studies import chain_studies  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "model_grid_drivers"
SIZING = ROOT / "design" / "tag_2ua" / "sizing.toml"

# Most ngspice runs at once for this study
JOBS = 3

STAGES = (4, 8, 12)
LOADS_UA = (1, 2, 4)
CORNERS = {"tt_room": ("tt", 27), "fs_cold": ("fs", -20)}
CHAIN = {"device": "nfet_01v8_lvt", "diode_w": 30.0, "diode_l": 0.5, "c_stage_pf": 4.0,
         "c_out_pf": 10.0, "vin": 0.6, "fclk": 10e6, "edge": 1e-9, "run_length": 150e-6,
         "pwell_junction": "kit_split"}

FIGURES = ["vout_v", "ripple_mv", "t90_us", "t90_own_us", "settled_v", "settled_reason",
           "efficiency_pct", "m1_v", "m2_v", "m3_v", "pvin_w", "pclk_w", "pdriver_w",
           "pload_w", "phi1_min_v", "phi1_max_v", "phi2_min_v", "phi2_max_v"]


def drivers(sizing_taper):
    """The 2 uA chip's final driver stage, with the pump's drawn taper and clkb inverter or
    with the sizing's taper and a first-stage clkb inverter."""
    try:
        _, design = pump.read_sizing(SIZING)
    except pump.PumpError as error:
        sys.exit(str(error))
    if sizing_taper:
        return design["driver_nfet_w_um"], design["driver_pfet_w_um"], design["driver_taper"], 1.0
    return (design["driver_nfet_w_um"], design["driver_pfet_w_um"], pump.DRAWN_TAPER,
            pump.FRONT_SCALE)


def cases(driver_chain):
    table = {}
    for stages in STAGES:
        for load in LOADS_UA:
            for corner, (section, temp) in CORNERS.items():
                table[f"n{stages}_{load}ua_{corner}"] = {
                    "stages": stages, "load_ua": load, "corner": corner,
                    "section": section, "temp_c": temp, "nfet_w_um": driver_chain[0],
                    "pfet_w_um": driver_chain[1], "taper": driver_chain[2],
                    "clkb_scale": driver_chain[3]}
    return table


def deck(settings):
    driver_chain = (settings["nfet_w_um"], settings["pfet_w_um"], settings["taper"],
                    settings["clkb_scale"])
    return chain.deck(settings["stages"], section=settings["section"], temp=settings["temp_c"],
                      load_current=settings["load_ua"] * 1e-6, driver_chain=driver_chain,
                      **CHAIN)


def show(rows):
    print("\nschematic chains, lvt 30/0.5, 4 pF stages, 10 pF output, 10 MHz, VIN 0.6 V, "
          "the pump's driver chains from an ideal CLK, 150 us runs")
    print(f"{'case':18} {'vout_v':>8} {'settled_v':>9} {'t90_own_us':>10} {'ripple_mv':>9} "
          f"{'eff_%':>6} {'pdrv_uw':>8} {'pclk_nw':>8} {'phi1_v':>15} {'phi2_v':>15} "
          f"{'cpu_s':>6}")
    for row in rows:
        settled = row["settled_v"] or "none"
        phi1 = f"{float(row['phi1_min_v']):.3f}..{float(row['phi1_max_v']):.3f}"
        phi2 = f"{float(row['phi2_min_v']):.3f}..{float(row['phi2_max_v']):.3f}"
        print(f"{row['case']:18} {row['vout_v']:>8} {settled:>9} "
              f"{float(row['t90_own_us']):>10.2f} {float(row['ripple_mv']):>9.2f} "
              f"{float(row['efficiency_pct']):>6.2f} {1e6 * float(row['pdriver_w']):>8.3f} "
              f"{1e9 * float(row['pclk_w']):>8.2f} {phi1:>15} {phi2:>15} "
              f"{float(row['cpu_s']):>6.1f}")
        chain_studies.print_notes(row, 18)


def main():
    parser = argparse.ArgumentParser(description="Run the grid chains on the pump's drivers")
    chain_studies.add_options(parser, JOBS)
    parser.add_argument("--sizing-taper", action="store_true",
                        help="taper the chains as the sizing gives it, with a first-stage clkb "
                             "inverter, instead of as the pump is drawn")
    args = parser.parse_args()

    chain_studies.check_jobs(args.jobs, JOBS)
    driver_chain = drivers(args.sizing_taper)
    table = cases(driver_chain)
    chain_studies.check_only(args.only, table)
    decks = chain_studies.write_decks(table, args.only, deck)

    # The sizing's taper goes to its own folder and table
    build, results_csv = BUILD, HERE / "results.csv"
    if args.sizing_taper:
        build, results_csv = BUILD / "sizing_taper", HERE / "results_sizing_taper.csv"
    print(f"running {len(decks)} chains on driver chains {driver_chain[0]:g}/{driver_chain[1]:g} um "
          f"({SIZING.relative_to(ROOT)}) tapered by {driver_chain[2]:g}, clkb "
          f"{driver_chain[3]:g} times the first stage, {args.jobs} at a time", flush=True)
    columns = chain_studies.result_columns(
        ["case", "stages", "load_ua", "corner", "section", "temp_c", "nfet_w_um", "pfet_w_um",
         "taper", "clkb_scale"], FIGURES, max(STAGES))
    show(chain_studies.run_and_write(decks, build, args.jobs, results_csv, columns, table))


if __name__ == "__main__":
    main()
