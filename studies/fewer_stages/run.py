#!/usr/bin/env python3
"""Four-stage native pumps on the schematic."""

import argparse
import csv
import importlib.util
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import pump  # noqa: E402
from latvolt import report  # noqa: E402
from studies import pump_decks  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "fewer_stages"
SOURCE = "studies/fewer_stages/run.py"
CONFIGS = {"tag_2ua": "pump_2ua", "tag_1ua": "pump_1ua"}
JOBS = 2

# The one line of the spec file that the trial changes
SEARCH_STAGES = "stages = [4, 20]"
TRIAL_STAGES = "stages = [4, 4]"

# Rows of the start-up bench, with the figure each run log prints
ROWS = (("vout", "vout_v"), ("efficiency", "efficiency_pct"), ("startup", "t90_us"),
        ("ripple", "ripple_mv"))
CAP_CORNER = "typical"


class StudyError(Exception):
    """A spec, sizing, netlist or run that the trial can't use."""


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


picks = load("native_picks", "studies/native_picks/run.py")


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# Spec and sizing

def trial_spec(text):
    """The spec file's text with the stage range held at four and nothing else changed."""
    lines = text.splitlines(keepends=True)
    section, found = None, []
    for index, line in enumerate(lines):
        header = re.fullmatch(r"\s*\[([^\[\]]+)\]\s*", line)
        if header:
            section = header[1].strip()
        elif section == "search" and line.strip().startswith("stages"):
            found.append(index)
    if len(found) != 1 or lines[found[0]].strip() != SEARCH_STAGES:
        raise StudyError(f"the spec has no single line {SEARCH_STAGES!r} under [search]")
    lines[found[0]] = lines[found[0]].replace(SEARCH_STAGES, TRIAL_STAGES)
    trial = "".join(lines)
    if tomllib.loads(trial)["search"]["stages"] != [4, 4]:
        raise StudyError("the trial spec does not read stages = [4, 4]")
    return trial


def cpu_and_wall(text):
    """User plus system CPU seconds and wall seconds from /usr/bin/time -v output."""
    found = {}
    patterns = {"user": r"User time \(seconds\): ([0-9.]+)",
                "system": r"System time \(seconds\): ([0-9.]+)",
                "wall": r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)"}
    for name, pattern in patterns.items():
        matches = re.findall(pattern, text)
        if len(matches) != 1:
            raise StudyError(f"the time output has {len(matches)} lines of {name} time, not one")
        found[name] = matches[0]
    wall = 0.0
    parts = found["wall"].split(":")
    if len(parts) not in (2, 3) or not all(re.fullmatch(r"[0-9]+(\.[0-9]+)?", part)
                                           for part in parts):
        raise StudyError(f"the wall time {found['wall']!r} is garbled")
    for part in parts:
        wall = 60 * wall + float(part)
    return float(found["user"]) + float(found["system"]), wall


def size(chip):
    """Run the project's search on the trial spec under /usr/bin/time -v."""
    spec = BUILD / "specs" / f"{chip}.toml"
    spec.parent.mkdir(parents=True, exist_ok=True)
    spec.write_text(trial_spec((ROOT / "specs" / f"{chip}.toml").read_text()))
    print(f"wrote {relative(spec)}", flush=True)

    # Start from an empty folder, since a sizing file already there joins the candidates
    sizing = BUILD / "design" / chip / "sizing.toml"
    if sizing.exists():
        raise StudyError(f"{relative(sizing)} exists; remove it to size from an empty folder")
    command = ["/usr/bin/time", "-v", "build/venv/bin/latvolt", "size", str(relative(spec)),
               "--out", str(relative(BUILD / "design")), "--jobs", str(JOBS)]
    logs = BUILD / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    print("  " + " ".join(command), flush=True)
    with open(logs / f"size_{chip}.out", "w") as out, open(logs / f"size_{chip}.err", "w") as err:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=err)
    text = (logs / f"size_{chip}.err").read_text()
    cpu, wall = cpu_and_wall(text)
    print(f"{chip}: exit {result.returncode}, {cpu:.0f} s CPU, {wall:.0f} s wall", flush=True)
    if result.returncode != 0:
        raise StudyError(f"latvolt size exit {result.returncode}; see {relative(logs)}/"
                         f"size_{chip}.out and .err")
    return cpu, wall


# Schematic runs

def trial_config(chip, netlist, folder):
    """A copy of the chip's signoff configuration with its own name and the trial netlist."""
    text = (ROOT / "signoff" / f"{CONFIGS[chip]}.toml").read_text()
    committed = 'schematic = "design/$chip/dickson_$chip.spice"'
    if text.count(committed) != 1:
        raise StudyError(f"signoff/{CONFIGS[chip]}.toml: no single pump netlist to replace")
    if re.search(r"(?m)^name\s*=", text.split("[", 1)[0]):
        raise StudyError(f"signoff/{CONFIGS[chip]}.toml already has a top-level name")
    text = text.replace(committed, f'schematic = "{relative(netlist)}"')
    path = folder / f"{CONFIGS[chip]}_fewer_stages.toml"
    path.write_text(f'name = "fewer_stages_{chip}"\n' + text)
    return path


def corner_names(chip):
    limits = tomllib.loads((ROOT / "signoff" / f"{CONFIGS[chip]}.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def row_sense(chip):
    """Whether each start-up row is a least ('min') or a greatest ('max') limit."""
    limits = tomllib.loads((ROOT / "signoff" / f"{CONFIGS[chip]}.limits.toml").read_text())
    sense = {}
    for entry in limits["spec"]:
        if entry["name"] in dict(ROWS):
            kinds = [kind for kind in ("min", "max") if kind in entry]
            if len(kinds) != 1:
                raise StudyError(f"row {entry['name']} has {len(kinds)} of min and max")
            sense[entry["name"]] = kinds[0]
    missing = [name for name, _ in ROWS if name not in sense]
    if missing:
        raise StudyError(f"the limits table has no row {', '.join(missing)}")
    return sense


def worst(figures, row, sense):
    """The worst value of a row over the corners and its corner; the first corner wins a tie."""
    if not figures:
        raise StudyError(f"no corner holds row {row}")
    if sense not in ("min", "max"):
        raise StudyError(f"row {row}: sense {sense!r} is neither min nor max")
    pick = min if sense == "min" else max
    corner = pick(figures, key=lambda name: figures[name][row])
    value = figures[corner][row]
    if not math.isfinite(value):
        raise StudyError(f"row {row} at {corner} is {value}")
    return value, corner


def verdicts(output):
    """signoff's own verdict line of each row, as it printed it."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*row (\w+), (met|missed) on the schematic: (.*)", line)
        if match:
            if match[1] in found:
                raise StudyError(f"signoff printed two verdicts of row {match[1]}")
            found[match[1]] = f"{match[2]}: {match[3].strip()}"
    missing = [name for name, _ in ROWS if name not in found]
    if missing:
        raise StudyError(f"signoff printed no verdict of row {', '.join(missing)}")
    return found


def log_figures(log, values, corner):
    """The four figures of a corner's run log, checked against signoff's values file."""
    figures = picks.read_log(log.read_text(errors="replace"), tuple(name for _, name in ROWS),
                             relative(log))
    for row, name in ROWS:
        if not math.isclose(values[row], figures[name], rel_tol=1e-5):
            raise StudyError(f"{relative(log)}: {name} = {figures[name]} but values.csv "
                             f"records {row} = {values[row]}")
    return figures


def check_netlist(sizing, netlist, cell):
    """Refuse a netlist that is not the pump writer's drawing of the sizing, device by device."""
    drawn = picks.drawn_devices(pump.build(relative(sizing)))
    found = picks.netlist_devices(Path(netlist).read_text(), cell)
    differences = picks.device_differences(drawn, found)
    if differences:
        raise StudyError(f"{relative(netlist)} is not the drawing of {relative(sizing)}: "
                         + "; ".join(differences[:5]))
    return found


def schematic(chip, reuse=False, jobs=JOBS):
    """Draw the trial pick, run the start-up bench at every corner and write the tables."""
    sizing = BUILD / "design" / chip / "sizing.toml"
    if not sizing.is_file():
        raise StudyError(f"no {relative(sizing)}; run the size step first")
    folder = BUILD / chip
    pump_decks.pump_cell(sizing, chip, folder)
    netlist = folder / f"dickson_{chip}.spice"
    devices = check_netlist(sizing, netlist, f"dickson_{chip}")
    print(f"wrote {relative(netlist)} ({len(devices)} devices, as the sizing draws them)",
          flush=True)

    # Run signoff sim over the 15 corners
    corners = corner_names(chip)
    config = trial_config(chip, netlist, folder)
    out = folder / "startup"
    command = ["signoff", "sim", str(relative(config)), "startup", "--schematic",
               "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
               "--out", str(relative(out))]
    saved = folder / "startup.out"
    if reuse and saved.exists() and (out / "spec" / "values.csv").exists():
        print("  reused " + " ".join(command), flush=True)
        output = saved.read_text()
    else:
        print("  " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = result.stdout + result.stderr
        saved.write_text(output)
        if not rows_only(result.returncode, output):
            tail = "\n    ".join(output.splitlines()[-10:])
            raise StudyError(f"signoff sim exit {result.returncode}:\n    {tail}")

    # Read the figures from values.csv and from each run log, which must agree
    values_path = out / "spec" / "values.csv"
    try:
        values = picks.pick.schematic_figures(values_path, corners)
    except (picks.pick.StudyError, report.ReportError) as error:
        raise StudyError(str(error)) from None
    for corner in corners:
        run_folder = out / "spec" / "startup" / corner
        used = picks.netlist_devices((run_folder / "cells.spice").read_text(), f"dickson_{chip}")
        differences = picks.device_differences(devices, used)
        if differences:
            raise StudyError(f"{relative(run_folder)}/cells.spice is not {relative(netlist)}: "
                             + "; ".join(differences[:5]))
        log_figures(run_folder / "run.log", values[corner], corner)
    model = picks.pick.model_figures(sizing, corners)
    return corners, values, model, verdicts(output), command


def rows_only(code, output):
    """Whether a run over several corners printed nothing but figures, verdicts and the note."""
    if code not in (0, 1):
        return False
    figures = re.compile(r"startup \w+: \w+=\S+(, \w+=\S+)*( and \d+ more)?")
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
    return code == 0 or missed


# Tables

def write_csv(path, first_line, columns, lines):
    temporary = path.with_name(path.name + ".tmp")
    with open(temporary, "w", newline="") as stream:
        stream.write(first_line + "\n")
        table = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
        table.writeheader()
        for line in lines:
            table.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                            for key, value in line.items()})
    temporary.replace(path)
    print(f"wrote {relative(path)}", flush=True)


def tables(chip, corners, values, model, found, command):
    sizing_path = BUILD / "design" / chip / "sizing.toml"
    sizing = tomllib.loads(sizing_path.read_text())
    first = (f"# generated by `{SOURCE} schematic {chip}` from `{' '.join(command)}` and "
             f"{relative(sizing_path)} (model version {sizing['sizing']['model_version']}, "
             f"{CAP_CORNER} capacitance); do not edit")

    # Write every corner, schematic beside model
    columns = ["corner"] + [f"{row}_{side}" for row, _ in ROWS for side in ("schematic", "model")]
    lines = [{"corner": corner, **{f"{row}_{side}": source[corner][row] for row, _ in ROWS
                                   for side, source in (("schematic", values), ("model", model))}}
             for corner in corners]
    write_csv(HERE / f"{chip}.csv", first, columns, lines)

    # Write the worst corner of each row with signoff's verdict
    sense = row_sense(chip)
    lines = []
    for row, _ in ROWS:
        value, corner = worst(values, row, sense[row])
        model_value, model_corner = worst(model, row, sense[row])
        lines.append({"row": row, "schematic_worst": value, "schematic_corner": corner,
                      "model_worst": model_value, "model_corner": model_corner,
                      "signoff": found[row]})
    lines.append({"row": "area", "schematic_worst": "", "schematic_corner": "",
                  "model_worst": float(sizing["design"]["area_um2"]), "model_corner": "",
                  "signoff": "not run: no layout"})
    write_csv(HERE / f"{chip}_worst.csv", first,
              ["row", "schematic_worst", "schematic_corner", "model_worst", "model_corner",
               "signoff"], lines)
    for line in lines:
        print(f"  {line['row']:10} {line['schematic_worst']!s:>10} {line['schematic_corner']:8}"
              f" model {line['model_worst']:.6g} {line['model_corner']}", flush=True)

    # Copy the sizing file as the search wrote it
    shutil.copyfile(sizing_path, HERE / f"{chip}_sizing.toml")
    print(f"wrote {relative(HERE / f'{chip}_sizing.toml')}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Size four-stage pumps and run them at 15 corners")
    parser.add_argument("step", choices=["size", "schematic"])
    parser.add_argument("chip", choices=list(CONFIGS))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=JOBS,
                        help="ngspice runs at once in the schematic step")
    parser.add_argument("--reuse", action="store_true",
                        help="read the last signoff sim of the schematic step again")
    options = parser.parse_args(arguments)
    try:
        if options.step == "size":
            size(options.chip)
        else:
            tables(options.chip, *schematic(options.chip, options.reuse, options.jobs))
    except (StudyError, picks.StudyError, pump.PumpError, pump_decks.StudyError) as error:
        print(f"fewer_stages: {error}", file=sys.stderr)
        return 2
    except subprocess.CalledProcessError as error:
        print(f"fewer_stages: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
