#!/usr/bin/env python3
# Clock phase timing study

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "studies" / "clock_phases"

# Inverter sizes in um, the pfet at the shortest lvt length that the kit models.
# w5 has its two delays close at tt and 27 C.
SIZES = {
    "w1": {"wnmos": 1, "lnmos": 0.15, "wpmos": 2, "lpmos": 0.35},
    "w5": {"wnmos": 5, "lnmos": 0.15, "wpmos": 2, "lpmos": 0.35},
}
INVERTER_CORNERS = [("tt", 27), ("ss", -20), ("fs", -20), ("sf", -20)]
CHAIN_CAPS = {"c1p": "1p", "c3p": "3p"}
CHAIN_STOP_US = 100


def deck(template, section, temp, params):
    text = (HERE / template).read_text()
    text = re.sub(r"^(\.lib \S+) tt$", rf"\1 {section}", text, count=1, flags=re.M)
    text = re.sub(r"^\.temp 27$", f".temp {temp}", text, count=1, flags=re.M)

    # Replace each parameter on whichever .param line defines it
    for name, value in params.items():
        pattern = rf"^(\.param .*\b{name}=)\S+"
        text, count = re.subn(pattern, rf"\g<1>{value}", text, count=1, flags=re.M)
        if count != 1:
            raise KeyError(f"{template} has no .param {name}")
    return text


def simulate(name, text):
    path = BUILD / f"{name}.sp"
    path.write_text(text)

    # Run one thread per deck and keep the log beside it
    with open(BUILD / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=BUILD,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    figures = {}
    for line in (BUILD / f"{name}.log").read_text().splitlines():
        found = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if found and found.group(1) not in figures:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        figures["error"] = f"ngspice exit {process.returncode}"
    print(f"  {name}: done in {figures['cpu_s']:.1f} CPU s", flush=True)
    return name, figures


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(lambda job: simulate(*job), jobs))


def inverter_jobs():
    jobs = []
    for size, params in SIZES.items():
        for section, temp in INVERTER_CORNERS:
            name = f"inverter_{size}_{section}_{temp}"
            jobs.append((name, deck("inverter.sp", section, temp, params)))
    return jobs


def phase_timing(figures):
    # Take the gate delay as the mean of both edges and stretch 10-90 % edges to full ramps
    delay = (figures["tplh"] + figures["tphl"]) / 2
    return {"dead": delay, "edge_rise": figures["rise"] / 0.8,
            "edge_fall": figures["fall"] / 0.8}


def chain_jobs(inverters):
    cases = {
        "complementary": {"dead": 0, "edge_rise": 1e-9, "edge_fall": 1e-9},
        "overlap2ns": {"dead": -2e-9, "edge_rise": 1e-9, "edge_fall": 1e-9},
        "dead3ns": {"dead": 3e-9, "edge_rise": 3e-9, "edge_fall": 3e-9},
    }
    for size in SIZES:
        timing = phase_timing(inverters[f"inverter_{size}_fs_-20"])
        cases[f"inverter_{size}"] = timing
        cases[f"inverter_{size}_nodead"] = timing | {"dead": 0}

    jobs, skipped = [], {}
    for cap_name, cap in CHAIN_CAPS.items():
        corners = [("tt", 27, "complementary")]
        corners += [("fs", -20, case) for case in cases]
        for section, temp, case in corners:
            timing = cases[case]
            name = f"chain_{cap_name}_{case}_{section}_{temp}"

            # Skip timings whose edges do not fit in half a period
            high = 50e-9 - timing["dead"] - (timing["edge_rise"] + timing["edge_fall"]) / 2
            if high <= 0:
                skipped[name] = {"error": "edges and dead time exceed half the period"}
                continue

            params = {"cstage": cap, "tstop": f"{CHAIN_STOP_US}u"}
            params.update({key: f"{value:.4g}" for key, value in timing.items()})
            jobs.append((name, deck("dickson.sp", section, temp, params)))
    return jobs, skipped


def print_inverters(results):
    print("\ninverter driving its twin, 0.6 V (ns)")
    print(f"{'run':28} {'tplh':>7} {'tphl':>7} {'mean':>7} {'rise':>7} {'fall':>7}")
    for name, figures in results.items():
        if "error" in figures:
            print(f"{name:28} {figures['error']}")
            continue
        values = [figures[key] * 1e9 for key in ("tplh", "tphl")]
        values.append(sum(values) / 2)
        values += [figures[key] * 1e9 for key in ("rise", "fall")]
        print(f"{name:28} " + " ".join(f"{value:7.2f}" for value in values))


def print_chains(results):
    print(f"\nDickson chain, 8 stages, 0.6 V, 10 MHz, 2 uA, {CHAIN_STOP_US} us runs")
    print(f"{'run':38} {'vout_v':>7} {'step_%':>7} {'eff_%':>6} "
          f"{'fwd_fC':>7} {'term_fC':>8} {'chan_aC':>8} {'cpu_s':>6}")
    for name, figures in results.items():
        if "error" in figures:
            print(f"{name:38} {figures['error']}")
            continue
        vout = figures["vout"]
        step = 100 * (vout - figures["vout_early"]) / vout

        # Count VIN and both phase sources as input power
        power_in = -0.6 * figures["ivin"] + figures["pphi1"] + figures["pphi2"]
        load = 2e-6 * min(1, max(0, vout / 0.1))
        efficiency = 100 * load * vout / power_in

        # Give the worst diode's charge per period
        forward = min(figures[f"qfwd{k}"] for k in range(1, 10)) / 10
        terminal = max(figures[f"qrev{k}"] for k in range(1, 10)) / 10
        channel = max(figures[f"qback{k}"] for k in range(1, 10)) / 10
        print(f"{name:38} {vout:7.3f} {step:7.2f} {efficiency:6.1f} "
              f"{forward * 1e15:7.1f} {terminal * 1e15:8.2f} {channel * 1e18:8.3f} "
              f"{figures['cpu_s']:6.1f}")


def main():
    parser = argparse.ArgumentParser(description="Run the clock phase timing study")
    parser.add_argument("part", nargs="?", choices=["inverter", "chain", "all"], default="all")
    args = parser.parse_args()

    # Refuse to run without the kit
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("run.py: PDK_ROOT is not set, so the sky130A models can't be found")
    spinit = Path(root, "sky130A", "libs.tech", "ngspice", "spinit")
    if not spinit.is_file():
        sys.exit(f"run.py: no ngspice start-up file at {spinit}, check PDK_ROOT")

    # Use the kit's ngspice start-up file in the run folder
    BUILD.mkdir(parents=True, exist_ok=True)
    shutil.copy(spinit, BUILD / ".spiceinit")
    store = BUILD / "results.json"
    results = json.loads(store.read_text()) if store.exists() else {}

    if args.part in ("inverter", "all"):
        print("running inverter decks", flush=True)
        results["inverter"] = run_all(inverter_jobs())
    if args.part in ("chain", "all"):
        if "inverter" not in results:
            sys.exit("run the inverter part first")
        print("running chain decks", flush=True)
        jobs, skipped = chain_jobs(results["inverter"])
        results["chain"] = run_all(jobs) | skipped

    store.write_text(json.dumps(results, indent=1))
    if "inverter" in results:
        print_inverters(results["inverter"])
    if "chain" in results:
        print_chains(results["chain"])

    failed = [name for part in results.values() for name, figures in part.items()
              if "error" in figures and "exceed" not in figures["error"]]
    if failed:
        sys.exit(f"failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    main()
