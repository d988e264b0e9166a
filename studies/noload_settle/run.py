#!/usr/bin/env python3
"""Settled no-load output of a pump, bracketed on the schematic."""

import argparse
import csv
import hashlib
import os
import re
import shlex
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from latvolt import bracket
from studies import pump_decks

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "pump_startup.sp"

# Run counts
PERIODS = 3000
MOST_RUNS = 10
WIDENINGS = 2
MOST_JOBS = 3

# Periods of a run that is repeated because its direction flipped, over the first run's
EXTENSION = 2

# Tighter than ngspice's 1e-3 and 1e-4, since those bend VOUT's drift by tens of uV a window,
# more than the drift itself near the settled state in the cold
SPICE_OPTIONS = "reltol=1e-5"

# First pair of starts: VIN plus 0.45 V a stage, and one swing a stage plus 0.2 V
LOW_STAGE_V = 0.45
HIGH_EXTRA_V = 0.2

COLUMNS = ("chip", "corner", "process", "temp_c", "vdd_v", "periods", "bracket",
           "rise_start_v", "fall_start_v", "width_mv", "rise_late_v", "fall_late_v",
           "rise_top_peak_v", "fall_top_peak_v", "rise_vout_peak_v", "fall_vout_peak_v",
           "rise_steady", "fall_steady", "runs", "cpu_s", "sequence", "note")
RUN_COLUMNS = ("chip", "corner", "start_v", "periods", "direction", "steady", "prior_v",
               "early_v", "late_v", "top_peak_v", "vout_peak_v", "cpu_s", "folder")


class StudyError(Exception):
    """A netlist, corner or option that the study can't use."""


# Pump netlist

def cell_text(netlist, chip):
    """The pump's subcircuit from its netlist, as written by xschem or as a plain subcircuit."""
    path = Path(netlist)
    if not path.is_file():
        raise StudyError(f"no netlist {path}")
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)\b", r".\1", path.read_text())
    text = re.sub(r"(?mi)^\.end\s*$", "", text)
    head = re.compile(rf"(?mi)^\.subckt\s+dickson_{chip}\s+VIN\s+CLK\s+VOUT\s+VSS\s*$")
    if len(head.findall(text)) != 1:
        raise StudyError(f"{path}: no single subcircuit dickson_{chip} VIN CLK VOUT VSS")
    return text


def devices(text, chip):
    """Name, nets and model of every device inside the pump's subcircuit, in lower case."""
    lines = []
    inside = False
    for line in text.splitlines():
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == f"dickson_{chip}"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xmc":
            lines.append(line)

    found = []
    for line in lines:
        bare = re.sub(r"'[^']*'|\{[^}]*\}", "", line.lower())
        words = [word for word in bare.split() if "=" not in word]
        if words[0][0] == "c":
            found.append((words[0], tuple(words[1:3]), "capacitor"))
        else:
            found.append((words[0], tuple(words[1:-1]), words[-1]))
    return found


def chain_layout(text, chip):
    """Pumped nodes from VIN to VOUT and the driver phase of each, with its inversion count."""
    parts = devices(text, chip)
    transistors = [(name, nets) for name, nets, model in parts
                   if "fet" in model and len(nets) == 4]

    # Follow the diode-connected devices from VIN to VOUT
    diodes = {}
    for name, (drain, gate, source, _) in transistors:
        if drain == gate:
            diodes.setdefault(drain, []).append(source)
    paths = []
    stack = [["vin"]]
    while stack:
        path = stack.pop()
        for after in diodes.get(path[-1], []):
            if after == "vout":
                paths.append(path[1:])
            elif after not in path:
                stack.append(path + [after])
    if len(paths) != 1 or not paths[0]:
        raise StudyError(f"dickson_{chip}: {len(paths)} diode chains from VIN to VOUT, "
                         f"expected one with pumped nodes")
    nodes = paths[0]

    # Inverters: an nfet to VSS and a pfet to VIN on the same gate and drain
    pulls = {}
    for name, (drain, gate, source, _) in transistors:
        model = next(model for other, _, model in parts if other == name)
        if drain == gate:
            continue
        if "nfet" in model and source == "vss":
            pulls.setdefault((drain, gate), set()).add("down")
        if "pfet" in model and source == "vin":
            pulls.setdefault((drain, gate), set()).add("up")
    inputs = {}
    for (drain, gate), kinds in pulls.items():
        if kinds == {"down", "up"}:
            if drain in inputs:
                raise StudyError(f"dickson_{chip}: net {drain} is driven by two inverters")
            inputs[drain] = gate

    # Phase of every pumped node from its capacitors
    phases = {}
    for node in nodes:
        driven = set()
        for name, nets, model in parts:
            if ("cap" in model or model == "capacitor") and node in nets[:2]:
                other = nets[1] if nets[0] == node else nets[0]
                if other in inputs:
                    driven.add(other)
        if len(driven) != 1:
            raise StudyError(f"dickson_{chip}: pumped node {node} has {len(driven)} driven "
                             f"capacitor nets, expected one")
        phase = driven.pop()
        net, inversions = phase, 0
        while net != "clk":
            if net not in inputs or inversions > len(inputs):
                raise StudyError(f"dickson_{chip}: phase {phase} has no inverter chain from CLK")
            net, inversions = inputs[net], inversions + 1
        phases[node] = (phase, inversions)
    return nodes, phases


# Decks

def clock_line():
    """The start-up bench's clock source, and whether CLK is high at t = 0."""
    lines = [line for line in BENCH.read_text().splitlines() if re.match(r"(?i)vclk\s", line)]
    if len(lines) != 1:
        raise StudyError(f"{BENCH}: expected one Vclk line")
    found = re.search(r"(?i)pulse\(\s*(\S+)\s+(\S+)", lines[0])
    if not found or {found.group(1), found.group(2)} != {"0", "{vdd}"}:
        raise StudyError(f"{BENCH}: Vclk is not a pulse between 0 and {{vdd}}")
    return lines[0], found.group(1) == "{vdd}"


def profile(nodes, phases, clock_high, vin, start_v):
    """No-load start levels of every pumped node and VOUT, with no diode drop.

    Node k sits at VIN + (k - 1) s while its phase is low and VIN + k s while it is high.
    """
    step = (start_v - vin) / len(nodes)
    levels = {}
    for index, node in enumerate(nodes, start=1):
        _, inversions = phases[node]
        high = clock_high != (inversions % 2 == 1)
        levels[node] = vin + (index if high else index - 1) * step
    levels["vout"] = start_v
    return levels


def windows(periods, fclk):
    """Three windows of whole periods closing the run, oldest first, in seconds."""
    width = periods // 6
    if width < 1:
        raise StudyError(f"{periods} periods leave no window of whole periods")
    edges = [(periods - (3 - index) * width) / fclk for index in range(4)]
    return list(zip(edges[:-1], edges[1:]))


def body(setup, corner, start_v, periods):
    nodes, phases, clock = setup["nodes"], setup["phases"], setup["clock"]
    vin = float(corner["vdd"])
    fclk = float(corner["params"]["fclk"])
    levels = profile(nodes, phases, clock[1], vin, start_v)
    (prior_from, prior_to), (early_from, early_to), (late_from, late_to) = windows(periods, fclk)
    top = nodes[-1]
    high = sorted({phase for phase, inversions in phases.values()
                   if clock[1] != (inversions % 2 == 1)})
    initial = " ".join(f"v({'xdut.' + node if node != 'vout' else node})={level:.6f}"
                       for node, level in levels.items())
    return "\n".join([
        "* VIN held at vdd, the start-up bench's clock, nothing on VOUT",
        "Vvin VIN 0 {vdd}", clock[0], "",
        f"* No-load profile from {start_v:.4f} V on VOUT, {', '.join(high) or 'no phase'} "
        f"high at t = 0",
        f".ic {initial}", "",
        f".save v(vout) v(xdut.{top})",
        " ".join([".options num_threads=1", *setup["options"]]), "",
        ".control", "set num_threads=1", "set numdgt=12",
        f"tran 50n {periods / fclk:.9g} {prior_from:.9g}", "",
        "* Take VOUT's means less the start level, since meas keeps only seven digits",
        f"let shifted = v(vout) - {start_v:.4f}",
        f"meas tran prior_mean avg shifted from={prior_from:.9g} to={prior_to:.9g}",
        f"meas tran early_mean avg shifted from={early_from:.9g} to={early_to:.9g}",
        f"meas tran late_mean avg shifted from={late_from:.9g} to={late_to:.9g}",
        f"let vout_prior_v = prior_mean + {start_v:.4f}",
        f"let vout_early_v = early_mean + {start_v:.4f}",
        f"let vout_late_v = late_mean + {start_v:.4f}", "",
        "* Peaks over the last window",
        f"meas tran top_peak max v(xdut.{top}) from={late_from:.9g} to={late_to:.9g}",
        f"meas tran vout_peak max v(vout) from={late_from:.9g} to={late_to:.9g}",
        "let top_peak_v = top_peak", "let vout_peak_v = vout_peak",
        *[f"print {name}" for name in bracket.FIGURES],
        ".endc"])


# Runs

def simulate(setup, corner, start_v, periods):
    """One run from a start level; reuse the last one where its deck is unchanged."""
    chip = setup["chip"]
    title = (f"dickson_{chip} with no load from {start_v:.4f} V at {corner['name']}: "
             f"generated by studies/noload_settle/run.py; do not edit")
    text = pump_decks.deck(title, setup["cell"], chip, corner, corner["vdd"],
                           body(setup, corner, start_v, periods))
    folder = setup["out"] / corner["name"] / f"{start_v:.4f}"
    if periods != setup["periods"]:
        folder = folder.with_name(f"{folder.name}_{periods}p")
    cpu_file = folder / "cpu_s.txt"
    deck_file = folder / "deck.sp"
    done = all(path.is_file() for path in (cpu_file, deck_file, folder / "deck.log"))
    if done and deck_file.read_text() == text:
        cpu = float(cpu_file.read_text())
        log = (folder / "deck.log").read_text(errors="replace")
        note = "reused"
    else:
        cpu_file.unlink(missing_ok=True)
        try:
            log, cpu = pump_decks.run(folder, text)
        except pump_decks.StudyError as error:
            raise bracket.BracketError(str(error)) from None
        cpu_file.write_text(f"{cpu:.3f}\n")
        note = f"cpu {cpu:.1f} s"
    run = bracket.parse_run(str(folder / "deck.log"), start_v, log)
    with setup["lock"]:
        setup["runs"].append({
            "chip": chip, "corner": corner["name"], "start_v": f"{start_v:.4f}",
            "periods": periods, "direction": run.direction, "steady": run.steady,
            "prior_v": f"{run.prior_v:.6f}", "early_v": f"{run.early_v:.6f}",
            "late_v": f"{run.late_v:.6f}", "top_peak_v": f"{run.top_peak_v:.4f}",
            "vout_peak_v": f"{run.vout_peak_v:.4f}", "cpu_s": f"{cpu:.1f}",
            "folder": str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)})
    print(f"  {chip} {corner['name']:8} {start_v:.4f} V {periods} periods {run.direction} "
          f"{1e3 * (run.early_v - run.prior_v):+.3f} then {1e3 * (run.late_v - run.early_v):+.3f} mV"
          f", late {run.late_v:.5f} V, top peak {run.top_peak_v:.4f} V ({note})", flush=True)
    return run, cpu


def settle(setup, corner, periods, most_runs):
    """Bisect one corner's start level until the bracket closes or the runs are spent."""
    nodes = setup["nodes"]
    vin = float(corner["vdd"])
    low = vin + len(nodes) * LOW_STAGE_V
    high = (len(nodes) + 1) * vin + HIGH_EXTRA_V
    span = high - low
    runs = []
    marks = []
    spent = 0
    cpu = 0.0
    row = {"chip": setup["chip"], "corner": corner["name"], "process": corner["process"],
           "temp_c": corner["temp"], "vdd_v": corner["vdd"], "periods": periods}

    def start(level):
        nonlocal spent, cpu
        run, seconds = simulate(setup, corner, round(level, 4), periods)
        spent, cpu = spent + 1, cpu + seconds
        mark = ""

        # Repeat a run whose direction flipped over more periods, and use that one
        if not run.steady:
            if spent >= most_runs:
                raise bracket.BracketError(f"{run.name}: the direction flips between the "
                                           f"windows, and all {most_runs} runs are spent")
            run, seconds = simulate(setup, corner, round(level, 4), EXTENSION * periods)
            spent, cpu = spent + 1, cpu + seconds
            if not run.steady:
                raise bracket.BracketError(f"{run.name}: the direction flips between the "
                                           f"windows over {EXTENSION * periods} periods too")
            mark = "*"
        runs.append(run)
        marks.append(mark)

    try:
        start(low)
        start(high)

        # Widen the pair by its span while every run moves one way
        for _ in range(WIDENINGS):
            if spent >= most_runs or len({run.rose for run in runs}) == 2:
                break
            if runs[0].rose:
                start(max(run.start_v for run in runs) + span)
            else:
                start(min(run.start_v for run in runs) - span)

        # Halve the bracket
        found = bracket.bracket(runs)
        while not found.closed and spent < most_runs:
            start((found.rising.start_v + found.falling.start_v) / 2)
            found = bracket.bracket(runs)
    except bracket.BracketError as error:
        kind = "unbracketed" if str(error).startswith("unbracketed") else "failed"
        row.update(bracket=kind, runs=spent, cpu_s=f"{cpu:.0f}", note=str(error),
                   sequence=sequence(runs, marks))
        print(f"{setup['chip']} {corner['name']}: {kind}: {error}", flush=True)
        return row

    rising, falling = found.rising, found.falling
    row.update(bracket="closed" if found.closed else "open",
               rise_start_v=f"{rising.start_v:.4f}", fall_start_v=f"{falling.start_v:.4f}",
               width_mv=f"{1e3 * found.width_v:.1f}", rise_late_v=f"{rising.late_v:.5f}",
               fall_late_v=f"{falling.late_v:.5f}", rise_top_peak_v=f"{rising.top_peak_v:.4f}",
               fall_top_peak_v=f"{falling.top_peak_v:.4f}",
               rise_vout_peak_v=f"{rising.vout_peak_v:.4f}",
               fall_vout_peak_v=f"{falling.vout_peak_v:.4f}",
               rise_steady=rising.steady, fall_steady=falling.steady, runs=spent,
               cpu_s=f"{cpu:.0f}", sequence=sequence(runs, marks),
               note=f"* over {EXTENSION * periods} periods" if any(marks) else "")
    print(f"{setup['chip']} {corner['name']}: {row['bracket']} bracket {rising.start_v:.4f} to "
          f"{falling.start_v:.4f} V ({row['width_mv']} mV), top peaks "
          f"{rising.top_peak_v:.4f} and {falling.top_peak_v:.4f} V, {spent} runs", flush=True)
    return row


def sequence(runs, marks):
    return " ".join(f"{run.start_v:.4f}{'+' if run.rose else '-'}{mark}"
                    for run, mark in zip(runs, marks))


def write_table(path, columns, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    with open(temporary, "w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    temporary.replace(path)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--chip", required=True, help="tag_2ua or tag_1ua")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--out", required=True, type=Path, help="run folder")
    parser.add_argument("--limits", type=Path,
                        help="locked limits table (signoff/pump_<chip>.limits.toml)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--runs", type=int, default=MOST_RUNS, help="most runs a corner")
    parser.add_argument("--starts", help="comma-separated start levels to run, no bisection")
    parser.add_argument("--table", type=Path, help="bracket table (default OUT/brackets.csv)")
    parser.add_argument("--spice-options", default=SPICE_OPTIONS,
                        help=f"ngspice options besides num_threads (default {SPICE_OPTIONS!r})")
    args = parser.parse_args(argv)
    command = ("PYTHONPATH=. build/venv/bin/python studies/noload_settle/run.py "
               + shlex.join(argv if argv is not None else sys.argv[1:]))

    try:
        # Check the options
        if not 1 <= args.jobs <= MOST_JOBS:
            raise StudyError(f"--jobs must be 1 to {MOST_JOBS}")
        if args.runs < 2:
            raise StudyError("--runs must be at least 2")
        if args.periods < 6:
            raise StudyError("--periods must be at least 6")
        chip = args.chip
        found = re.fullmatch(r"tag_(\w+)", chip)
        if not found:
            raise StudyError(f"chip {chip!r} is not tag_<name>")
        limits = args.limits or ROOT / "signoff" / f"pump_{found.group(1)}.limits.toml"
        corners = [pump_decks.corner_settings(limits, name) for name in args.corners.split(",")]
        for corner in corners:
            bad = [key for key in ("vdd", "process", "temp") if key not in corner]
            if bad or "fclk" not in corner.get("params", {}):
                raise StudyError(f"{limits}: corner {corner['name']} lacks "
                                 f"{', '.join(bad) or 'params.fclk'}")
        try:
            starts = [float(level) for level in args.starts.split(",")] if args.starts else []
        except ValueError:
            raise StudyError(f"--starts {args.starts!r} is not a list of numbers") from None

        # Read the pump and write its cell once
        text = cell_text(args.netlist, chip)
        nodes, phases = chain_layout(text, chip)
        out = args.out if args.out.is_absolute() else Path.cwd() / args.out
        out.mkdir(parents=True, exist_ok=True)
        # Name the cell by its hash, so that a changed netlist never reuses an old run
        digest = hashlib.sha256(text.encode()).hexdigest()[:12]
        cell = out / f"dickson_{chip}_{digest}.spice"
        if not cell.is_file():
            temporary = cell.with_name(f"{cell.name}.{os.getpid()}.tmp")
            temporary.write_text(text)
            temporary.replace(cell)
        setup = {"chip": chip, "cell": cell, "out": out, "nodes": nodes, "phases": phases,
                 "periods": args.periods, "clock": clock_line(), "runs": [],
                 "lock": threading.Lock(), "options": args.spice_options.split()}
        print(f"dickson_{chip}: {len(nodes)} stages, pumped nodes {' '.join(nodes)}, phases "
              + ", ".join(f"{node} {phase} ({inversions} inversions)"
                          for node, (phase, inversions) in phases.items()), flush=True)
    except (StudyError, pump_decks.StudyError, OSError) as error:
        sys.exit(f"error: {error}")

    # Run the corners, each one bisected in turn
    with ThreadPoolExecutor(args.jobs) as pool:
        if starts:
            futures = [pool.submit(simulate, setup, corner, level, args.periods)
                       for corner in corners for level in starts]
            failed = 0
            for future in futures:
                try:
                    future.result()
                except bracket.BracketError as error:
                    print(f"error: {error}", flush=True)
                    failed += 1
            rows = []
        else:
            futures = [pool.submit(settle, setup, corner, args.periods, args.runs)
                       for corner in corners]
            rows = [future.result() for future in futures]
            failed = sum(row["bracket"] not in ("closed", "open") for row in rows)

    # Record every run, then the brackets
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    runs = sorted(setup["runs"], key=lambda row: (order[row["corner"]], float(row["start_v"]),
                                                  row["periods"]))
    write_table(out / "runs.csv", RUN_COLUMNS, runs, command)
    if rows:
        write_table(args.table or out / "brackets.csv", COLUMNS, rows, command)
    if failed:
        sys.exit(f"error: {failed} of {len(futures)} failed")


if __name__ == "__main__":
    main()
