"""Pump cell, corner decks and their ngspice runs."""

import hashlib
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from latvolt import chain

ROOT = Path(__file__).resolve().parents[1]
WAVEFORM = "waveform.txt"

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|undefined parameter|"
                    r"unable to open", re.I)


class StudyError(Exception):
    """A corner, a netlist or a run that gave no figures."""


def kit_file(*parts):
    try:
        return chain.library_file(*parts)
    except chain.ChainError as error:
        raise StudyError(str(error)) from None


def corner_settings(limits, name):
    """Section, temperature and parameters of a corner of a locked limits table."""
    for corner in tomllib.loads(Path(limits).read_text())["corner"]:
        if corner["name"] == name:
            return corner
    raise StudyError(f"{limits}: no corner {name!r}")


def pump_cell(sizing, chip, folder):
    """Write the pump's netlist from its sizing as a plain subcircuit; return it and its hash."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "latvolt.pump", str(sizing), "--out", str(folder)],
                   check=True, cwd=ROOT, env=environment, stdout=subprocess.DEVNULL)
    rcfile = kit_file("xschem", "xschemrc")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory", "-o", str(folder),
                    "-N", f"dickson_{chip}.spice", str(folder / f"dickson_{chip}.sch")],
                   check=True, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    # Uncomment the subcircuit lines and drop the closing .end
    text = (folder / f"dickson_{chip}.spice").read_text()
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    if f".subckt dickson_{chip} VIN CLK VOUT VSS" not in text:
        raise StudyError(f"netlist of dickson_{chip} has no subcircuit with ports VIN CLK VOUT VSS")
    path = folder / f"dickson_{chip}_cell.spice"
    path.write_text(text)

    # Hash the device lines only, since xschem's comments hold absolute paths
    devices = "".join(line + "\n" for line in text.splitlines() if not line.startswith("**"))
    return path, hashlib.sha256(devices.encode()).hexdigest()[:12]


def waveform_body(path, run_length):
    """A bench body's sources and load, run for run_length with v(vout) written out."""
    text = Path(path).read_text()
    if text.count(".control") != 1:
        raise StudyError(f"{path}: expected one .control block")
    return text.split(".control")[0] + "\n".join([
        ".control", "set num_threads=1", f"tran 50n {run_length * 1e6:g}u",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata {WAVEFORM} v(vout)", ".endc", ""])


def deck(title, cell, chip, corner, vdd, body):
    """The pump cell at a corner of the limits table, with a bench body."""
    library = kit_file("combined", "sky130.lib.spice")
    params = " ".join(f"{name}={value}" for name, value in
                      [("vdd", vdd), *corner["params"].items()])
    return "\n".join([f"* {title}",
                      f'.lib "{library}" {corner["process"]}', f".temp {corner['temp']}",
                      f".param {params}", f'.include "{cell}"',
                      f"Xdut VIN CLK VOUT 0 dickson_{chip}", body, ".end", ""])


def run(folder, text):
    """Run ngspice -b on a deck in its own folder; return the log and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_file("ngspice", "spinit").read_text())
    (folder / "deck.sp").write_text(text)

    # Remove the last run's waveform, so a run that writes none can't pass on it
    (folder / WAVEFORM).unlink(missing_ok=True)

    # Run one ngspice and take its own CPU time
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "deck.log").read_text(errors="replace")
    if process.returncode != 0:
        raise StudyError(f"{folder}: ngspice exit {process.returncode}")
    bad = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if bad:
        raise StudyError(f"{folder}: {bad[0]}")
    return log, usage.ru_utime + usage.ru_stime
