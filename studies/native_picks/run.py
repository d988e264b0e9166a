#!/usr/bin/env python3
"""New picks on the schematic with the power split."""

import argparse
import csv
import hashlib
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import pump  # noqa: E402
from studies import pump_decks  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "native_picks"
SOURCE = "studies/native_picks/run.py"
CONFIGS = {"tag_2ua": "signoff/pump_2ua.toml", "tag_1ua": "signoff/pump_1ua.toml"}
CORNERS = ("ss_cold", "fs_cold", "sf_cold", "tt_room", "ff_hot", "sf_hot", "fs_hot")
OPEN_CORNER = "sf_hot"
CAP_CORNER = "typical"
JOBS = 3

# Run lengths in clock periods. The power bench stops at the start-up bench's
# 150 us, so its parts and the start-up bench's input power are taken together.
POWER_PERIODS = 1500
OPEN_PERIODS = 4000
PEAK_PERIODS = 100

# Largest gap between the parts and the start-up bench's input power, in %
SUM_LIMIT_PCT = 2.0

STARTUP_FIGURES = ("vout_v", "efficiency_pct", "t90_us", "input_w", "load_w")
STARTUP_ROWS = (("vout", "vout_v"), ("efficiency", "efficiency_pct"), ("startup", "t90_us"))
MODEL_KEYS = ("vout_v", "efficiency_pct", "t90_us", "driver_switching_uw", "driver_leakage_uw")


class StudyError(Exception):
    """A run, a netlist or a sizing that can't be compared."""


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


power = load("drivers_power", "studies/drivers/power.py")
pick = load("pick_schematic", "studies/pick_schematic/run.py")


# Netlists

def netlist_devices(text, cell):
    """Devices of a cell's subcircuit by name: model, nodes, W, L and nf, case folded."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if re.match(rf"\**\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I):
            inside = found = True
        elif not inside:
            continue
        elif re.match(r"\**\.ends\b", line, re.I):
            inside = False
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    if not found:
        raise StudyError(f"no subcircuit {cell}")

    devices = {}
    for line in lines:
        tokens = re.sub(r"'[^']*'", "''", line).split()
        models = [index for index, token in enumerate(tokens) if token.lower().startswith(
            f"{pump.KIT}__")]
        if not tokens[0].upper().startswith("X") or len(models) != 1:
            raise StudyError(f"{cell}: can't read the device line {line[:60]!r}")
        params = dict(token.lower().split("=", 1) for token in tokens[models[0] + 1:]
                      if "=" in token)
        try:
            size = tuple(float(params[key]) for key in ("w", "l"))
            fingers = int(float(params.get("nf", params.get("mf", 1))))
        except (KeyError, ValueError):
            raise StudyError(f"{cell}: no W and L on {tokens[0]}") from None
        name = tokens[0].upper()
        if name in devices:
            raise StudyError(f"{cell}: device {name} is drawn twice")
        devices[name] = (tokens[models[0]].lower().removeprefix(f"{pump.KIT}__"),
                         tuple(node.lower() for node in tokens[1:models[0]]), size, fingers)
    return devices


def drawn_devices(chip_pump):
    """The devices the pump writer draws from the sizing, in netlist_devices' form."""
    return {f"X{device.name}".upper(): (device.model,
                                        tuple(node.lower() for node in device.pins.values()),
                                        (float(device.w), float(device.l)),
                                        1 if device.model == pump.MIM else device.nf)
            for device in chip_pump.devices}


def device_differences(expected, found):
    """Lines naming each device that is missing, extra or drawn otherwise."""
    lines = [f"{name} missing" for name in expected if name not in found]
    lines += [f"{name} not in the sizing" for name in found if name not in expected]
    for name in expected.keys() & found.keys():
        model, nodes, size, fingers = expected[name]
        other_model, other_nodes, other_size, other_fingers = found[name]
        same_size = all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(size, other_size))
        if (model, nodes, fingers) != (other_model, other_nodes, other_fingers) or not same_size:
            lines.append(f"{name} is {found[name]}, expected {expected[name]}")
    return sorted(lines)


def digest(*paths):
    text = b"".join(Path(path).read_bytes() for path in paths)
    return hashlib.sha256(text).hexdigest()[:12]


# Decks

def node_vector(node):
    return f"v({node})" if node in ("vin", "vout") else f"v(xdut.{node})"


def pumped_nodes(stages):
    return [f"n{index}" for index in range(1, stages + 1)] + ["vout"]


def rated_nodes(stages, natives):
    """Nodes at the native diodes' terminals, or the top node and VOUT where there is none."""
    if natives == 0:
        return [f"n{stages}", "vout"]
    return pumped_nodes(stages)[max(stages - natives, 0):]


def signed_current(diode, anode, cathode):
    """A diode's drain current with the sign of its drain-source voltage.

    ngspice gives a BSIM4 device's [id] with the sign of forward conduction
    even when the device conducts in reverse, so the sign is taken from the
    terminals. Native diodes conduct backwards a good part of every period.
    """
    return f"{diode}*(2*(({node_vector(anode)} - {node_vector(cathode)}) ge 0) - 1)"


def power_deck(chip_pump, natives):
    """studies/drivers/power.py's bench, with VIN's draw, the first diode and the rated peaks."""
    text = power.deck(chip_pump, SOURCE, POWER_PERIODS)
    first = power.first_diode(chip_pump)
    diode = power.device_vector("D0", first.model)
    signed = signed_current(diode, "vin", first.pins["S"].lower())
    nodes = rated_nodes(chip_pump.design["stages"], natives)
    saved = [first.pins["S"].lower()] + [node for node in nodes if node != first.pins["S"].lower()]
    saves = "".join(f".save {node_vector(node)}\n" for node in saved if node != "vout")

    # Take the first diode's current with its sign in the leakage and the drivers' draw
    if text.count(f"- {diode}") != 3:
        raise StudyError("studies/drivers/power.py wrote a deck of another shape")
    text = text.replace(f"- {diode}", f"- {signed}")
    extra = ["* VIN's draw and the first diode's current over the last window",
             "let vin_draw = -i(vvin)",
             f"let diode_draw = {signed}",
             "meas tran vin_a avg vin_draw from=$&end_start to=$&stop",
             "meas tran diode_a avg diode_draw from=$&end_start to=$&stop",
             "let vin_uw = 1e6*supply*vin_a",
             "let diode_uw = 1e6*supply*diode_a",
             "print vin_uw diode_uw",
             "",
             "* Peaks of the rated nodes over the last periods",
             f"let peak_start = stop - {PEAK_PERIODS}*period"]
    for node in nodes:
        extra += [f"meas tran peak_{node}_a max {node_vector(node)} "
                  "from=$&peak_start to=$&stop",
                  f"let peak_{node}_v = peak_{node}_a",
                  f"print peak_{node}_v"]
    if text.count("\n.save v(vin)\n") != 1 or text.count("\n.endc\n") != 1:
        raise StudyError("studies/drivers/power.py wrote a deck of another shape")
    text = text.replace("\n.save v(vin)\n", f"\n{saves}.save v(vin)\n")
    return text.replace("\n.endc\n", "\n\n" + "\n".join(extra) + "\n.endc\n")


def power_figures(chip_pump, natives):
    nodes = rated_nodes(chip_pump.design["stages"], natives)
    return power.FIGURES + ("vin_uw", "diode_uw") + tuple(f"peak_{node}_v" for node in nodes)


def open_deck(chip_pump, periods=OPEN_PERIODS):
    """The pump with no load, clocked from VIN's step until its nodes settle."""
    nodes = pumped_nodes(chip_pump.design["stages"])
    lines = [f"* {chip_pump.cell} with no load: generated by {SOURCE} from "
             f"{chip_pump.source}; do not edit",
             ".csparam fclk_bench={fclk}",
             ".options num_threads=1",
             "",
             f"Xdut VIN CLK VOUT 0 {chip_pump.cell}",
             "",
             "* VIN steps to vdd at t = 0 with the clock already running",
             "Vvin VIN 0 pwl(0 0 1n {vdd})",
             "Vclk CLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk - 1n} {1/fclk})",
             ""]
    lines += [f".save {node_vector(node)}" for node in nodes]
    lines += ["",
              ".control",
              "set num_threads=1",
              "let period = 1/fclk_bench",
              f"let stop = {periods}*period",
              f"let early = {periods - 2 * PEAK_PERIODS}*period",
              f"let late = {periods - PEAK_PERIODS}*period",
              "tran 50n $&stop $&early",
              "",
              "* VOUT's mean over the last two windows",
              "meas tran vout_early_a avg v(vout) from=$&early to=$&late",
              "meas tran vout_late_a avg v(vout) from=$&late to=$&stop",
              "let vout_early_v = vout_early_a",
              "let vout_late_v = vout_late_a",
              "print vout_early_v vout_late_v",
              "",
              "* Peak of every pumped node in both windows"]
    for node in nodes:
        for window, start, stop in (("early", "early", "late"), ("late", "late", "stop")):
            lines += [f"meas tran peak_{node}_{window}_a max {node_vector(node)} "
                      f"from=$&{start} to=$&{stop}",
                      f"let peak_{node}_{window}_v = peak_{node}_{window}_a"]
        lines.append(f"print peak_{node}_early_v peak_{node}_late_v")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def open_figures(stages):
    names = ["vout_early_v", "vout_late_v"]
    for node in pumped_nodes(stages):
        names += [f"peak_{node}_early_v", f"peak_{node}_late_v"]
    return tuple(names)


def study_config(chip, folder, decks, netlist=None):
    """The chip's signoff configuration with the study's benches, and maybe another netlist."""
    text = (ROOT / CONFIGS[chip]).read_text()
    if netlist is not None:
        committed = 'schematic = "design/$chip/dickson_$chip.spice"'
        if text.count(committed) != 1:
            raise StudyError(f"{CONFIGS[chip]}: no single pump netlist to replace")
        text = text.replace(committed, f'schematic = "{netlist.relative_to(ROOT)}"')
    for bench, deck_path in decks.items():
        text += f'\n[[bench]]\nname = "{bench}"\ndeck = "{deck_path.relative_to(ROOT)}"\n'
    path = folder / f"{Path(CONFIGS[chip]).stem}_native_picks.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Runs

def only_rows_missed(code, output, bench, corner):
    """Whether signoff sim ran cleanly: exit 0, or exit 1 for a missed row and nothing else.

    signoff sim exits 1 both for a row that the figures miss and for a voided
    run, so exit 1 passes only where every line is a figure, a verdict or the
    closing note, and a verdict says missed.
    """
    if code == 0:
        return True
    if code != 1:
        return False
    figures = re.compile(rf"{re.escape(bench)} {re.escape(corner)}: \w+=\S+(, \w+=\S+)*"
                         r"( and \d+ more)?")
    verdict = re.compile(r"row \w+, (met|missed) on the schematic: .*")
    missed = False
    for line in output.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off.") or figures.fullmatch(line):
            continue
        match = verdict.fullmatch(line)
        if not match:
            return False
        missed = missed or match[1] == "missed"
    return missed


class Run:
    """One bench at one corner of one chip through signoff sim."""

    def __init__(self, chip, bench, corner, config, out, inputs):
        self.chip, self.bench, self.corner, self.config, self.out = chip, bench, corner, config, out
        self.stamp = hashlib.sha256("\0".join([bench, corner, *inputs]).encode()).hexdigest()

    @property
    def log(self):
        return self.out / "spec" / self.bench / self.corner / "run.log"

    @property
    def cells(self):
        return self.out / "spec" / self.bench / self.corner / "cells.spice"

    @property
    def values(self):
        return self.out / "spec" / "values.csv"

    def command(self):
        return ["signoff", "sim", str(self.config.relative_to(ROOT)), self.bench, "--schematic",
                "--corner", self.corner, "--samples", "0", "-j", "1",
                "--out", str(self.out.relative_to(ROOT))]

    def done(self):
        stamp = self.out / "native_picks.stamp"
        return self.log.exists() and stamp.exists() and stamp.read_text() == self.stamp

    def simulate(self):
        print("  " + " ".join(self.command()), flush=True)
        result = subprocess.run(self.command(), cwd=ROOT, capture_output=True, text=True)
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out.parent / f"{self.out.name}.out").write_text(result.stdout + result.stderr)
        if not only_rows_missed(result.returncode, result.stdout + result.stderr, self.bench,
                                self.corner):
            tail = "\n    ".join((result.stdout + result.stderr).splitlines()[-10:])
            raise StudyError(f"signoff sim exit {result.returncode} for "
                             f"{self.out.relative_to(ROOT)}:\n    {tail}")
        if not self.log.exists():
            raise StudyError(f"no run log {self.log.relative_to(ROOT)}")
        (self.out / "native_picks.stamp").write_text(self.stamp)
        return self


def run_all(runs, jobs, reuse):
    """Every run not already done, jobs at once; stop the rest at the first failure."""
    todo = [run for run in runs if not (reuse and run.done())]
    print(f"{len(runs) - len(todo)} runs reused, {len(todo)} to run, {jobs} at once", flush=True)
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = [pool.submit(run.simulate) for run in todo]
    try:
        for future in as_completed(futures):
            finished = future.result()
            print(f"  done {finished.chip} {finished.bench} {finished.corner}", flush=True)
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)


# Figures

def read_log(text, names, where):
    """Each named figure of a run log, printed or measured exactly once as a finite number."""
    bad = [line.strip() for line in text.splitlines() if pump_decks.ERRORS.search(line)]
    if bad:
        raise StudyError(f"{where}: ngspice reported {bad[0]!r}")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"(\w+)\s*=(.*)$", line)
        if not match or match[1] not in names:
            continue
        name, fields = match[1], match[2].split()
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            raise StudyError(f"{where}: line {number} is garbled: {line.strip()!r}") from None
        if fields[1:] and not fields[1].startswith(("from=", "at=")):
            raise StudyError(f"{where}: line {number} is garbled: {line.strip()!r}")
        if not math.isfinite(value):
            raise StudyError(f"{where}: line {number}: {name} = {value} is not a finite number")
        if name in found:
            raise StudyError(f"{where}: line {number}: {name} is given twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)}")
    return found


def startup_figures(log_text, values_path, corner, where):
    """The start-up bench's figures from its log, checked against signoff's values file."""
    figures = read_log(log_text, STARTUP_FIGURES, where)
    try:
        recorded = pick.schematic_figures(values_path, [corner])[corner]
    except (pick.StudyError, pick.report.ReportError) as error:
        raise StudyError(str(error)) from None
    for row, name in STARTUP_ROWS:
        if not math.isclose(recorded[row], figures[name], rel_tol=1e-5):
            raise StudyError(f"{where}: {name} = {figures[name]} but {values_path} records "
                             f"{row} = {recorded[row]}")
    return figures


def highest(peaks, nodes):
    """The node of nodes with the highest peak, and that peak; the first node wins a tie."""
    missing = [node for node in nodes if node not in peaks]
    if not nodes or missing:
        raise StudyError(f"no peak of {', '.join(missing) or 'any node'}")
    node = max(nodes, key=lambda name: peaks[name])
    return node, peaks[node]


def node_range(nodes):
    return nodes[0] if len(nodes) == 1 else f"{nodes[0]} to {nodes[-1]}"


def model_figures(sizing, corner, natives, iload):
    """The model's figures at corner/typical, with its input and chain power derived."""
    pair = f"{corner}/{CAP_CORNER}"
    table = sizing.get("corner", {}).get(pair)
    if not isinstance(table, dict):
        raise StudyError(f"sizing has no [corner.\"{pair}\"]")
    required = MODEL_KEYS + (("native_peak_v",) if natives else ())
    required += (("native_peak_open_v",) if natives and corner == OPEN_CORNER else ())
    # Take no native peak for a pick without natives, where the model gives 0 V
    optional = ("native_peak_v", "native_peak_open_v", "vout_open_v") if natives \
        else ("vout_open_v",)
    figures = {}
    for key in required + optional:
        value = table.get(key)
        if isinstance(value, (int, float)) and not isinstance(value, bool) \
                and math.isfinite(value):
            figures[key] = float(value)
        elif key in required:
            raise StudyError(f"sizing: {pair} {key} = {value!r} is missing or not a number")
    if figures["efficiency_pct"] <= 0:
        raise StudyError(f"sizing: {pair} efficiency_pct = {figures['efficiency_pct']} "
                         "leaves no input power")
    figures["input_uw"] = 1e6 * iload * figures["vout_v"] * 100 / figures["efficiency_pct"]
    figures["chain_uw"] = (figures["input_uw"] - figures["driver_switching_uw"]
                           - figures["driver_leakage_uw"])
    return figures


def error_pct(model, measured):
    """Model less schematic over the schematic, in %."""
    if model is None:
        return None
    return math.nan if measured == 0 else 100.0 * (model - measured) / abs(measured)


def line(corner, figure, unit, measured, model=None, note=""):
    return {"corner": corner, "figure": figure, "unit": unit, "schematic": measured,
            "model": model, "error_pct": error_pct(model, measured), "note": note}


def corner_lines(corner, startup, bench, model, stages, natives):
    """Rows of one corner: the start-up bench's figures and the power bench's split."""
    switching, leakage, settle = power.split(bench)
    chain = bench["diode_uw"] + bench["load_uw"]
    total = chain + switching + leakage + bench["clock_uw"]
    supplied = 1e6 * startup["input_w"]
    nodes = rated_nodes(stages, natives)
    node, peak = highest({name: bench[f"peak_{name}_v"] for name in nodes}, nodes)
    note = (f"native diodes' nodes {node_range(nodes)}, highest {node}" if natives
            else f"no native diode; top node and VOUT, highest {node}")
    return [line(corner, "vout_v", "V", startup["vout_v"], model["vout_v"]),
            line(corner, "efficiency_pct", "%", startup["efficiency_pct"],
                 model["efficiency_pct"]),
            line(corner, "t90_us", "us", startup["t90_us"], model["t90_us"]),
            line(corner, "input_uw", "uW", supplied, model["input_uw"], "start-up bench"),
            line(corner, "chain_uw", "uW", chain, model["chain_uw"],
                 "first diode plus the charge pushed into the stage capacitors"),
            line(corner, "chain_diode_uw", "uW", bench["diode_uw"]),
            line(corner, "chain_pushed_uw", "uW", bench["load_uw"]),
            line(corner, "switching_uw", "uW", switching, model["driver_switching_uw"]),
            line(corner, "leakage_uw", "uW", leakage, model["driver_leakage_uw"]),
            line(corner, "clock_uw", "uW", bench["clock_uw"]),
            line(corner, "split_total_uw", "uW", total),
            line(corner, "split_gap_pct", "%", 100 * (total - supplied) / supplied,
                 note="parts less the start-up bench's input power, over it"),
            line(corner, "power_vout_v", "V", bench["vout_v"]),
            line(corner, "power_settle_pct", "%", settle),
            line(corner, "native_peak_v", "V", peak, model.get("native_peak_v"), note)]


def open_lines(corner, figures, model, stages, natives):
    """Rows of the no-load run: VOUT, every node's peak and the rated nodes' highest."""
    early = {node: figures[f"peak_{node}_early_v"] for node in pumped_nodes(stages)}
    late = {node: figures[f"peak_{node}_late_v"] for node in pumped_nodes(stages)}
    nodes = rated_nodes(stages, natives)
    node, peak = highest(late, nodes)
    note = (f"native diodes' nodes {node_range(nodes)}, highest {node}" if natives
            else f"no native diode; top node and VOUT, highest {node}")
    lines = [line(corner, "vout_open_v", "V", figures["vout_late_v"], model.get("vout_open_v")),
             line(corner, "vout_open_drift_mv", "mV",
                  1e3 * (figures["vout_late_v"] - figures["vout_early_v"]),
                  note="mean of the last window less the one before"),
             line(corner, "native_peak_open_v", "V", peak, model.get("native_peak_open_v"), note),
             line(corner, "native_peak_open_drift_mv", "mV", 1e3 * (peak - early[node]),
                  note=f"peak of {node} in the last window less the one before")]
    lines += [line(corner, f"peak_open_{name}_v", "V", late[name]) for name in late]
    return lines


COLUMNS = ("corner", "figure", "unit", "schematic", "model", "error_pct", "note")


def cell(value):
    if value is None:
        return ""
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def write_table(path, header, lines):
    temporary = path.with_name(path.name + ".tmp")
    with open(temporary, "w", newline="") as stream:
        stream.write(f"# {header}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(COLUMNS)
        for entry in lines:
            table.writerow([cell(entry[name]) for name in COLUMNS])
    temporary.replace(path)
    print(f"  wrote {path.relative_to(ROOT)}")


# Chips

class Chip:
    """A chip's sizing, netlist, decks and runs."""

    def __init__(self, name, design_folder, tag, corners, open_periods=OPEN_PERIODS):
        self.name, self.corners, self.open_periods = name, corners, open_periods
        self.sizing_path = design_folder / "sizing.toml"
        self.netlist_path = design_folder / f"dickson_{name}.spice"
        self.committed = design_folder == ROOT / "design" / name
        self.folder = BUILD / tag / name
        try:
            self.pump = pump.build(self.sizing_path.relative_to(ROOT))
        except pump.PumpError as error:
            raise StudyError(str(error)) from None
        self.sizing = tomllib.loads(self.sizing_path.read_text())
        self.stages = self.pump.design["stages"]
        self.natives = self.pump.design.get("native_diodes", 0)
        self.netlist = self.netlist_path.read_text()
        self.devices = netlist_devices(self.netlist, self.pump.cell)
        differences = device_differences(drawn_devices(self.pump), self.devices)
        if differences:
            raise StudyError(f"{self.netlist_path.relative_to(ROOT)} is not the drawing of "
                             f"{self.sizing_path.relative_to(ROOT)} (make pump CHIP={name}): "
                             + "; ".join(differences[:5]))
        self.digest = digest(self.sizing_path, self.netlist_path)

    def prepare(self):
        """Write the decks and the configuration; return the runs."""
        deck_folder = HERE if self.committed else self.folder
        decks = {"power": (deck_folder / f"power_{self.name}.sp",
                           power_deck(self.pump, self.natives)),
                 "noload": (deck_folder / f"noload_{self.name}.sp",
                            open_deck(self.pump, self.open_periods))}
        deck_folder.mkdir(parents=True, exist_ok=True)
        for path, text in decks.values():
            if not path.exists() or path.read_text() != text:
                pump.write(path, text)
                print(f"  wrote {path.relative_to(ROOT)}")
        config = study_config(self.name, self.folder, {bench: path for bench, (path, _)
                                                       in decks.items()},
                              None if self.committed else self.netlist_path)
        startup_config = ROOT / CONFIGS[self.name] if self.committed else config
        inputs = [self.netlist, (ROOT / CONFIGS[self.name]).read_text()]
        runs = [Run(self.name, "noload", OPEN_CORNER, config, self.folder / "noload" / OPEN_CORNER,
                    inputs + [decks["noload"][1]])] if OPEN_CORNER in self.corners else []
        runs += [Run(self.name, "power", corner, config, self.folder / "power" / corner,
                     inputs + [decks["power"][1]]) for corner in self.corners]
        runs += [Run(self.name, "startup", corner, startup_config,
                     self.folder / "startup" / corner,
                     inputs + [(ROOT / "benches" / self.name / "startup.sp").read_text(),
                               (ROOT / "benches" / "pump_startup.sp").read_text()])
                 for corner in self.corners]
        self.runs = runs
        return runs

    def check_unchanged(self, runs):
        """Refuse runs whose netlist was not the one read at the start."""
        if digest(self.sizing_path, self.netlist_path) != self.digest:
            raise StudyError(f"{self.name}: the sizing or the pump netlist changed during the "
                             "run; run it again")
        for run in runs:
            used = netlist_devices(run.cells.read_text(), self.pump.cell)
            differences = device_differences(self.devices, used)
            if differences:
                raise StudyError(f"{run.cells.relative_to(ROOT)} is not "
                                 f"{self.netlist_path.relative_to(ROOT)}: "
                                 + "; ".join(differences[:5]))

    def lines(self):
        """Every row of the chip's table from its run logs."""
        limits = ROOT / "signoff" / f"{Path(CONFIGS[self.name]).stem}.limits.toml"
        by_key = {(run.bench, run.corner): run for run in self.runs}
        rows = []
        for corner in self.corners:
            startup_run, power_run = by_key["startup", corner], by_key["power", corner]
            startup = startup_figures(startup_run.log.read_text(errors="replace"),
                                      startup_run.values, corner,
                                      startup_run.log.relative_to(ROOT))
            bench = read_log(power_run.log.read_text(errors="replace"),
                             power_figures(self.pump, self.natives),
                             power_run.log.relative_to(ROOT))
            iload = pump_decks.corner_settings(limits, corner)["params"]["iload"]
            model = model_figures(self.sizing, corner, self.natives, iload)
            rows += corner_lines(corner, startup, bench, model, self.stages, self.natives)
            if corner == OPEN_CORNER:
                open_run = by_key["noload", corner]
                figures = read_log(open_run.log.read_text(errors="replace"),
                                   open_figures(self.stages), open_run.log.relative_to(ROOT))
                rows += open_lines(corner, figures, model, self.stages, self.natives)
        return rows


def over_limit(gaps):
    """Corners whose parts miss the start-up bench's input power by more than the limit."""
    return [corner for corner, gap in gaps.items() if not abs(gap) <= SUM_LIMIT_PCT]


def print_summary(chip, rows):
    """The chip's figures as Markdown tables, schematic beside model."""
    table = {(row["corner"], row["figure"]): row for row in rows}
    corners = list(dict.fromkeys(row["corner"] for row in rows))

    def pair(corner, figure, digits):
        row = table[corner, figure]
        text = f"{row['schematic']:.{digits}f}"
        return text + (f" | {row['model']:.{digits}f}" if row["model"] is not None else " | -")

    print(f"\n{chip.name}: {chip.stages} stages, {chip.natives} native diodes, "
          f"sizing and netlist {chip.digest}")
    print("| corner | VOUT (V) | model | efficiency (%) | model | t90 (us) | model |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        print(f"| {corner} | {pair(corner, 'vout_v', 3)} | {pair(corner, 'efficiency_pct', 2)} "
              f"| {pair(corner, 't90_us', 1)} |")
    print("\n| corner | input (uW) | model | chain (uW) | model | switching (uW) | model "
          "| leakage (uW) | model | parts less input (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        print(f"| {corner} | {pair(corner, 'input_uw', 1)} | {pair(corner, 'chain_uw', 1)} "
              f"| {pair(corner, 'switching_uw', 2)} | {pair(corner, 'leakage_uw', 3)} "
              f"| {table[corner, 'split_gap_pct']['schematic']:+.2f} |")
    print("\n| corner | rated peak, loaded (V) | model | nodes |")
    print("|---|---|---|---|")
    for corner in corners:
        row = table[corner, "native_peak_v"]
        print(f"| {corner} | {pair(corner, 'native_peak_v', 3)} | {row['note']} |")
    if (OPEN_CORNER, "native_peak_open_v") in table:
        print(f"\nno load at {OPEN_CORNER}:")
        for row in rows:
            if row["figure"].startswith(("vout_open", "native_peak_open", "peak_open")):
                model = "" if row["model"] is None else f", model {row['model']:.4g}"
                print(f"  {row['figure']:28} {row['schematic']:.4g} {row['unit']}{model}")
    gaps = {corner: table[corner, "split_gap_pct"]["schematic"] for corner in corners}
    over = over_limit(gaps)
    gaps = list(gaps.values())
    print(f"\nparts less the start-up bench's input power: {min(gaps):+.2f} to {max(gaps):+.2f} %"
          + (f", over {SUM_LIMIT_PCT} % at {', '.join(over)}" if over else ""))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the new picks on the schematic")
    parser.add_argument("--chip", choices=list(CONFIGS), action="append",
                        help="one chip (default: both)")
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="one corner, for a check; writes no table")
    parser.add_argument("--design", type=Path,
                        help="folder with another sizing.toml and dickson_<chip>.spice, for a "
                             "check; writes no table")
    parser.add_argument("--tag", default="picks",
                        help="run folder under build/native_picks (default picks)")
    parser.add_argument("--tables", type=Path, default=HERE,
                        help="folder of the tables (default studies/native_picks)")
    parser.add_argument("--jobs", type=int, choices=range(1, JOBS + 1), default=JOBS,
                        help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--open-periods", type=int, default=OPEN_PERIODS,
                        help=f"clock periods of the no-load run (default {OPEN_PERIODS})")
    parser.add_argument("--reuse", action="store_true",
                        help="take a run whose netlist, configuration and deck are unchanged "
                             "from its earlier log")
    options = parser.parse_args(arguments)

    tables = options.tables.resolve()
    design = None if options.design is None else options.design.resolve()
    os.chdir(ROOT)
    if options.open_periods <= 2 * PEAK_PERIODS:
        parser.error(f"--open-periods must be over {2 * PEAK_PERIODS}")
    corners = tuple(options.corner) if options.corner else CORNERS
    names = options.chip or list(CONFIGS)
    try:
        chips = []
        for name in names:
            folder = ROOT / "design" / name if design is None else design
            chips.append(Chip(name, folder, options.tag, corners, options.open_periods))
            print(f"{name}: {chips[-1].stages} stages, {chips[-1].natives} native diodes, "
                  f"sizing and netlist {chips[-1].digest}", flush=True)
        runs = [run for chip in chips for run in chip.prepare()]

        # Run the long no-load runs first and the short start-up runs last
        order = {"noload": 0, "power": 1, "startup": 2}
        run_all(sorted(runs, key=lambda run: order[run.bench]), options.jobs, options.reuse)
        for chip in chips:
            chip.check_unchanged(chip.runs)
            rows = chip.lines()
            print_summary(chip, rows)
            if corners != CORNERS or design is not None:
                continue
            command = " ".join(["studies/native_picks/run.py"] + (arguments or sys.argv[1:]))
            header = (f"generated by {command}; do not edit. {chip.name}, "
                      f"{chip.stages} stages, {chip.natives} native diodes, sizing and netlist "
                      f"{chip.digest}, runs in {chip.folder.relative_to(ROOT)}. Schematic: "
                      "signoff sim of the start-up bench (vout_v, efficiency_pct, t90_us, "
                      "input_uw) and of power_<chip>.sp and noload_<chip>.sp. Model: "
                      f"design/{chip.name}/sizing.toml at corner/{CAP_CORNER}, input_uw and "
                      "chain_uw derived from its efficiency. error_pct: model less schematic "
                      "over schematic")
            tables.mkdir(parents=True, exist_ok=True)
            write_table(tables / f"{chip.name}.csv", header, rows)
    except StudyError as error:
        print(f"native_picks: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
