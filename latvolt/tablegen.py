# Device tables generator

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from latvolt import tables
from latvolt.tables import TableError

BUILD = tables.ROOT / "build" / "tables"

# Drawn diffusion beyond the gate, and the reference diode width
DIFFUSION_UM = 0.29
DIODE_WIDTH_UM = 10.0
LVT_DIODE = "nfet_01v8_lvt"
NVT_DIODE = "nfet_03v3_nvt"
DRIVERS = {"nfet_01v8_lvt": (5.0, 0.15), "pfet_01v8_lvt": (4.0, 0.35)}
PWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Capacitance corners of the MIM table and their kit sections
CAP_SECTIONS = {"low": "ll", "typical": "tt", "high": "hh"}
MIM_SIDES_UM = (10.0, 30.0)
MIM_TEMP = 27

AC_FREQUENCY = 1e6

# Hold the pumped node's diodes this far off zero drop, both ways, and take the mean.
# At exactly zero the model's source and drain swap on round-off noise, and its
# 40/60 charge split then moves the node's capacitance by up to ten times.
ZERO_DROP_V = 1e-6

# Junction geometries (area um2, perimeter um) solved for area and perimeter parts
PWELL_SHAPES = ((100.0, 40.0), (100.0, 400.0))
PWELL_UNIT_AREAS = (100.0, 400.0)

# Write diode currents under this as zero, because ngspice leaves round-off of up to
# about 1e-20 A at zero bias, four decades under the least real current in the tables
NUMERICAL_ZERO_A = 1e-18

# Ramps of the drivers' charge benches, the first for the table and the second to check
# it. The kit's lvt models have no gate resistance and no non-quasi-static charge
# (rgatemod = 0, trnqsmod = 0), so any ramp is slow enough for them, and a short one
# keeps the off current's charge at the hot corners near the charge being measured.
# Figures from ramps five times apart must agree, or a model or leakage that the
# ramp does not fit has turned up.
CHARGE_RAMPS = (2e-9, 10e-9)
CHARGE_STEP = 10e-12
RAMP_AGREEMENT = 0.01
TERMINALS = ("gate", "drain")

# First pass of the inverter runs, long enough for the slowest corner
COARSE_WIDTH = 20e-6
COARSE_STEP = 10e-9


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        return np.round(self.start + self.step * np.arange(count), 9)

    def spice(self):
        return f"{self.start:g} {self.stop:g} {self.step:g}"


@dataclass(frozen=True)
class Grid:
    lvt_lengths: tuple = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0)
    nvt_lengths: tuple = (0.5, 0.6, 0.9)
    source_levels: tuple = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.3)
    drops: Sweep = Sweep(0.02, 0.80, 0.02)
    low_drops: Sweep | None = Sweep(0.002, 0.018, 0.002)
    high_drops: Sweep | None = Sweep(0.85, 2.00, 0.05)
    reverses: Sweep = Sweep(0.0, 1.6, 0.1)
    pwell_reverses: tuple = tuple(0.5 * step for step in range(17))
    supplies: Sweep = Sweep(0.40, 0.70, 0.05)
    drain_step: float = 0.005
    lin_vds: float = 0.01

    def drop_sweeps(self):
        """The forward sweeps in order of drop, with the name of each one's file."""
        parts = [("_low", self.low_drops), ("", self.drops), ("_high", self.high_drops)]
        return [(suffix, sweep) for suffix, sweep in parts if sweep is not None]

    def drop_values(self):
        """Every forward drop, in rising order."""
        return np.concatenate([sweep.values() for _, sweep in self.drop_sweeps()])

    def drains(self):
        return Sweep(0.0, float(self.supplies.values()[-1]), self.drain_step)

    def check(self):
        """Refuse a grid whose drain sweep misses a point that ron needs."""
        drains = self.drains().values()
        wanted = [self.lin_vds]
        for supply in self.supplies.values():
            wanted += [supply / 2, supply]
        for value in wanted:
            if np.min(np.abs(drains - value)) > 1e-9:
                raise TableError(f"driver_ron: drain sweep step {self.drain_step} misses "
                                 f"{value:g} V")


@dataclass
class Job:
    folder: Path
    deck: str
    label: str


def token(prefix, value):
    """Name a node or vector after a value in milli-units."""
    return f"{prefix}{int(round(value * 1000))}"


def fet(name, drain, gate, source, body, model, width, length):
    # Write the sizes as plain numbers, as the cell netlists do. A length on a bin edge
    # picks its bin by round-off, and an expression such as l={lx} can land in the bin
    # below, whose charge model differs there by up to ten times.
    area = DIFFUSION_UM * width
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width:g} l={length:g} ad={area:.6g} as={area:.6g} "
            f"pd={perimeter:.6g} ps={perimeter:.6g}")


def library_path():
    """Return the kit's combined model library, from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set, so the sky130A models can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"no sky130A model library at {path}")
    return path


def head(title, library, section, temp, options=""):
    lines = [title, f".lib {library} {section}", f".temp {temp:g}",
             ".options num_threads=1" + (" " + options if options else ""), ""]
    return lines


# Deck writers

def static_deck(corner, library, grid):
    """Write the DC and AC deck of one corner: diodes, junctions and drivers."""
    name, process, temp = corner
    width = DIODE_WIDTH_UM
    lines = head(f"Latvolt device tables at {name}: diodes, p-well junction and drivers",
                 library, process, temp)
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # Add the lvt diodes forward, p-well on the anode
    lines += ["* lvt diodes forward", "Vlvt_fwd lf 0 dc 0"]
    vectors = []
    for length in grid.lvt_lengths:
        node = token("lf_l", length)
        lines += [f"V{node} lf {node} dc 0",
                  fet(node, node, node, "0", node, LVT_DIODE, width, length)]
        vectors.append((node, f"i(v{node})"))
    # The native device passes microamps under 20 mV, so a fine sweep comes first,
    # and start-up drives the drop past 0.8 V, so a coarse one follows
    for suffix, sweep in grid.drop_sweeps():
        control += [f"dc vlvt_fwd {sweep.spice()}"]
        control += write_vectors(f"lvt_forward{suffix}.dat", vectors)

    # Add the lvt diodes reverse, anode at 0 and cathode swept
    lines += ["", "* lvt diodes reverse", "Vlvt_rev lr 0 dc 0"]
    vectors = []
    for length in grid.lvt_lengths:
        node = token("lr_l", length)
        lines += [f"V{node} lr {node} dc 0",
                  fet(node, "0", "0", node, "0", LVT_DIODE, width, length)]
        vectors.append((node, f"i(v{node})"))
    control += [f"dc vlvt_rev {grid.reverses.spice()}"]
    control += write_vectors("lvt_reverse.dat", vectors)

    # Add the nvt diodes forward, cathode at each level and anode above it by the drop
    lines += ["", "* nvt diodes forward, body on VSS", "Vnvt_drop nfd 0 dc 0"]
    vectors = []
    for level in grid.source_levels:
        cathode, anode = token("nfk_s", level), token("nfa_s", level)
        lines += [f"V{cathode} {cathode} 0 dc {level:g}",
                  f"E{anode} {anode} {cathode} nfd 0 1"]
        for length in grid.nvt_lengths:
            node = token("nf_l", length) + token("_s", level)
            lines += [f"V{node} {anode} {node} dc 0",
                      fet(node, node, node, cathode, "0", NVT_DIODE, width, length)]
            vectors.append((node, f"i(v{node})"))
    for suffix, sweep in grid.drop_sweeps():
        control += [f"dc vnvt_drop {sweep.spice()}"]
        control += write_vectors(f"nvt_forward{suffix}.dat", vectors)

    # Add the nvt diodes reverse, anode at each level and cathode above it
    lines += ["", "* nvt diodes reverse, body on VSS", "Vnvt_rev nrr 0 dc 0"]
    vectors = []
    for level in grid.source_levels:
        anode, cathode = token("nra_s", level), token("nrk_s", level)
        lines += [f"V{anode} {anode} 0 dc {level:g}",
                  f"E{cathode} {cathode} {anode} nrr 0 1"]
        for length in grid.nvt_lengths:
            node = token("nr_l", length) + token("_s", level)
            lines += [f"V{node} {cathode} {node} dc 0",
                      fet(node, anode, anode, node, "0", NVT_DIODE, width, length)]
            vectors.append((node, f"i(v{node})"))
    control += [f"dc vnvt_rev {grid.reverses.spice()}"]
    control += write_vectors("nvt_reverse.dat", vectors)

    # Add the pumped nodes, each the anode of one diode and the cathode of the one before
    lines += ["", "* pumped nodes, driven by 1 V AC, with both diodes a hair forward or reverse"]
    levels = sorted({level for _, _, level, _ in pumped_nodes(grid)})
    for level in levels:
        for side, offset in (("lo", -ZERO_DROP_V), ("hi", ZERO_DROP_V)):
            ground = token("cs_s", level) + "_" + side
            lines += [f"V{ground} {ground} 0 dc {level + offset:.9g}"]
    vectors = []
    for device, length, level, node in pumped_nodes(grid):
        for sign, cathode_side, anode_side in (("f", "lo", "hi"), ("r", "hi", "lo")):
            name = f"{node}_{sign}"
            cathode = token("cs_s", level) + "_" + cathode_side
            anode = token("cs_s", level) + "_" + anode_side
            next_body, last_body = (name, anode) if device == LVT_DIODE else ("0", "0")
            lines += [f"V{name} {name} 0 dc {level:g} ac 1",
                      fet(name + "_next", name, name, cathode, next_body, device, width, length),
                      fet(name + "_last", anode, anode, name, last_body, device, width, length)]
            vectors.append((name, f"imag(-i(v{name}))"))
    pumped = vectors

    # Add the p-well junctions, two shapes at each reverse bias and two unit areas
    lines += ["", "* p-well to deep n-well junctions, p-well driven by 1 V AC"]
    vectors = []
    for reverse in grid.pwell_reverses:
        cathode = token("pk_r", reverse)
        lines += [f"V{cathode} {cathode} 0 dc {reverse:g}"]
        for shape, (area, perimeter) in enumerate(PWELL_SHAPES, 1):
            node = f"pw{shape}" + token("_r", reverse)
            lines += [f"V{node} {node} 0 dc 0 ac 1",
                      f"X{node} {node} {cathode} {PWELL_DIODE} area={area:g} "
                      f"perim={perimeter:g}"]
            vectors.append((node, f"imag(-i(v{node}))"))
    for area in PWELL_UNIT_AREAS:
        node = f"pu_a{area:g}"
        lines += [f"V{node} {node} 0 dc 0 ac 1",
                  f"X{node} {node} 0 {PWELL_DIODE} area={area:g} perim=0"]
        vectors.append((node, f"imag(-i(v{node}))"))
    control += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    control += write_vectors("diode_cap.dat", pumped)
    control += write_vectors("pwell_junction.dat", vectors)

    # Add the unit drivers, the pfet's source and body on the gate supply
    nfet, pfet = DRIVERS["nfet_01v8_lvt"], DRIVERS["pfet_01v8_lvt"]
    lines += ["", "* unit drivers, nfet drain swept up from 0 and pfet drain down from vin",
              "Vdrv_gate dg 0 dc 0", "Vdrv_drain dd 0 dc 0",
              fet("dn", "dd", "dg", "0", "0", "nfet_01v8_lvt", *nfet),
              "Edp dpe dg dd 0 -1", "Vdp dpe dp dc 0",
              fet("dp", "dp", "0", "dg", "dg", "pfet_01v8_lvt", *pfet)]
    control += [f"dc vdrv_drain {grid.drains().spice()} vdrv_gate {grid.supplies.spice()}"]
    control += write_vectors("driver_ron.dat", [("nfet_id", "-i(vdrv_drain)"),
                                                 ("pfet_id", "-i(vdp)")])

    lines += ["", ".control", *control, ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def charge_deck(corner, library, grid):
    """Write the charge and off-current deck of one corner's drivers."""
    name, process, temp = corner
    lines = head(f"Latvolt device tables at {name}: driver charge and off current",
                 library, process, temp)
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # Add the off drivers, the nfet's drain and the pfet's source, gate and body swept
    nfet, pfet = DRIVERS["nfet_01v8_lvt"], DRIVERS["pfet_01v8_lvt"]
    lines += ["* off drivers, each on its own 0 V sense source", "Voff_supply os 0 dc 0",
              "Voff_nfet os odn dc 0",
              fet("on", "odn", "0", "0", "0", "nfet_01v8_lvt", *nfet),
              "Voff_pfet opd 0 dc 0",
              fet("op", "opd", "os", "os", "os", "pfet_01v8_lvt", *pfet)]
    control += [f"dc voff_supply {grid.supplies.spice()}"]
    control += write_vectors("driver_off.dat", [("nfet_off", "i(voff_nfet)"),
                                                 ("pfet_off", "i(voff_pfet)")])

    # Add one bench for each terminal and ramp, the other pins on the device's own rail
    lines += ["", "* charge benches: hold, ramp up, hold, ramp down, hold, one ramp each"]
    measures = []
    for supply in grid.supplies.values():
        rail = token("rail_s", supply)
        lines += [f"V{rail} {rail} 0 dc {supply:g}"]
        for device, (width, length) in DRIVERS.items():
            device_rail = rail if device.startswith("pfet") else "0"
            for terminal in TERMINALS:
                for ramp in CHARGE_RAMPS:
                    node = bench_node(device, terminal, ramp, supply)
                    pins = dict.fromkeys("dgsb", device_rail)
                    pins[terminal[0]] = node
                    wave = " ".join(f"{time * ramp:g} {level * supply:g}" for time, level
                                    in ((0, 0), (1, 0), (2, 1), (3, 1), (4, 0)))
                    lines += [f"V{node} {node} 0 pwl({wave})",
                              fet(node, pins["d"], pins["g"], pins["s"], pins["b"], device,
                                  width, length)]
                    measures += [f"meas tran {node}_up integ i(v{node}) from={ramp / 2:g} "
                                 f"to={2.5 * ramp:g}",
                                 f"meas tran {node}_down integ i(v{node}) from={2.5 * ramp:g} "
                                 f"to={4.5 * ramp:g}",
                                 f'echo "driver_charge {device} {terminal} {ramp:g} {supply:g} '
                                 f'$&{node}_up $&{node}_down"']

    # Run past the last window, because ngspice's meas cuts a window off at the end of
    # the run without a word
    control += [f"tran {CHARGE_STEP:g} {5 * max(CHARGE_RAMPS):g}", *measures]

    lines += ["", ".control", *control, ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def bench_node(device, terminal, ramp, supply):
    """Name a charge bench after its device, ramped terminal, ramp in ps and supply."""
    return f"q{terminal[0]}{device[0]}" + token("_r", ramp * 1e9) + token("_s", supply)


def pumped_nodes(grid):
    """List the pumped nodes as (device, length, source_v, node name)."""
    nodes = [(LVT_DIODE, length, 0.0, token("cl_l", length)) for length in grid.lvt_lengths]
    for level in grid.source_levels:
        for length in grid.nvt_lengths:
            nodes.append((NVT_DIODE, length, level,
                          token("cn_l", length) + token("_s", level)))
    return nodes


def write_vectors(filename, vectors):
    """Name each vector, then write them all with one wrdata."""
    commands = [f"let {column(name)} = {expression}" for name, expression in vectors]
    commands.append(f"wrdata {filename} " + " ".join(column(name) for name, _ in vectors))
    return commands


def column(name):
    """Name an output vector apart from the node it is measured at."""
    return f"out_{name}"


def inverter_deck(corner, library, grid):
    """Write the inverter deck of one corner, two transient passes per supply."""
    name, process, temp = corner
    nfet, pfet = DRIVERS["nfet_01v8_lvt"], DRIVERS["pfet_01v8_lvt"]

    # Tighten the step control, because the coarse pass sizes the fine one from its edges
    lines = head(f"Latvolt device tables at {name}: lvt inverter driving its twin",
                 library, process, temp, "reltol=1e-4 trtol=1")
    supplies = grid.supplies.values()
    lines += [f".param vin={supplies[0]:g} width={COARSE_WIDTH:g}", "",
              ".subckt inv in out vdd vss",
              fet("n", "out", "in", "vss", "vss", "nfet_01v8_lvt", *nfet),
              fet("p", "out", "in", "vdd", "vdd", "pfet_01v8_lvt", *pfet),
              ".ends", "",
              "* shaper, device under test, its twin and the twin's own load",
              "Vdd vdd 0 {vin}",
              "Vstep in 0 pulse(0 {vin} 20n 1n 1n {width} {4*width})",
              "X0 in a vdd 0 inv", "X1 a b vdd 0 inv", "X2 b c vdd 0 inv",
              "X3 c d vdd 0 inv", ""]

    measures = [
        "meas tran tplh trig v(a) val=$half fall=1 targ v(b) val=$half rise=1",
        "meas tran tphl trig v(a) val=$half rise=1 targ v(b) val=$half fall=1",
        "meas tran rise trig v(b) val=$low rise=1 targ v(b) val=$high rise=1",
        "meas tran fall trig v(b) val=$high fall=1 targ v(b) val=$low fall=1",
    ]
    values = "$&tplh $&tphl $&rise $&fall"
    settled = 20e-9 + COARSE_WIDTH
    control = [
        "set num_threads=1",
        "foreach supply " + " ".join(f"{value:g}" for value in supplies),
        "  alterparam vin=$supply",
        f"  alterparam width={COARSE_WIDTH:g}",
        "  reset",
        f"  tran {COARSE_STEP:g} {2 * COARSE_WIDTH + 22e-9:g}",
        "  let half = $supply/2",
        "  let low = 0.1*$supply",
        "  let high = 0.9*$supply",
        "  set half = $&half",
        "  set low = $&low",
        "  set high = $&high",

        # Settle both levels first, since a weak nfet may never pull the output low
        "  meas tran ahigh find v(a) at=10n",
        "  meas tran blow find v(b) at=10n",
        f"  meas tran alow find v(a) at={settled:g}",
        f"  meas tran bhigh find v(b) at={settled:g}",
        '  echo "inverter_levels $supply $&alow $&ahigh $&blow $&bhigh"',
        "  let switches = 1",
        "  if alow > half",
        "    let switches = 0",
        "  end",
        "  if ahigh < half",
        "    let switches = 0",
        "  end",
        "  if blow > low",
        "    let switches = 0",
        "  end",
        "  if bhigh < high",
        "    let switches = 0",
        "  end",
        "  if switches > 0",
        *["    " + line for line in measures],
        f'    echo "inverter_coarse $supply {values}"',

        # Size the fine pass: a step of 1 % of the faster edge, a hold of ten slowest times
        "    let slowest = abs(tplh)",
        "    if abs(tphl) > slowest",
        "      let slowest = abs(tphl)",
        "    end",
        "    if rise > slowest",
        "      let slowest = rise",
        "    end",
        "    if fall > slowest",
        "      let slowest = fall",
        "    end",
        "    let fine = rise/100",
        "    if fall < rise",
        "      let fine = fall/100",
        "    end",
        "    let hold = 10*slowest",
        "    let stop = 2*hold + 22n",
        "    set fine = $&fine",
        "    set hold = $&hold",
        "    set stop = $&stop",
        "    destroy all",
        "    alterparam width=$hold",
        "    reset",
        "    tran $fine $stop",
        *["    " + line for line in measures],
        f'    echo "inverter_delay $supply {values}"',
        "  else",
        '    echo "inverter_stuck $supply"',
        "  end",
        "  destroy all",
        "end",
    ]
    lines += [".control", *control, ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def mim_deck(cap_corner, library):
    """Write the MIM deck of one capacitance corner, two square sizes."""
    section = CAP_SECTIONS[cap_corner]
    lines = head(f"Latvolt device tables: MIM capacitor at the {cap_corner} capacitance corner",
                 library, section, MIM_TEMP)
    vectors = []
    for side in MIM_SIDES_UM:
        node = f"m_w{side:g}"
        lines += [f"V{node} {node} 0 dc 0 ac 1",
                  f"X{node} {node} 0 {MIM} w={side:g} l={side:g}"]
        vectors.append((node, f"imag(-i(v{node}))"))
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    control += write_vectors("mim.dat", vectors)
    lines += ["", ".control", *control, ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# Running

def new_run_folder(build):
    """Make the next free run_NNN folder under the build folder."""
    build.mkdir(parents=True, exist_ok=True)
    numbers = [int(match.group(1)) for path in build.iterdir()
               if (match := re.fullmatch(r"run_(\d+)", path.name))]
    number = max(numbers, default=0) + 1
    while True:
        folder = build / f"run_{number:03d}"
        try:
            folder.mkdir()
            return folder
        except FileExistsError:
            number += 1


def write_decks(run, corners, grid, library):
    """Type out every deck of a run and return the jobs that run them."""
    spinit = library.parents[1] / "ngspice" / "spinit"
    if not spinit.is_file():
        raise TableError(f"no ngspice start-up file at {spinit}")
    jobs = []
    for corner in corners:
        folder = run / corner[0]
        folder.mkdir()
        shutil.copy(spinit, folder / ".spiceinit")
        (folder / "static.sp").write_text(static_deck(corner, library, grid))
        (folder / "inverter.sp").write_text(inverter_deck(corner, library, grid))
        (folder / "charge.sp").write_text(charge_deck(corner, library, grid))
        jobs.append(Job(folder, "static", f"{corner[0]} static"))
        jobs.append(Job(folder, "inverter", f"{corner[0]} inverter"))
        jobs.append(Job(folder, "charge", f"{corner[0]} charge"))
    for cap_corner in CAP_SECTIONS:
        folder = run / f"mim_{cap_corner}"
        folder.mkdir()
        shutil.copy(spinit, folder / ".spiceinit")
        (folder / "mim.sp").write_text(mim_deck(cap_corner, library))
        jobs.append(Job(folder, "mim", f"mim {cap_corner}"))

    # Start the longest decks first
    order = {"inverter": 0, "static": 1, "charge": 2, "mim": 3}
    jobs.sort(key=lambda job: order[job.deck])
    return jobs


def run_jobs(jobs, workers):
    """Run every deck in batch mode, at most workers at once, and keep each exit code."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    total = len(jobs)
    done = []

    def run_one(job):
        start = time.monotonic()
        # Keep the output as .out, since the project ignores *.log and tests ship some
        with open(job.folder / f"{job.deck}.out", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{job.deck}.sp"], cwd=job.folder,
                                    stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        (job.folder / f"{job.deck}.status").write_text(f"{result.returncode}\n")
        done.append(job)
        print(f"  [{len(done)}/{total}] {job.label}: exit {result.returncode} in "
              f"{time.monotonic() - start:.1f} s", flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(run_one, jobs))


def simulate(run, corners, grid, library, workers):
    """Type out every deck of a run folder and run them all."""
    grid.check()
    start = time.monotonic()
    jobs = write_decks(run, corners, grid, library)
    print(f"tablegen: {len(jobs)} decks for {len(corners)} corners in {run}, "
          f"{workers} at once", flush=True)
    run_jobs(jobs, workers)
    print(f"tablegen: ngspice done in {time.monotonic() - start:.0f} s", flush=True)


# Parsing

LOG_ERRORS = re.compile(r"^\s*error\b|failed!|timestep too small|no convergence|"
                        r"singular matrix|gmin stepping failed|source stepping failed",
                        re.IGNORECASE)


def check_deck(folder, deck, where, feeds):
    """Refuse a deck that did not run cleanly, naming what it feeds."""
    status = folder / f"{deck}.status"
    log = folder / f"{deck}.out"
    if not status.is_file() or not log.is_file():
        raise TableError(f"{feeds}: {where}: {deck} deck has no exit status or output in "
                         f"{folder} (it did not run)")
    text = status.read_text().strip()
    lines = log.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if LOG_ERRORS.search(line)]
    if text != "0":
        detail = f" ({errors[0]})" if errors else ""
        raise TableError(f"{feeds}: {where}: ngspice exit {text or 'unknown'} on the {deck} "
                         f"deck{detail}")
    if errors:
        raise TableError(f"{feeds}: {where}: ngspice error in the {deck} deck: {errors[0]}")
    return lines


def read_data(path, table, where, names):
    """Read a wrdata file, returning its scale and the named columns."""
    if not path.is_file():
        raise TableError(f"{table}: {where}: no ngspice output {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise TableError(f"{table}: {where}: {path.name} is empty")
    header = lines[0].split()
    missing = [name for name in names if column(name) not in header[1:]]
    if missing:
        raise TableError(f"{table}: {where}: {path.name} has no column {column(missing[0])}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise TableError(f"{table}: {where}: {path.name} line {number} has "
                             f"{len(fields)} values, expected {len(header)} (cut off?)")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise TableError(f"{table}: {where}: {path.name} line {number} has a value "
                             f"that is not a number: {line.strip()!r}") from None
        for value, name in zip(values, header):
            if not math.isfinite(value):
                raise TableError(f"{table}: {where}: {path.name} line {number}: {name} "
                                 f"is {value}")
        rows.append(values)
    if not rows:
        raise TableError(f"{table}: {where}: {path.name} has no values")
    data = np.array(rows)
    return data[:, 0], {name: data[:, header.index(column(name))] for name in names}


def check_scale(scale, expected, table, where, what):
    if len(scale) != len(expected) or np.max(np.abs(scale - expected)) > 1e-6:
        raise TableError(f"{table}: {where}: ngspice swept {what} over {len(scale)} points "
                         f"from {scale[0]:g} to {scale[-1]:g}, expected {len(expected)} "
                         f"points from {expected[0]:g} to {expected[-1]:g}")


def read_forward(folder, table, where, names, grid):
    """Read the parts of a forward sweep in order of drop and join them."""
    joined = {name: [] for name in names}
    for suffix, sweep in grid.drop_sweeps():
        scale, columns = read_data(folder / f"{table}{suffix}.dat", table, where, names)
        check_scale(scale, sweep.values(), table, where, "the drop")
        for name in names:
            joined[name].append(columns[name])
    return {name: np.concatenate(pieces) for name, pieces in joined.items()}


def parse_corner(folder, corner, grid):
    """Read one corner's ngspice output into arrays, refusing anything incomplete."""
    name = corner[0]
    where = f"corner {name}"
    check_deck(folder, "static", where, "lvt_forward, lvt_reverse, nvt_forward, "
               "nvt_reverse, diode_cap, pwell_junction, driver_ron")
    raw = {}

    # Read the diode sweeps
    reverses = grid.reverses.values()
    names = [token("lf_l", length) for length in grid.lvt_lengths]
    columns = read_forward(folder, "lvt_forward", where, names, grid)
    raw["lvt_forward"] = {length: columns[node] for length, node
                          in zip(grid.lvt_lengths, names)}

    names = [token("lr_l", length) for length in grid.lvt_lengths]
    scale, columns = read_data(folder / "lvt_reverse.dat", "lvt_reverse", where, names)
    check_scale(scale, reverses, "lvt_reverse", where, "the reverse voltage")
    raw["lvt_reverse"] = {length: columns[node] for length, node
                          in zip(grid.lvt_lengths, names)}

    keys = [(length, level) for level in grid.source_levels for length in grid.nvt_lengths]
    names = [token("nf_l", length) + token("_s", level) for length, level in keys]
    columns = read_forward(folder, "nvt_forward", where, names, grid)
    raw["nvt_forward"] = {key: columns[node] for key, node in zip(keys, names)}
    names = [token("nr_l", length) + token("_s", level) for length, level in keys]
    scale, columns = read_data(folder / "nvt_reverse.dat", "nvt_reverse", where, names)
    check_scale(scale, reverses, "nvt_reverse", where, "the reverse voltage")
    raw["nvt_reverse"] = {key: columns[node] for key, node in zip(keys, names)}

    # Read the AC results
    nodes = pumped_nodes(grid)
    names = [f"{node}_{sign}" for *_, node in nodes for sign in ("f", "r")]
    scale, columns = read_data(folder / "diode_cap.dat", "diode_cap", where, names)
    check_scale(scale, np.array([AC_FREQUENCY]), "diode_cap", where, "the frequency")
    raw["diode_cap"] = {(device, length, level): [float(columns[f"{node}_{sign}"][0])
                                                  for sign in ("f", "r")]
                        for device, length, level, node in nodes}

    names = [f"pw{shape}" + token("_r", reverse) for reverse in grid.pwell_reverses
             for shape in range(1, len(PWELL_SHAPES) + 1)]
    units = [f"pu_a{area:g}" for area in PWELL_UNIT_AREAS]
    scale, columns = read_data(folder / "pwell_junction.dat", "pwell_junction", where,
                               names + units)
    check_scale(scale, np.array([AC_FREQUENCY]), "pwell_junction", where, "the frequency")
    raw["pwell_junction"] = {
        reverse: [float(columns[f"pw{shape}" + token("_r", reverse)][0])
                  for shape in range(1, len(PWELL_SHAPES) + 1)]
        for reverse in grid.pwell_reverses}
    raw["pwell_unit"] = [float(columns[node][0]) for node in units]

    # Read the driver sweeps, one block of drain voltages for each supply
    drains, supplies = grid.drains().values(), grid.supplies.values()
    scale, columns = read_data(folder / "driver_ron.dat", "driver_ron", where,
                               ["nfet_id", "pfet_id"])
    check_scale(scale, np.tile(drains, len(supplies)), "driver_ron", where,
                "the drain for each supply")
    raw["driver_ron"] = {device: columns[vector].reshape(len(supplies), len(drains))
                         for device, vector in (("nfet_01v8_lvt", "nfet_id"),
                                                ("pfet_01v8_lvt", "pfet_id"))}

    # Read the inverter delays from the log
    lines = check_deck(folder, "inverter", where, "inverter_delay")
    raw["inverter_delay"], raw["inverter_stuck"] = parse_inverter(lines, where, supplies)

    # Read the off currents and the bench charges
    lines = check_deck(folder, "charge", where, "driver_charge")
    scale, columns = read_data(folder / "driver_off.dat", "driver_charge", where,
                               ["nfet_off", "pfet_off"])
    check_scale(scale, supplies, "driver_charge", where, "the off drivers' supply")
    raw["driver_off"] = {"nfet_01v8_lvt": columns["nfet_off"],
                         "pfet_01v8_lvt": columns["pfet_off"]}
    raw["driver_charge"] = parse_charge(lines, where, supplies)
    return raw


def parse_charge(lines, where, supplies):
    """Read the up and down charge of every bench from the charge deck's log."""
    found = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "driver_charge":
            continue
        label = f"driver_charge: {where}: charge.out line {number}"
        try:
            values = [float(value) for value in fields[3:]]
        except ValueError:
            values = []
        if (len(fields) != 7 or fields[1] not in DRIVERS or fields[2] not in TERMINALS
                or len(values) != 4 or not all(map(math.isfinite, values))):
            raise TableError(f"{label} does not hold a device, a terminal and 4 numbers: "
                             f"{line.strip()!r}")
        key = (fields[1], fields[2], round(values[0] * 1e12), round(values[1], 6))
        if key in found:
            raise TableError(f"{label} repeats the bench of line {found[key][0]}")
        found[key] = (number, values[2], values[3])

    charges = {}
    for device in DRIVERS:
        for terminal in TERMINALS:
            for supply in supplies:
                pairs = []
                for ramp in CHARGE_RAMPS:
                    key = (device, terminal, round(ramp * 1e12), round(float(supply), 6))
                    if key not in found:
                        raise TableError(f"driver_charge: {where}, {device} {terminal}, vin "
                                         f"{supply:g}: no charge for the {ramp * 1e9:g} ns "
                                         f"ramp in charge.out")
                    pairs.append(found.pop(key)[1:])
                charges[(device, terminal, float(supply))] = pairs
    for number, *_ in found.values():
        raise TableError(f"driver_charge: {where}: charge.out line {number} is a bench "
                         f"the deck does not have")
    return charges


def parse_inverter(lines, where, supplies):
    """Read the delays, and the supplies at which the inverter can't switch its twin."""
    found = {"inverter_levels": {}, "inverter_delay": {}, "inverter_stuck": {}}
    counts = {"inverter_levels": 5, "inverter_delay": 5, "inverter_stuck": 1}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] not in found:
            continue
        supply = f", vin {fields[1]}" if len(fields) > 1 else ""
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            values = []
        if len(values) != counts[fields[0]] or not all(map(math.isfinite, values)):
            raise TableError(f"inverter_delay: {where}{supply}: inverter.out line {number} "
                             f"does not hold {counts[fields[0]]} numbers: {line.strip()!r}")
        found[fields[0]][round(values[0], 6)] = values[1:]

    delays, stuck = {}, {}
    for supply in supplies:
        key = round(float(supply), 6)
        label = f"inverter_delay: {where}, vin {supply:g}"
        if key not in found["inverter_levels"]:
            raise TableError(f"{label}: no output levels in inverter.out")
        levels = found["inverter_levels"][key]
        if key in found["inverter_delay"]:
            delays[float(supply)] = found["inverter_delay"][key]
        elif key in found["inverter_stuck"]:
            reason = stuck_reason(supply, levels)
            if reason is None:
                raise TableError(f"{label}: ngspice skipped the measurement, but the levels "
                                 f"{levels} reach every threshold")
            stuck[float(supply)] = reason
        else:
            raise TableError(f"{label}: no measured delay in inverter.out")
    return delays, stuck


def stuck_reason(supply, levels):
    """Say which settled level misses its threshold, or None when all reach it."""
    a_low, a_high, b_low, b_high = levels
    if b_low > 0.1 * supply:
        return f"output low level {b_low:.3g} V stays above 10 % of vin"
    if b_high < 0.9 * supply:
        return f"output high level {b_high:.3g} V stays below 90 % of vin"
    if a_low > 0.5 * supply or a_high < 0.5 * supply:
        return f"shaper output {a_low:.3g} to {a_high:.3g} V does not cross 50 % of vin"
    return None


def parse_mim(folder, cap_corner):
    where = f"cap_corner {cap_corner}"
    check_deck(folder, "mim", where, "mim")
    names = [f"m_w{side:g}" for side in MIM_SIDES_UM]
    scale, columns = read_data(folder / "mim.dat", "mim", where, names)
    check_scale(scale, np.array([AC_FREQUENCY]), "mim", where, "the frequency")
    return [float(columns[name][0]) for name in names]


def parse_run(run, corners, grid):
    """Read a whole run folder: every corner and every capacitance corner."""
    run = Path(run)
    if not run.is_dir():
        raise TableError(f"no run folder {run}")
    raw = {}
    for corner in corners:
        folder = run / corner[0]
        if not folder.is_dir():
            raise TableError(f"every table: corner {corner[0]} has no ngspice output in "
                             f"{run}")
        raw[corner[0]] = parse_corner(folder, corner, grid)
    mim = {}
    for cap_corner in CAP_SECTIONS:
        folder = run / f"mim_{cap_corner}"
        if not folder.is_dir():
            raise TableError(f"mim: cap_corner {cap_corner} has no ngspice output in {run}")
        mim[cap_corner] = parse_mim(folder, cap_corner)
    return raw, mim


# Building

def capacitance(imaginary):
    """Turn the imaginary AC current at 1 V into a capacitance."""
    return imaginary / (2 * math.pi * AC_FREQUENCY)


def check_pwell_unit(name, raw):
    """Find the unit of the junction's area from two areas at zero bias."""
    small, large = (capacitance(value) for value in raw["pwell_unit"])
    ratio = large / small
    expected = PWELL_UNIT_AREAS[1] / PWELL_UNIT_AREAS[0]
    per_unit = small / PWELL_UNIT_AREAS[0]
    if abs(ratio / expected - 1) > 1e-6:
        raise TableError(f"pwell_junction: corner {name}: capacitance of area "
                         f"{PWELL_UNIT_AREAS[1]:g} over area {PWELL_UNIT_AREAS[0]:g} is "
                         f"{ratio:.6g}, not {expected:g}")

    # Take 0.01 to 10 fF per unit as um2, since m2 or pm2 would be far outside it
    if not 1e-17 < per_unit < 1e-14:
        raise TableError(f"pwell_junction: corner {name}: {per_unit:.4g} F per unit of "
                         f"area does not fit an area in um2")
    return small, large, ratio, per_unit


def bench_capacitances(name, data, device, terminal, supply):
    """Return the charge per um per volt of one bench at each ramp."""
    width = DRIVERS[device][0]
    figures = []
    for ramp, (up, down) in zip(CHARGE_RAMPS, data["driver_charge"][(device, terminal,
                                                                      float(supply))]):
        # Take half the difference of the charges the source gives up and down, so a
        # leakage current that depends on the voltage alone cancels. ngspice's i(v)
        # runs into the source's plus pin, so the charge given is minus its integral.
        figure = (-up + down) / 2 / supply / width
        if not figure > 0:
            raise TableError(f"driver_charge: corner {name}, {device} {terminal}, vin "
                             f"{supply:g}, {ramp * 1e9:g} ns ramp: charges up {-up:.4g} C "
                             f"and down {-down:.4g} C give no positive capacitance")
        figures.append(figure)
    return figures


def ramp_spread(figures):
    """Relative spread of one bench's figures over the ramps."""
    return max(figures) / min(figures) - 1


def diode_current(current):
    return 0.0 if abs(current) < NUMERICAL_ZERO_A else float(current)


def build_tables(raw, mim, corners, grid):
    """Turn parsed ngspice output into the columns of every table."""
    rows = {name: [] for name in tables.SCHEMA}
    width = DIODE_WIDTH_UM
    drops, reverses = grid.drop_values(), grid.reverses.values()
    drains, supplies = grid.drains().values(), grid.supplies.values()

    for corner in corners:
        name = corner[0]
        data = raw[name]
        for length in grid.lvt_lengths:
            for drop, current in zip(drops, data["lvt_forward"][length]):
                rows["lvt_forward"].append((name, length, drop,
                                            diode_current(current) / width))
            for reverse, current in zip(reverses, data["lvt_reverse"][length]):
                rows["lvt_reverse"].append((name, length, reverse,
                                            diode_current(current) / width))
        for length in grid.nvt_lengths:
            for level in grid.source_levels:
                for drop, current in zip(drops, data["nvt_forward"][(length, level)]):
                    rows["nvt_forward"].append((name, length, level, drop,
                                                diode_current(current) / width))
                for reverse, current in zip(reverses, data["nvt_reverse"][(length, level)]):
                    rows["nvt_reverse"].append((name, length, level, reverse,
                                                diode_current(current) / width))
        for (device, length, level), pair in data["diode_cap"].items():
            rows["diode_cap"].append((name, device, length, level,
                                      capacitance(sum(pair) / 2) / width))

        # Solve each bias for the area and perimeter parts
        check_pwell_unit(name, data)
        (area1, perimeter1), (area2, perimeter2) = PWELL_SHAPES
        determinant = area1 * perimeter2 - area2 * perimeter1
        for reverse in grid.pwell_reverses:
            cap1, cap2 = (capacitance(value) for value in data["pwell_junction"][reverse])
            per_area = (cap1 * perimeter2 - cap2 * perimeter1) / determinant
            per_perimeter = (area1 * cap2 - area2 * cap1) / determinant
            rows["pwell_junction"].append((name, reverse, per_area, per_perimeter))

        # Take ron at 10 mV and the mean of Vds/Id from vin/2 to vin
        for device, (device_width, device_length) in DRIVERS.items():
            currents = data["driver_ron"][device]
            for index, supply in enumerate(supplies):
                current = currents[index]
                lin = int(np.argmin(np.abs(drains - grid.lin_vds)))
                if current[lin] <= 0:
                    raise TableError(f"driver_ron: corner {name}, {device}, vin {supply:g}: "
                                     f"drain current {current[lin]:.4g} A at "
                                     f"{drains[lin]:g} V is not positive")
                ron_lin = drains[lin] / current[lin] * device_width
                span = (drains >= supply / 2 - 1e-9) & (drains <= supply + 1e-9)
                if np.any(current[span] <= 0):
                    raise TableError(f"driver_ron: corner {name}, {device}, vin {supply:g}: "
                                     f"drain current is not positive from vin/2 to vin")
                ratio = drains[span] / current[span]
                mean = np.sum((ratio[1:] + ratio[:-1]) / 2 * np.diff(drains[span]))
                ron_eff = mean / (supply / 2) * device_width
                rows["driver_ron"].append((name, device, device_width, device_length,
                                           supply, ron_lin, ron_eff))

        # Take the charges of the short ramp once the slow ramp agrees
        for device, (device_width, device_length) in DRIVERS.items():
            for index, supply in enumerate(supplies):
                figures = {}
                for terminal in TERMINALS:
                    caps = bench_capacitances(name, data, device, terminal, supply)
                    if ramp_spread(caps) > RAMP_AGREEMENT:
                        ramps = " and ".join(f"{ramp * 1e9:g} ns" for ramp in CHARGE_RAMPS)
                        raise TableError(
                            f"driver_charge: corner {name}, {device} {terminal}, vin "
                            f"{supply:g}: ramps of {ramps} give "
                            f"{', '.join(f'{cap:.4g}' for cap in caps)} F per um, more than "
                            f"{RAMP_AGREEMENT:.0%} apart")
                    figures[terminal] = caps[0]
                off = data["driver_off"][device][index] / device_width
                rows["driver_charge"].append((name, device, device_width, device_length,
                                              supply, figures["gate"], figures["drain"], off))

        for supply, values in data["inverter_delay"].items():
            rows["inverter_delay"].append((name, supply, *values))

    # Solve the square sizes for capacitance per area and edge growth
    small, large = MIM_SIDES_UM
    for cap_corner in CAP_SECTIONS:
        low, high = (capacitance(value) for value in mim[cap_corner])
        if low <= 0 or high <= low:
            raise TableError(f"mim: cap_corner {cap_corner}: capacitances {low:.4g} F and "
                             f"{high:.4g} F do not grow with size")
        slope = (math.sqrt(high) - math.sqrt(low)) / (large - small)
        edge = math.sqrt(low) / slope - small
        rows["mim"].append((cap_corner, slope ** 2, edge))

    columns = {}
    for name, schema in tables.SCHEMA.items():
        columns[name] = {column: np.array([row[index] for row in rows[name]],
                                          dtype=str if column in tables.KEYS else float)
                         for index, column in enumerate(schema)}
    return columns


# Writing

# Coordinates of each row, written short, and figures with seven digits
COORDINATES = {column for columns in tables.INDEX.values() for column in columns}
COORDINATES |= {"width_um", "length_um"}


def format_value(column, value):
    if column in tables.KEYS:
        return str(value)
    value = float(value) + 0.0
    if column in COORDINATES:
        return f"{value:.6g}"
    return f"{value:.7g}"


def table_text(name, columns):
    schema = tables.SCHEMA[name]
    lines = [tables.HEADER, ",".join(schema)]
    for row in range(len(columns[schema[0]])):
        lines.append(",".join(format_value(column, columns[column][row])
                              for column in schema))
    return "\n".join(lines) + "\n"


def write_tables(columns, out, corners):
    """Check every table, write them beside out, read them back, then move them in."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise TableError(f"--out {out} is not a folder")
    for name in tables.SCHEMA:
        if name not in columns:
            raise TableError(f"{name}: no table was built")
        tables.check(name, columns[name], corners)

    out.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        for name in tables.SCHEMA:
            (staging / f"{name}.csv").write_text(table_text(name, columns[name]))
        for name in tables.SCHEMA:
            tables.read(staging / f"{name}.csv", name, corners)
        out.mkdir(exist_ok=True)
        for name in tables.SCHEMA:
            os.replace(staging / f"{name}.csv", out / f"{name}.csv")
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def generate(run, out, corners, grid):
    """Parse a run folder, build and check the tables, and write them."""
    print(f"tablegen: parsing {run}", flush=True)
    grid.check()
    raw, mim = parse_run(run, corners, grid)
    columns = build_tables(raw, mim, corners, grid)

    # Report the junction's area unit at the first corner
    first = corners[0][0]
    small, large, ratio, per_unit = check_pwell_unit(first, raw[first])
    print(f"tablegen: pw2dn unit check at {first}: area {PWELL_UNIT_AREAS[0]:g} gives "
          f"{small * 1e15:.4f} fF, area {PWELL_UNIT_AREAS[1]:g} gives {large * 1e15:.4f} fF, "
          f"ratio {ratio:.6f}, {per_unit * 1e15:.4f} fF per unit, so area is in um2 "
          f"(and perim in um)", flush=True)

    # Report how far the charge benches' ramps agree, over every bench
    spread = max(ramp_spread(bench_capacitances(corner[0], raw[corner[0]], device, terminal,
                                                supply))
                 for corner in corners for device in DRIVERS for terminal in TERMINALS
                 for supply in grid.supplies.values())
    ramps = " and ".join(f"{ramp * 1e9:g} ns" for ramp in CHARGE_RAMPS)
    print(f"tablegen: driver_charge: ramps of {ramps} agree within {100 * spread:.3f} % "
          f"on every bench, so the table takes the {CHARGE_RAMPS[0] * 1e9:g} ns one",
          flush=True)

    # List the supplies at which the inverter can't switch, since their rows are left out
    for corner in corners:
        for supply, reason in raw[corner[0]]["inverter_stuck"].items():
            print(f"tablegen: inverter_delay: corner {corner[0]}, vin {supply:g}: {reason}, "
                  f"so the inverter does not switch and the row is left out", flush=True)

    write_tables(columns, out, corners)
    for name in tables.SCHEMA:
        print(f"tablegen: wrote {Path(out) / (name + '.csv')} "
              f"({len(columns[name][tables.SCHEMA[name][0]])} rows)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m latvolt.tablegen",
        description="Simulate the sky130A devices of the pump and write the sizing tables")
    parser.add_argument("--out", required=True, help="folder for the table CSV files")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--limits", default=str(tables.LIMITS),
                        help="limits file whose [[corner]] entries name the corners")
    parser.add_argument("--build", default=str(BUILD), help="folder for the run folders")
    parser.add_argument("--runs", help="parse this earlier run folder instead of simulating")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise TableError(f"--jobs must be at least 1, not {args.jobs}")
        corners = tables.corners(args.limits)
        grid = Grid()
        grid.check()
        if args.runs:
            run = Path(args.runs)
        else:
            library = library_path()
            run = new_run_folder(Path(args.build))
            simulate(run, corners, grid, library, args.jobs)
        generate(run, args.out, corners, grid)
    except TableError as error:
        print(f"tablegen: error: {error}", file=sys.stderr)
        print(f"tablegen: nothing was written to {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
