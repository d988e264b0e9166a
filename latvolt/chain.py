"""Dickson chain decks with ideal or inverter-driven phases."""

import csv
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import pump, waveform
from .layout import kit
from .layout.pump_cap import units

SECTIONS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh")
DEVICES = ("nfet_01v8_lvt", "nfet_03v3_nvt")
LVT, NATIVE = DEVICES
MIM = "sky130_fd_pr__cap_mim_m3_1"
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
JUNCTIONS = (None, "kit", "kit_split")

# The kit's pw2dn can't run in these transients with ngspice 45, for two
# reasons. Its rs of 900e-12 is divided by an area given in um2, which
# leaves about 1e-11 ohm in series, and ngspice then loses the junction
# current in round-off. Above fcs times php, ngspice builds the sidewall
# charge on the bottom wall's F1 term, so the charge steps at about 0.27 V
# forward and the time step collapses. kit_split builds the junction from
# the kit's own model card, read from $PDK_ROOT at run time, as a
# bottom-wall diode and a sidewall diode that carries the sidewall values as
# its bottom-wall ones, both without series resistance.
PW2DN_SPLIT = "pw2dn_split"

# ngspice takes the sidewall emission coefficient ns as 1 where a card gives
# none, and uses it only in the sidewall saturation current's temperature
# law. The sidewall diode keeps n and scales eg and xti by n/ns to match.
SIDEWALL_EMISSION = 1
SIDEWALL_AS_BOTTOM = {"cj": "cjsw", "mj": "mjsw", "pb": "php", "cta": "ctp",
                      "tpb": "tphp", "js": "jsw"}

# Bottom plate to substrate, F per F of stage capacitance, from the
# extracted dickson_ref
BOTTOM_PLATE = 0.018

# Diffusion beyond the gate, and the drawn p-well of pump_diode past the
# gate (area (L + 2.76)(W + 2.59), perimeter 2(L + W + 5.35)), in um
DIFFUSION = 0.29
PWELL_GROWTH_L = 2.76
PWELL_GROWTH_W = 2.59

# Load current fades to zero below this VOUT, so a weak chain is not
# dragged under ground
LOAD_FADE_V = 0.1

# Averaging window at the end of the run, the shortest run, and the
# waveform columns every deck writes
AVERAGE_SPAN = 10e-6
SHORTEST_RUN = 40e-6
WAVEFORM = "waveform.txt"
VECTORS = ["v(vout)", "i(vin)", "i(vphi1)", "i(vphi2)"]
DRIVER_VECTORS = ["v(vout)", "v(phi1)", "v(phi2)", "i(vin)", "i(vdrv)", "i(vup_phi1)",
                  "i(vup_phi2)", "i(vdown_phi1)", "i(vdown_phi2)"]
CHAIN_VECTORS = DRIVER_VECTORS + ["v(clk)", "i(vclk)"]

# Phase inverters: kit devices and their drawn lengths in um
DRIVER_NFET = "sky130_fd_pr__nfet_01v8_lvt"
DRIVER_PFET = "sky130_fd_pr__pfet_01v8_lvt"
DRIVER_NFET_L = 0.15
DRIVER_PFET_L = 0.35

# Most ngspice runs at once on the shared machine
MAX_JOBS = 4

# Greatest gap between ngspice's own mean of VOUT and the trapezoid mean
# of the written waveform
MEAN_AGREEMENT_V = 1e-4


class ChainError(Exception):
    """A deck that can't be written, or a run that gave no figures."""


def number(value):
    return f"{value:.6g}"


def library_lines(section, temp):
    """Kit models from $PDK_ROOT, temperature and the one-thread option."""
    if section not in SECTIONS:
        raise ChainError(f"corner section {section!r} is not one of {', '.join(SECTIONS)}")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)):
        raise ChainError(f"temperature {temp!r} is not a number")
    library = library_file("combined", "sky130.lib.spice")
    return [f".lib {library} {section}", f".temp {number(temp)}", ".options num_threads=1"]


def check_timing(vin, fclk, edge, phase_resistance, run_length):
    for label, value in (("vin", vin), ("fclk", fclk), ("edge", edge),
                         ("run_length", run_length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ChainError(f"{label} = {value!r} must be a positive number")
    if not edge < 0.5 / fclk:
        raise ChainError(f"edge {number(edge)} s does not fit in half the period of {number(fclk)} Hz")
    if isinstance(phase_resistance, bool) or not isinstance(phase_resistance, (int, float)) \
            or phase_resistance < 0:
        raise ChainError(f"phase_resistance = {phase_resistance!r} must be 0 or more")
    if run_length < SHORTEST_RUN:
        raise ChainError(f"run_length {number(run_length)} s is under the {number(SHORTEST_RUN)} s "
                         "that the settling windows need")


def library_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ChainError("PDK_ROOT is not set")
    path = Path(root).joinpath("sky130A", "libs.tech", *parts)
    if not path.is_file():
        raise ChainError(f"no kit file at {path}")
    return path


def junction_split_lines():
    """The kit's pw2dn as a bottom-wall diode and a sidewall diode."""
    path = library_file("combined", "continuous", "models_diodes.spice")
    found = re.search(rf"^\.subckt\s+{PW2DN}\s.*?^\.ends\s+{PW2DN}\s*$", path.read_text(),
                      flags=re.M | re.S)
    if not found:
        raise ChainError(f"{path}: no subcircuit {PW2DN}")
    card = re.search(r"^\.model\s+(\S+)\s+d\s*$(.*?)(?=^\.ends)", found.group(0),
                     flags=re.M | re.S | re.I)
    if not card:
        raise ChainError(f"{path}: {PW2DN} holds no diode model card")

    # Model card as ordered key and value pairs
    values = {}
    for line in card.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        entry = re.fullmatch(r"\+\s*(\w+)\s*=\s*(.+?)\s*", line)
        if not entry:
            raise ChainError(f"{path}: {PW2DN} model line {line!r} is not key = value")
        values[entry.group(1).lower()] = entry.group(2)
    needed = set(SIDEWALL_AS_BOTTOM) | set(SIDEWALL_AS_BOTTOM.values()) | {"rs", "n", "eg", "xti"}
    absent = sorted(needed - set(values))
    if absent:
        raise ChainError(f"{path}: {PW2DN} model card has no {', '.join(absent)}")
    if "ns" in values or "rsw" in values:
        raise ChainError(f"{path}: {PW2DN} gives ns or rsw, which the split does not carry")

    # Bottom wall without sidewall, sidewall moved onto the bottom-wall keys
    bottom = dict(values, rs="0", cjsw="0", jsw="0")
    side = dict(values, rs="0", cjsw="0", jsw="0")
    for key, source in SIDEWALL_AS_BOTTOM.items():
        side[key] = values[source]
    for key in ("eg", "xti"):
        side[key] = f"{{({values[key]})*({values['n']})/{SIDEWALL_EMISSION}}}"

    lines = ["* kit pw2dn as bottom wall and sidewall, without series resistance",
             f".subckt {PW2DN_SPLIT} a c area=1 perim=1",
             "Dbottom a c bottom area={area}",
             "Dside a c side area={perim}"]
    for name, model in (("bottom", bottom), ("side", side)):
        lines.append(f".model {name} d")
        lines += [f"+ {key} = {value}" for key, value in model.items()]
    lines.append(".ends")
    return lines


def phase_lines(vin, fclk, edge, phase_resistance):
    """VIN and the two complementary phases, each through its series resistance."""
    period = 1 / fclk
    timing = f"0 {number(edge)} {number(edge)} {number(period / 2 - edge)} {number(period)}"
    lines = ["* supply and complementary phases", f"Vin vin 0 {number(vin)}"]
    for phase, levels in (("phi1", f"0 {number(vin)}"), ("phi2", f"{number(vin)} 0")):
        if phase_resistance > 0:
            lines.append(f"V{phase} {phase}_drive 0 pulse({levels} {timing})")
            lines.append(f"R{phase} {phase}_drive {phase} {number(phase_resistance)}")
        else:
            lines.append(f"V{phase} {phase} 0 pulse({levels} {timing})")
    return lines


def phase_source_node(phase, phase_resistance):
    return f"{phase}_drive" if phase_resistance > 0 else phase


def check_driver(driver):
    """Widths of the phase inverters' nfet and pfet in um, refused unless both are positive."""
    if not isinstance(driver, (tuple, list)) or len(driver) != 2:
        raise ChainError(f"driver = {driver!r} must be a pair (nfet_w_um, pfet_w_um)")
    for label, value in zip(("driver nfet width", "driver pfet width"), driver):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ChainError(f"{label} = {value!r} um must be a positive number")
    return float(driver[0]), float(driver[1])


def device_line(name, drain, gate, source, bulk, model, width, length):
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={number(width)} "
            f"l={number(length)} ad={number(area)} as={number(area)} pd={number(perimeter)} "
            f"ps={number(perimeter)}")


def driver_lines(vin, fclk, edge, driver):
    """VIN, the driver supply and one inverter per phase behind its ideal input pulse.

    PHI1's inverter takes the complement of PHI2's input, so the outputs follow
    the ideal phases: PHI1 rises at the start of each period. Each device sits
    on its own 0 V sense source, so its current is read apart from the other
    phase's leakage.
    """
    nfet_w, pfet_w = check_driver(driver)
    period = 1 / fclk
    timing = f"0 {number(edge)} {number(edge)} {number(period / 2 - edge)} {number(period)}"
    lines = ["* supply, driver supply and the inverters' input pulses",
             f"Vin vin 0 {number(vin)}", f"Vdrv vdrv 0 {number(vin)}"]
    for phase, levels in (("phi1", f"{number(vin)} 0"), ("phi2", f"0 {number(vin)}")):
        lines.append(f"V{phase}_in {phase}_in 0 pulse({levels} {timing})")
    for phase in ("phi1", "phi2"):
        lines.append(f"Vup_{phase} vdrv up_{phase} 0")
        lines.append(f"Vdown_{phase} down_{phase} 0 0")
    lines.append(f"* phase inverters, nfet {number(nfet_w)}/{number(DRIVER_NFET_L)}, "
                 f"pfet {number(pfet_w)}/{number(DRIVER_PFET_L)}")
    for phase in ("phi1", "phi2"):
        lines.append(device_line(f"XN{phase}", phase, f"{phase}_in", f"down_{phase}",
                                 f"down_{phase}", DRIVER_NFET, nfet_w, DRIVER_NFET_L))
        lines.append(device_line(f"XP{phase}", phase, f"{phase}_in", f"up_{phase}",
                                 f"up_{phase}", DRIVER_PFET, pfet_w, DRIVER_PFET_L))
    return lines


def check_driver_chain(driver_chain):
    """Final-stage nfet and pfet widths in um, the taper of the pump's phase chains, and the
    clkb inverter's size against a chain's first stage."""
    if not isinstance(driver_chain, (tuple, list)) or len(driver_chain) != 4:
        raise ChainError(f"driver_chain = {driver_chain!r} must be a group of four "
                         "(nfet_w_um, pfet_w_um, taper, clkb_scale)")
    labels = ("driver chain nfet width", "driver chain pfet width", "driver chain taper",
              "driver chain clkb scale")
    for label, value in zip(labels, driver_chain):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ChainError(f"{label} = {value!r} must be a positive number")
    if not driver_chain[2] > 1:
        raise ChainError(f"driver chain taper = {driver_chain[2]!r} must be above 1")
    return tuple(float(value) for value in driver_chain)


def fingered_line(name, drain, gate, source, bulk, model, width, length, fingers):
    """A kit fet in fingers, its junctions and squares as the pump's xschem netlist gives them."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={number(width)} "
            f"l={number(length)} nf={fingers} ad={number(drains * finger * DIFFUSION)} "
            f"as={number(sources * finger * DIFFUSION)} "
            f"pd={number(2 * drains * (finger + DIFFUSION))} "
            f"ps={number(2 * sources * (finger + DIFFUSION))} nrd={number(DIFFUSION / width)} "
            f"nrs={number(DIFFUSION / width)} sa=0 sb=0 sd=0")


def driver_chain_devices(driver_chain):
    """The pump's clock inverter and phase chains as (name, drain, gate, source, bulk, model,
    width, length, fingers), on the deck's nets.

    The topology follows latvolt.pump.build: clkb from an inverter clkb_scale
    times the first stage, PHI1 following CLK and PHI2 its complement, with no
    non-overlap gate. The final stages sit on their own 0 V sense sources.
    """
    nfet_w, pfet_w, taper, clkb_scale = check_driver_chain(driver_chain)
    widths = pump.driver_widths(nfet_w, pfet_w, taper)
    count = len(widths)
    devices = []

    def add(name, node_in, node_out, stage_widths, supply="vdrv", ground="0"):
        for device in pump.inverter(name, node_in, node_out, *stage_widths):
            rail = supply if device.model == pump.PFET else ground
            devices.append((f"X{device.name}", device.pins["D"], device.pins["G"], rail, rail,
                            f"{pump.KIT}__{device.model}", device.w, device.l, device.nf))

    # Inverted clock for the second chain
    add("CLKB", "clk", "clkb", [round(clkb_scale * width, 3) for width in widths[0]])

    # Phase chains, their final stages on the sense sources
    inputs = {"phi1": "clkb" if count % 2 else "clk", "phi2": "clk" if count % 2 else "clkb"}
    for phase, start in inputs.items():
        nodes = [start] + [f"{phase}_{index}" for index in range(1, count)] + [phase]
        for index, stage_widths in enumerate(widths, start=1):
            final = index == count
            add(f"{phase.upper()}_{index}", nodes[index - 1], nodes[index], stage_widths,
                f"up_{phase}" if final else "vdrv", f"down_{phase}" if final else "0")
    return devices


def driver_chain_lines(vin, fclk, edge, driver_chain):
    """VIN, the drivers' sense source on it, the ideal CLK and the pump's driver chains.

    The drivers take their supply from VIN through the 0 V source Vdrv, so
    VIN's power holds theirs and i(vdrv) reads it apart.
    """
    devices = driver_chain_devices(driver_chain)
    nfet_w, pfet_w, taper, clkb_scale = check_driver_chain(driver_chain)
    period = 1 / fclk
    timing = f"0 {number(edge)} {number(edge)} {number(period / 2 - edge)} {number(period)}"
    lines = ["* supply, the drivers' sense source and the ideal clock",
             f"Vin vin 0 {number(vin)}", "Vdrv vin vdrv 0",
             f"Vclk clk 0 pulse(0 {number(vin)} {timing})"]
    for phase in ("phi1", "phi2"):
        lines.append(f"Vup_{phase} vdrv up_{phase} 0")
        lines.append(f"Vdown_{phase} down_{phase} 0 0")
    lines.append(f"* pump driver chains, final stage nfet {number(nfet_w)}/{number(DRIVER_NFET_L)}, "
                 f"pfet {number(pfet_w)}/{number(DRIVER_PFET_L)}, taper {number(taper)}, "
                 f"clkb {number(clkb_scale)} times the first stage")
    lines += [fingered_line(*device) for device in devices]
    return lines


def load_lines(load_current=None, load_resistance=None):
    """Fading current load or resistor on VOUT, behind a sense source."""
    if (load_current is None) == (load_resistance is None):
        raise ChainError("give exactly one of load_current and load_resistance")
    lines = ["* load", "Vload vout load 0"]
    if load_current is not None:
        if isinstance(load_current, bool) or not isinstance(load_current, (int, float)) \
                or load_current < 0:
            raise ChainError(f"load_current = {load_current!r} must be 0 or more")
        lines.append(f"Bload load 0 i = {{{number(load_current)}*min(1, max(0, "
                     f"v(vout)/{number(LOAD_FADE_V)}))}}")
    else:
        if isinstance(load_resistance, bool) or not isinstance(load_resistance, (int, float)) \
                or not load_resistance > 0:
            raise ChainError(f"load_resistance = {load_resistance!r} must be a positive number")
        lines.append(f"Rload load 0 {number(load_resistance)}")
    return lines


def measure_lines(fclk, run_length, phase_resistance, nodes, driver=None, driver_chain=None,
                  peaks=False):
    """Powers and VOUT over the last 10 us, phase extremes over the last period, node means.

    nodes is a list of (figure prefix, vector) pairs. With peaks, every node
    and VOUT also get their maximum over the last 10 us. With a driver, the phase
    sources' powers give way to the driver supply's and the input pulses', and
    each phase is also read at the end of its high and its low half. With a
    driver chain, they give way to CLK's power and the drivers' share of VIN's.
    """
    period = 1 / fclk
    window = f"from={number(run_length - AVERAGE_SPAN)} to={number(run_length)}"
    last = f"from={number(run_length - period)} to={number(run_length)}"
    lines = ["* figures",
             f".meas tran pvin_w avg par('-v(vin)*i(vin)') {window}"]
    if driver_chain is not None:
        lines.append(f".meas tran pclk_w avg par('-v(clk)*i(vclk)') {window}")
        lines.append(f".meas tran pdriver_w avg par('v(vin)*i(vdrv)') {window}")
    elif driver is None:
        for phase in ("phi1", "phi2"):
            source = phase_source_node(phase, phase_resistance)
            lines.append(f".meas tran p{phase}_w avg par('-v({source})*i(v{phase})') {window}")
    else:
        lines.append(f".meas tran pdrv_w avg par('-v(vdrv)*i(vdrv)') {window}")
        for phase in ("phi1", "phi2"):
            lines.append(f".meas tran p{phase}_in_w avg "
                         f"par('-v({phase}_in)*i(v{phase}_in)') {window}")
    lines.append(f".meas tran pload_w avg par('v(vout)*i(vload)') {window}")
    lines.append(f".meas tran vout_mean_v avg v(vout) {window}")
    for phase in ("phi1", "phi2"):
        lines.append(f".meas tran {phase}_min_v min v({phase}) {last}")
        lines.append(f".meas tran {phase}_max_v max v({phase}) {last}")
    if driver is not None:
        # Read each phase at the input edges that end its halves, PHI1 high in
        # the first half of each period. ngspice refuses a find at the run's
        # last time point, so the low half read is the one ending a period early.
        # A driver chain's delay moves its halves off the CLK edges, so it gets
        # no such reads.
        middle, start = number(run_length - period / 2), number(run_length - period)
        for phase, high, low in (("phi1", middle, start), ("phi2", start, middle)):
            lines.append(f".meas tran {phase}_high_end_v find v({phase}) at={high}")
            lines.append(f".meas tran {phase}_low_end_v find v({phase}) at={low}")
    for prefix, vector in nodes:
        lines.append(f".meas tran {prefix}_mean_v avg v({vector}) {window}")
    if peaks:
        for prefix, vector in nodes + [("vout", "vout")]:
            lines.append(f".meas tran {prefix}_peak_v max v({vector}) {window}")
    return lines


def control_lines(fclk, run_length, vectors=VECTORS):
    """Transient with a print step of half a period, and the waveform file."""
    return [".control",
            "set num_threads=1",
            f"tran {number(0.5 / fclk)} {number(run_length)}",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=15",
            f"wrdata {WAVEFORM} {' '.join(vectors)}",
            ".endc"]


def assemble(title, section, temp, body, nodes, vin, fclk, edge, phase_resistance,
             load_current, load_resistance, run_length, driver=None, driver_chain=None,
             peaks=False):
    """Whole deck around a chain body: kit, phases, load, figures and control."""
    check_timing(vin, fclk, edge, phase_resistance, run_length)
    lines = [f"* {title}", ""]
    lines += library_lines(section, temp) + [""]
    vectors = VECTORS if driver is None else DRIVER_VECTORS
    if driver_chain is not None:
        if driver is not None:
            raise ChainError("give the phases a driver or a driver_chain, not both")
        if phase_resistance > 0:
            raise ChainError("give the phases a driver_chain or a phase_resistance, not both")
        lines += driver_chain_lines(vin, fclk, edge, driver_chain) + [""]
        vectors = CHAIN_VECTORS
    elif driver is None:
        lines += phase_lines(vin, fclk, edge, phase_resistance) + [""]
    else:
        if phase_resistance > 0:
            raise ChainError("give the phases a driver or a phase_resistance, not both")
        lines += driver_lines(vin, fclk, edge, driver) + [""]
    lines += body + [""]
    lines += load_lines(load_current, load_resistance) + [""]
    lines += measure_lines(fclk, run_length, phase_resistance, nodes, driver, driver_chain,
                           peaks) + [""]
    lines += control_lines(fclk, run_length, vectors)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def capacitor_lines(label, top, bottom, c_pf):
    try:
        count, side, _, _ = units(c_pf)
    except kit.LayoutError as error:
        raise ChainError(f"capacitor {label}: {error}") from None
    return [f"X{label}_{index} {top} {bottom} {MIM} w={side:g} l={side:g}"
            for index in range(1, count + 1)]


def check_natives(stages, device, natives, native_w, native_l, pwell_junction):
    """Refuse a native count, a native size or a lower device that the deck can't draw."""
    count = stages + 1
    if isinstance(natives, bool) or not isinstance(natives, int) or not 0 <= natives <= count:
        raise ChainError(f"natives = {natives!r} must be a whole number from 0 to {count}, "
                         f"the diodes of {stages} stages")
    for label, value in (("native_w", native_w), ("native_l", native_l)):
        if value is None and natives == 0:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ChainError(f"{label} = {value!r} must be a positive number "
                             f"for {natives} native diodes")
    if natives > 0 and device != LVT:
        raise ChainError(f"the diodes below the native ones must be {LVT}, not {device}")
    if natives == count and pwell_junction:
        raise ChainError(f"pwell_junction {pwell_junction!r} needs an {LVT} diode, "
                         f"and all {count} diodes are native")


def native_peaks(stages, natives):
    """Peak figures of the pumped nodes that the top natives diodes touch, VOUT last."""
    nodes = ["vin"] + [f"n{k}" for k in range(1, stages + 1)] + ["vout"]
    touched = nodes[max(1, stages + 1 - natives):] if natives > 0 else []
    return [f"{node}_peak_v" for node in touched]


def deck(stages, device="nfet_01v8_lvt", diode_w=30.0, diode_l=0.5, c_stage_pf=4.0,
         c_out_pf=10.0, section="tt", temp=27, vin=0.6, fclk=10e6, edge=1e-9,
         phase_resistance=0.0, load_current=None, load_resistance=None,
         run_length=150e-6, pwell_junction=None, driver=None, driver_chain=None,
         natives=0, native_w=None, native_l=None, peaks=False):
    """Text of an ngspice deck of an N-stage Dickson chain.

    The phases are ideal pulses, or with driver = (nfet_w_um, pfet_w_um) each
    is the output of one inverter on its own supply Vdrv. With driver_chain =
    (nfet_w_um, pfet_w_um, taper, clkb_scale) they come from the pump's own
    tapered driver chains, fed from VIN, behind an ideal CLK.

    The top natives diodes, the output diode counted, are nfet_03v3_nvt at
    native_w/native_l um with the body on VSS, above lvt diodes. Such a deck
    measures the peak of every pumped node and VOUT, as peaks=True does for
    any other; native_peaks names the figures the native diodes touch.
    """
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ChainError(f"stages = {stages!r} must be a whole number of 1 or more")
    if device not in DEVICES:
        raise ChainError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if pwell_junction not in JUNCTIONS:
        raise ChainError(f"pwell_junction {pwell_junction!r} is not one of "
                         f"{', '.join(str(junction) for junction in JUNCTIONS)}")
    if pwell_junction and device != "nfet_01v8_lvt":
        raise ChainError(f"the p-well junction belongs to the isolated nfet_01v8_lvt, not {device}")
    for label, value in (("diode_w", diode_w), ("diode_l", diode_l),
                         ("c_stage_pf", c_stage_pf), ("c_out_pf", c_out_pf)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ChainError(f"{label} = {value!r} must be a positive number")
    if driver is not None:
        check_driver(driver)
    if driver_chain is not None:
        check_driver_chain(driver_chain)
    check_natives(stages, device, natives, native_w, native_l, pwell_junction)
    if not isinstance(peaks, bool):
        raise ChainError(f"peaks = {peaks!r} must be True or False")

    nodes = ["vin"] + [f"n{k}" for k in range(1, stages + 1)] + ["vout"]
    lower = stages + 1 - natives
    well_area = (diode_l + PWELL_GROWTH_L) * (diode_w + PWELL_GROWTH_W)
    well_perimeter = 2 * (diode_l + diode_w + PWELL_GROWTH_L + PWELL_GROWTH_W)

    # Diodes, body on the anode or on VSS
    body = ["* diodes"]
    for k in range(stages + 1):
        anode, cathode = nodes[k], nodes[k + 1]
        model, width, length = (device, diode_w, diode_l) if k < lower else \
            (NATIVE, native_w, native_l)
        bulk = anode if model == LVT else "0"
        body.append(device_line(f"XD{k}", anode, anode, cathode, bulk, f"sky130_fd_pr__{model}",
                                width, length))

    # Isolated p-well to deep n-well under the lvt diodes, the deep n-well tied to VOUT
    if pwell_junction:
        model = PW2DN
        if pwell_junction == "kit_split":
            body += junction_split_lines()
            model = PW2DN_SPLIT
        body.append("* p-well junctions")
        for k in range(lower):
            body.append(f"XJ{k} {nodes[k]} vout {model} area={number(well_area)} "
                        f"perim={number(well_perimeter)}")

    # Stage capacitors, odd stages on PHI1, with their bottom plates to VSS
    body.append("* stage capacitors")
    bottom_plate = BOTTOM_PLATE * c_stage_pf * 1e-12
    for k in range(1, stages + 1):
        phase = "phi1" if k % 2 else "phi2"
        body += capacitor_lines(f"C{k}", nodes[k], phase, c_stage_pf)
        body.append(f"CB{k} {phase} 0 {number(bottom_plate)}")

    body.append("* output capacitor")
    body += capacitor_lines("COUT", "vout", "0", c_out_pf)

    load_lines(load_current, load_resistance)
    if load_current is not None:
        load = f"{number(load_current * 1e6)} uA"
    else:
        load = f"{number(load_resistance / 1e3)} kOhm"
    diodes = f"{device} {number(diode_w)}/{number(diode_l)}"
    native = f"{NATIVE} {number(native_w or 0)}/{number(native_l or 0)}"
    if natives == stages + 1:
        diodes = f"all {natives} diodes native {native}"
    elif natives > 0:
        diodes += f" with the top {natives} diodes native {native}"
    title = (f"Dickson chain, {stages} stages of {number(c_stage_pf)} pF, {diodes}, "
             f"{section} {number(temp)} C, {number(fclk / 1e6)} MHz, {load}")
    if driver is not None:
        title += f", inverter phases {number(driver[0])}/{number(driver[1])} um"
    if driver_chain is not None:
        title += (f", pump driver chains {number(driver_chain[0])}/{number(driver_chain[1])} um "
                  f"tapered by {number(driver_chain[2])}, clkb {number(driver_chain[3])} times "
                  "the first stage")
    return assemble(title, section, temp, body,
                    [(f"n{k}", f"n{k}") for k in range(1, stages + 1)],
                    vin, fclk, edge, phase_resistance, load_current, load_resistance,
                    run_length, driver, driver_chain, peaks or natives > 0)


def expected_figures(text):
    return re.findall(r"^\.meas\s+tran\s+(\w+)", text, flags=re.M | re.I)


def run_settings(text):
    """Run length and waveform vectors as the deck gives them."""
    tran = re.search(r"^tran\s+\S+\s+(\S+)\s*$", text, flags=re.M)
    written = re.search(r"^wrdata\s+(\S+)\s+(.+?)\s*$", text, flags=re.M)
    if not tran or not written:
        raise ChainError("deck has no tran or no wrdata line in its control section")
    return float(tran.group(1)), written.group(1), ["time"] + written.group(2).split()


def log_figures(log):
    figures = {}
    for line in log.splitlines():
        found = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if found and found.group(1) not in figures:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures


def log_warnings(log):
    """Distinct warning lines, less the kit's model notice on IKR."""
    seen = []
    for line in log.splitlines():
        text = line.strip()
        if re.search(r"warning|timestep too small|trouble with", text, flags=re.I) \
                and "IKR too small" not in text and text not in seen:
            seen.append(text)
    return seen


def input_power(figures):
    """Power into the deck: VIN and both phase sources, VIN with the driver supply and the
    inverters' input pulses, or VIN and CLK, whose VIN already feeds the driver chains."""
    if "pclk_w" in figures:
        return figures["pvin_w"] + figures["pclk_w"]
    if "pdrv_w" in figures:
        return (figures["pvin_w"] + figures["pdrv_w"] + figures["pphi1_in_w"]
                + figures["pphi2_in_w"])
    return figures["pvin_w"] + figures["pphi1_w"] + figures["pphi2_w"]


def run(deck_text, folder):
    """Run ngspice -b on a deck in its own folder and return its figures."""
    folder = Path(folder)
    name = folder.name
    expected = expected_figures(deck_text)
    run_length, waveform_name, columns = run_settings(deck_text)
    if "v(vout)" not in columns:
        raise ChainError(f"{name}: the waveform file holds no v(vout)")

    # Fresh folder contents with the kit's ngspice start-up file
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    waveform_path = folder / waveform_name
    for stale in (log_path, waveform_path):
        stale.unlink(missing_ok=True)
    deck_path.write_text(deck_text)
    shutil.copy(library_file("ngspice", "spinit"), folder / ".spiceinit")

    # Run one ngspice and take its own CPU time
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    text = log_path.read_text(errors="replace")
    if code != 0:
        tail = "\n  ".join(text.splitlines()[-8:])
        raise ChainError(f"{name}: ngspice exit {code}, log {log_path}:\n  {tail}")

    # ngspice ends a failed transient with exit 0 and prints its measures anyway
    for line in text.splitlines():
        if re.search(r"timestep too small|simulation\(s\) aborted|^\s*error", line, flags=re.I):
            raise ChainError(f"{name}: {line.strip()} (log {log_path})")

    # Every measure printed as a number
    figures = log_figures(text)
    missing = [figure for figure in expected if figure.lower() not in figures]
    if missing:
        raise ChainError(f"{name}: ngspice printed no {', '.join(missing)} (log {log_path})")
    figures = {figure: figures[figure.lower()] for figure in expected}

    # Start-up figures from the waveform
    try:
        vectors = waveform.read_wrdata(waveform_path, columns)
        startup = waveform.startup_figures(vectors[0], vectors[columns.index("v(vout)")],
                                           run_length)
    except waveform.WaveformError as error:
        raise ChainError(f"{name}: {error}") from None
    if abs(startup["vout_v"] - figures["vout_mean_v"]) > MEAN_AGREEMENT_V:
        raise ChainError(f"{name}: waveform mean {startup['vout_v']:.6g} V and ngspice's "
                         f"{figures['vout_mean_v']:.6g} V disagree")
    figures.update(startup)

    # Efficiency over the input power
    power_in = input_power(figures)
    if not power_in > 0:
        raise ChainError(f"{name}: input power {power_in:.4g} W is not positive")
    figures["efficiency_pct"] = 100 * figures["pload_w"] / power_in
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["warnings"] = log_warnings(text)
    return figures


def run_cases(decks, build, jobs):
    """Run named decks, at most jobs at once, each in its own folder under build.

    Returns the figures of the runs that finished and the errors of the rest.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise ChainError(f"jobs = {jobs!r} must be 1 to {MAX_JOBS}")
    results, errors = {}, {}
    printing = threading.Lock()

    def one(name):
        try:
            figures = run(decks[name], Path(build) / name)
        except ChainError as error:
            errors[name] = str(error)
            with printing:
                print(f"  failed: {error}", flush=True)
            return
        results[name] = figures
        note = "" if figures["settled_reason"] is None else ", not settled"
        lines = [f"  {name}: VOUT {figures['vout_v']:.3f} V, {figures['cpu_s']:.1f} CPU s{note}"]
        lines += [f"    ngspice: {warning}" for warning in figures["warnings"]]
        with printing:
            print("\n".join(lines), flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, decks))
    return results, errors


def csv_value(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    if isinstance(value, (list, tuple)):
        return "; ".join(str(item) for item in value)
    return str(value)


def read_runs(path, count, script):
    """Rows of a study's results file, refused when missing or not the expected count."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"no {path}; run {script} first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != count:
        raise ChainError(f"{path} has {len(rows)} runs, expected {count}")
    return rows


def write_table(path, header, columns, rows):
    """Write a generated table: its comment line, then the rows with floats to 4 digits."""
    with open(path, "w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def write_results(path, columns, rows, order):
    """Write rows keyed by case name to a CSV, keeping the rows of cases not rerun."""
    path = Path(path)
    merged = {}
    if path.exists():
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != columns:
                raise ChainError(f"{path}: columns differ from this script's, so it is not merged")
            for row in reader:
                merged[row["case"]] = row
    for name, row in rows.items():
        merged[name] = {column: csv_value(row.get(column)) for column in columns}
    unknown = sorted(set(merged) - set(order))
    if unknown:
        raise ChainError(f"{path}: holds cases this script does not know: {', '.join(unknown)}")

    # Write beside the file, then move it into place
    partial = path.with_suffix(".csv.partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for name in order:
            if name in merged:
                writer.writerow(merged[name])
    os.replace(partial, path)
    return [merged[name] for name in order if name in merged]
