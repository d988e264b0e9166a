#!/usr/bin/env python3
"""Settled no-load state of the committed pumps."""

import argparse
import csv
import re
import shlex
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from latvolt import chain  # noqa: E402
from studies import pump_decks  # noqa: E402

HERE = Path(__file__).resolve().parent
CHIPS = {"tag_2ua": "signoff/pump_2ua.limits.toml", "tag_1ua": "signoff/pump_1ua.limits.toml"}

# Counts: periods recorded per pass, samples of the last period, passes per corner
RECORD_PERIODS = 30
SLICES = 200
MOST_PASSES = 4
MOST_JOBS = 2

# Passes agree once VOUT and the top node's peak move less than this between them
AGREEMENT_V = 0.002

COLUMNS = ("chip", "corner", "process", "temp_c", "vout_v", "top_peak_v", "vout_peak_v",
           "recorded_vout_v", "passes", "change_mv", "top_swing_v", "phi1_min_v",
           "phi1_max_v", "phi2_min_v", "phi2_max_v", "note")


class StudyError(Exception):
    """A netlist, run or operating point that gives no figure."""


def cell_text(chip):
    """The committed netlist as a plain subcircuit, with its diode lines from VIN to VOUT."""
    path = ROOT / "design" / chip / f"dickson_{chip}.spice"
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)\b", r".\1", path.read_text())
    text = re.sub(r"(?mi)^\.end\s*$", "", text)
    if not re.search(rf"(?mi)^\.subckt\s+dickson_{chip}\s+VIN\s+CLK\s+VOUT\s+VSS\s*$", text):
        raise StudyError(f"{path}: no subcircuit dickson_{chip} VIN CLK VOUT VSS")

    # Join continuation lines, then follow the diode-connected devices up the chain
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    diodes = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("XD") and words[1] == words[2]:
            diodes[words[1].lower()] = words
    chain_lines, node = [], "vin"
    while node != "vout":
        if node not in diodes or len(chain_lines) > len(diodes):
            raise StudyError(f"{path}: the diode chain breaks at {node}")
        words = diodes[node]
        chain_lines.append(words)
        node = words[3].lower()
    return text, chain_lines


def record(chip, corner, cell, levels, folder):
    """Waveforms of the phases, pumped nodes and VOUT over the last period of a run from levels."""
    nodes = [f"n{index}" for index in range(1, len(levels))]
    vectors = ["v(xdut.phi1)", "v(xdut.phi2)"] + [f"v(xdut.{node})" for node in nodes] + ["v(vout)"]
    period = 1 / float(corner["params"]["fclk"])
    run_s = RECORD_PERIODS * period
    initial = " ".join(f"v(xdut.{node})={level:.6f}" for node, level in zip(nodes, levels))
    body = "\n".join([
        "* VIN held at vdd, the start-up bench's clock, nothing on VOUT",
        "Vvin VIN 0 {vdd}", "Vclk CLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk - 1n} {1/fclk})",
        f".ic {initial} v(vout)={levels[-1]:.6f}", ".options num_threads=1",
        ".control", "set num_threads=1",
        f"tran 0.1n {run_s:.9g} 0 0.1n",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        f"wrdata wave.txt {' '.join(vectors)}", ".endc"])
    title = f"dickson_{chip} with no load at {corner['name']}: studies/noload_model/run.py"
    text = pump_decks.deck(title, cell, chip, corner, corner["vdd"], body)
    try:
        pump_decks.run(folder, text)
    except pump_decks.StudyError as error:
        raise StudyError(str(error)) from None
    data = np.loadtxt(folder / "wave.txt", skiprows=1, ndmin=2)
    if data.shape[1] != len(vectors) + 1 or not np.all(np.isfinite(data)):
        raise StudyError(f"{folder}: wave.txt does not hold {len(vectors)} finite vectors")

    # Resample the last whole period
    time = data[:, 0]
    last = time >= time[-1] - period
    grid = time[-1] - period + (np.arange(SLICES) + 0.5) * period / SLICES
    waves = np.array([np.interp(grid, time, data[:, column])
                      for column in range(1, data.shape[1])])

    # Take the next start where the phases stand nearest to their levels at t = 0, since
    # the drivers start from their operating point and a node started a swing off its
    # phase pumps charge up the chain at once
    nearest = np.argmin(np.abs(data[last, 1] - data[0, 1]) + np.abs(data[last, 2] - data[0, 2]))
    start = data[last][nearest, 3:]
    return waves, start


def balance_deck(corner, diodes, waves, sense=False):
    """One DC copy of the chain per slice, each node at its base plus its recorded waveform.

    Each node's base is one supernode across the slices, so its KCL is the node's
    charge over the period. Every copy takes its share of gmin, so the sum over
    the copies is the transient's own. With sense, each diode's source reaches
    its upper node through a 0 V source whose current is printed.
    """
    slices = waves.shape[1]
    lines = [f"* sliced no-load balance at {corner['name']}", ""]
    lines += chain.library_lines(corner["process"], corner["temp"])
    lines += [f".options gmin={1e-12 / slices:.6g}", f"Vin vin 0 {corner['vdd']}"]
    count = len(diodes)
    for index in range(slices):
        nodes = ["vin"] + [f"n{k}_{index}" for k in range(1, count + 1)]
        for k, words in enumerate(diodes):
            source = f"s{k}_{index}" if sense else nodes[k + 1]
            lines.append(" ".join([f"XD{k}_{index}", nodes[k], nodes[k], source, "0"]
                                  + words[5:]))
            if sense:
                lines.append(f"VS{k}_{index} {source} {nodes[k + 1]} 0")
        for k in range(1, count + 1):
            lines.append(f"VL{k}_{index} n{k}_{index} b{k} {waves[k - 1][index]:.7f}")
    prints = ["print " + " ".join(f"v(b{k})" for k in range(1, count + 1))]
    if sense:
        names = [f"i(vs{k}_{index})" for k in range(count) for index in range(slices)]
        prints += ["print " + " ".join(names[start:start + 40])
                   for start in range(0, len(names), 40)]
    lines += [".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def balance(corner, diodes, waves, folder, sense=False):
    """Bases of every pumped node and VOUT where each node's charge balances.

    With sense, also each diode's current at every slice, diodes by rows.
    """
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log, _ = pump_decks.run(folder, balance_deck(corner, diodes, waves, sense))
    except pump_decks.StudyError as error:
        raise StudyError(str(error)) from None
    found = dict(re.findall(r"^v\(b(\d+)\)\s*=\s*(\S+)", log, flags=re.M))
    bases = []
    for k in range(1, len(diodes) + 1):
        if str(k) not in found:
            raise StudyError(f"{folder}: the operating point printed no v(b{k})")
        bases.append(float(found[str(k)]))
    if not sense:
        return bases
    printed = dict(re.findall(r"^i\(vs(\d+_\d+)\)\s*=\s*(\S+)", log, flags=re.M))
    slices = waves.shape[1]
    currents = np.zeros((len(diodes), slices))
    for k in range(len(diodes)):
        for index in range(slices):
            key = f"{k}_{index}"
            if key not in printed:
                raise StudyError(f"{folder}: the operating point printed no i(vs{key})")
            currents[k, index] = float(printed[key])
    return bases, currents


def settle(chip, corner, cell, diodes, start, out):
    """Record, balance and record again from the balanced state until two passes agree.

    Returns the corner's row and the last pass's sampled waveforms.
    """
    levels, last, row = list(start), None, None
    for index in range(1, MOST_PASSES + 1):
        folder = out / chip / corner["name"] / f"pass{index}"
        waves, end = record(chip, corner, cell, levels, folder)
        nodes = waves[2:]
        means = nodes.mean(axis=1)
        shapes = nodes - means[:, None]
        bases = balance(corner, diodes, shapes, folder / "balance")
        peaks = [base + shape.max() for base, shape in zip(bases, shapes)]
        figures = (bases[-1], peaks[-2])
        change = None if last is None else max(abs(a - b) for a, b in zip(figures, last))
        row = {"chip": chip, "corner": corner["name"], "process": corner["process"],
               "temp_c": corner["temp"], "vout_v": f"{bases[-1]:.4f}",
               "top_peak_v": f"{peaks[-2]:.4f}", "vout_peak_v": f"{peaks[-1]:.4f}",
               "recorded_vout_v": f"{means[-1]:.4f}", "passes": index,
               "change_mv": "" if change is None else f"{1e3 * change:.1f}",
               "top_swing_v": f"{shapes[-2].max() - shapes[-2].min():.4f}",
               "phi1_min_v": f"{waves[0].min():.4f}", "phi1_max_v": f"{waves[0].max():.4f}",
               "phi2_min_v": f"{waves[1].min():.4f}", "phi2_max_v": f"{waves[1].max():.4f}",
               "note": ""}
        print(f"  {chip} {corner['name']:8} pass {index}: VOUT {bases[-1]:.4f} V, top peak "
              f"{peaks[-2]:.4f} V (recorded VOUT {means[-1]:.4f} V)", flush=True)
        if change is not None and change < AGREEMENT_V:
            return row, waves

        # Start the next pass from the balanced bases at the phase of the recorded start
        levels = [base + value - mean for base, value, mean in zip(bases, end, means)]
        last = figures
    row["note"] = f"passes disagree by {row['change_mv']} mV after {MOST_PASSES}"
    return row, waves


def first_guess(count):
    """Every pumped node and VOUT at VIN plus 0.55 V a stage."""
    return [0.6 + 0.55 * k for k in range(1, count + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chips", default=",".join(CHIPS))
    parser.add_argument("--corners", help="comma-separated corner names (default all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "noload_model" / "study")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--table", type=Path, default=HERE / "settled.csv")
    args = parser.parse_args(argv)
    command = " ".join(["PYTHONPATH=. build/venv/bin/python studies/noload_model/run.py",
                        shlex.join(argv if argv is not None else sys.argv[1:])]).rstrip()
    if not 1 <= args.jobs <= MOST_JOBS:
        sys.exit(f"error: --jobs must be 1 to {MOST_JOBS}")

    # Read each chip's cell and corners
    work = []
    for chip in args.chips.split(","):
        if chip not in CHIPS:
            sys.exit(f"error: unknown chip {chip!r}")
        text, diodes = cell_text(chip)
        folder = (args.out / chip).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / f"dickson_{chip}_cell.spice"
        cell.write_text(text)
        names = args.corners.split(",") if args.corners else [
            corner["name"] for corner in tomllib.loads((ROOT / CHIPS[chip]).read_text())["corner"]]
        for name in names:
            corner = pump_decks.corner_settings(ROOT / CHIPS[chip], name)
            work.append((chip, corner, cell, diodes))
        print(f"dickson_{chip}: {len(diodes)} diodes, {len(names)} corners", flush=True)

    # Settle every corner
    def one(item):
        chip, corner, cell, diodes = item
        try:
            return settle(chip, corner, cell, diodes, first_guess(len(diodes)),
                          args.out.resolve())[0]
        except StudyError as error:
            print(f"  {chip} {corner['name']}: failed: {error}", flush=True)
            return {"chip": chip, "corner": corner["name"], "process": corner["process"],
                    "temp_c": corner["temp"], "note": f"failed: {error}"}

    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one, work))

    # Write the table, failed corners included
    args.table.parent.mkdir(parents=True, exist_ok=True)
    with open(args.table, "w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {args.table}")
    failed = [row for row in rows if row["note"].startswith("failed")]
    if failed:
        sys.exit(f"error: {len(failed)} of {len(rows)} corners failed")


if __name__ == "__main__":
    main()
