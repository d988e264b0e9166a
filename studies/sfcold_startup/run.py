#!/usr/bin/env python3
"""Start-up variants of the pump at sf -20 C."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "sfcold"
BODY = ROOT / "benches" / "pump_startup.sp"
RESULTS = HERE / "results.csv"
CONFIGS = {"tag_1ua": "signoff/pump_1ua.toml", "tag_2ua": "signoff/pump_2ua.toml"}

# Most ngspice runs at once
JOBS = 2

# Widest finger of a drawn driver device, as latvolt.pump draws them
FINGER_MAX = 5.0

# Phase shapes of the ideal sources over a 100 ns period, in ns: 10-90 % rise, 10-90 % fall,
# and the 50 % points of the rise and of the fall. PHI1 starts low and PHI2 starts high,
# as the drivers leave them once VIN is up.
IDEAL = {"phi1": (0.8, 0.8, 0.5, 50.5), "phi2": (0.8, 0.8, 50.5, 0.5)}

# The drawn tag_1ua drivers at sf -20 C (variant baseline), less a common 34.1 ns delay
SHAPED = {"phi1": (17.6, 8.5, 4.4, 54.0), "phi2": (20.4, 7.8, 53.8, 0.0)}

# The same edges with the 50 % points of PHI1 moved onto those of PHI2
SHAPED_EDGES = {"phi1": (17.6, 8.5, 0.0, 53.8), "phi2": (20.4, 7.8, 53.8, 0.0)}

# 0.8 ns edges with the drivers' 50 % points, so the gaps alone
SHAPED_GAPS = {"phi1": (0.8, 0.8, 4.4, 54.0), "phi2": (0.8, 0.8, 53.8, 0.0)}

# Every variant: the deck edit, then device scales or ideal phases
VARIANTS = {
    "baseline": {"edit": "none, the drawn schematic netlist"},
    "ideal": {"edit": "drivers and clkb removed, ideal PHI1 and PHI2 with 1 ns edges and "
                      "no overlap", "phases": IDEAL},
    "shaped": {"edit": "ideal PHI1 and PHI2 with the drivers' sf -20 C edges and timing",
               "phases": SHAPED},
    "shaped_edges": {"edit": "ideal phases with the drivers' sf -20 C edges and no gap",
                     "phases": SHAPED_EDGES},
    "shaped_gaps": {"edit": "ideal phases with 1 ns edges and the drivers' sf -20 C timing",
                    "phases": SHAPED_GAPS},
    "final_p1p5": {"edit": "final-stage pfets 1.5x wider", "scale": {("P", "final"): 1.5}},
    "final_p2": {"edit": "final-stage pfets 2x wider", "scale": {("P", "final"): 2.0}},
    "final_p1p25": {"edit": "final-stage pfets 1.25x wider", "scale": {("P", "final"): 1.25}},
    "final_p1p15": {"edit": "final-stage pfets 1.15x wider", "scale": {("P", "final"): 1.15}},
    "pre_n2": {"edit": "pre-driver and clkb nfets 2x wider",
               "scale": {("N", "pre"): 2.0, ("N", "clkb"): 2.0}},
    "pre_2": {"edit": "pre-driver and clkb nfets and pfets 2x wider",
              "scale": {("N", "pre"): 2.0, ("P", "pre"): 2.0, ("N", "clkb"): 2.0,
                        ("P", "clkb"): 2.0}},
}

FIGURES = ("vout_v", "settled_v", "t90_us", "t90_settled_us", "efficiency_pct")
WINDOW = ("m1_v", "m2_v", "m3_v", "load_w", "input_w", "vin_w", "clk_w", "phase_w")
PROBES = ("phi1_rise_ns", "phi1_fall_ns", "phi2_rise_ns", "phi2_fall_ns", "both_high_ns",
          "both_low_ns", "phi1_high_v", "phi2_high_v", "phi1_min_v", "phi1_max_v", "phi2_min_v",
          "phi2_max_v")
DELAYS = ("phi1_after_rise_ns", "phi2_after_rise_ns", "phi1_after_fall_ns",
          "phi2_after_fall_ns")
COLUMNS = ("chip", "variant", "corner", "edit") + FIGURES + WINDOW + PROBES + DELAYS

# Log lines that void a run
VOIDING = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|timestep too small|no such command|"
                     r"is not a valid .* line|^undefined parameter|unable to open|"
                     r"failed!|^\w+ *= +failed", re.I | re.M)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
MEASURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s+(?:from|targ|at)=", re.M)


class StudyError(Exception):
    """A run that can't give its figures."""


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the sky130A models can't be found")
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    spinit = Path(root, "sky130A", "libs.tech", "ngspice", "spinit")
    for path in (library, spinit):
        if not path.is_file():
            raise StudyError(f"no {path.name} at {path}")
    return library, spinit


def corners(chip):
    """Process, temperature, vdd and parameters of every corner of a chip."""
    config = tomllib.loads((ROOT / CONFIGS[chip]).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def cell_lines(chip):
    """Device lines of the drawn netlist, continuations joined, and the subckt name."""
    path = ROOT / "design" / chip / f"dickson_{chip}.spice"
    if not path.is_file():
        raise StudyError(f"no netlist {path}")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            if not joined:
                raise StudyError(f"{path}: continuation before any line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    heads = [line for line in joined if re.match(r"\*\*\.subckt\s", line)]
    ends = [line for line in joined if line.startswith("**.ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise StudyError(f"{path}: expected one **.subckt and one **.ends line")
    name = heads[0].split()[1]
    devices = [line for line in joined if line.upper().startswith("X")]
    if not devices:
        raise StudyError(f"{path}: no devices")
    return name, heads[0][2:], devices


def device_name(line):
    return line.split()[0]


def stage_index(name):
    found = re.fullmatch(r"X[NP]PHI[12]_(\d+)", name)
    return int(found.group(1)) if found else None


def selected(name, kind, group, final):
    """Whether a driver device falls in a group: clkb, pre or final."""
    if not name.startswith(f"X{kind}"):
        return False
    if group == "clkb":
        return name == f"X{kind}CLKB"
    index = stage_index(name)
    if index is None:
        return False
    return index == final if group == "final" else index < final


def scaled(line, factor):
    """A device line with its width scaled and its fingers redrawn."""
    width = re.search(r"\bW=([0-9.eE+-]+)", line)
    if not width or not re.search(r"\bnf=\d+", line):
        raise StudyError(f"no W= or nf= in {line[:60]}")
    new_width = round(float(width.group(1)) * factor, 3)
    fingers = max(1, math.ceil(new_width / FINGER_MAX - 1e-9))
    line = line.replace(width.group(0), f"W={new_width:g}", 1)
    return re.sub(r"\bnf=\d+", f"nf={fingers}", line, count=1)


def pulse(start_high, shape):
    """A pulse source of one phase shape, its edges ramps with the shape's 10-90 % times."""
    rise, fall, rise_at, fall_at = shape
    rise_ramp, fall_ramp = rise / 0.8, fall / 0.8
    if start_high:
        delay = fall_at - fall_ramp / 2
        flat = rise_at - rise_ramp / 2 - (fall_at + fall_ramp / 2)
        first, second = fall_ramp, rise_ramp
    else:
        delay = rise_at - rise_ramp / 2
        flat = fall_at - fall_ramp / 2 - (rise_at + rise_ramp / 2)
        first, second = rise_ramp, fall_ramp
    if min(rise, fall, flat) <= 0 or first + second + flat >= 100:
        raise StudyError(f"phase shape {shape} doesn't fit a 100 ns period")
    levels = "{vdd} 0" if start_high else "0 {vdd}"
    return (f"pulse({levels} {delay % 100:.4g}n {first:.4g}n {second:.4g}n {flat:.4g}n "
            f"100n)")


def cell(chip, variant):
    """The subcircuit of a variant."""
    name, head, devices = cell_lines(chip)
    finals = [stage_index(device_name(line)) for line in devices]
    final = max(index for index in finals if index is not None)
    spec = VARIANTS[variant]

    # Scale the chosen driver devices
    for (kind, group), factor in spec.get("scale", {}).items():
        hits = [i for i, line in enumerate(devices)
                if selected(device_name(line), kind, group, final)]
        if not hits:
            raise StudyError(f"{variant}: no {kind}fet in group {group}")
        for i in hits:
            devices[i] = scaled(devices[i], factor)

    # Swap the drivers for ideal phase sources
    extra = []
    if "phases" in spec:
        devices = [line for line in devices
                   if not (stage_index(device_name(line)) or device_name(line).endswith("CLKB"))]
        if clock_hz(chip) != 1e7:
            raise StudyError("the ideal phases are written for a 10 MHz clock")
        extra = [f"Vphi1 PHI1 VSS {pulse(False, spec['phases']['phi1'])}",
                 f"Vphi2 PHI2 VSS {pulse(True, spec['phases']['phi2'])}"]
    return name, "\n".join([head] + devices + extra + [f".ends {name}"])


def clock_hz(chip):
    values = {corner["params"]["fclk"] for corner in corners(chip).values()}
    if len(values) != 1:
        raise StudyError(f"{chip}: corners differ in fclk")
    return float(values.pop())


def probe_lines(ideal):
    """Phase edges, overlap, rails and delays over 140 to 150 us, and the input split.

    An edge is the time per period that a phase spends between 10 and 90 % of VIN while
    moving that way, the high level is the phase's mean while it is above half VIN, and a
    delay runs from the CLK edge to the phase's next 50 % crossing.
    """
    lines = ["* phase probes",
             "let vin_top = vecmax(v(vin))",
             "let low_level = 0.1*vin_top",
             "let mid_level = 0.5*vin_top",
             "let high_level = 0.9*vin_top"]
    for phase in ("phi1", "phi2"):
        node = f"v(xdut.{phase})"
        lines += [f"let band = ({node} gt low_level) and ({node} lt high_level)",
                  f"let rising = band and (deriv({node}) gt 0)",
                  f"let falling = band and (deriv({node}) lt 0)",
                  f"meas tran {phase}_rise_share avg rising from=140u to=150u",
                  f"meas tran {phase}_fall_share avg falling from=140u to=150u",
                  f"let {phase}_rise_s = 100n*{phase}_rise_share",
                  f"let {phase}_fall_s = 100n*{phase}_fall_share",
                  f"let top = {node} gt mid_level",
                  f"let top_level = {node}*top",
                  "meas tran top_share avg top from=140u to=150u",
                  "meas tran top_sum avg top_level from=140u to=150u",
                  f"let {phase}_high_v = top_sum/top_share",
                  f"meas tran {phase}_min_v min {node} from=140u to=150u",
                  f"meas tran {phase}_max_v max {node} from=140u to=150u",
                  f"meas tran {phase}_after_rise_s trig v(clk) val=$&mid_level rise=1 td=140u "
                  f"targ {node} val=$&mid_level cross=1 td=140.0005u",
                  f"meas tran {phase}_after_fall_s trig v(clk) val=$&mid_level fall=1 td=140u "
                  f"targ {node} val=$&mid_level cross=1 td=140.0505u"]
    lines += ["let both_high = (v(xdut.phi1) gt mid_level) and (v(xdut.phi2) gt mid_level)",
              "let both_low = (v(xdut.phi1) lt mid_level) and (v(xdut.phi2) lt mid_level)",
              "meas tran both_high_share avg both_high from=140u to=150u",
              "meas tran both_low_share avg both_low from=140u to=150u",
              "let vin_power = -v(vin)*i(vvin)",
              "let clk_power = -v(clk)*i(vclk)",
              "meas tran vin_w avg vin_power from=140u to=150u",
              "meas tran clk_w avg clk_power from=140u to=150u"]
    if ideal:
        lines += ["meas tran phase_w avg phase_power from=140u to=150u"]
    else:
        lines += ["let phase_w = 0"]
    lines += ["let both_high_ns = 100*both_high_share",
              "let both_low_ns = 100*both_low_share"]
    for phase in ("phi1", "phi2"):
        for name in ("rise", "fall", "after_rise", "after_fall"):
            lines.append(f"let {phase}_{name}_ns = 1e9*{phase}_{name}_s")
    names = " ".join(PROBES + DELAYS + ("vin_w", "clk_w", "phase_w"))
    lines += [f"echo \"{name} = $&{name}\"" for name in names.split()]
    return lines


def body(ideal):
    """The committed start-up body, with the phase sources' power where they are ideal."""
    text = BODY.read_text()
    power = "let input_power = -v(vin)*i(vvin) - v(clk)*i(vclk)"
    if text.count(power) != 1 or text.count(".endc") != 1:
        raise StudyError(f"{BODY}: expected one input_power line and one .endc")

    # Count the ideal sources' power as input, since they stand in for the drivers
    if ideal:
        phase = ("let phase_power = -v(xdut.phi1)*i(v.xdut.vphi1) "
                 "- v(xdut.phi2)*i(v.xdut.vphi2)")
        text = text.replace(power, f"{phase}\n{power} + phase_power")
    return text.replace(".endc", "\n".join(probe_lines(ideal)) + "\n.endc")


def deck(chip, variant, corner):
    library, _ = kit_paths()
    name, subckt = cell(chip, variant)
    params = corner["params"]
    lines = [f"* {chip} start-up, variant {variant}, {corner['name']}: generated by "
             f"studies/sfcold_startup/run.py; do not edit",
             f'.lib "{library}" {corner["process"]}',
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']:g} iload={params['iload']:g} fclk={params['fclk']:g}",
             subckt,
             f"Xdut VIN CLK VOUT 0 {name}",
             body("phases" in VARIANTS[variant]),
             ".end", ""]
    return "\n".join(lines)


def read_log(log):
    text = log.read_text(errors="replace")
    voided = VOIDING.search(text)
    if voided:
        raise StudyError(f"{log}: {voided.group(0).strip()}")
    found = dict(FIGURE.findall(text))
    found.update(MEASURE.findall(text))
    names = FIGURES + WINDOW + PROBES + DELAYS
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{log}: no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise StudyError(f"{log}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise StudyError(f"{log}: {name} is not finite")
    return values


def simulate(chip, variant, corner):
    _, spinit = kit_paths()
    folder = BUILD / chip / variant / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spinit.read_text())
    (folder / "run.sp").write_text(deck(chip, variant, corner))
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise StudyError(f"{log}: ngspice exit {result.returncode}")
    values = read_log(log)
    print(f"  {chip} {variant:15} {corner['name']:8} t90 {values['t90_us']:7.2f} us  "
          f"settled {values['settled_v']:.4f} V  efficiency {values['efficiency_pct']:6.3f} %  "
          f"input {1e6 * values['input_w']:6.2f} uW", flush=True)
    return {"chip": chip, "variant": variant, "corner": corner["name"], **values}


def merge(rows):
    """Write the new rows into the results table over any older row of the same run."""
    kept = {}
    if RESULTS.exists():
        with open(RESULTS) as handle:
            next(handle)
            for row in csv.DictReader(handle):
                kept[(row["chip"], row["variant"], row["corner"])] = row
    for row in rows:
        kept[(row["chip"], row["variant"], row["corner"])] = {
            key: (f"{value:.6g}" if isinstance(value, float) else value)
            for key, value in row.items()}
    for key, row in kept.items():
        if key[1] not in VARIANTS:
            raise StudyError(f"{RESULTS.name}: unknown variant {key[1]}")
        row["edit"] = VARIANTS[key[1]]["edit"]
    temporary = RESULTS.with_name(RESULTS.name + ".tmp")
    with open(temporary, "w", newline="") as handle:
        handle.write("# generated by studies/sfcold_startup/run.py; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for key in sorted(kept):
            writer.writerow(kept[key])
    temporary.replace(RESULTS)
    print(f"wrote {RESULTS.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="+", choices=sorted(VARIANTS))
    parser.add_argument("--chip", default="tag_1ua", choices=sorted(CONFIGS))
    parser.add_argument("--corners", default="sf_cold")
    args = parser.parse_args(argv)

    try:
        table = corners(args.chip)
        names = args.corners.split(",")
        unknown = [name for name in names if name not in table]
        if unknown:
            raise StudyError(f"{args.chip}: no corner {', '.join(unknown)}")

        # Write every deck first, so a bad edit stops the study before any run
        runs = [(variant, table[name]) for variant in args.variants for name in names]
        for variant, corner in runs:
            deck(args.chip, variant, corner)
        print(f"{args.chip}: {len(runs)} runs, {JOBS} at once", flush=True)
        with ThreadPoolExecutor(JOBS) as pool:
            futures = [pool.submit(simulate, args.chip, variant, corner)
                       for variant, corner in runs]
            rows = [future.result() for future in futures]
        merge(rows)
    except StudyError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
