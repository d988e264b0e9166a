# Output clamp trial on the schematic

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "output_clamp"
CONFIGS = {"tag_2ua": "pump_2ua", "tag_1ua": "pump_1ua"}
CELL_LINE = 'schematic = "design/$chip/dickson_$chip.spice"'


class TrialError(Exception):
    """A sizing, view or configuration the trial can't make."""


def sizing_copy(chip, clamp):
    """The committed sizing with a [clamp] table, under the run folder."""
    source = ROOT / "design" / chip / "sizing.toml"
    text = source.read_text()
    if re.search(r"(?m)^\[clamp\]", text):
        raise TrialError(f"{source} already holds a [clamp] table")
    device, stack, width, length = clamp
    folder = BUILD / chip
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.toml"
    path.write_text(text.rstrip("\n") + "\n\n[clamp]\n" + f'device = "{device}"\n'
                    f"stack = {stack}\nw_um = {width:g}\nl_um = {length:g}\n")
    print(f"trial: wrote {path.relative_to(ROOT)}")
    return path


def views(chip, sizing):
    """Schematic and symbol from the writer, and xschem's netlist, as make pump does."""
    folder = sizing.parent
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "latvolt.pump", str(sizing), "--out", str(folder)],
                   check=True, cwd=ROOT, env=environment)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    netlist = folder / f"dickson_{chip}.spice"
    netlist.unlink(missing_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory", "-o", str(folder), "-N", netlist.name,
                    str(folder / f"dickson_{chip}.sch")],
                   check=True, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    text = netlist.read_text() if netlist.is_file() else ""
    if f"**.subckt dickson_{chip} VIN CLK VOUT VSS" not in text:
        raise TrialError(f"xschem wrote no netlist of dickson_{chip} in {folder}")
    print(f"trial: wrote {netlist.relative_to(ROOT)}")
    return netlist


def config_copy(chip, netlist):
    """The chip's signoff configuration, named for the trial and pointed at its netlist."""
    name = CONFIGS[chip]
    text = (ROOT / "signoff" / f"{name}.toml").read_text()
    if text.count(CELL_LINE) != 1 or not text.startswith("include = "):
        raise TrialError(f"signoff/{name}.toml: no single line {CELL_LINE}")
    relative = netlist.relative_to(ROOT).as_posix()
    head, rest = text.split("\n", 1)
    text = head + f'\nname = "{name}_clamp"\n' + rest.replace(CELL_LINE, f'schematic = "{relative}"')
    path = BUILD / f"{name}_clamp.toml"
    path.write_text(text)
    print(f"trial: wrote {path.relative_to(ROOT)}")
    return path


def run(config, bench, corners, folder):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corners,
               "--samples", "0", "-j", "2", "--out", str(folder.relative_to(ROOT))]
    print("trial: " + " ".join(command), flush=True)
    with open(folder.with_suffix(".txt"), "w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    print(f"trial: exit {result.returncode}, printout in {folder.with_suffix('.txt').name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trial.py", description="Output clamp trial")
    parser.add_argument("chip", choices=sorted(CONFIGS))
    parser.add_argument("--clamp", required=True, help="device:stack:w_um:l_um")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--views-only", action="store_true")
    args = parser.parse_args(argv)
    try:
        device, stack, width, length = args.clamp.split(":")
        clamp = (device, int(stack), float(width), float(length))
    except ValueError:
        print(f"trial.py: --clamp {args.clamp!r} is not device:stack:w_um:l_um", file=sys.stderr)
        return 2
    try:
        sizing = sizing_copy(args.chip, clamp)
        netlist = views(args.chip, sizing)
        config = config_copy(args.chip, netlist)
    except (TrialError, subprocess.CalledProcessError) as error:
        print(f"trial.py: {error}", file=sys.stderr)
        return 1
    if not args.views_only:
        run(config, "startup", args.corners, BUILD / f"trial_{args.chip}")
        run(config, "leakage", args.corners, BUILD / f"trial_{args.chip}_leakage")
    return 0


if __name__ == "__main__":
    sys.exit(main())
