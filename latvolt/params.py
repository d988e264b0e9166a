"""Cell parameter file reader."""

import tomllib
from pathlib import Path

# Allowed keys of each cell, with their type and range
SCHEMA = {
    "pump_diode": {"w": (float, 0.42, 100.0), "l": (float, 0.15, 4.0)},
    "pump_cap": {"c_pf": (float, 0.05, 20.0)},
    "dickson_ref": {
        "stages": (int, 1, 16),
        "c_stage_pf": (float, 0.05, 20.0),
        "c_out_pf": (float, 0.05, 40.0),
        "diode_w": (float, 0.42, 100.0),
        "diode_l": (float, 0.15, 4.0),
    },
}


class ParamError(Exception):
    """A parameter file that can't be used."""


def load(path):
    """Read and check the cell parameter file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParamError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: not readable TOML ({error})") from None

    for cell in data:
        if cell not in SCHEMA:
            raise ParamError(f"{path}: unknown cell [{cell}]")
    for cell, keys in SCHEMA.items():
        if cell not in data:
            raise ParamError(f"{path}: missing cell [{cell}]")
        table = data[cell]
        if not isinstance(table, dict):
            raise ParamError(f"{path}: [{cell}] is not a table")
        for key in table:
            if key not in keys:
                raise ParamError(f"{path}: unknown key {cell}.{key}")
        for key, (kind, low, high) in keys.items():
            if key not in table:
                raise ParamError(f"{path}: missing key {cell}.{key}")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamError(f"{path}: {cell}.{key} must be a number, not {value!r}")
            if kind is int and not isinstance(value, int):
                raise ParamError(f"{path}: {cell}.{key} must be a whole number, not {value!r}")
            if not low <= value <= high:
                raise ParamError(f"{path}: {cell}.{key} = {value} is outside {low} to {high}")
            table[key] = kind(value)
    return data
