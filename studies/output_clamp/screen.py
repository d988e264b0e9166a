# Output clamp screen

import argparse
import csv
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import pump_decks  # noqa: E402
from latvolt import pump  # noqa: E402

ROOT = pump_decks.ROOT
HERE = Path(__file__).resolve().parent
LIMITS = {"tag_2ua": ROOT / "signoff" / "pump_2ua.limits.toml",
          "tag_1ua": ROOT / "signoff" / "pump_1ua.limits.toml"}
OPERATING = HERE / "operating_points.csv"
BUILD = ROOT / "build" / "output_clamp" / "screen"

# Share of the load the clamp may take at the operating point: half the 1 % limit
SHARE_LIMIT = 0.005

# Sweep of the stack's top, and where the clamp's pull is read
SWEEP = (0.0, 3.6, 0.01)
PULL_AT = (3.1, 3.15, 3.2)
STACKS = range(2, 9)

# Widths: the first pass's, the least the kit takes, and the widest tried, whose
# 20 fingers of 4.995 um stay off the 5 um bin edge
REFERENCE_W = 2.0
LEAST_W = 0.42
WIDEST_W = 99.9
DIFFUSION_UM = 0.29


@dataclass(frozen=True)
class Candidate:
    model: str
    polarity: str  # "p": body on its own source, "n": body on VSS
    lengths: tuple
    rating_v: float


# Lengths inside each device's model bins and off their edges, since a size on an
# edge picks its bin by round-off. The 1.8 V pfets are rated 1.8 V, the 5 V devices
# 5 V gate to source (the kit's g5v0d10v5 takes 10.5 V drain to source).
CANDIDATES = {
    "pfet_01v8": Candidate("pfet_01v8", "p", (0.15, 0.35, 0.7, 1.5, 3.0, 6.0, 12.0, 20.0), 1.8),
    "pfet_01v8_lvt": Candidate("pfet_01v8_lvt", "p",
                               (0.35, 0.7, 1.25, 1.75, 3.0, 6.0, 12.0, 20.0), 1.8),
    "pfet_01v8_hvt": Candidate("pfet_01v8_hvt", "p",
                               (0.15, 0.35, 0.7, 1.5, 3.0, 6.0, 12.0, 20.0), 1.8),
    "pfet_g5v0d10v5": Candidate("pfet_g5v0d10v5", "p",
                                (0.5, 0.7, 0.9, 1.5, 3.0, 6.0, 12.0, 20.0), 5.0),
    "nfet_g5v0d10v5": Candidate("nfet_g5v0d10v5", "n",
                                (0.5, 0.7, 0.9, 1.5, 3.0, 6.0, 12.0, 20.0), 5.0),
    "nfet_05v0_nvt": Candidate("nfet_05v0_nvt", "n", (0.9, 1.5, 3.0, 6.0, 12.0, 20.0), 5.0),
}


class ScreenError(Exception):
    """A run or a table that gives no figure."""


def corners():
    """The locked table's corners, the same in both chips' tables."""
    tables = [[corner["name"] for corner in tomllib.loads(path.read_text())["corner"]]
              for path in LIMITS.values()]
    if tables[0] != tables[1]:
        raise ScreenError("the two chips' limits tables list different corners")
    return tables[0]


def geometry(width):
    """Fingers, diffusion areas and perimeters as the pump's writer and xschem draw a device
    of this width, in the kit's scaled units (um and um2).

    The kit bins a device by its finger's width, so a 10 um device in two fingers passes
    the current of two 5 um devices, and the screen must finger as the pump does.
    """
    count = pump.fingers(width)
    finger = width / count
    drains, sources = (count + 1) // 2, (count + 2) // 2
    return (f"nf={count} ad={drains * finger * DIFFUSION_UM:.6g} "
            f"as={sources * finger * DIFFUSION_UM:.6g} "
            f"pd={2 * drains * (finger + DIFFUSION_UM):.6g} "
            f"ps={2 * sources * (finger + DIFFUSION_UM):.6g} "
            f"nrd={DIFFUSION_UM / width:.6g} nrs={DIFFUSION_UM / width:.6g} sa=0 sb=0 sd=0")


def stack_lines(name, candidate, count, width, length, top):
    """A stack of count diode-connected devices from top to ground; return lines and nodes."""
    nodes = [top] + [f"{name}_{index}" for index in range(1, count)] + ["0"]
    lines = []
    for index in range(count):
        upper, lower = nodes[index], nodes[index + 1]
        if candidate.polarity == "p":
            pins = f"{lower} {lower} {upper} {upper}"
        else:
            pins = f"{upper} {upper} {lower} 0"
        lines.append(f"X{name}_d{index} {pins} sky130_fd_pr__{candidate.model} "
                     f"W={width:g} L={length:g} mult=1 {geometry(width)}")
    return lines, nodes[1:-1]


def screen_deck(candidate, corner, stacks):
    """Every stack of one device at one corner under one swept source."""
    library = pump_decks.kit_file("combined", "sky130.lib.spice")
    lines = [f"* Output clamp screen: {candidate.model} at {corner['name']}",
             f'.lib "{library}" {corner["process"]}', f".temp {corner['temp']}",
             ".options num_threads=1", "Vsweep top 0 0"]
    currents, inner = [], []
    for index, (count, width, length) in enumerate(stacks):
        name = f"s{index}"
        lines.append(f"V{name} top {name}_0 0")
        body, nodes = stack_lines(name, candidate, count, width, length, f"{name}_0")
        lines += body
        currents.append(f"i(v{name})")
        inner += [f"v({node})" for node in nodes]
    start, stop, step = SWEEP
    lines += [".control", "set num_threads=1", f"dc Vsweep {start:g} {stop:g} {step:g}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=8",
              "wrdata currents.txt " + " ".join(currents),
              f"alter Vsweep dc={stop:g}", "op",
              "wrdata nodes.txt " + " ".join(inner or ["v(top)"]), ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path, count, rows):
    """A wrdata table with its header: the columns after the scale, rows as given."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ScreenError(f"{path}: can't read it ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    header, body = lines[0].split(), lines[1:]
    if len(header) != count + 1 or len(body) != rows:
        raise ScreenError(f"{path}: {len(header) - 1} columns and {len(body)} rows, "
                          f"expected {count} and {rows}")
    if any(len(line.split()) != count + 1 for line in body):
        raise ScreenError(f"{path}: a short or non-finite row")
    try:
        data = np.array([[float(word) for word in line.split()] for line in body])
    except ValueError:
        raise ScreenError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ScreenError(f"{path}: a short or non-finite row")
    return header[1:], data


def sweep_values():
    start, stop, step = SWEEP
    return np.round(np.arange(start, stop + step / 2, step), 6)


def run_device(candidate, corner, stacks, folder):
    """Run one device's deck at one corner; return stack currents against the sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    pump_decks.run(folder, screen_deck(candidate, corner, stacks))
    volts = sweep_values()
    _, currents = read_columns(folder / "currents.txt", len(stacks), len(volts))
    if np.max(np.abs(currents[:, 0] - volts)) > 1e-6:
        raise ScreenError(f"{folder}: the sweep's scale is not {SWEEP}")
    inner_count = sum(count - 1 for count, _, _ in stacks)
    _, nodes = read_columns(folder / "nodes.txt", inner_count or 1, 1)
    return currents[:, 1:], nodes[0, 1:]


def device_voltages(stacks, nodes, top):
    """Largest drop across one device of each stack at the sweep's top."""
    largest, at = [], 0
    for count, _, _ in stacks:
        levels = np.concatenate([[top], nodes[at:at + count - 1], [0.0]])
        largest.append(float(np.max(levels[:-1] - levels[1:])))
        at += count - 1
    return largest


def current_at(volts, current, level):
    """Stack current at a level, interpolated on its logarithm."""
    if not volts[0] <= level <= volts[-1]:
        raise ScreenError(f"{level} V is outside the sweep")
    positive = np.maximum(current, 1e-30)
    return float(np.exp(np.interp(level, volts, np.log(positive))))


def read_operating(path=OPERATING):
    """VOUT at the load per chip and corner, from step 1's start-up runs."""
    try:
        rows = list(csv.DictReader(line for line in path.read_text().splitlines()
                                   if not line.startswith("#")))
    except OSError as error:
        raise ScreenError(f"{path}: can't read it ({error.strerror})") from None
    figures = {}
    for row in rows:
        try:
            figures[(row["chip"], row["corner"])] = (float(row["vout_v"]), float(row["iload_a"]))
        except (KeyError, TypeError, ValueError):
            raise ScreenError(f"{path}: a row without a number in vout_v or iload_a: {row}") \
                from None
    return figures


def pick_width(share_per_um, least=LEAST_W, widest=WIDEST_W):
    """Widest width, to the nanometre below, that keeps the share under the limit; None if
    even the least width takes too much."""
    width = min(widest, SHARE_LIMIT / share_per_um) if share_per_um > 0 else widest
    width = math.floor(width * 1000) / 1000
    return width if width >= least else None


def sweep(stacks, jobs, folder):
    """Run sets of stacks, keyed by device, at every corner.

    Returns the current of each (device, count, width, length) against the sweep per
    corner, and the largest drop across one device at the sweep's top over the corners.
    """
    names = corners()
    settings = {name: pump_decks.corner_settings(LIMITS["tag_2ua"], name) for name in names}
    work = [(CANDIDATES[device], corner, sorted(sizes), folder / device / corner)
            for device, sizes in stacks.items() for corner in names]

    def one(job):
        candidate, corner, sizes, where = job
        print(f"{folder.name}: {candidate.model} at {corner}, {len(sizes)} stacks", flush=True)
        return job, run_device(candidate, settings[corner], sizes, where)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, work))
    currents, largest = {}, {}
    for (candidate, corner, sizes, _), (table, nodes) in results:
        drops = device_voltages(sizes, nodes, SWEEP[1])
        for index, size in enumerate(sizes):
            key = (candidate.model, *size)
            currents.setdefault(key, {})[corner] = table[:, index]
            largest[key] = max(largest.get(key, 0.0), drops[index])
    return currents, largest


def shares(by_corner, chip, operating):
    """Share of the chip's load that a stack takes at each corner's operating point."""
    volts = sweep_values()
    found = {}
    for corner, current in by_corner.items():
        vout, iload = operating[(chip, corner)]
        found[corner] = current_at(volts, current, vout) / iload
    return found


def worst(figures, highest=True):
    """Corner of the greatest (or least) figure; a tie goes to the first name alphabetically."""
    pick = max if highest else min
    return pick(sorted(figures), key=lambda corner: figures[corner])


def screen(names, jobs, out):
    """Sweep every candidate at every corner, size each to the share limit, and write the
    screen's table.

    The first pass runs every stack at REFERENCE_W. The kit's model bins change the
    current per um with the width, so each stack is run again at the width picked from
    the pass before, twice, and the table gives the figures of the last run.
    """
    operating = read_operating()
    volts = sweep_values()
    stacks = {device: {(count, REFERENCE_W, length) for length in CANDIDATES[device].lengths
                       for count in STACKS} for device in names}
    currents, largest = sweep(stacks, jobs, BUILD / "pass_0")
    widths = {}
    for (device, count, width, length), by_corner in currents.items():
        for chip in LIMITS:
            share = shares(by_corner, chip, operating)
            widths[(chip, device, count, length)] = pick_width(max(share.values()) / width)

    # Run again at the picked widths, twice
    for number in (1, 2):
        stacks = {}
        for (chip, device, count, length), width in widths.items():
            if width is not None:
                stacks.setdefault(device, set()).add((count, width, length))
        currents, largest = sweep(stacks, jobs, BUILD / f"pass_{number}")
        if number == 1:
            for key, width in widths.items():
                chip, device, count, length = key
                if width is not None:
                    share = shares(currents[(device, count, width, length)], chip, operating)
                    widths[key] = pick_width(max(share.values()) / width)

    rows = []
    for (chip, device, count, length), width in sorted(widths.items()):
        row = {"chip": chip, "device": device, "stack": count, "l_um": length,
               "w_um": "" if width is None else width}
        if width is None:
            rows.append(row)
            continue
        key = (device, count, width, length)
        rows.append(rank(row, currents[key], chip, operating, largest[key],
                         CANDIDATES[device].rating_v, volts))
    write_table(out, rows, names)
    return rows


def rank(row, by_corner, chip, operating, largest, rating, volts):
    """A stack's figures at its own width: worst share, rating and pull at 3.1 to 3.2 V."""
    share = shares(by_corner, chip, operating)
    corner = worst(share)
    row.update({"share_pct": f"{100 * share[corner]:.4g}", "share_corner": corner,
                "within_share": share[corner] <= SHARE_LIMIT,
                "largest_device_v": round(largest, 4), "rating_v": rating,
                "within_rating": largest <= rating})
    for group, levels in (("cold", PULL_AT), ("room", PULL_AT[-1:])):
        for level in levels:
            pulls = {name: current_at(volts, current, level)
                     for name, current in by_corner.items() if name.endswith(f"_{group}")}
            least = worst(pulls, highest=False)
            row[f"{group}_least_na_{level:g}"] = f"{1e9 * pulls[least]:.4g}"
            row[f"{group}_least_corner_{level:g}"] = least
    return row


def parse_stack(text):
    """A stack given as device:count:w_um:l_um."""
    parts = text.split(":")
    if len(parts) != 4 or parts[0] not in CANDIDATES:
        raise ScreenError(f"stack {text!r} is not device:count:w_um:l_um with a candidate device")
    try:
        count, width, length = int(parts[1]), float(parts[2]), float(parts[3])
    except ValueError:
        raise ScreenError(f"stack {text!r} has a count or size that is not a number") from None
    if count not in STACKS or not width >= LEAST_W or not length > 0:
        raise ScreenError(f"stack {text!r} is out of range")
    return parts[0], count, width, length


def check(stacks, jobs, out, operating_path=OPERATING):
    """Run stacks at their own sizes at every corner: each chip's share and the pull."""
    operating = read_operating(operating_path)
    volts = sweep_values()
    given = {}
    for device, count, width, length in stacks:
        given.setdefault(device, set()).add((count, width, length))
    currents, largest = sweep(given, jobs, BUILD / "check")
    rows = []
    for device, count, width, length in stacks:
        key = (device, count, width, length)
        for chip in LIMITS:
            share = shares(currents[key], chip, operating)
            for corner in corners():
                current = currents[key][corner]
                vout, iload = operating[(chip, corner)]
                row = {"device": device, "stack": count, "w_um": width, "l_um": length,
                       "chip": chip, "corner": corner, "vout_v": vout,
                       "clamp_na": f"{1e9 * share[corner] * iload:.4g}",
                       "share_pct": f"{100 * share[corner]:.4g}"}
                for level in PULL_AT:
                    row[f"pull_na_{level:g}"] = f"{1e9 * current_at(volts, current, level):.4g}"
                row["largest_device_v"] = round(largest[key], 4)
                rows.append(row)
    given_text = ",".join(f"{device}:{count}:{width:g}:{length:g}"
                          for device, count, width, length in stacks)
    source = Path(operating_path).resolve().relative_to(ROOT)
    write_rows(out, rows, f"studies/output_clamp/screen.py --stacks {given_text} --operating "
               f"{source} --out {Path(out).name}", source)
    return rows


def write_rows(out, rows, command, source=OPERATING.relative_to(ROOT)):
    columns = []
    for row in rows:
        columns += [column for column in row if column not in columns]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by {command} from {source} and the "
                     "sky130A models under $PDK_ROOT; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=columns, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"screen: wrote {out}")


def write_table(out, rows, names):
    write_rows(out, rows, f"studies/output_clamp/screen.py --devices {','.join(names)}")


def summary(path, kept="pfet_01v8_hvt"):
    """Markdown rows of the screen: each device's best stack for each chip, then the kept
    device's best stack at each count."""
    try:
        rows = list(csv.DictReader(line for line in Path(path).read_text().splitlines()
                                   if not line.startswith("#")))
    except OSError as error:
        raise ScreenError(f"{path}: can't read it ({error.strerror})") from None
    head = ["| chip | device | stack | L (um) | W (um) | worst share (%) | at | largest drop "
            "(V) | least pull at 3.1 V (nA) | at | at 3.2 V (nA) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]

    def best(chip, device, counts):
        group = [row for row in rows if row["chip"] == chip and row["device"] == device
                 and int(row["stack"]) in counts]
        if not group:
            raise ScreenError(f"{path}: no row of {chip} {device} stack {counts}")
        good = [row for row in group if row["w_um"] and row["within_share"] == "True"
                and row["within_rating"] == "True"]
        if not good:
            stacks = f"{min(counts)} to {max(counts)}" if len(counts) > 1 else f"{counts[0]}"
            return f"| {chip} | {device} | {stacks} | none passes | | | | | | | |"
        row = max(good, key=lambda row: (float(row["cold_least_na_3.1"]), row["l_um"]))
        return (f"| {chip} | {device} | {row['stack']} | {row['l_um']} | {row['w_um']} | "
                f"{row['share_pct']} | {row['share_corner']} | {row['largest_device_v']} | "
                f"{row['cold_least_na_3.1']} | {row['cold_least_corner_3.1']} | "
                f"{row['cold_least_na_3.2']} |")

    lines = list(head)
    for chip in LIMITS:
        lines += [best(chip, device, list(STACKS)) for device in CANDIDATES]
    lines += [""] + head
    for chip in LIMITS:
        lines += [best(chip, kept, [count]) for count in STACKS]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="screen.py", description="Output clamp screen")
    parser.add_argument("--devices", default=",".join(CANDIDATES))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--stacks", help="device:count:w_um:l_um,... run at their own sizes")
    parser.add_argument("--summary", action="store_true",
                        help="print the best stack of each device and count from screen.csv")
    parser.add_argument("--operating", default=str(OPERATING),
                        help="VOUT at the load per chip and corner, for --stacks")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    names = args.devices.split(",")
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        print(f"screen.py: {unknown[0]} is not a candidate; the candidates are "
              f"{', '.join(CANDIDATES)}", file=sys.stderr)
        return 2
    if not 1 <= args.jobs <= 2:
        print("screen.py: --jobs must be 1 or 2", file=sys.stderr)
        return 2
    try:
        if args.summary:
            print(summary(args.out or HERE / "screen.csv"))
        elif args.stacks:
            stacks = [parse_stack(text) for text in args.stacks.split(",")]
            check(stacks, args.jobs, Path(args.out or HERE / "check.csv"), Path(args.operating))
        else:
            screen(names, args.jobs, Path(args.out or HERE / "screen.csv"))
    except (ScreenError, pump_decks.StudyError) as error:
        print(f"screen.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
