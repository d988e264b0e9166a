#!/usr/bin/env python3
"""Attempts at the drivers' power: each trial's netlist at seven corners, and its swing."""

import argparse
import csv
import importlib.util
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import driverbench, pump  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "driver_power"
RESULTS = HERE / "results"
SOURCE = "studies/driver_power/run.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


picks = load("native_picks", "studies/native_picks/run.py")
trials_writer = load("drivers_fix_trials", "studies/drivers/fix_trials.py")

CHIPS = tuple(picks.CONFIGS)
CORNERS = picks.CORNERS
SWING_CORNERS = ("ss_cold", "fs_cold", "sf_cold")
GAP_LIMIT_PCT = 2.0
JOBS = 3

# Files of trials, one for each attempt, each with a TRIALS table of
# name: {"attempt": 1 to 3, "what": text, "drivers": the sizing's [drivers]
# table, and optionally "edit": a function that takes the drawn Pump and
# returns it changed, "power_deck" and "power_figures" for its own power bench}
TRIAL_FILES = ("trials_pfet.py", "trials_taper.py", "trials_share.py", "trials_width.py")

# The drivers as drawn now, beside which every attempt is reported
DRAWN = {"drawn": {"attempt": 0, "what": "the drivers as drawn at the issue's start",
                   "drivers": {}}}

STARTUP_COLUMNS = ("vout_v", "efficiency_pct", "t90_us", "input_uw")
POWER_COLUMNS = ("chain_uw", "switching_uw", "leakage_uw", "clock_uw", "split_total_uw",
                 "split_gap_pct")
SWING_COLUMNS = tuple(f"{name}_{suffix}" for _, suffix in driverbench.DUTIES
                      for name in ("rail_gap_pct", "worst_stage", "both_high_ns", "both_low_ns",
                                   "longest_edge_ns"))
COLUMNS = ("trial", "attempt", "chip", "corner") + STARTUP_COLUMNS + POWER_COLUMNS \
    + SWING_COLUMNS


class TrialError(Exception):
    """A trial that can't be drawn, run or read."""


def all_trials():
    """Every trial by name, the drawn drivers first; a name used twice is refused."""
    found = dict(DRAWN)
    for name in TRIAL_FILES:
        path = HERE / name
        if not path.exists():
            continue
        module = load(f"driver_power_{path.stem}", path.relative_to(ROOT))
        for trial, entry in getattr(module, "TRIALS", {}).items():
            if trial in found:
                raise TrialError(f"{name}: trial {trial} is named twice")
            if not {"attempt", "what", "drivers"} <= set(entry):
                raise TrialError(f"{name}: trial {trial} needs attempt, what and drivers")
            found[trial] = entry
    return found


def drivers_table(drivers):
    """The [drivers] table as TOML lines."""
    lines = ["", "[drivers]"]
    for key, value in drivers.items():
        text = f'"{value}"' if isinstance(value, str) else repr(value)
        lines.append(f"{key} = {text}")
    return "\n".join(lines) + "\n"


class TrialChip:
    """One trial's sizing, netlist, decks and runs for one chip."""

    def __init__(self, trial, entry, chip, tag):
        self.trial, self.entry, self.chip = trial, entry, chip
        self.folder = BUILD / tag / trial / chip
        self.folder.mkdir(parents=True, exist_ok=True)
        committed = (ROOT / "design" / chip / "sizing.toml").read_text()
        if "[drivers]" in committed and entry["drivers"]:
            raise TrialError(f"design/{chip}/sizing.toml already has a [drivers] table")
        self.sizing_path = self.folder / "sizing.toml"
        text = committed + (drivers_table(entry["drivers"]) if entry["drivers"] else "")
        pump.write(self.sizing_path, text)
        try:
            self.pump = pump.build(self.sizing_path.relative_to(ROOT))
        except pump.PumpError as error:
            raise TrialError(f"{trial}: {error}") from None
        if entry.get("edit"):
            self.pump = entry["edit"](self.pump)
        self.natives = self.pump.design.get("native_diodes", 0)
        self.netlist_path = self.folder / f"dickson_{chip}.spice"
        pump.write(self.netlist_path, trials_writer.netlist(self.pump, trial))
        self.netlist = self.netlist_path.read_text()

    def runs(self, corners, swing_corners, swing_periods=driverbench.RUN_PERIODS):
        power_text = (self.entry["power_deck"](self.pump, self.natives)
                      if self.entry.get("power_deck")
                      else picks.power_deck(self.pump, self.natives))
        decks = {"power": (self.folder / "power.sp", power_text),
                 "swing": (self.folder / "drivers.sp",
                           driverbench.deck(self.pump, swing_periods))}
        for path, text in decks.values():
            pump.write(path, text)
        config = picks.study_config(self.chip, self.folder,
                                    {bench: path for bench, (path, _) in decks.items()},
                                    self.netlist_path)
        inputs = [self.netlist, (ROOT / picks.CONFIGS[self.chip]).read_text()]
        startup = [(ROOT / "benches" / self.chip / "startup.sp").read_text(),
                   (ROOT / "benches" / "pump_startup.sp").read_text()]
        self.by_key = {}
        for bench, bench_corners, extra in (("power", corners, [power_text]),
                                            ("startup", corners, startup),
                                            ("swing", swing_corners, [decks["swing"][1]])):
            for corner in bench_corners:
                self.by_key[bench, corner] = picks.Run(self.chip, bench, corner, config,
                                                       self.folder / bench / corner,
                                                       inputs + extra)
        return list(self.by_key.values())

    def check_netlist(self):
        """Refuse runs whose own copy of the netlist is not the trial's."""
        expected = picks.netlist_devices(self.netlist, self.pump.cell)
        for run in self.by_key.values():
            used = picks.netlist_devices(run.cells.read_text(), self.pump.cell)
            differences = picks.device_differences(expected, used)
            if differences:
                raise TrialError(f"{run.cells.relative_to(ROOT)} is not the trial's netlist: "
                                 + "; ".join(differences[:3]))

    def rows(self, corners, swing_corners):
        """One row of figures for each corner."""
        rows = []
        figures = self.entry.get("power_figures", picks.power_figures)(self.pump, self.natives)
        for corner in corners:
            startup_run, power_run = self.by_key["startup", corner], self.by_key["power", corner]
            try:
                startup = picks.startup_figures(startup_run.log.read_text(errors="replace"),
                                                startup_run.values, corner,
                                                startup_run.log.relative_to(ROOT))
                bench = picks.read_log(power_run.log.read_text(errors="replace"), figures,
                                       power_run.log.relative_to(ROOT))
            except picks.StudyError as error:
                raise TrialError(str(error)) from None
            row = {"trial": self.trial, "attempt": self.entry["attempt"], "chip": self.chip,
                   "corner": corner}
            row.update(split_figures(startup, bench))
            if corner in swing_corners:
                row.update(self.swing(corner))
            rows.append(row)
        return rows

    def swing(self, corner):
        """Worst rail gap and its stage, both-high and both-low time and longest edge."""
        run = self.by_key["swing", corner]
        nodes = driverbench.stage_nodes(self.pump)
        names = []
        for _, suffix in driverbench.DUTIES:
            names += [f"rail_gap_pct_{suffix}", f"both_high_ns_{suffix}",
                      f"both_low_ns_{suffix}"]
            names += [f"{node}_gap_pct_{suffix}" for node in nodes]
            names += [f"{phase}_{edge}_ns_{suffix}" for phase in ("phi1", "phi2")
                      for edge in ("rise", "fall")]
        try:
            values = picks.read_log(run.log.read_text(errors="replace"), tuple(names),
                                    run.log.relative_to(ROOT))
        except picks.StudyError as error:
            raise TrialError(str(error)) from None
        return swing_figures(values, nodes)


def split_figures(startup, bench):
    """The start-up bench's figures and the power bench's split, in uW and %."""
    switching, leakage, _ = picks.power.split(bench)
    chain = bench["diode_uw"] + bench["load_uw"]
    total = chain + switching + leakage + bench["clock_uw"]
    supplied = 1e6 * startup["input_w"]
    return {"vout_v": startup["vout_v"], "efficiency_pct": startup["efficiency_pct"],
            "t90_us": startup["t90_us"], "input_uw": supplied, "chain_uw": chain,
            "switching_uw": switching, "leakage_uw": leakage, "clock_uw": bench["clock_uw"],
            "split_total_uw": total, "split_gap_pct": 100 * (total - supplied) / supplied}


def swing_figures(values, nodes):
    """The swing figures of one corner's driver bench at each duty."""
    row = {}
    for _, suffix in driverbench.DUTIES:
        gaps = {node: values[f"{node}_gap_pct_{suffix}"] for node in nodes}
        stage = max(nodes, key=lambda node: gaps[node])
        if not math.isclose(gaps[stage], values[f"rail_gap_pct_{suffix}"], abs_tol=1e-9,
                            rel_tol=1e-6):
            raise TrialError(f"rail_gap_pct_{suffix} = {values[f'rail_gap_pct_{suffix}']} is "
                             f"not the largest stage gap {gaps[stage]}")
        edges = [values[f"{phase}_{edge}_ns_{suffix}"] for phase in ("phi1", "phi2")
                 for edge in ("rise", "fall")]
        row.update({f"rail_gap_pct_{suffix}": gaps[stage], f"worst_stage_{suffix}": stage,
                    f"both_high_ns_{suffix}": values[f"both_high_ns_{suffix}"],
                    f"both_low_ns_{suffix}": values[f"both_low_ns_{suffix}"],
                    f"longest_edge_ns_{suffix}": max(edges)})
    return row


def swing_holds(rows):
    """Whether every cold corner's every stage came within the limit at both duties."""
    cold = [row for row in rows if row["corner"] in SWING_CORNERS]
    if {row["corner"] for row in cold} != set(SWING_CORNERS):
        raise TrialError("the swing runs miss a cold corner")
    return all(float(row[f"rail_gap_pct_{suffix}"]) <= GAP_LIMIT_PCT
               for row in cold for _, suffix in driverbench.DUTIES)


def write_rows(path, header, rows):
    temporary = path.with_name(path.name + ".tmp")
    with open(temporary, "w", newline="") as stream:
        stream.write(f"# {header}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row.get(key), float)
                                   else row.get(key, "")) for key in COLUMNS})
    temporary.replace(path)
    print(f"  wrote {path.relative_to(ROOT)}")


def print_rows(rows):
    print("| trial | chip | corner | VOUT (V) | efficiency (%) | input (uW) | chain (uW) "
          "| switching (uW) | leakage (uW) | gap 50 % | gap 40 % |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        gaps = [f"{row[f'rail_gap_pct_{suffix}']:.2f} {row[f'worst_stage_{suffix}']}"
                if f"rail_gap_pct_{suffix}" in row else "" for _, suffix in driverbench.DUTIES]
        print(f"| {row['trial']} | {row['chip']} | {row['corner']} | {row['vout_v']:.3f} "
              f"| {row['efficiency_pct']:.2f} | {row['input_uw']:.2f} | {row['chain_uw']:.2f} "
              f"| {row['switching_uw']:.2f} | {row['leakage_uw']:.3f} | {gaps[0]} | {gaps[1]} |")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trial", action="append", required=True, help="trial to run")
    parser.add_argument("--chip", choices=CHIPS, action="append", help="one chip (default both)")
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="one corner, for a check; writes no table")
    parser.add_argument("--no-swing", action="store_true",
                        help="leave out the driver bench at the cold corners; writes no table")
    parser.add_argument("--swing-periods", type=int, default=driverbench.RUN_PERIODS,
                        help="clock periods of the driver bench, for a screen; another length "
                             f"than {driverbench.RUN_PERIODS} writes no table")
    parser.add_argument("--tag", default="trials", help="run folder under build/driver_power")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, 5),
                        help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--reuse", action="store_true",
                        help="take a run whose netlist, configuration and deck are unchanged "
                             "from its earlier log")
    options = parser.parse_args(arguments)
    os.chdir(ROOT)
    corners = tuple(options.corner) if options.corner else CORNERS
    swing_corners = () if options.no_swing else tuple(corner for corner in SWING_CORNERS
                                                      if corner in corners)
    try:
        known = all_trials()
        unknown = [name for name in options.trial if name not in known]
        if unknown:
            raise TrialError(f"no trial {unknown[0]}; the trials are {', '.join(known)}")
        chips = [TrialChip(trial, known[trial], chip, options.tag)
                 for trial in options.trial for chip in (options.chip or CHIPS)]
        runs = [run for chip in chips
                for run in chip.runs(corners, swing_corners, options.swing_periods)]
        order = {"swing": 0, "power": 1, "startup": 2}
        picks.run_all(sorted(runs, key=lambda run: order[run.bench]), options.jobs,
                      options.reuse)
        full = (corners == CORNERS and swing_corners == SWING_CORNERS
                and options.swing_periods == driverbench.RUN_PERIODS)
        for chip in chips:
            chip.check_netlist()
            rows = chip.rows(corners, swing_corners)
            print_rows(rows)
            if full:
                RESULTS.mkdir(parents=True, exist_ok=True)
                command = " ".join([SOURCE] + (arguments or sys.argv[1:]))
                entry = known[chip.trial]
                header = (f"generated by {command}; do not edit. Trial {chip.trial} "
                          f"(attempt {entry['attempt']}): {entry['what']}. Runs in "
                          f"{chip.folder.relative_to(ROOT)}")
                write_rows(RESULTS / f"{chip.trial}_{chip.chip}.csv", header, rows)
    except (TrialError, picks.StudyError) as error:
        print(f"driver_power: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
