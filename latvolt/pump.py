"""Pump netlist, xschem schematic and symbol, written from a sizing."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .layout.pump_cap import units

PORTS = ("VIN", "CLK", "VOUT", "VSS")
KIT = "sky130_fd_pr"
NFET = "nfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"
PFET = "pfet_01v8_lvt"
MIM = "cap_mim_m3_1"

# Pfets the final driver stages may take: the kit's 1.8 V pfets of each threshold
FINAL_PFETS = ("pfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt")

# Driver devices: lengths, the widest finger, and the first stage's least nfet
DRIVER_NFET_L = 0.15
DRIVER_PFET_L = 0.35
FINGER_MAX = 5.0
FIRST_NFET_MIN = 2.0

# Taper of the drawn pre-drivers and the size of the clkb inverter against a
# chain's first stage. The model takes a taper of 4 for the drivers' power, but
# drawn with 4 the final stages' input edges were too slow at -20 C and the
# tag_2ua chain settled near 0.9 V at ss; a taper of 3 and a clkb inverter four
# times the first stage brought it to 1.9 V (doc/pump.md).
DRAWN_TAPER = 3.0
FRONT_SCALE = 4.0

# Width of the final pfets against the sizing's. In the sf section the lvt pfet
# is slow, and at sf -20 C the sized pfet (2.1 kOhm on) charged the stage
# capacitors of its phase with a time constant near 29 ns, so tag_1ua started
# in 103.7 us; 1.25 times wider it starts in 84.1 us (studies/sfcold_startup).
FINAL_PFET_SCALE = 1.25

# Drawn fields the writer needs from a sizing
DESIGN_KEYS = ("stages", "device", "diode_w_um", "diode_l_um", "c_stage_pf", "c_out_pf",
               "driver_nfet_w_um", "driver_pfet_w_um", "driver_taper")

# Keys of the optional [drivers] table of a sizing file: how the drivers are
# drawn around the sizing's final widths. Each key missing takes the drawing's
# default, so a sizing with no [drivers] table draws the pump as before.
DRIVER_KEYS = ("taper", "stages", "front", "final_pfet", "final_pfet_l_um",
               "final_pfet_stack", "final_pfet_scale")
FINAL_PFET_L_RANGE = (0.35, 4.0)
FINAL_PFET_STACKS = (1, 2)
DRIVER_STAGES_RANGE = (1, 8)

# Native diodes at the top of the chain, needed only where native_diodes > 0
NATIVE_KEYS = ("native_device", "native_w_um", "native_l_um")

# Drawn lengths the kit's nfet_03v3_nvt takes. Its model bins span 0.5 to
# 0.908 um, and ngspice finds no model for a length outside them.
NATIVE_L_MIN = 0.5
NATIVE_L_MAX = 0.908

# Keys of the optional [clamp] table: a stack of diode-connected devices from
# VOUT to VSS. Every key is needed once the table is there.
CLAMP_KEYS = ("device", "stack", "w_um", "l_um")
CLAMP_STACKS = (2, 8)

# Clamp devices with the width and length spans of their model bins (um). The
# pfets sit in their own n-wells with the body on the source; the nfets have
# their body on VSS.
CLAMP_DEVICES = {
    "pfet_01v8": ((0.42, 1010.0), (0.15, 20.2)),
    "pfet_01v8_lvt": ((0.42, 1010.0), (0.35, 20.2)),
    "pfet_01v8_hvt": ((0.42, 1010.0), (0.15, 20.2)),
    "pfet_g5v0d10v5": ((0.42, 1010.0), (0.5, 20.2)),
    "nfet_g5v0d10v5": ((0.42, 1010.0), (0.5, 20.2)),
    "nfet_05v0_nvt": ((0.42, 101.0), (0.9, 25.25)),
}


class PumpError(Exception):
    """A sizing that can't be drawn as a pump."""


@dataclass
class Device:
    name: str
    model: str
    pins: dict
    w: float = 0.0
    l: float = 0.0
    nf: int = 1

    def line(self):
        nodes = " ".join(self.pins.values())
        if self.model == MIM:
            return f"X{self.name} {nodes} {KIT}__{self.model} W={self.w:g} L={self.l:g} MF=1 m=1"
        return f"X{self.name} {nodes} {KIT}__{self.model} L={self.l:g} W={self.w:g} nf={self.nf}"


@dataclass
class Drivers:
    """How the two phase chains are drawn around the sizing's final widths."""
    taper: float = DRAWN_TAPER
    stages: int = 0  # 0: as many as keep the first nfet at FIRST_NFET_MIN or over
    front: float = FRONT_SCALE
    final_pfet: str = PFET
    final_pfet_l_um: float = DRIVER_PFET_L
    final_pfet_stack: int = 1
    final_pfet_scale: float = FINAL_PFET_SCALE


@dataclass
class Clamp:
    """A stack of diode-connected devices from VOUT to VSS."""
    device: str
    stack: int
    w_um: float
    l_um: float


@dataclass
class Pump:
    cell: str
    source: str
    design: dict
    devices: list = field(default_factory=list)
    stages: dict = field(default_factory=dict)
    drivers: Drivers = field(default_factory=Drivers)
    clamp: Clamp | None = None


def read_sizing(path):
    """The design table of a sizing file, every drawn field present and in range."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PumpError(f"{path}: can't read it ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PumpError(f"{path}: not TOML ({error})") from None
    sizing, design = data.get("sizing"), data.get("design")
    if not isinstance(sizing, dict) or not isinstance(design, dict):
        raise PumpError(f"{path}: needs the tables [sizing] and [design]")
    if not isinstance(sizing.get("chip"), str) or not sizing["chip"].isidentifier():
        raise PumpError(f"{path}: sizing.chip must be a name of letters, digits and _")
    for key in DESIGN_KEYS:
        if key not in design:
            raise PumpError(f"{path}: design.{key} is missing")
    if design["device"] != NFET:
        raise PumpError(f"{path}: design.device = {design['device']!r}; the writer draws "
                        f"{NFET} diodes only")
    if not isinstance(design["stages"], int) or not 2 <= design["stages"] <= 64:
        raise PumpError(f"{path}: design.stages must be a whole number from 2 to 64")
    for key in DESIGN_KEYS[2:]:
        value = design[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PumpError(f"{path}: design.{key} = {value!r} must be a number above zero")
    if design["driver_taper"] <= 1:
        raise PumpError(f"{path}: design.driver_taper must be above 1")
    check_natives(path, design)
    return sizing["chip"], design


def read_drivers(path):
    """The [drivers] table of a sizing file, each key checked; defaults where it is absent."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text()).get("drivers", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PumpError(f"{path}: can't read it ({error})") from None
    if not isinstance(table, dict):
        raise PumpError(f"{path}: drivers must be a table")
    unknown = sorted(set(table) - set(DRIVER_KEYS))
    if unknown:
        raise PumpError(f"{path}: drivers.{unknown[0]} is not a driver key; the keys are "
                        f"{', '.join(DRIVER_KEYS)}")
    for key in ("taper", "front", "final_pfet_l_um", "final_pfet_scale"):
        value = table.get(key, 1.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PumpError(f"{path}: drivers.{key} = {value!r} must be a number above zero")
    for key, allowed in (("stages", range(DRIVER_STAGES_RANGE[0], DRIVER_STAGES_RANGE[1] + 1)),
                         ("final_pfet_stack", FINAL_PFET_STACKS)):
        value = table.get(key, allowed[0])
        if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
            raise PumpError(f"{path}: drivers.{key} = {value!r} must be a whole number from "
                            f"{allowed[0]} to {allowed[-1]}")
    if table.get("taper", DRAWN_TAPER) <= 1:
        raise PumpError(f"{path}: drivers.taper must be above 1")
    if table.get("final_pfet", PFET) not in FINAL_PFETS:
        raise PumpError(f"{path}: drivers.final_pfet = {table['final_pfet']!r}; the writer "
                        f"draws {', '.join(FINAL_PFETS)}")
    low, high = FINAL_PFET_L_RANGE
    if not low <= table.get("final_pfet_l_um", DRIVER_PFET_L) <= high:
        raise PumpError(f"{path}: drivers.final_pfet_l_um = {table['final_pfet_l_um']!r} is "
                        f"outside {low} to {high} um")
    return Drivers(**{key: float(value) if isinstance(value, int) and key not in
                      ("stages", "final_pfet_stack") else value
                      for key, value in table.items()})


def read_clamp(path):
    """The [clamp] table of a sizing file, each key checked; None where it is absent."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PumpError(f"{path}: can't read it ({error})") from None
    if "clamp" not in data:
        return None
    table = data["clamp"]
    if not isinstance(table, dict):
        raise PumpError(f"{path}: clamp must be a table")
    unknown = sorted(set(table) - set(CLAMP_KEYS))
    if unknown:
        raise PumpError(f"{path}: clamp.{unknown[0]} is not a clamp key; the keys are "
                        f"{', '.join(CLAMP_KEYS)}")
    for key in CLAMP_KEYS:
        if key not in table:
            raise PumpError(f"{path}: clamp.{key} is missing")

    # Device, stack count, then the sizes against the device's bins
    device = table["device"]
    if not isinstance(device, str) or device not in CLAMP_DEVICES:
        raise PumpError(f"{path}: clamp.device = {device!r}; the writer draws "
                        f"{', '.join(CLAMP_DEVICES)}")
    stack = table["stack"]
    low, high = CLAMP_STACKS
    if isinstance(stack, bool) or not isinstance(stack, int) or not low <= stack <= high:
        raise PumpError(f"{path}: clamp.stack = {stack!r} must be a whole number from "
                        f"{low} to {high}")
    for key, (least, most) in zip(("w_um", "l_um"), CLAMP_DEVICES[device]):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PumpError(f"{path}: clamp.{key} = {value!r} must be a number above zero")
        if not least <= value <= most:
            raise PumpError(f"{path}: clamp.{key} = {value!r} is outside {least} to {most} um, "
                            f"the model bins of {device}")
    return Clamp(device, stack, float(table["w_um"]), float(table["l_um"]))


def clamp_devices(clamp):
    """The clamp's devices from VOUT down to VSS, one instance per device."""
    nodes = ["VOUT"] + [f"clamp_{index}" for index in range(1, clamp.stack)] + ["VSS"]
    width = round(clamp.w_um, 3)
    devices = []
    for index in range(clamp.stack):
        upper, lower = nodes[index], nodes[index + 1]
        if clamp.device.startswith("pfet"):
            pins = {"D": lower, "G": lower, "S": upper, "B": upper}
        else:
            pins = {"D": upper, "G": upper, "S": lower, "B": "VSS"}
        devices.append(Device(f"K{index + 1}", clamp.device, pins, width, clamp.l_um,
                              fingers(width)))
    return devices


def check_natives(path, design):
    """The native diode keys of a design: a count in range, and the device drawn where any is."""
    count, top = design.get("native_diodes", 0), design["stages"] + 1
    if isinstance(count, bool) or not isinstance(count, int):
        raise PumpError(f"{path}: design.native_diodes = {count!r} must be a whole number")
    if not 0 <= count <= top:
        raise PumpError(f"{path}: design.native_diodes = {count} is out of range; it must be "
                        f"from 0 to stages + 1 = {top}")
    if count > 0:
        for key in NATIVE_KEYS:
            if key not in design:
                raise PumpError(f"{path}: design.{key} is missing; it is needed with "
                                f"native_diodes = {count}")

    # Check the keys present even with no native diode
    if "native_device" in design and design["native_device"] != NATIVE:
        raise PumpError(f"{path}: design.native_device = {design['native_device']!r}; the "
                        f"writer draws {NATIVE} native diodes only")
    for key in NATIVE_KEYS[1:]:
        value = design.get(key, 1.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PumpError(f"{path}: design.{key} = {value!r} must be a number above zero")
    length = design.get("native_l_um", NATIVE_L_MIN)
    if not NATIVE_L_MIN <= length <= NATIVE_L_MAX:
        raise PumpError(f"{path}: design.native_l_um = {length!r} is outside the lengths the "
                        f"kit's {NATIVE} takes ({NATIVE_L_MIN} to {NATIVE_L_MAX} um)")


def fingers(width):
    return max(1, math.ceil(width / FINGER_MAX - 1e-9))


def driver_widths(nfet_w, pfet_w, taper, stages=0):
    """Stage widths of one phase chain, first stage first, tapered up to the final stage.

    With stages 0 the chain has as many stages as keep its first nfet at
    FIRST_NFET_MIN or wider; otherwise it has the stages given.
    """
    count = stages
    if not count:
        count = 1
        while nfet_w / taper ** count >= FIRST_NFET_MIN:
            count += 1
    return [(round(nfet_w / taper ** index, 3), round(max(pfet_w / taper ** index, 0.42), 3))
            for index in reversed(range(count))]


def drawn_widths(nfet_w, pfet_w, drivers):
    """Widths of the clkb inverter and of each phase chain's stages as drawn.

    The chain tapers from the sizing's final widths; the final pfet is drawn at
    final_pfet_scale times the sizing's width, and the clkb inverter at front
    times the chain's first stage.
    """
    widths = driver_widths(nfet_w, pfet_w, drivers.taper, drivers.stages)
    first = widths[0]
    last_nfet, last_pfet = widths[-1]
    widths[-1] = (last_nfet, round(drivers.final_pfet_scale * last_pfet, 3))
    return tuple(round(drivers.front * w, 3) for w in first), widths


def inverter(name, node_in, node_out, nfet_w, pfet_w, pfet=PFET, pfet_l=DRIVER_PFET_L,
             stack=1):
    """An inverter; a stack of two puts two pfets of the width given in series."""
    devices = [Device(f"N{name}", NFET, {"D": node_out, "G": node_in, "S": "VSS", "B": "VSS"},
                      nfet_w, DRIVER_NFET_L, fingers(nfet_w))]
    if stack == 1:
        return devices + [Device(f"P{name}", pfet, {"D": node_out, "G": node_in, "S": "VIN",
                                                     "B": "VIN"}, pfet_w, pfet_l,
                                 fingers(pfet_w))]
    middle = f"{node_out.lower()}_stack"
    return devices + [Device(f"P{name}A", pfet, {"D": middle, "G": node_in, "S": "VIN",
                                                  "B": "VIN"}, pfet_w, pfet_l, fingers(pfet_w)),
                      Device(f"P{name}B", pfet, {"D": node_out, "G": node_in, "S": middle,
                                                  "B": "VIN"}, pfet_w, pfet_l, fingers(pfet_w))]


def capacitor(name, top, bottom, c_pf):
    count, side, _, _ = units(c_pf)
    return [Device(f"{name}_{index}", MIM, {"c0": top, "c1": bottom}, side, side)
            for index in range(1, count + 1)]


def build(path, taper=None, front=None, final_pfet=None):
    """Every device of the pump with its nets.

    The drivers are drawn as the sizing's [drivers] table says, or with the
    drawing's defaults; taper, front and final_pfet (the final pfet's scale)
    given here take the place of the table's.
    """
    chip, design = read_sizing(path)
    drivers = read_drivers(path)
    clamp = read_clamp(path)
    for key, value in (("taper", taper), ("front", front), ("final_pfet_scale", final_pfet)):
        if value is not None:
            setattr(drivers, key, value)
    pump = Pump(f"dickson_{chip}", str(path), design, drivers=drivers, clamp=clamp)
    front, widths = drawn_widths(design["driver_nfet_w_um"], design["driver_pfet_w_um"],
                                 drivers)
    count = len(widths)

    # Inverted clock for the second chain
    pump.devices += inverter("CLKB", "CLK", "clkb", *front)

    # Phase chains: PHI1 follows CLK, PHI2 is its complement
    inputs = {"PHI1": "clkb" if count % 2 else "CLK", "PHI2": "CLK" if count % 2 else "clkb"}
    for phase, start in inputs.items():
        nodes = [start] + [f"{phase.lower()}_{index}" for index in range(1, count)] + [phase]
        pump.stages[phase] = nodes[1:]
        for index, (nfet_w, pfet_w) in enumerate(widths, start=1):
            final = {} if index < count else {
                "pfet": drivers.final_pfet, "pfet_l": drivers.final_pfet_l_um,
                "stack": drivers.final_pfet_stack}
            pump.devices += inverter(f"{phase}_{index}", nodes[index - 1], nodes[index],
                                     nfet_w, pfet_w, **final)

    # Diode chain: lvt diodes with each isolated p-well on the node that feeds
    # it, then the top native_diodes as native devices with the body on VSS
    stages = design["stages"]
    node = ["VIN"] + [f"n{index}" for index in range(1, stages + 1)] + ["VOUT"]
    w, l = round(design["diode_w_um"], 3), design["diode_l_um"]
    first_native = stages + 1 - design.get("native_diodes", 0)
    for index in range(stages + 1):
        anode, cathode = node[index], node[index + 1]
        if index < first_native:
            pump.devices.append(Device(f"D{index}", NFET, {"D": anode, "G": anode,
                                                           "S": cathode, "B": anode}, w, l, 1))
        else:
            pump.devices.append(Device(f"D{index}", NATIVE, {"D": anode, "G": anode,
                                                             "S": cathode, "B": "VSS"},
                                       round(design["native_w_um"], 3),
                                       design["native_l_um"], 1))

    # Stage capacitors on alternate phases, and the output capacitor
    for index in range(1, stages + 1):
        phase = "PHI1" if index % 2 else "PHI2"
        pump.devices += capacitor(f"C{index}", node[index], phase, design["c_stage_pf"])
    pump.devices += capacitor("COUT", "VOUT", "VSS", design["c_out_pf"])

    # Output clamp, last so that a pump without one is drawn as before
    if clamp is not None:
        pump.devices += clamp_devices(clamp)
    return pump


def spice(pump):
    """The pump as a SPICE subcircuit, the form the xschem netlist must match."""
    lines = [f"* {pump.cell}: generated by latvolt.pump from {pump.source}; do not edit",
             f".subckt {pump.cell} {' '.join(PORTS)}"]
    lines += [device.line() for device in pump.devices]
    lines += [".ends", ""]
    return "\n".join(lines)


# Pin offsets of the kit symbols, at rotation 0
PIN_OFFSETS = {NFET: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
               NATIVE: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
               MIM: {"c0": (0, -30), "c1": (0, 30)}}
PIN_OFFSETS.update({model: {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
                    for model in FINAL_PFETS + tuple(CLAMP_DEVICES)
                    if model.startswith("pfet")})
PIN_OFFSETS.update({model: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
                    for model in CLAMP_DEVICES if model.startswith("nfet")})
PORT_SYMBOLS = {"VIN": "iopin.sym", "CLK": "ipin.sym", "VOUT": "iopin.sym", "VSS": "iopin.sym"}
HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"


def device_text(device, x, y, label_index):
    if device.model == MIM:
        attributes = f"name={device.name} model={MIM} W={device.w:g} L={device.l:g} MF=1 spiceprefix=X"
    else:
        attributes = (f"name={device.name} model={device.model} W={device.w:g} L={device.l:g} "
                      f"nf={device.nf} mult=1 spiceprefix=X "
                      "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
                      "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                      "as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
                      "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                      "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
    lines = [f"C {{{KIT}/{device.model}.sym}} {x} {y} 0 0 {{{attributes}}}"]
    for pin, net in device.pins.items():
        dx, dy = PIN_OFFSETS[device.model][pin]
        label_index += 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label_index} lab={net}}}")
    return lines, label_index


def schematic(pump):
    """xschem schematic: every device on a grid, each pin joined to its net by a label."""
    lines = [HEADER.rstrip(), "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{pump.cell}: generated by latvolt.pump from {pump.source}; do not edit}} "
             "0 -200 0 0 0.4 0.4 {}"]
    for index, port in enumerate(PORTS):
        lines.append(f"C {{{PORT_SYMBOLS[port]}}} {index * 120} -100 0 0 {{name=p{index + 1} lab={port}}}")
    label_index = 0
    columns = 24
    for index, device in enumerate(pump.devices):
        x, y = (index % columns) * 160, (index // columns) * 160
        text, label_index = device_text(device, x, y, label_index)
        lines += text
    return "\n".join(lines) + "\n"


def symbol(pump):
    """xschem symbol of the pump, its pins in port order down the left and right sides."""
    lines = [HEADER.rstrip(), "G {}",
             f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}",
             "V {}", "S {}", "E {}",
             "L 4 -60 -60 60 -60 {}", "L 4 60 -60 60 60 {}", "L 4 60 60 -60 60 {}",
             "L 4 -60 60 -60 -60 {}"]
    places = {"VIN": (-80, -40, "inout"), "CLK": (-80, 0, "in"), "VSS": (-80, 40, "inout"),
              "VOUT": (80, 0, "inout")}
    for port in PORTS:
        x, y, direction = places[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        inner = -60 if x < 0 else 60
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"T {{{port}}} {inner + (5 if x < 0 else -5)} {y - 5} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")
    lines.append("T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}")
    lines.append("T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}")
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write through a temporary file, so a failed run leaves the old file."""
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="latvolt.pump", description=__doc__)
    parser.add_argument("sizing", help="design/<chip>/sizing.toml")
    parser.add_argument("--out", help="folder of the views (default: the sizing's folder)")
    args = parser.parse_args(argv)
    try:
        pump = build(args.sizing)
    except PumpError as error:
        print(f"latvolt.pump: {error}", file=sys.stderr)
        return 2
    out = Path(args.out or Path(args.sizing).parent)
    out.mkdir(parents=True, exist_ok=True)
    for suffix, text in ((".sch", schematic(pump)), (".sym", symbol(pump))):
        write(out / f"{pump.cell}{suffix}", text)
        print(f"latvolt.pump: wrote {out / (pump.cell + suffix)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
