"""Charge sharing between the phases"""

import importlib.util
from pathlib import Path

from latvolt import pump
from latvolt.pump import NFET, PFET, Device, fingers

ROOT = Path(__file__).resolve().parents[2]

# Smallest drawn width, and the pfet's width against the nfet's in the drawn
# pre-drivers, kept so that the split paths' edges look like the drawn chain's
WIDTH_MIN = 0.42
PFET_RATIO = 0.3723

# Each path's name, phase and final device
PATHS = (("p1", "PHI1", "pfet"), ("n1", "PHI1", "nfet"), ("p2", "PHI2", "pfet"),
         ("n2", "PHI2", "nfet"))

# Share of a skewed stage's input area in the device that drives its fast edge
SKEW = 0.6

# Prefixes of the devices that the drawn pump has no counterpart of
GENERATOR = ("NTAP", "PTAP", "NSW", "PSW")


def load_picks():
    spec = importlib.util.spec_from_file_location("native_picks_share",
                                                  ROOT / "studies/native_picks/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fet(name, model, drain, gate, source, width):
    body = "VSS" if model == NFET else "VIN"
    length = pump.DRIVER_NFET_L if model == NFET else pump.DRIVER_PFET_L
    width = round(max(width, WIDTH_MIN), 3)
    return Device(name, model, {"D": drain, "G": gate, "S": source, "B": body}, width, length,
                  fingers(width))


def inverter(name, node_in, node_out, nfet_w, pfet_w):
    return [fet(f"N{name}", NFET, node_out, node_in, "VSS", nfet_w),
            fet(f"P{name}", PFET, node_out, node_in, "VIN", pfet_w)]


def nand(name, first, second, node_out, nfet_w, pfet_w):
    middle = f"{node_out}_mid"
    return [fet(f"N{name}A", NFET, node_out, first, middle, nfet_w),
            fet(f"N{name}B", NFET, middle, second, "VSS", nfet_w),
            fet(f"P{name}A", PFET, node_out, first, "VIN", pfet_w),
            fet(f"P{name}B", PFET, node_out, second, "VIN", pfet_w)]


def nor(name, first, second, node_out, nfet_w, pfet_w):
    middle = f"{node_out}_mid"
    return [fet(f"N{name}A", NFET, node_out, first, "VSS", nfet_w),
            fet(f"N{name}B", NFET, node_out, second, "VSS", nfet_w),
            fet(f"P{name}A", PFET, middle, first, "VIN", pfet_w),
            fet(f"P{name}B", PFET, node_out, second, middle, pfet_w)]


def skewed(nfet_w, rising):
    """Inverter widths of the same input area as a drawn stage, skewed toward one edge.

    A stage whose output rises as its final device turns off puts SKEW of its
    input area into its pfet, and one whose output falls puts SKEW into its
    nfet, so each final device turns off fast and on slowly.
    """
    area = nfet_w * pump.DRIVER_NFET_L + PFET_RATIO * nfet_w * pump.DRIVER_PFET_L
    share = SKEW if rising else 1 - SKEW
    return (max((1 - share) * area / pump.DRIVER_NFET_L, WIDTH_MIN),
            max(share * area / pump.DRIVER_PFET_L, WIDTH_MIN))


def path_widths(drawn):
    """Head gate and inverter nfet widths of one split path, from the drawn pre-drivers.

    Each path drives one final device, so it takes half the drawn pre-driver
    widths. The path needs an even number of inverters after its head, so with
    an odd count of pre-drivers the first one becomes the head.
    """
    halves = [width / 2 for width in drawn]
    if len(halves) % 2:
        return halves[0], halves[1:]
    return max(halves[0] / 3, WIDTH_MIN), halves


def share_edit(settings):
    """An edit of the drawn pump: split gate drives with a dead time, a tap line and the switch."""

    def edit(chip_pump):
        design, drivers = chip_pump.design, chip_pump.drivers
        drawn = pump.driver_widths(design["driver_nfet_w_um"], design["driver_pfet_w_um"],
                                   drivers.taper, drivers.stages)
        final_n, final_p = drawn[-1][0], round(drivers.final_pfet_scale * drawn[-1][1], 3)
        head_w, widths = path_widths([nfet_w for nfet_w, _ in drawn[:-1]])
        kept = [device for device in chip_pump.devices
                if not device.name.startswith(("NCLKB", "PCLKB", "NPHI", "PPHI"))]

        # Inverted clock and the tap line behind it
        devices = inverter("CLKB", "CLK", "clkb", settings["clkb_w"],
                           PFET_RATIO * settings["clkb_w"])
        turn_on, first, last = settings["on"], settings["share_on"], settings["share_off"]
        line = ["clkb"]
        for index in range(1, max(turn_on + 1, last + 2) + 1):
            line.append(f"tap_{index}")
            width = max(head_w, settings["tap_w"]) if index >= turn_on else settings["tap_w"]
            devices += inverter(f"TAP_{index}", line[-2], line[-1], width, 2 * width)

        # Heads: each final device turns off at the clock edge and on at the late taps
        late, late_b = line[turn_on], line[turn_on + 1]
        heads = {"p1": (nand, "CLK", late_b), "n1": (nor, "CLK", late_b),
                 "p2": (nand, "clkb", late), "n2": (nor, "clkb", late)}
        stages, gates = {"PHI1": [], "PHI2": []}, {}
        for key, phase, kind in PATHS:
            maker, early, delayed = heads[key]
            node = f"head_{key}"
            if maker is nand:
                _, pfet_w = skewed(head_w, True)
                devices += nand(f"HEAD_{key.upper()}", early, delayed, node, head_w, pfet_w)
            else:
                devices += nor(f"HEAD_{key.upper()}", early, delayed, node, head_w, WIDTH_MIN)

            # Inverters whose output rises as the device turns off: odd ones after a NOR
            for index, width in enumerate(widths, start=1):
                out = f"g{key}_{index}"
                rising = (index % 2 == 1) == (maker is nor)
                devices += inverter(f"G{key.upper()}_{index}", node, out, *skewed(width, rising))
                node = out
                stages[phase].append(out)
            gates[key] = node

            # Final device on its own gate
            if kind == "pfet":
                devices.append(Device(f"P{phase}_F", drivers.final_pfet,
                                      {"D": phase, "G": node, "S": "VIN", "B": "VIN"},
                                      final_p, drivers.final_pfet_l_um, fingers(final_p)))
            else:
                devices.append(fet(f"N{phase}_F", NFET, phase, node, "VSS", final_n))
        for phase in stages:
            stages[phase].append(phase)

        # Share window after each clkb edge, each as long and one tap apart
        width = settings["tap_w"]
        devices += nand("SW_R", line[first], line[last + 1], "sw_rise", 2 * width, 2 * width)
        devices += nand("SW_F", line[first + 1], line[last + 2], "sw_fall", 2 * width,
                        2 * width)
        devices += nand("SW_X", "sw_rise", "sw_fall", "sw_x", 2 * width, 2 * width)

        devices += inverter("SW_P", "sw_x", "share_p", *skewed(settings["buffer_w"], True))
        devices += inverter("SW_N", "share_p", "share_n", *skewed(settings["buffer_w"], False))

        # Transmission gate between the phases
        devices.append(fet("NSHARE", NFET, "PHI1", "share_n", "PHI2", settings["switch_n"]))
        devices.append(fet("PSHARE", PFET, "PHI1", "share_p", "PHI2", settings["switch_p"]))

        chip_pump.devices = devices + kept
        chip_pump.stages = stages
        return chip_pump

    return edit


def generator_devices(chip_pump):
    """Names of the devices that the drawn pump has no counterpart of."""
    return [device.name for device in chip_pump.devices if device.name.startswith(GENERATOR)]


def share_power_deck(chip_pump, natives):
    """The standard power bench with the generator's draw and the switch's charge added."""
    picks = load_picks()
    text = picks.power_deck(chip_pump, natives)
    pfets = [device for device in chip_pump.devices
             if device.name in generator_devices(chip_pump) and device.pins["S"] == "VIN"]
    vectors = [f"@m.xdut.x{device.name.lower()}.msky130_fd_pr__{device.model}[id]"
               for device in pfets]
    switch = [f"@m.xdut.x{name.lower()}.msky130_fd_pr__{model}[id]"
              for name, model in (("NSHARE", NFET), ("PSHARE", PFET))]
    saves = "".join(f".save {vector}\n" for vector in vectors + switch)
    lines = ["* Generator's draw from VIN and the charge through the share switch",
             "let generator = 0*drive"]
    lines += [f"let generator = generator + abs({vector})" for vector in vectors]
    lines += [f"let through = abs({switch[0]} + {switch[1]})",
              "meas tran generator_a avg generator from=$&end_start to=$&stop",
              "meas tran through_a avg through from=$&end_start to=$&stop",
              "let generator_uw = 1e6*supply*generator_a",
              "let share_uw = 1e6*supply*through_a",
              "print generator_uw share_uw"]
    if text.count("\n.save v(vin)\n") != 1 or text.count("\n.endc\n") != 1:
        raise pump.PumpError("the native picks power bench changed its shape")
    text = text.replace("\n.save v(vin)\n", f"\n{saves}.save v(vin)\n")
    return text.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def share_power_figures(chip_pump, natives):
    return load_picks().power_figures(chip_pump, natives) + ("generator_uw", "share_uw")


BASE = {"clkb_w": 2.0, "tap_w": 1.0, "on": 14, "share_on": 10, "share_off": 12,
        "buffer_w": 1.0, "switch_n": 4.0, "switch_p": 4.0}

TRIALS = {
    "share_tg4": {"attempt": 3,
                  "what": "split final-stage gate drives with a dead time from a tap line, "
                          "and a 4 um lvt transmission gate between PHI1 and PHI2 inside it",
                  "drivers": {}, "edit": share_edit(BASE)},
}

for entry in TRIALS.values():
    entry.update({"power_deck": share_power_deck, "power_figures": share_power_figures})
