"""Chip spec file reader."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "M": 1e6, "G": 1e9}

# Base unit of each dimension, and its power for the prefix
UNITS = {"voltage": ("V", 1), "current": ("A", 1), "frequency": ("Hz", 1),
         "capacitance": ("F", 1), "time": ("s", 1), "length": ("m", 1),
         "area": ("m2", 2), "percent": ("%", 0)}

# Lengths the device tables hold, and the widths inside their widest bins
LENGTHS_UM = {"nfet_01v8_lvt": (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0),
              "nfet_03v3_nvt": (0.5, 0.6, 0.9)}
WIDTHS_UM = {"nfet_01v8_lvt": (7.0, 100.0), "nfet_03v3_nvt": (4.0, 100.0)}
STAGES = (1, 32)

# Driver final-stage widths that the on-resistance table can stand for
DRIVER_WIDTHS_UM = (1.0, 5000.0)

# Rows the locked tables hold, with the dimension of their limit
ROW_DIMENSIONS = {"V": "voltage", "mV": "voltage", "%": "percent", "us": "time",
                  "um2": "area", "nA": "current"}

TOP_KEYS = {"chip", "limits", "margin", "operating", "limit", "devices", "search"}

# Keys that may be left out
OPTIONAL_KEYS = {"unmet", "clamp"}

# The chips of this order and their locked tables
CHIP_TABLES = {"tag_2ua": "signoff/pump_2ua.limits.toml",
               "tag_1ua": "signoff/pump_1ua.limits.toml"}

# Rows that the search can make as good as it can where no size meets them
UNMET_ROWS = ("vout", "efficiency", "ripple")

# Least capacitance pump_cap can draw, one unit of 2 um
LEAST_CAP_PF = 2.0 * (2.0 + 0.15) ** 2 / 1000

# Least margin, ten times the search's tolerance on a target
LEAST_MARGIN = 0.01
OPERATING_KEYS = {"vin": "voltage", "fclk": "frequency", "load": "current",
                  "c_out": "capacitance"}
DEVICE_KEYS = {"w", "l"}
SEARCH_KEYS = {"stages", "c_stage", "driver_nfet_w", "driver_pfet_w"}

# Output clamp: devices and lengths that the clamp table holds, the widths of
# their model bins and of the finger bin the table was taken in, and the stack
# counts the pump writer draws
CLAMP_KEYS = {"device", "stack", "w", "l"}
CLAMP_LENGTHS_UM = {"pfet_01v8_hvt": (3.0,)}
CLAMP_WIDTHS_UM = (0.42, 1010.0)
CLAMP_FINGERS_UM = (3.0, 5.0)
CLAMP_STACKS = (2, 8)


class SpecError(Exception):
    """A spec file that can't be used."""


@dataclass(frozen=True)
class Limit:
    name: str
    sense: str
    value: float
    unit: str
    stretch: bool
    samples: int


@dataclass(frozen=True)
class Spec:
    path: Path
    chip: str
    limits_path: Path
    vin_v: float
    fclk_hz: tuple
    load_a: float
    c_out_pf: float
    margin: float
    limits: dict
    devices: dict
    stages: tuple
    c_stage_pf: tuple
    driver_nfet_w_um: tuple
    driver_pfet_w_um: tuple
    corners: tuple
    unmet: str | None = None
    clamp: dict | None = None

    @property
    def fclk_free(self):
        return self.fclk_hz[0] != self.fclk_hz[1]

    def binding(self):
        """Rows that gate the design, stretch rows left out."""
        return {name: limit for name, limit in self.limits.items() if not limit.stretch}


QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z%]*\d?)\s*$")


def quantity(text, dimension, where):
    """Value in SI units (percent stays percent) of a string such as '0.6 V'."""
    base, power = UNITS[dimension]
    if isinstance(text, bool) or not isinstance(text, str):
        raise SpecError(f"{where} must be a string with its unit such as '1 {base}', "
                        f"not {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise SpecError(f"{where} = {text!r} is not a number with a unit")
    number, unit = float(match.group(1)), match.group(2)
    if not unit:
        raise SpecError(f"{where} = {text!r} has no unit, it takes {base}")
    if not unit.endswith(base) or unit[:-len(base)] not in PREFIXES \
            or (power == 0 and unit != base):
        raise SpecError(f"{where} = {text!r}: unit {unit} is not a unit of {dimension} "
                        f"({base})")
    if not math.isfinite(number):
        raise SpecError(f"{where} = {text!r} is not finite")
    return number * PREFIXES[unit[:-len(base)]] ** power


def positive(text, dimension, where):
    value = quantity(text, dimension, where)
    if not value > 0:
        raise SpecError(f"{where} = {text!r} must be more than zero")
    return value


def span(value, dimension, where, scale):
    """A [low, high] pair of positive quantities, in the given scale."""
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{where} must be a pair [low, high], not {value!r}")
    low, high = (positive(item, dimension, f"{where}[{index}]") / scale
                 for index, item in enumerate(value))
    if low > high:
        raise SpecError(f"{where}: low {value[0]!r} is above high {value[1]!r}")
    return low, high


def check_keys(table, allowed, where, path, optional=()):
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {where} must be a table")
    for key in table:
        if key not in allowed and key not in optional:
            raise SpecError(f"{path}: unknown key {where}.{key}" if where
                            else f"{path}: unknown key {key}")
    for key in sorted(allowed):
        if key not in table:
            raise SpecError(f"{path}: missing key {where}.{key}" if where
                            else f"{path}: missing key {key}")


def locked_table(path, where):
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{where}: locked table {path} does not exist") from None
    except IsADirectoryError:
        raise SpecError(f"{where}: locked table {path} is a folder") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{where}: locked table {path} is not readable TOML ({error})") from None
    rows = data.get("spec")
    corners = data.get("corner")
    if not isinstance(rows, list) or not isinstance(corners, list) or not rows or not corners:
        raise SpecError(f"{where}: locked table {path} has no [[spec]] or [[corner]] entries")
    return rows, corners


def read_limits(table, rows, path):
    """Each limit of the spec file, held equal to its locked row."""
    where = f"{path}: limit"
    if not isinstance(table, dict):
        raise SpecError(f"{where} must be a table")
    locked = {row["name"]: row for row in rows}
    for name in table:
        if name not in locked:
            raise SpecError(f"{path}: unknown key limit.{name}, the locked table has no such row")
    limits = {}
    for name, row in locked.items():
        if name not in table:
            raise SpecError(f"{path}: missing key limit.{name}")
        entry = table[name]
        key = f"limit.{name}"
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: {key} must be a table such as {{min = '1 V'}}")
        sense = "min" if "min" in row else "max"
        allowed = {sense, "stretch"}
        for item in entry:
            if item not in allowed:
                raise SpecError(f"{path}: unknown key {key}.{item}")
        if sense not in entry:
            raise SpecError(f"{path}: missing key {key}.{sense}")
        unit = row["unit"]
        dimension = ROW_DIMENSIONS.get(unit)
        if dimension is None:
            raise SpecError(f"{path}: the locked row {name} has the unit {unit}, "
                            f"which this reader can't convert")
        value = positive(entry[sense], dimension, f"{path}: {key}.{sense}")
        scale = quantity(f"1 {unit}", dimension, unit)
        value /= scale
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SpecError(f"{path}: {key}.stretch must be true or false")
        if not math.isclose(value, row[sense], rel_tol=1e-9):
            raise SpecError(f"{path}: {key}.{sense} = {entry[sense]!r} differs from the "
                            f"locked table's {row[sense]:g} {unit}")
        if stretch != bool(row.get("stretch", False)):
            raise SpecError(f"{path}: {key}.stretch = {str(stretch).lower()} differs from "
                            f"the locked table")
        limits[name] = Limit(name, sense, float(row[sense]), unit, stretch, int(row.get("samples", 0)))
    return limits


def read_devices(table, path):
    if not isinstance(table, dict) or not table:
        raise SpecError(f"{path}: devices must be a table of at least one device")
    devices = {}
    for device, entry in table.items():
        if device not in LENGTHS_UM:
            raise SpecError(f"{path}: unknown device devices.{device}; the tables hold "
                            f"{', '.join(LENGTHS_UM)}")
        where = f"devices.{device}"
        check_keys(entry, DEVICE_KEYS, where, path)
        width = span(entry["w"], "length", f"{path}: {where}.w", 1e-6)
        low, high = WIDTHS_UM[device]
        if width[0] < low - 1e-9 or width[1] > high + 1e-9:
            raise SpecError(f"{path}: {where}.w is outside the tables' {low:g} to {high:g} um")
        lengths = entry["l"]
        if not isinstance(lengths, list) or not lengths:
            raise SpecError(f"{path}: {where}.l must be a list of lengths")
        chosen = []
        for index, text in enumerate(lengths):
            value = positive(text, "length", f"{path}: {where}.l[{index}]") / 1e-6
            held = [length for length in LENGTHS_UM[device] if math.isclose(length, value)]
            if not held:
                raise SpecError(f"{path}: {where}.l[{index}] = {text!r} is not a tabulated "
                                f"length ({', '.join(f'{x:g}' for x in LENGTHS_UM[device])} um)")
            chosen.append(held[0])
        if len(set(chosen)) != len(chosen):
            raise SpecError(f"{path}: {where}.l names a length twice")
        devices[device] = {"w_um": width, "l_um": tuple(sorted(chosen))}
    return devices


def read_clamp(table, path):
    """The output clamp: a stack of diode-connected devices of the clamp table."""
    if not isinstance(table, dict):
        raise SpecError(f"{path}: clamp must be a table")
    check_keys(table, CLAMP_KEYS, "clamp", path)
    device = table["device"]
    if not isinstance(device, str) or device not in CLAMP_LENGTHS_UM:
        raise SpecError(f"{path}: clamp.device = {device!r} is not a device of the clamp "
                        f"table ({', '.join(CLAMP_LENGTHS_UM)})")
    stack = table["stack"]
    low, high = CLAMP_STACKS
    if isinstance(stack, bool) or not isinstance(stack, int) or not low <= stack <= high:
        raise SpecError(f"{path}: clamp.stack = {stack!r} must be a whole number from "
                        f"{low} to {high}")
    width = positive(table["w"], "length", f"{path}: clamp.w") / 1e-6
    if not CLAMP_WIDTHS_UM[0] <= width <= CLAMP_WIDTHS_UM[1]:
        raise SpecError(f"{path}: clamp.w is outside {CLAMP_WIDTHS_UM[0]:g} to "
                        f"{CLAMP_WIDTHS_UM[1]:g} um")
    # The table holds one finger's bin, and the pump draws fingers of at most 5 um
    from .pump import fingers
    finger = width / fingers(width)
    if not CLAMP_FINGERS_UM[0] <= finger <= CLAMP_FINGERS_UM[1]:
        raise SpecError(f"{path}: clamp.w is drawn as fingers of {finger:.3g} um, outside the "
                        f"{CLAMP_FINGERS_UM[0]:g} to {CLAMP_FINGERS_UM[1]:g} um that the clamp "
                        f"table holds")
    length = positive(table["l"], "length", f"{path}: clamp.l") / 1e-6
    held = [value for value in CLAMP_LENGTHS_UM[device] if math.isclose(value, length)]
    if not held:
        raise SpecError(f"{path}: clamp.l = {table['l']!r} is not a tabulated length of "
                        f"{device} ({', '.join(f'{x:g}' for x in CLAMP_LENGTHS_UM[device])} um)")
    return {"device": device, "stack": stack, "w_um": width, "l_um": held[0]}


def read_stages(value, path):
    where = f"{path}: search.stages"
    if not isinstance(value, list) or len(value) != 2 or any(
            isinstance(item, bool) or not isinstance(item, int) for item in value):
        raise SpecError(f"{where} must be a pair of whole numbers [low, high], not {value!r}")
    low, high = value
    if not STAGES[0] <= low <= high <= STAGES[1]:
        raise SpecError(f"{where} = {value} must rise within {STAGES[0]} to {STAGES[1]}")
    return low, high


def load(path):
    """Read and check a chip spec file against its chip's locked table."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not readable TOML ({error})") from None
    check_keys(data, TOP_KEYS, "", path, OPTIONAL_KEYS)

    chip = data["chip"]
    if not isinstance(chip, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", chip):
        raise SpecError(f"{path}: chip must be a lower-case name, not {chip!r}")
    if path.stem != chip:
        raise SpecError(f"{path}: chip = {chip!r} differs from the file's name")
    if not isinstance(data["limits"], str):
        raise SpecError(f"{path}: limits must name the chip's locked table")
    limits_path = Path(data["limits"])
    if not limits_path.is_absolute():
        limits_path = ROOT / limits_path
    if chip in CHIP_TABLES and limits_path.resolve() != (ROOT / CHIP_TABLES[chip]).resolve():
        raise SpecError(f"{path}: limits = {data['limits']!r} is not {chip}'s locked table "
                        f"{CHIP_TABLES[chip]}")
    rows, corners = locked_table(limits_path, f"{path}: limits")

    # Operating point, with the clock fixed or a range
    operating = data["operating"]
    check_keys(operating, set(OPERATING_KEYS), "operating", path)
    vin = positive(operating["vin"], "voltage", f"{path}: operating.vin")
    if isinstance(operating["fclk"], list):
        fclk = span(operating["fclk"], "frequency", f"{path}: operating.fclk", 1.0)
    else:
        value = positive(operating["fclk"], "frequency", f"{path}: operating.fclk")
        fclk = (value, value)
    load_a = positive(operating["load"], "current", f"{path}: operating.load")
    c_out = positive(operating["c_out"], "capacitance", f"{path}: operating.c_out") / 1e-12
    if c_out < LEAST_CAP_PF:
        raise SpecError(f"{path}: operating.c_out is under the {LEAST_CAP_PF * 1e3:.1f} fF "
                        f"that one capacitor unit holds")

    # The locked corners run at this VIN, load and clock
    for corner in corners:
        name = corner.get("name", "?")
        params = corner.get("params", {})
        checks = (("operating.vin", vin, corner.get("vdd")),
                  ("operating.load", load_a, params.get("iload")))
        for key, value, locked in checks:
            if locked is None or not math.isclose(value, locked, rel_tol=1e-9):
                raise SpecError(f"{path}: {key} differs from corner {name} of the locked "
                                f"table ({locked})")
        locked_clock = params.get("fclk")
        if locked_clock is None or not fclk[0] * (1 - 1e-9) <= locked_clock \
                <= fclk[1] * (1 + 1e-9):
            raise SpecError(f"{path}: operating.fclk does not hold corner {name}'s clock "
                            f"({locked_clock})")

    margin = positive(data["margin"], "percent", f"{path}: margin") / 100
    if margin < LEAST_MARGIN:
        raise SpecError(f"{path}: margin = {data['margin']!r} must be {100 * LEAST_MARGIN:g} % "
                        f"or more")
    if margin >= 0.5:
        raise SpecError(f"{path}: margin = {data['margin']!r} must be under 50 %")

    limits = read_limits(data["limit"], rows, path)
    devices = read_devices(data["devices"], path)
    search = data["search"]
    check_keys(search, SEARCH_KEYS, "search", path)
    stages = read_stages(search["stages"], path)
    c_stage = span(search["c_stage"], "capacitance", f"{path}: search.c_stage", 1e-12)
    if c_stage[0] < LEAST_CAP_PF:
        raise SpecError(f"{path}: search.c_stage starts under the {LEAST_CAP_PF * 1e3:.1f} fF "
                        f"that one capacitor unit holds")
    drivers = []
    for key in ("driver_nfet_w", "driver_pfet_w"):
        low, high = span(search[key], "length", f"{path}: search.{key}", 1e-6)
        if low < DRIVER_WIDTHS_UM[0] or high > DRIVER_WIDTHS_UM[1]:
            raise SpecError(f"{path}: search.{key} is outside {DRIVER_WIDTHS_UM[0]:g} to "
                            f"{DRIVER_WIDTHS_UM[1]:g} um")
        drivers.append((low, high))

    # A binding row that the model shows out of reach: the search takes its best figure
    unmet = data.get("unmet")
    if unmet is not None:
        if not isinstance(unmet, str) or unmet not in limits:
            raise SpecError(f"{path}: unmet = {unmet!r} is not a row of the locked table")
        if unmet not in UNMET_ROWS:
            raise SpecError(f"{path}: unmet = {unmet!r} must be one of "
                            f"{', '.join(UNMET_ROWS)}")

    clamp = read_clamp(data["clamp"], path) if "clamp" in data else None

    return Spec(path=path, chip=chip, limits_path=limits_path, vin_v=vin, fclk_hz=fclk,
                load_a=load_a, c_out_pf=c_out, margin=margin, limits=limits, devices=devices,
                stages=stages, c_stage_pf=c_stage, driver_nfet_w_um=drivers[0],
                driver_pfet_w_um=drivers[1],
                corners=tuple(corner["name"] for corner in corners), unmet=unmet,
                clamp=clamp)
