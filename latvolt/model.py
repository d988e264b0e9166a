"""Dickson pump model over the device tables."""

import math
from collections import OrderedDict
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import tables as table_files

VERSION = "5"

LVT = "nfet_01v8_lvt"
NVT = "nfet_03v3_nvt"
DEVICES = (LVT, NVT)

# Per-um tables are taken at 10 um, inside the widest width bin of each device
WIDTH_RANGE = {LVT: (7.0, 100.0), NVT: (4.0, 100.0)}

# Drawn pump_diode geometry in um: the isolated p-well is the transistor's box
# grown by the gap to the n-well ring, and the cell is bounded by the substrate ring
PWELL_GROW_L = 2.76
PWELL_GROW_W = 2.59
CELL_GROW_L = 7.24
CELL_GROW_W = 7.07

# Wiring of the extracted dickson_ref (1 pF stages, 10/0.5 diodes), per pumped node:
# coupling from the node to its own phase adds to the stage capacitor, the rest
# goes to fixed nodes, and the bottom plate loads the phase
WIRE_COUPLING_F = 45.2e-15
WIRE_STRAY_F = 18.0e-15
BOTTOM_PLATE_PER_F = 0.018

# Drawn dickson_ref bounding box (314.21 x 69.22 um) over the sum of its cells'
# areas, 21,750 over 10,329 um2. Its single row is far from a dense floorplan.
ROUTING_FACTOR = 2.106

# The pump cell's floorplan places the diodes and drivers under the MIM arrays
# and holds the cell near 0.8 um2 per fF of MIM. Arrays of 30 um units take
# 0.535 um2 per fF, so the cell is sized at 1.5 times its arrays. It is the
# layout's budget until the pump cell is drawn.
DENSE_FACTOR = 1.5


# Share of reverse charge past which the cycle model replaces the equation
LEAK_LIMIT = 0.01

# Transfers kept for reuse, the oldest dropped first
TRANSFER_CACHE = 2000

# No-load balance: samples of the clock period, most sweeps of the chain, the share of
# each sweep's new conduction ramps taken in, and the ramp change that ends the sweeps
OPEN_SAMPLES = 64
OPEN_SWEEPS = 60
OPEN_DAMPING = 0.5
OPEN_MIXED = 5
OPEN_SETTLED_V = 1e-3

# Grid of bases read at once in the balance of one diode, how many times it is narrowed,
# and the half-width of the bracket tried first around a base solved in an earlier sweep
OPEN_GRID = 17
OPEN_NARROWINGS = 2
OPEN_BRACKET_V = 0.02

# Clamp with no load: the least net current tried, as a share of the clamp's current at
# the open chain's output, and the tolerance and step count of the search on its logarithm
OPEN_CLAMP_FLOOR = 1e-4
OPEN_CLAMP_XTOL = 0.01
OPEN_CLAMP_STEPS = 40

# Newton steps that finish the base of one diode, and the step that ends them
OPEN_NEWTON = 30
OPEN_BASE_V = 1e-6

# Clock drivers: each phase is a chain of inverters tapered up to the final
# stage that the design gives by its widths, drawn as latvolt.pump draws it
PFET = "pfet_01v8_lvt"

# Least share of VIN that a phase edge must reach into its conducting load at
# the high capacitance corner. The real-driver chains of studies/driver_loop,
# run at typical capacitance, read 0.32 to 0.41 on this measure where they
# stalled and 0.69 and over where they pumped, within 4 % of the model.
DRIVE_SHARE_MIN = 0.7

# Drawn area per um of driver width, wells and taps included. No driver has
# been drawn yet, so it is an estimate from pump_diode's cell without its
# deep n-well.
DRIVER_AREA_PER_UM = 1.0

# Highest voltage across the terminals of each diode device, its body included
DEVICE_RATING_V = {LVT: 1.8, NVT: 3.3}

# With no load the balance reads the top pumped node's peak up to 363 mV under
# the bracketed schematic in the cold without a clamp, and up to 196 mV under it
# with the clamp (doc/model_accuracy.md), since the drawn drivers' phases
# overshoot both rails and the model's are square. The search holds the native
# rating with no load this much under 3.3 V, without a clamp and with one.
NO_LOAD_PEAK_SHORTFALL_V = 0.37
CLAMPED_PEAK_SHORTFALL_V = 0.2

# Output clamp table: one diode-connected device's current per um against its drop
CLAMP_TABLE = "clamp_forward"


class ModelError(Exception):
    """A design or query that the model can't answer."""


@dataclass(frozen=True)
class Design:
    """One pump: chain, capacitors and the phase drive."""

    stages: int
    diode_w: float
    diode_l: float
    c_stage_pf: float
    c_out_pf: float = 10.0
    device: str = LVT
    driver_ohm: float = 0.0
    driver_nfet_w_um: float = 0.0
    driver_pfet_w_um: float = 0.0
    driver_cap_f: float = 0.0
    edge_s: float = 1e-9
    overlap_s: float = 0.0
    wiring: bool = True
    pwell_junction: bool = True
    reverse_current: bool = True
    drop_at_mean_current: bool = False
    natives: int = 0
    native_w: float = 0.0
    native_l: float = 0.6
    drivers: object = None  # latvolt.pump.Drivers; None takes the pump writer's defaults
    clamp: object = None  # Clamp from VOUT to VSS; None draws none


@dataclass(frozen=True)
class Clamp:
    """Output clamp: a stack of diode-connected devices from VOUT to VSS, sizes in um."""

    device: str
    stack: int
    w: float
    l: float


@dataclass(frozen=True)
class Diode:
    """One diode of the chain: its device, width and length in um."""

    device: str
    w: float
    l: float


def diodes(design):
    """Every diode of the chain from VIN, the output diode last.

    An lvt chain takes native diodes for its top `natives` diodes, the output
    diode counted. A chain given as native has every diode native.
    """
    count = design.stages + 1
    lower = Diode(design.device, design.diode_w, design.diode_l)
    if design.natives <= 0:
        return [lower] * count
    top = Diode(NVT, design.native_w, design.native_l)
    return [lower] * (count - design.natives) + [top] * design.natives


def has_natives(design):
    return design.device == NVT or design.natives > 0


@dataclass(frozen=True)
class Load:
    """Operating point: supply, clock and either a current or a resistor."""

    vin: float = 0.6
    fclk: float = 10e6
    current_a: float | None = 2e-6
    resistor_ohm: float | None = None


@dataclass
class Result:
    corner: str
    cap_corner: str
    vout_v: float
    swing_share: float
    conduction_share: float
    cp_f: float
    ir_a: float
    load_a: float
    ripple_mv: float
    efficiency_pct: float
    nodes_v: list = field(default_factory=list)
    native_peak_v: float = 0.0
    forward_a: list = field(default_factory=list)
    reverse_a: list = field(default_factory=list)
    drops_v: list = field(default_factory=list)
    method: str = "equation"
    stress_v: float = 0.0
    drive_share: float = 1.0
    clamp_a: float = 0.0


def _range_error(table, corner, what, value, low, high):
    return ModelError(f"{table} at {corner}: {what} {value:.4g} is outside the table's "
                      f"{low:.4g} to {high:.4g}")


class Devices:
    """Queries on the device tables, each refused outside its table's range."""

    def __init__(self, data, corners, clamp=None):
        self.data = data
        self.clamp = clamp
        self.corners = {name: (process, temp) for name, process, temp in corners}
        self._curves = {}

    @classmethod
    def load(cls, folder="tables", limits="signoff/pump_2ua.limits.toml"):
        from .tablegen import read_clamp
        corners = table_files.corners(limits)
        path = Path(folder) / f"{CLAMP_TABLE}.csv"
        clamp = read_clamp(path, corners) if path.exists() else None
        return cls(table_files.load(folder, corners), corners, clamp)

    def clamp_current(self, device, corner, length, drop_v):
        """Current of one diode-connected clamp device per um of width at a drop."""
        self._check_corner(corner)
        if self.clamp is None:
            raise ModelError(f"no {CLAMP_TABLE} table, so a clamp can't be modelled")
        key = (CLAMP_TABLE, device, corner, length)
        if key not in self._curves:
            columns = self.clamp
            mask = ((columns["corner"] == corner) & (columns["device"] == device)
                    & np.isclose(columns["length_um"], length))
            if not mask.any():
                raise ModelError(f"{CLAMP_TABLE} has no curve of {device} at {corner}, "
                                 f"L {length:g} um")
            drops = columns["drop_v"][mask]
            order = np.argsort(drops)
            drops, currents = drops[order], columns["current_a_per_um"][mask][order]
            carrying = currents > 0
            if not carrying.any():
                raise ModelError(f"{CLAMP_TABLE} at {corner}: a curve with no current")
            self._curves[key] = (drops[carrying], np.log(currents[carrying]))
        drops, logs = self._curves[key]
        if drop_v <= 0:
            return 0.0
        if drop_v > drops[-1] + 1e-9:
            raise _range_error(CLAMP_TABLE, corner, "drop", drop_v, 0.0, drops[-1])

        # Under the first drop that carries current, the current falls linearly to zero
        if drop_v < drops[0]:
            return float(np.exp(logs[0]) * drop_v / drops[0])
        return float(np.exp(np.interp(drop_v, drops, logs)))

    def _check_corner(self, corner):
        if corner not in self.corners:
            raise ModelError(f"unknown corner {corner}")

    def _curve(self, name, corner, length, source_v, x_column):
        key = (name, corner, length, source_v)
        if key not in self._curves:
            columns = self.data[name]
            mask = (columns["corner"] == corner) & np.isclose(columns["length_um"], length)
            if "source_v" in columns:
                mask &= np.isclose(columns["source_v"], source_v)
            if not mask.any():
                raise ModelError(f"{name} has no curve at {corner}, L {length:g} um"
                                 + (f", source {source_v:g} V" if "source_v" in columns else ""))
            x = columns[x_column][mask]
            order = np.argsort(x)
            self._curves[key] = (x[order], columns["current_a_per_um"][mask][order])
        return self._curves[key]

    def lengths(self, device):
        key = ("lengths", device)
        if key not in self._curves:
            name = "lvt_forward" if device == LVT else "nvt_forward"
            self._curves[key] = sorted(set(float(value)
                                           for value in self.data[name]["length_um"]))
        return self._curves[key]

    def _levels(self, name, corner, length):
        key = ("levels", name, corner, length)
        if key not in self._curves:
            columns = self.data[name]
            mask = (columns["corner"] == corner) & np.isclose(columns["length_um"], length)
            if not mask.any():
                raise ModelError(f"{name} has no curve at {corner}, L {length:g} um")
            self._curves[key] = np.unique(columns["source_v"][mask])
        return self._curves[key]

    def _check_length(self, device, length):
        if not any(math.isclose(length, value) for value in self.lengths(device)):
            raise ModelError(f"{device}: L {length:g} um is not a tabulated length "
                             f"({', '.join(f'{value:g}' for value in self.lengths(device))})")

    def _bracket(self, name, corner, length, source_v):
        """Source levels around source_v, with the weight of the upper one."""
        levels = self._levels(name, corner, length)
        if not levels[0] - 1e-9 <= source_v <= levels[-1] + 1e-9:
            raise _range_error(name, corner, "source voltage", source_v, levels[0], levels[-1])
        upper = int(np.clip(np.searchsorted(levels, source_v), 1, len(levels) - 1))
        low, high = levels[upper - 1], levels[upper]
        return low, high, (source_v - low) / (high - low)

    def _on_levels(self, device, corner, length, source_v, kind, read, logarithmic=False):
        """A figure read on the lvt curve, or between the nvt source levels around source_v."""
        self._check_corner(corner)
        self._check_length(device, length)
        if device == LVT:
            return read(f"lvt_{kind}", corner, length, 0.0)
        name = f"nvt_{kind}"
        low, high, weight = self._bracket(name, corner, length, source_v)
        value_low, value_high = (read(name, corner, length, level) for level in (low, high))
        # A curve with no current at this point, as a reverse curve at 0 V, is read linearly
        if logarithmic and value_low > 0 and value_high > 0:
            return math.exp(math.log(value_low) + weight * (math.log(value_high)
                                                            - math.log(value_low)))
        return value_low + weight * (value_high - value_low)

    def drop(self, device, corner, length, current_per_um, source_v=0.0):
        """Forward drop at a current per um of width."""
        return self._on_levels(device, corner, length, source_v, "forward",
                               lambda *curve: self._drop_on(*curve, current_per_um))

    def _drop_on(self, name, corner, length, source_v, current_per_um):
        drops, currents = self._curve(name, corner, length, source_v, "drop_v")
        if not currents[0] <= current_per_um <= currents[-1]:
            raise _range_error(name, corner, "current per um", current_per_um,
                               currents[0], currents[-1])
        return float(np.interp(math.log(current_per_um), np.log(currents), drops))

    def forward(self, device, corner, length, drop, source_v=0.0):
        """Forward current per um at a drop."""
        return self._on_levels(device, corner, length, source_v, "forward",
                               lambda *curve: self._forward_on(*curve, drop), logarithmic=True)

    def _forward_on(self, name, corner, length, source_v, drop):
        drops, currents = self._curve(name, corner, length, source_v, "drop_v")
        if not drops[0] <= drop <= drops[-1]:
            raise _range_error(name, corner, "drop", drop, drops[0], drops[-1])
        return float(np.exp(np.interp(drop, drops, np.log(currents))))

    def reverse(self, device, corner, length, reverse_v, source_v=0.0):
        """Reverse current per um at Vgs = 0."""
        return self._on_levels(device, corner, length, source_v, "reverse",
                               lambda *curve: self._reverse_on(*curve, reverse_v),
                               logarithmic=True)

    def _reverse_on(self, name, corner, length, source_v, reverse_v):
        voltages, currents = self._curve(name, corner, length, source_v, "reverse_v")
        if not voltages[0] - 1e-12 <= reverse_v <= voltages[-1]:
            raise _range_error(name, corner, "reverse voltage", reverse_v,
                               voltages[0], voltages[-1])
        return float(np.interp(max(reverse_v, 0.0), voltages, currents))

    def node_cap(self, device, corner, length, source_v=0.0):
        """Capacitance of one pumped node per um of diode width."""
        self._check_corner(corner)
        self._check_length(device, length)
        columns = self.data["diode_cap"]
        mask = ((columns["corner"] == corner) & (columns["device"] == device)
                & np.isclose(columns["length_um"], length))
        levels, values = columns["source_v"][mask], columns["cap_f_per_um"][mask]
        order = np.argsort(levels)
        levels, values = levels[order], values[order]
        if device == LVT:
            return float(values[0])
        if not levels[0] - 1e-9 <= source_v <= levels[-1] + 1e-9:
            raise _range_error("diode_cap", corner, "source voltage", source_v,
                               levels[0], levels[-1])
        return float(np.interp(source_v, levels, values))

    def pwell_cap(self, corner, reverse_v, area_um2, perimeter_um):
        """P-well to deep n-well junction capacitance at a reverse bias."""
        self._check_corner(corner)
        columns = self.data["pwell_junction"]
        mask = columns["corner"] == corner
        voltages = columns["reverse_v"][mask]
        order = np.argsort(voltages)
        voltages = voltages[order]
        if not voltages[0] - 1e-9 <= reverse_v <= voltages[-1]:
            raise _range_error("pwell_junction", corner, "reverse voltage", reverse_v,
                               voltages[0], voltages[-1])
        area = np.interp(reverse_v, voltages, columns["cap_f_per_um2"][mask][order])
        side = np.interp(reverse_v, voltages, columns["cap_f_per_um"][mask][order])
        return float(area * area_um2 + side * perimeter_um)

    def mim_ratio(self, cap_corner, side_um):
        """Capacitance of a square MIM unit at a cap corner over its typical value."""
        columns = self.data["mim"]

        def unit(name):
            rows = np.flatnonzero(columns["cap_corner"] == name)
            if len(rows) != 1:
                raise ModelError(f"mim has no single row for the {name} capacitance corner")
            row = rows[0]
            return columns["cap_f_per_um2"][row] * (side_um + columns["edge_um"][row]) ** 2

        return float(unit(cap_corner) / unit("typical"))

    def charge(self, device, corner, vin, kind):
        """Driver device's gate or drain charge per volt, or off current, per um at a supply."""
        return self.ron(device, corner, vin, kind, table="driver_charge")

    def ron(self, device, corner, vin, kind="ron_eff_ohm_um", table="driver_ron"):
        """Driver on-resistance times width at a supply."""
        self._check_corner(corner)
        columns = self.data[table]
        mask = (columns["corner"] == corner) & (columns["device"] == device)
        voltages = columns["vin_v"][mask]
        order = np.argsort(voltages)
        voltages = voltages[order]
        if not len(voltages) or not voltages[0] - 1e-9 <= vin <= voltages[-1] + 1e-9:
            low, high = (voltages[0], voltages[-1]) if len(voltages) else (math.nan, math.nan)
            raise _range_error(table, corner, f"{device} supply", vin, low, high)
        return float(np.interp(vin, voltages, columns[kind][mask][order]))


def pwell_geometry(w, l):
    """Area and perimeter of the drawn isolated p-well in um2 and um."""
    side_l, side_w = l + PWELL_GROW_L, w + PWELL_GROW_W
    return side_l * side_w, 2 * (side_l + side_w)


def _cap_units(c_pf):
    """pump_cap's split into units, so the model sizes what the generator draws."""
    # Import late, since the layout code pulls in klayout
    from .layout.pump_cap import units
    return units(c_pf)


def _check_design(design, devices):
    if design.device not in DEVICES:
        raise ModelError(f"unknown diode device {design.device}")
    if not 1 <= design.stages <= 32:
        raise ModelError(f"{design.stages} stages is outside 1 to 32")
    low, high = WIDTH_RANGE[design.device]
    if not low <= design.diode_w <= high:
        raise ModelError(f"{design.device}: W {design.diode_w:g} um is outside the tables' "
                         f"{low:g} to {high:g} um")
    if isinstance(design.natives, bool) or not isinstance(design.natives, int) \
            or not 0 <= design.natives <= design.stages + 1:
        raise ModelError(f"natives = {design.natives!r} must be a whole number from 0 to "
                         f"{design.stages + 1}, the diodes of the chain")
    if design.natives:
        if design.device != LVT:
            raise ModelError(f"native diodes go on top of an {LVT} chain, not {design.device}")
        low, high = WIDTH_RANGE[NVT]
        if not low <= design.native_w <= high:
            raise ModelError(f"{NVT}: W {design.native_w:g} um is outside the tables' "
                             f"{low:g} to {high:g} um")
        devices._check_length(NVT, design.native_l)
    for name in ("c_stage_pf", "c_out_pf"):
        if getattr(design, name) <= 0:
            raise ModelError(f"{name} must be positive")
    sized = (design.driver_nfet_w_um > 0, design.driver_pfet_w_um > 0)
    if any(sized) and not all(sized):
        raise ModelError("give both driver widths, or neither")
    if all(sized) and design.driver_ohm > 0:
        raise ModelError("give the driver as widths or as a resistance, not both")
    for name in ("driver_ohm", "driver_nfet_w_um", "driver_pfet_w_um", "driver_cap_f",
                 "edge_s", "overlap_s"):
        if getattr(design, name) < 0:
            raise ModelError(f"{name} must not be negative")
    devices._check_length(design.device, design.diode_l)


def conduction_share(design, load):
    """Share of the period in which one diode conducts."""
    period = 1.0 / load.fclk
    share = (period / 2 - design.edge_s - design.overlap_s) / period
    if share <= 0:
        raise ModelError("edges and overlap leave no conduction time in the half period")
    return share


def _solve_increasing(function, low, high, steps=60):
    """Root of an increasing function by Brent's method, or None where it has none."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        return None
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    return brentq(function, low, high, xtol=1e-12 * max(1.0, abs(high - low)), rtol=1e-12,
                  maxiter=steps)


def _reverse_charge(devices, design, diode, corner, reverse_v, source_v, loop_f, window_s):
    """Charge one diode passes backwards in its off window.

    A leaky diode empties the loop of capacitors it bridges, so the charge
    is limited to the loop's charge at the reverse voltage.
    """
    if reverse_v <= 0 or not design.reverse_current:
        return 0.0, 0.0
    current = devices.reverse(diode.device, corner, diode.l, reverse_v, source_v) * diode.w
    if current <= 0:
        return 0.0, 0.0
    ceiling = loop_f * reverse_v
    charge = ceiling * -math.expm1(-current * window_s / ceiling)
    return charge, current


def _swing_share(design, load, stage, stray, bottom, edge_ohm):
    """Share of VIN that the phase edge reaches through the driver in the half period."""
    if edge_ohm == 0:
        return 1.0
    half = math.ceil(design.stages / 2)
    edge_load = half * (bottom + _series(stage, stray))
    period = 1.0 / load.fclk
    return -math.expm1(-(period / 2 - design.edge_s) / (edge_ohm * edge_load))


def _series(first, second):
    if math.isinf(first):
        return second
    if math.isinf(second):
        return first
    return first * second / (first + second)


class Transfer:
    """Charge a diode passes in its window while it empties a loop of capacitors.

    The loop's excess voltage u is the diode's drop plus the current through
    the loop's resistance. Integrating C·du/I over the tabulated curve gives
    the time to fall from one drop to another, so for each start the window
    gives the drop left at its end and the charge passed.
    """

    POINTS = 400

    def __init__(self, voltages, currents, width, loop, window, resistance, table, corner,
                 linear=False):
        if linear:
            # A reverse curve starts at no current, so it is read linearly from 0.1 mV
            grid = np.linspace(voltages[0] + 1e-4, voltages[-1], self.POINTS)
            current = np.interp(grid, voltages, currents) * width
        else:
            grid = np.linspace(voltages[0], voltages[-1], self.POINTS)
            log_current = np.interp(grid, voltages, np.log(np.maximum(currents, 1e-300)))
            current = np.exp(log_current) * width
        if np.any(current <= 0):
            raise ModelError(f"{table} at {corner}: a curve with no current")
        self.table, self.corner = table, corner
        self.loop, self.window = loop, window
        self.drop = grid
        self.excess = grid + current * resistance
        slope = np.gradient(self.excess, grid)
        self.time = loop * np.concatenate(
            [[0.0], np.cumsum(0.5 * (slope[1:] / current[1:] + slope[:-1] / current[:-1])
                              * np.diff(grid))])

        # Steady state: charge passed and excess left, for every starting excess
        ends = np.interp(self.time - window, self.time, grid, left=grid[0])
        self.end_excess_grid = np.interp(ends, grid, self.excess)
        self.charge_grid = loop * (self.excess - self.end_excess_grid)

    def charge(self, excess):
        """Charge passed in the window from each starting excess."""
        if np.any(excess > self.excess[-1]):
            raise ModelError(f"{self.table} at {self.corner}: an excess of "
                             f"{np.max(excess):.3f} V is past the table's "
                             f"{self.excess[-1]:.3f} V")
        start = np.interp(excess, self.excess, self.drop)
        elapsed = np.interp(start, self.drop, self.time)
        end = np.interp(elapsed - self.window, self.time, self.drop, left=self.drop[0])
        left = np.interp(end, self.drop, self.excess)
        return np.where(excess > self.excess[0], self.loop * (excess - left), 0.0)

    def end_excess(self, charge):
        """Excess left at the end of the window when the diode passes a charge."""
        if charge > self.charge_grid[-1]:
            raise ModelError(f"{self.table} at {self.corner}: {charge:.3g} C in one window "
                             f"is past what the table can carry ({self.charge_grid[-1]:.3g} C)")
        return float(np.interp(charge, self.charge_grid, self.end_excess_grid))


class DiodeCurves:
    """Current per um of one diode at a corner, forward or backward, for arrays of biases.

    Forward current is read on its logarithm over the drop and reverse current
    linearly over the reverse voltage, each between the tabulated source levels
    on the logarithm where both levels carry current, as Devices reads them one
    at a time. Under the least tabulated drop the forward current falls linearly
    to zero.
    """

    def __init__(self, devices, diode, corner):
        devices._check_corner(corner)
        devices._check_length(diode.device, diode.l)
        prefix = "lvt" if diode.device == LVT else "nvt"
        self.names = (f"{prefix}_forward", f"{prefix}_reverse")
        self.corner = corner
        self.levels, self.curves = [], []
        for name, column in zip(self.names, ("drop_v", "reverse_v")):
            levels = np.array([0.0]) if diode.device == LVT else devices._levels(name, corner,
                                                                                diode.l)
            self.levels.append(levels)
            curves = [devices._curve(name, corner, diode.l, level, column) for level in levels]
            self.curves.append(curves)

        # Each kind on one grid of biases, levels by rows, forward current as its logarithm
        self.grids, self.rows = [], []
        for kind, curves in enumerate(self.curves):
            grid = curves[0][0]
            rows = np.array([np.interp(grid, xs, ys) for xs, ys in curves])
            self.grids.append(grid)
            self.rows.append(np.log(np.maximum(rows, 1e-300)) if kind == 0 else rows)
        self.least_drop = max(drops[0] for drops, _ in self.curves[0])
        self.most_drop = min(drops[-1] for drops, _ in self.curves[0])
        self.most_reverse = min(volts[-1] for volts, _ in self.curves[1])

    def _between(self, kind, x, source, logarithmic):
        levels, grid, rows = self.levels[kind], self.grids[kind], self.rows[kind]
        x = np.minimum(np.maximum(x, grid[0]), grid[-1])
        left = np.minimum(np.maximum(np.searchsorted(grid, x) - 1, 0), len(grid) - 2)
        share = (x - grid[left]) / (grid[left + 1] - grid[left])

        def at(level):
            value = rows[level, left] * (1 - share) + rows[level, left + 1] * share
            return np.exp(value) if logarithmic else value

        if len(levels) == 1:
            return at(np.zeros(len(x), dtype=int))
        source = np.minimum(np.maximum(source, levels[0]), levels[-1])
        upper = np.minimum(np.maximum(np.searchsorted(levels, source), 1), len(levels) - 1)
        weight = (source - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
        low, high = at(upper - 1), at(upper)
        both = (low > 0) & (high > 0)
        geometric = np.exp(np.log(np.where(both, low, 1.0)) * (1 - weight)
                           + np.log(np.where(both, high, 1.0)) * weight)
        return np.where(both, geometric, low + weight * (high - low))

    def current(self, across, lower, upper):
        """Current from the lower node to the upper one, per um, at each sample.

        across is the lower node less the upper one. A diode conducting forward
        has its source on the upper node, and one conducting backward on the
        lower node, which is also its gate.
        """
        out = np.zeros(len(across))
        ahead = across > 0
        if ahead.any():
            drop = across[ahead]
            read = self._between(0, np.maximum(drop, self.least_drop), upper[ahead], True)
            out[ahead] = read * np.minimum(drop / self.least_drop, 1.0)
        if (~ahead).any():
            out[~ahead] = -self._between(1, -across[~ahead], lower[~ahead], False)
        return out

    def check(self, across, lower, upper):
        """Refuse a balanced state that the tables do not reach."""
        ahead = across > 0
        sources = np.concatenate([upper[ahead], lower[~ahead]])
        for kind, name in enumerate(self.names):
            levels = self.levels[kind]
            if len(levels) > 1 and len(sources) and sources.max() > levels[-1] + 1e-9:
                raise _range_error(name, self.corner, "source voltage", float(sources.max()),
                                   levels[0], levels[-1])
        if ahead.any() and across[ahead].max() > self.most_drop:
            raise _range_error(self.names[0], self.corner, "drop", float(across[ahead].max()),
                               0.0, self.most_drop)
        if (~ahead).any() and -across[~ahead].min() > self.most_reverse:
            raise _range_error(self.names[1], self.corner, "reverse voltage",
                               float(-across[~ahead].min()), 0.0, self.most_reverse)


def phase_samples(design, load, count=OPEN_SAMPLES):
    """PHI1 and PHI2 over one period as shares of VIN, complementary with linear edges.

    PHI1 rises at the start of the period, as the cycle model and the chain decks take it.
    """
    period = 1.0 / load.fclk
    time = (np.arange(count) + 0.5) * period / count
    edge = max(design.edge_s, period / count / 100)
    phi1 = np.clip(time / edge, 0.0, 1.0) - np.clip((time - period / 2) / edge, 0.0, 1.0)
    return phi1, 1.0 - phi1


class Model:
    """Steady-state and start-up figures of a design at a corner."""

    def __init__(self, devices):
        self.devices = devices
        self._transfers = OrderedDict()
        self._diode_curves = {}

    def clamp_current(self, design, corner, vout):
        """Current of the design's output clamp at an output voltage, 0 with no clamp.

        Each device of the stack sits in its own well with its body on its source,
        so the stack's devices share the output equally.
        """
        clamp = design.clamp
        if clamp is None or vout <= 0:
            return 0.0
        return clamp.w * self.devices.clamp_current(clamp.device, corner, clamp.l,
                                                    vout / clamp.stack)

    def diode_curves(self, diode, corner):
        key = (diode.device, diode.l, corner)
        if key not in self._diode_curves:
            self._diode_curves[key] = DiodeCurves(self.devices, diode, corner)
        return self._diode_curves[key]

    def transfers(self, diode, corner, loop, window, resistance, reverse=False):
        """Transfer of each tabulated source level, with the levels."""
        devices = self.devices
        if diode.device == LVT:
            name = "lvt_reverse" if reverse else "lvt_forward"
            levels = np.array([0.0])
        else:
            name = "nvt_reverse" if reverse else "nvt_forward"
            levels = devices._levels(name, corner, diode.l)
        key = (name, corner, diode.l, diode.w, round(loop * 1e18),
               round(window * 1e15), round(resistance, 3))
        if key in self._transfers:
            self._transfers.move_to_end(key)
            return self._transfers[key]
        column = "reverse_v" if reverse else "drop_v"
        built = []
        for level in levels:
            voltages, currents = devices._curve(name, corner, diode.l, level, column)
            built.append(Transfer(voltages, currents, diode.w, loop, window,
                                  resistance, name, corner, linear=reverse))
        self._transfers[key] = (levels, built)

        # Keep the newest transfers only, since a search asks for many sizes
        while len(self._transfers) > TRANSFER_CACHE:
            self._transfers.popitem(last=False)
        return self._transfers[key]

    @staticmethod
    def _weights(levels, sources, table, corner):
        sources = np.atleast_1d(np.asarray(sources, dtype=float))
        if len(levels) == 1:
            return np.zeros(len(sources), dtype=int), np.zeros(len(sources))
        if np.any(sources > levels[-1] + 1e-9) or np.any(sources < levels[0] - 1e-9):
            raise _range_error(table, corner, "source voltage",
                               float(sources.max() if np.any(sources > levels[-1])
                                     else sources.min()), levels[0], levels[-1])
        upper = np.clip(np.searchsorted(levels, sources), 1, len(levels) - 1)
        weight = (sources - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
        return upper, weight

    def end_excess(self, diode, corner, loop, window, resistance, charge, source_v):
        levels, built = self.transfers(diode, corner, loop, window, resistance)
        if len(levels) == 1:
            return built[0].end_excess(charge)
        upper, weight = self._weights(levels, [source_v], built[0].table, corner)
        low = built[upper[0] - 1].end_excess(charge)
        high = built[upper[0]].end_excess(charge)
        return low + weight[0] * (high - low)

    def passed(self, diode, corner, loop, window, resistance, excess, sources, reverse=False):
        levels, built = self.transfers(diode, corner, loop, window, resistance, reverse)
        if len(levels) == 1:
            return built[0].charge(excess)
        upper, weight = self._weights(levels, sources, built[0].table, corner)
        per_level = np.array([transfer.charge(excess) for transfer in built])
        columns = np.arange(len(excess))
        low, high = per_level[upper - 1, columns], per_level[upper, columns]
        linear = low * (1 - weight) + high * weight
        if not reverse:
            return linear

        # Reverse current falls about exponentially with the source level, so its
        # charge is read between the levels on a logarithm where both carry some
        both = (low > 0) & (high > 0)
        geometric = np.exp(np.log(np.where(both, low, 1.0)) * (1 - weight)
                           + np.log(np.where(both, high, 1.0)) * weight)
        return np.where(both, geometric, linear)

    def driver_resistance(self, design, load, corner):
        """Resistance of the slower phase edge, and the resistance in each diode's loop.

        A driver given by its final stage's widths takes that corner's
        on-resistance from the tables. The edge swings the whole of VIN, so it
        takes the mean resistance over the swing. While the diodes conduct, each
        driver sits within tens of mV of its rail, so the loop takes the
        resistance at 10 mV. Each loop carries the current of the N/2 stages on
        each phase, through one pull-up and one pull-down.
        """
        half = design.stages / 2
        if design.driver_nfet_w_um > 0:
            edges, loops = [], []
            for kind, store in (("ron_eff_ohm_um", edges), ("ron_lin_ohm_um", loops)):
                store.append(self.devices.ron(LVT, corner, load.vin, kind)
                             / design.driver_nfet_w_um)
                store.append(self.devices.ron(PFET, corner, load.vin, kind)
                             / design.driver_pfet_w_um)
            return max(edges), half * sum(loops)
        return design.driver_ohm, 2 * half * design.driver_ohm

    def capacitances(self, design, corner, cap_corner="typical", vout=None, nodes=None):
        """Stage, output, stray and bottom-plate capacitance in F."""
        devices = self.devices
        _, stage_side, _, _ = _cap_units(design.c_stage_pf)
        _, out_side, _, _ = _cap_units(design.c_out_pf)
        stage = design.c_stage_pf * 1e-12 * devices.mim_ratio(cap_corner, stage_side)
        output = design.c_out_pf * 1e-12 * devices.mim_ratio(cap_corner, out_side)
        if design.wiring:
            stage += WIRE_COUPLING_F
        nodes = nodes if nodes is not None else [0.0] * design.stages
        chain = diodes(design)
        strays = []

        # Each node takes half the tabulated node capacitance of the diode below
        # it and half of the one above, and the p-well of an lvt diode it feeds
        for index, node_v in enumerate(nodes, start=1):
            stray = sum(0.5 * devices.node_cap(diode.device, corner, diode.l,
                                               max(node_v, 0.0)) * diode.w
                        for diode in chain[index - 1:index + 1])
            if design.wiring:
                stray += WIRE_STRAY_F
            feeding = chain[index]
            if design.pwell_junction and feeding.device == LVT:
                area, perimeter = pwell_geometry(feeding.w, feeding.l)
                reverse = max((vout if vout is not None else node_v) - node_v, 0.0)
                stray += devices.pwell_cap(corner, reverse, area, perimeter)
            strays.append(stray)
        bottom = BOTTOM_PLATE_PER_F * design.c_stage_pf * 1e-12
        return stage, output, strays, bottom

    def swings(self, design, load, corner, stage, strays, swing_share):
        """Swing of each pumped node.

        An lvt diode's capacitance lies between its anode and its cathode, and
        the nodes on either side swing the other way, so it loads the swing
        twice: each node takes half of it once more for every lvt diode that
        joins it to another pumped node. VIN and VOUT do not swing, so the end
        nodes take it from one side only.
        """
        chain = diodes(design)
        couplings = [self.devices.node_cap(LVT, corner, diode.l) * diode.w
                     if diode.device == LVT else 0.0 for diode in chain]
        swings = []
        for index, stray in enumerate(strays, start=1):
            extra = 0.0
            if index > 1:
                extra += 0.5 * couplings[index - 1]
            if index < design.stages:
                extra += 0.5 * couplings[index]
            swings.append(swing_share * load.vin * stage / (stage + stray + extra))
        return swings

    def _chain(self, design, load, corner, current, stage, output, strays, bottom):
        """Node voltages stage by stage from VIN for one load current."""
        devices = self.devices
        period = 1.0 / load.fclk
        share = conduction_share(design, load)
        window = share * period
        stray = float(np.mean(strays))
        total = stage + stray

        edge_ohm, resistance = self.driver_resistance(design, load, corner)
        swing_share = _swing_share(design, load, stage, stray, bottom, edge_ohm)
        swings = self.swings(design, load, corner, stage, strays, swing_share)


        chain = diodes(design)
        stages = design.stages
        nodes, forwards, reverses, drops = [], [], [], []
        caps = [math.inf] + [total] * stages + [output]

        # Each diode in turn from VIN: its step with its reverse charge in the loop
        mean_v = load.vin
        for index in range(stages + 1):
            loop = _series(caps[index], caps[index + 1])
            feed_swing = swings[index - 1] if index > 0 else 0.0
            next_swing = swings[index] if index < stages else 0.0
            gain = (feed_swing + next_swing) / 2

            def terms(step, index=index, loop=loop, feed_swing=feed_swing,
                      next_swing=next_swing, gain=gain, mean_v=mean_v, diode=chain[index]):
                charge, leak = _reverse_charge(devices, design, diode, corner, step + gain,
                                               max(mean_v - feed_swing / 2, 0.0), loop, window)
                forward = current + charge / period
                source = max(mean_v + step - next_swing / 2, 0.0)
                if design.drop_at_mean_current:
                    drop = devices.drop(diode.device, corner, diode.l,
                                        forward / share / diode.w, source)
                else:
                    drop = self.end_excess(diode, corner, loop, window, resistance,
                                           forward * period, source)
                droop = forward * period / caps[index] if index > 0 else 0.0
                return step - (gain - drop - droop), forward, leak, drop

            # A stalled chain can hold a diode forward through both halves, so the
            # step may fall below the swing
            step = _solve_increasing(lambda step: terms(step)[0], -gain - load.vin, gain)
            if step is None:
                raise ModelError(f"diode {index} at {corner} has no steady state")
            _, forward, leak, drop = terms(step)
            forwards.append(forward)
            reverses.append(leak)
            drops.append(drop)
            mean_v += step
            if index < stages:
                nodes.append(mean_v)
        vout = mean_v
        return vout, nodes, forwards, reverses, drops, swing_share, share, stray

    def evaluate(self, design, load, corner, cap_corner="typical", cycles=True):
        """Steady-state figures at one corner.

        With cycles off, a leaky chain keeps the equation's figures instead of
        running the cycle model, which is faster and coarser. A search can use
        it and check its pick with the cycle model.
        """
        devices = self.devices
        _check_design(design, devices)
        devices._check_corner(corner)
        if load.vin <= 0 or load.fclk <= 0:
            raise ModelError("VIN and the clock frequency must be positive")
        if (load.current_a is None) == (load.resistor_ohm is None):
            raise ModelError("give the load as a current or as a resistor, not both")

        # With no load every diode passes no net charge, which the balance solves for at
        # once and the cycle model creeps to over tens of thousands of periods
        if load.current_a == 0:
            return self._evaluate_open(design, load, corner, cap_corner, cycles)
        if has_natives(design) and design.reverse_current and cycles:
            return self._evaluate_cycles(design, load, corner, cap_corner)

        # Stray capacitance depends on the node voltages, so solve twice
        nodes, vout = None, None
        for _ in range(3):
            stage, output, strays, bottom = self.capacitances(design, corner, cap_corner,
                                                              vout, nodes)
            if load.current_a is not None:
                current = load.current_a + self.clamp_current(design, corner, vout or 0.0)
                chain = self._chain(design, load, corner, current, stage, output, strays, bottom)
            else:
                chain, current = self._resistive(design, load, corner, stage, output,
                                                 strays, bottom)
            vout, nodes = chain[0], chain[1]
        vout, nodes, forwards, reverses, drops, swing_share, share, stray = chain
        method = "equation"

        # Under 0.1 V the load fades like a resistor, so a stalled chain is solved so
        if load.current_a is not None and load.current_a > 0 and vout < 0.1:
            faded = Load(vin=load.vin, fclk=load.fclk, current_a=None,
                         resistor_ohm=0.1 / load.current_a)
            return self.evaluate(design, faded, corner, cap_corner, cycles)

        # Where diodes pass back more than a trace, the equation no longer holds,
        # so the cycle model is run to its steady state instead
        leak = max((forward - current) / current for forward in forwards) if current > 0 else 0
        if leak > LEAK_LIMIT and cycles:
            return self._evaluate_cycles(design, load, corner, cap_corner, vout, nodes)
        if leak > LEAK_LIMIT:
            method = "equation, leaky"

        delivered = load.current_a if load.current_a is not None else current
        return self._result(design, load, corner, cap_corner, (stage, output, strays, bottom),
                            swing_share, vout, nodes, current, forwards, reverses, drops, method,
                            delivered=delivered)

    def _result(self, design, load, corner, cap_corner, capacitances, swing_share, vout, nodes,
                current, forwards, reverses, drops, method, peaks=None, delivered=None):
        """Ripple and efficiency of a solved chain, with its figures.

        The cycle model gives each node's peak over its last period, which
        stands for the steady-state estimate of mean plus half the swing. current
        is what the chain carries to its output, the clamp's share included, and
        delivered what the load takes of it, all of it where not given.
        """
        delivered = current if delivered is None else delivered
        stage, output, strays, bottom = capacitances
        stray = float(np.mean(strays))
        swings = self.swings(design, load, corner, stage, strays, swing_share)
        ripple = self.ripple(design, load, corner, current, output, swings[-1], nodes[-1])

        # Efficiency: charge from VIN and both phases, the switched capacitance and
        # the drivers' own charge and leakage. In its high half node k gives up its
        # own diode's forward charge and the charge that flows back through the
        # diode below it, and its phase resupplies both and gets none back. In the
        # steady state a diode passes back what it passes forward beyond the load.
        switched = design.stages * (bottom + _series(stage, stray)) + design.driver_cap_f
        returned = sum(max(forward - current, 0.0) for forward in forwards[:-1])
        power_in = load.vin * (current + sum(forwards[1:]) + returned)
        power_in += load.fclk * load.vin ** 2 * switched
        power_in += sum(self.driver_power(design, load, corner))
        efficiency = 100 * delivered * vout / power_in if vout > 0 else 0.0
        return Result(corner=corner, cap_corner=cap_corner, vout_v=vout,
                      swing_share=swing_share, conduction_share=conduction_share(design, load),
                      cp_f=stray, ir_a=max(reverses), load_a=delivered, ripple_mv=1e3 * ripple,
                      efficiency_pct=efficiency, nodes_v=nodes, forward_a=forwards,
                      reverse_a=reverses, drops_v=drops, method=method,
                      stress_v=device_stress(design, load.vin, vout, nodes, swings),
                      native_peak_v=native_peak(design, vout, nodes, swings, peaks),
                      drive_share=self.drive_share(design, load, corner, bottom),
                      clamp_a=current - delivered)

    def driver_power(self, design, load, corner):
        """Switching and leakage power of both phase drivers, in W.

        The drivers are taken as latvolt.pump draws them from the design's final
        widths: the clkb inverter and both tapered chains, the final pfet at its
        drawn width (drawn_driver_widths). Every device's gate and drain charge
        is switched once a period, and one device of each inverter is off at a
        time, half the period each.
        """
        if design.driver_nfet_w_um <= 0:
            return 0.0, 0.0
        charge, leakage = 0.0, 0.0
        for device, width in zip((LVT, PFET), drawn_driver_widths(design)):
            per_volt = sum(self.devices.charge(device, corner, load.vin, kind)
                           for kind in ("gate_c_per_um", "drain_c_per_um"))
            charge += per_volt * load.vin * width
            leakage += self.devices.charge(device, corner, load.vin, "off_a_per_um") * width / 2
        return load.fclk * load.vin * charge, load.vin * leakage

    def drive_share(self, design, load, corner, bottom):
        """Share of VIN that a phase edge reaches with every diode on its phase conducting.

        Each conducting diode joins its stage capacitor in series with the next,
        so the edge drives N/2 of those pairs besides the bottom plates. A driver
        that can't swing this load stays near saturation for the whole window
        and the chain stalls, which the steady-state equation does not show.
        The load is taken at the high capacitance corner, where it is largest,
        whatever corner the rest of the result is at.
        """
        edge_ohm = self.driver_resistance(design, load, corner)[0]
        if edge_ohm == 0:
            return 1.0
        _, side, _, _ = _cap_units(design.c_stage_pf)
        stage = design.c_stage_pf * 1e-12 * self.devices.mim_ratio("high", side)
        if design.wiring:
            stage += WIRE_COUPLING_F
        edge_load = math.ceil(design.stages / 2) * (bottom + stage / 2)
        period = 1.0 / load.fclk
        return -math.expm1(-(period / 2 - design.edge_s) / (edge_ohm * edge_load))

    def ripple(self, design, load, corner, current, output, swing, last_node):
        """Output ripple in V.

        The output falls at the load current while its diode is off, I·(T - tc)/Cout
        with tc the conduction window, and the last node's swing couples through
        the output diode. That coupling is taken as half the tabulated node
        capacitance, the cathode side of one diode.
        """
        period = 1.0 / load.fclk
        window = conduction_share(design, load) * period
        last = diodes(design)[-1]
        coupling = 0.5 * self.devices.node_cap(last.device, corner, last.l,
                                               max(last_node, 0.0)) * last.w
        return current * (period - window) / output + swing * coupling / (output + coupling)

    def _evaluate_open(self, design, load, corner, cap_corner, cycles=True):
        """Steady-state figures with no load, from the balance of every diode's charge.

        The stray capacitance is taken at a first guess of the node voltages, VIN plus
        0.85 VIN a stage. A second pass at the solved voltages moved the two picks'
        VOUT and top peak by 2.4 mV at most, at a second pass's cost.
        """
        edge_ohm = self.driver_resistance(design, load, corner)[0]
        nodes = [load.vin * (1 + 0.85 * (index - 0.5)) for index in range(1, design.stages + 1)]
        stage, output, strays, bottom = self.capacitances(
            design, corner, cap_corner, load.vin * (1 + 0.85 * design.stages), nodes)
        swing_share = _swing_share(design, load, stage, float(np.mean(strays)), bottom, edge_ohm)
        swings = self.swings(design, load, corner, stage, strays, swing_share)
        state = self.open_balance(design, load, corner, stage, output, strays, swings)

        # A clamp takes what the chain gives at its output: the chain's net current is
        # solved on its logarithm where it equals the clamp's at the output it leaves.
        # A clamp only lowers the chain, so with cycles off a chain whose open peak
        # already holds the rating keeps its open figures, which saves the search
        # the clamp's solve at the leaky corners.
        net = 0.0
        holds = max(state["peaks"]) + no_load_shortfall(False) <= DEVICE_RATING_V[NVT]
        if design.clamp is not None and (cycles or not holds):
            def excess(logarithm):
                found = self.open_balance(design, load, corner, stage, output, strays, swings,
                                          math.exp(logarithm))
                solved[logarithm] = found
                return self.clamp_current(design, corner, found["vout"]) - math.exp(logarithm)

            solved = {}
            highest = self.clamp_current(design, corner, state["vout"])
            if highest > 0:
                low = math.log(highest * OPEN_CLAMP_FLOOR)
                root = low
                if excess(low) > 0:
                    root = brentq(excess, low, math.log(highest), xtol=OPEN_CLAMP_XTOL,
                                  maxiter=OPEN_CLAMP_STEPS)
                net = math.exp(root)
                state = solved[root] if root in solved else self.open_balance(
                    design, load, corner, stage, output, strays, swings, net)
        return self._result(design, load, corner, cap_corner, (stage, output, strays, bottom),
                            swing_share, state["vout"], state["nodes"], net, state["forwards"],
                            state["reverses"], state["drops"], "balance", peaks=state["peaks"],
                            delivered=0.0)

    def open_balance(self, design, load, corner, stage, output, strays, swings, net=0.0):
        """Node levels with no load, where every diode passes no net charge over the period.

        Each pumped node is its base, plus its swing times its phase, plus the ramp
        that the currents of its two diodes leave on it, all sampled over one
        period. Diode by diode from VIN, the base of the upper node is solved so
        that the diode's current sums to zero over the samples. The ramps then come
        from the currents, and the chain is solved again until the ramps hold still.
        With net, a small steady current in A that an output clamp draws, every
        diode passes that current on average and the output gives it up.
        """
        chain = diodes(design)
        curves = [self.diode_curves(diode, corner) for diode in chain]
        phi1, phi2 = phase_samples(design, load)
        count = len(phi1)
        step = 1.0 / load.fclk / count
        waves = ([np.zeros(count)]
                 + [swing * (phi1 if index % 2 else phi2) for index, swing in
                    enumerate(swings, start=1)]
                 + [np.zeros(count)])
        caps = [math.inf] + [stage + stray for stray in strays] + [output]
        bases = [load.vin] + [None] * len(chain)
        ramps = [np.zeros(count) for _ in caps]

        # Take the ramps to a fixed point by Anderson mixing of the last few sweeps, since
        # the leaky hot corners step the plain iteration into an oscillation
        currents = [None] * len(chain)
        history, residuals = [], []

        def ramp_of(node):
            inflow = currents[node - 1] - (currents[node] if node < len(chain) else net)
            ramp = np.cumsum(inflow) * step / caps[node]
            return ramp - ramp.mean()

        for _ in range(OPEN_SWEEPS):
            for index, (diode, curve) in enumerate(zip(chain, curves)):
                lower = bases[index] + waves[index] + ramps[index]
                shape = waves[index + 1] + ramps[index + 1]
                bases[index + 1] = self._open_base(curve, lower, shape, bases[index + 1],
                                                   count * net / diode.w)
                upper = bases[index + 1] + shape
                currents[index] = curve.current(lower - upper, lower, upper) * diode.w
            fresh = [np.zeros(count)] + [ramp_of(node) for node in range(1, len(caps))]
            now, new = np.concatenate(ramps[1:]), np.concatenate(fresh[1:])
            residual = new - now
            if np.max(np.abs(residual)) < OPEN_SETTLED_V:
                break
            history.append(now)
            residuals.append(residual)
            history, residuals = history[-OPEN_MIXED:], residuals[-OPEN_MIXED:]
            mixed = now + OPEN_DAMPING * residual
            if len(history) > 1:
                steps = np.diff(np.array(history), axis=0)
                turns = np.diff(np.array(residuals), axis=0)
                weights = np.linalg.lstsq(turns.T, residual, rcond=None)[0]
                mixed = (now - weights @ steps) + OPEN_DAMPING * (residual - weights @ turns)
            ramps = [np.zeros(count)] + list(mixed.reshape(len(caps) - 1, count))
        else:
            raise ModelError(f"no-load balance at {corner} did not settle in {OPEN_SWEEPS} "
                             "sweeps of the chain")

        # Refuse a state past the tables, then take the figures
        levels = [bases[index] + waves[index] + ramps[index] for index in range(len(caps))]
        drops, forwards, reverses = [], [], []
        for index, (curve, current) in enumerate(zip(curves, currents)):
            across = levels[index] - levels[index + 1]
            curve.check(across, levels[index], levels[index + 1])

            # A diode's forward half ends as its lower node's phase falls, VIN's at PHI1's rise
            end = count // 2 - 1 if index % 2 else count - 1
            drops.append(float(across[end]))
            forwards.append(float(np.mean(np.maximum(current, 0.0))))
            reverses.append(float(np.mean(np.maximum(-current, 0.0))))
        return {"vout": float(np.mean(levels[-1])),
                "nodes": [float(np.mean(level)) for level in levels[1:-1]],
                "peaks": [float(np.max(level)) for level in levels[1:]],
                "forwards": forwards, "reverses": reverses, "drops": drops}

    @staticmethod
    def _open_base(curve, lower, shape, guess, target=0.0):
        """Base of a diode's upper node at which its current sums to zero over the samples.

        With a target, the sum of its current per um over the samples is held to it.

        The sum falls as the base rises. It is positive where the diode conducts
        forward at every sample and negative where it conducts backward at every
        one. A grid of bases read at once narrows that span to a step, unless an
        earlier base already brackets the root, and Newton steps on a secant slope
        finish within the bracket.
        """
        def nets(bases):
            upper = bases[:, None] + shape[None, :]
            below = np.broadcast_to(lower, upper.shape)
            currents = curve.current((below - upper).ravel(), below.ravel(), upper.ravel())
            return currents.reshape(upper.shape).sum(axis=1) - target

        low, high = float(np.min(lower - shape)), float(np.max(lower - shape))
        near = None
        if guess is not None:
            near = np.array([max(guess - OPEN_BRACKET_V, low), min(guess + OPEN_BRACKET_V, high)])
            ends = nets(near)
            near = near if near[0] < near[1] and ends[0] >= 0 >= ends[1] else None
        if near is None:
            for _ in range(OPEN_NARROWINGS):
                bases = np.linspace(low, high, OPEN_GRID)
                values = nets(bases)
                index = int(np.clip(np.count_nonzero(values >= 0) - 1, 0, OPEN_GRID - 2))
                low, high = bases[index], bases[index + 1]
            base = 0.5 * (low + high)
        else:
            low, high = near
            base = min(max(guess, low), high)

        # Newton steps, each on the slope over a 1 mV step, kept inside the bracket
        for _ in range(OPEN_NEWTON):
            value, ahead = nets(np.array([base, base + 1e-3]))
            if value > 0:
                low = base
            else:
                high = base
            slope = (ahead - value) / 1e-3
            step = -value / slope if slope < 0 else 0.5 * (high - low)
            base = min(max(base + step, low), high)
            if abs(step) < OPEN_BASE_V or high - low < OPEN_BASE_V:
                return float(base)
        raise ModelError(f"{curve.names[0]} at {curve.corner}: no-load balance of a diode did "
                         f"not converge in {OPEN_NEWTON} Newton steps")

    def _evaluate_cycles(self, design, load, corner, cap_corner, vout=None, nodes=None):
        """Steady-state figures from the cycle model run until it settles.

        The stray capacitance depends on the node voltages. Without the
        equation's voltages to start from, the model runs once at 0 V bias and
        again at the voltages that run settles to.
        """
        passes = 1 if nodes is not None else 2
        edge_ohm = self.driver_resistance(design, load, corner)[0]
        for _ in range(passes):
            stage, output, strays, bottom = self.capacitances(design, corner, cap_corner,
                                                              vout, nodes)
            stray = float(np.mean(strays))
            swing_share = _swing_share(design, load, stage, stray, bottom, edge_ohm)
            _, outputs, volts, passed, returned, highest = self._run_cycles(
                design, load, corner, stage, output, strays, swing_share, 0.0, settle=True)
            vout, nodes = float(volts[-1]), [float(value) for value in volts[1:-1]]
        if load.current_a is not None:
            delivered = load.current_a * min(1.0, max(0.0, vout / 0.1))
        else:
            delivered = max(vout, 0.0) / load.resistor_ohm
        current = delivered + self.clamp_current(design, corner, vout)
        forwards = [float(value) * load.fclk for value in passed]
        reverses = [float(value) * load.fclk for value in returned]
        return self._result(design, load, corner, cap_corner, (stage, output, strays, bottom),
                            swing_share, vout, nodes, current, forwards, reverses, [], "cycles",
                            peaks=[float(value) for value in highest[1:]], delivered=delivered)

    def _resistive(self, design, load, corner, stage, output, strays, bottom):
        """Chain solved for the current that its own output drives into the resistor."""
        def excess(current):
            # A current past what the tables can carry reads as far more than the
            # resistor draws, finite so that the root search can step on it
            try:
                chain = self._chain(design, load, corner, current, stage, output, strays,
                                    bottom)
            except ModelError:
                return 1e6
            return current * load.resistor_ohm - chain[0]

        high = load.vin * (design.stages + 1) / load.resistor_ohm
        current = _solve_increasing(excess, 1e-12, high, steps=50)
        if current is None:
            raise ModelError(f"no operating point into {load.resistor_ohm:g} ohm at {corner}")
        return self._chain(design, load, corner, current, stage, output, strays, bottom), current

    def statement_of_work(self, design, load, corner, cap_corner="typical"):
        """(N+1)·VIN - N·Vd - N·I/(f·C), with Vd at the same conduction current."""
        _check_design(design, self.devices)
        if design.natives:
            raise ModelError("the statement of work's form takes one diode device, and this "
                             f"chain has {design.natives} native diodes on top")
        share = conduction_share(design, load)
        current = load.current_a
        if current is None:
            raise ModelError("the statement of work's form needs a load current")
        _, side, _, _ = _cap_units(design.c_stage_pf)
        stage = design.c_stage_pf * 1e-12 * self.devices.mim_ratio(cap_corner, side)
        drop = self.devices.drop(design.device, corner, design.diode_l,
                                 current / share / design.diode_w)
        stages = design.stages
        return (stages + 1) * load.vin - stages * drop - stages * current / (load.fclk * stage)

    def cycles(self, design, load, corner, cap_corner="typical", stop_s=150e-6,
               settle=False, max_cycles=50000):
        """Node voltages half period by half period from every node at 0 V.

        Each diode passes charge forwards or backwards by its voltage at the
        start of each step. With settle, it runs until the output moves less
        than 0.1 mV in 200 periods, at most max_cycles periods. Returns the
        times, the output after each period, the node voltages at the end and
        the charge each diode passed forwards and backwards in the last period.
        """
        _check_design(design, self.devices)
        stage, output, strays, bottom = self.capacitances(design, corner, cap_corner)
        swing_share = _swing_share(design, load, stage, float(np.mean(strays)), bottom,
                                   self.driver_resistance(design, load, corner)[0])
        return self._run_cycles(design, load, corner, stage, output, strays, swing_share,
                                stop_s, settle, max_cycles)

    def _run_cycles(self, design, load, corner, stage, output, strays, swing_share,
                    stop_s, settle, max_cycles=50000):
        total = stage + float(np.mean(strays))
        period = 1.0 / load.fclk
        share = conduction_share(design, load)
        stages = design.stages
        swing = np.array([0.0] + self.swings(design, load, corner, stage, strays, swing_share)
                         + [0.0])

        # Leaky diodes need several steps a half period, sound ones one
        steps = 8 if has_natives(design) else 1
        window = share * period / steps
        caps = np.array([math.inf] + [total] * stages + [output])
        loops = [_series(caps[index], caps[index + 1]) for index in range(stages + 1)]
        resistance = self.driver_resistance(design, load, corner)[1]
        # Diodes that share no node step together: the even ones, then the odd ones
        # from the voltages the even ones leave. Stepping neighbours at once from the
        # same voltages lets both empty their shared node and the nodes overshoot.
        chain = diodes(design)
        groups = {}
        for index, loop in enumerate(loops):
            diode = chain[index]
            key = (index % 2, round(loop * 1e18), diode)
            groups.setdefault(key, (index % 2, loop, diode, []))[3].append(index)
        groups = [(parity, loop, diode, np.array(members))
                  for parity, loop, diode, members in groups.values()]

        # Clock sign of each node in the first half period, VIN and VOUT unswung
        sign = np.array([0.0] + [(-1.0) ** index for index in range(1, stages + 1)] + [0.0])
        volts = np.zeros(stages + 2)
        volts[0] = load.vin
        times, outputs = [], []
        limit = max_cycles if settle else int(round(stop_s / period))
        for cycle in range(limit):
            passed = np.zeros(stages + 1)
            returned = np.zeros(stages + 1)
            highest = np.full(stages + 2, -math.inf)
            ends = []
            for half in (0, 1):
                phase = sign * (1 if half else -1) * swing / 2
                for _ in range(steps):
                    for turn in (0, 1):
                        now = volts + phase
                        highest = np.maximum(highest, now)
                        difference = now[:-1] - now[1:]
                        charge = np.zeros(stages + 1)
                        for parity, loop, diode, members in groups:
                            if parity != turn:
                                continue
                            ahead = difference[members]
                            on, back = ahead > 0, ahead < 0
                            if on.any():
                                charge[members[on]] = self.passed(
                                    diode, corner, loop, window, resistance, ahead[on],
                                    np.maximum(now[members[on] + 1], 0.0))
                            if back.any() and design.reverse_current:
                                charge[members[back]] = -self.passed(
                                    diode, corner, loop, window, resistance, -ahead[back],
                                    np.maximum(now[members[back]], 0.0), reverse=True)
                        volts[1:-1] -= charge[1:] / caps[1:-1]
                        volts[1:] += charge / caps[1:]
                        passed += np.maximum(charge, 0.0)
                        returned += np.maximum(-charge, 0.0)

                    # Load over the step, fading below 0.1 V
                    if load.current_a is not None:
                        drawn = load.current_a * min(1.0, max(0.0, volts[-1] / 0.1))
                    else:
                        drawn = max(volts[-1], 0.0) / load.resistor_ohm
                    drawn += self.clamp_current(design, corner, volts[-1])
                    volts[-1] -= drawn * period / 2 / steps / output
                highest = np.maximum(highest, volts + phase)
                ends.append(volts.copy())
            times.append((cycle + 1) * period)
            outputs.append(volts[-1])
            if settle and cycle >= 400 and cycle % 200 == 0 \
                    and abs(outputs[-1] - outputs[-201]) < 1e-4:
                break
        else:
            if settle:
                raise ModelError(f"cycle model at {corner} did not settle in {max_cycles} periods")
        # A node's mean over the period lies between its values at the ends of the halves
        means = (ends[0] + ends[1]) / 2
        return np.array(times), np.array(outputs), means, passed, returned, highest

    def startup(self, design, load, corner, cap_corner="typical", stop_s=150e-6, floor=1.6,
                settled=None):
        """Start-up from every node at 0 V, and t90 against the steady-state output.

        t90 is taken against the steady-state model's VOUT, and against the
        higher of it and the floor, each the run length where it never gets there.
        A caller that has the steady-state VOUT already may give it as settled.
        """
        if settled is None:
            settled = self.evaluate(design, load, corner, cap_corner).vout_v
        times, outputs, *_ = self.cycles(design, load, corner, cap_corner, stop_s)

        # A start-up that never gets there reads the run length, as the bench prints it
        def first(target):
            reached = np.flatnonzero(outputs >= target)
            return float(times[reached[0]]) if len(reached) else stop_s

        return {"time_s": times, "vout_v": outputs, "settled_v": settled,
                "t90_own_s": first(0.9 * settled), "t90_s": first(0.9 * max(settled, floor))}


def device_stress(design, vin, vout, nodes, swings):
    """Highest voltage across a diode device's terminals, its body included.

    Each diode blocks the step to the next node plus both swings in its off
    half. The native device's body is VSS, so its gate and drain also stand
    at the node's peak against the body.
    """
    peaks = [vin] + [node + swing / 2 for node, swing in zip(nodes, swings)] + [vout]
    troughs = [vin] + [node - swing / 2 for node, swing in zip(nodes, swings)] + [vout]
    stress = max(max(high - low, 0.0) for low, high in zip(troughs[:-1], peaks[1:]))
    if design.device == NVT:
        stress = max(stress, max(peaks))
    return stress


def native_peak(design, vout, nodes, swings, peaks=None):
    """Highest node peak over VSS at a native diode's terminals, 0 where there is none.

    peaks, where given, are the pumped nodes' and VOUT's own peaks, else each
    node peaks at its mean plus half its swing.
    """
    if not has_natives(design):
        return 0.0
    chain = diodes(design)
    if peaks is None:
        peaks = [node + swing / 2 for node, swing in zip(nodes, swings)] + [vout]
    first = next(index for index, diode in enumerate(chain) if diode.device == NVT)
    # Diode k joins node k (VIN for k = 0) to node k + 1
    return max(peaks[max(first - 1, 0):])


def no_load_shortfall(clamped):
    """How far under the native rating the model's no-load peak is held."""
    return CLAMPED_PEAK_SHORTFALL_V if clamped else NO_LOAD_PEAK_SHORTFALL_V


def drawn_driver_widths(design):
    """Total nfet and pfet width of the clock path as latvolt.pump draws it, in um.

    The clkb inverter and both phase chains count, each chain tapered down from
    the design's final widths with its final pfet at the drawn scale. The
    model's driver tables hold the lvt devices at the drivers' lengths only, so
    a final pfet of another kind, length or stack is refused.
    """
    from .pump import DRIVER_PFET_L, Drivers, drawn_widths
    drivers = design.drivers or Drivers()
    if (drivers.final_pfet, drivers.final_pfet_l_um, drivers.final_pfet_stack) != (
            PFET, DRIVER_PFET_L, 1):
        raise ModelError(f"the driver tables hold {PFET} at L {DRIVER_PFET_L} um only, not a "
                         f"final pfet {drivers.final_pfet} at L {drivers.final_pfet_l_um} um "
                         f"in a stack of {drivers.final_pfet_stack}")
    front, chain = drawn_widths(design.driver_nfet_w_um, design.driver_pfet_w_um, drivers)
    return (front[0] + 2 * sum(nfet for nfet, _ in chain),
            front[1] + 2 * sum(pfet for _, pfet in chain))


def driver_area(design):
    """Drawn area of both phase drivers and the clkb inverter in um2."""
    return DRIVER_AREA_PER_UM * sum(drawn_driver_widths(design))


def corner_results(model, design, load, corners, cap_corners=("typical", "low")):
    """Results at every corner with each capacitance corner, keyed corner/cap."""
    return {f"{corner}/{cap}": model.evaluate(design, load, corner, cap)
            for corner in corners for cap in cap_corners}


def worst(figures, sense):
    """Worst corner of a row: the least value for a min row, the greatest for a max row.

    Ties go to the first corner name in sorted order, so the pick does not
    depend on the order in which the corners are given.
    """
    if sense not in ("min", "max"):
        raise ModelError(f"a row's sense is min or max, not {sense!r}")
    items = list(figures.items())
    if not items:
        raise ModelError("no corners to pick a worst from")
    for corner, value in items:
        if value is None or not math.isfinite(value):
            raise ModelError(f"corner {corner} has no finite figure ({value})")
    if sense == "min":
        return min(sorted(items), key=lambda item: item[1])
    return min(sorted(items), key=lambda item: -item[1])


def area_um2(design, driver_um2=0.0, floorplan="row"):
    """Modelled area in um2 of the MIM arrays, diode cells and drivers.

    A single row, as dickson_ref is drawn, takes the sum of its cells times
    its routing factor. The dense floorplan puts the devices under the arrays.
    """
    from .layout.pump_cap import UNIT_SPACE

    def array(c_pf):
        count, side, columns, rows = _cap_units(c_pf)
        return ((columns * side + (columns - 1) * UNIT_SPACE)
                * (rows * side + (rows - 1) * UNIT_SPACE))

    # A native diode's cell is taken as large as an lvt one's, though it has no deep n-well
    cells = sum((diode.l + CELL_GROW_L) * (diode.w + CELL_GROW_W) for diode in diodes(design))
    arrays = design.stages * array(design.c_stage_pf) + array(design.c_out_pf)
    devices = cells + driver_um2
    if floorplan == "row":
        return ROUTING_FACTOR * (arrays + devices)
    if floorplan == "dense":
        return DENSE_FACTOR * max(arrays, devices)
    raise ModelError(f"floorplan {floorplan!r} is not row or dense")


def load_model(folder="tables", limits="signoff/pump_2ua.limits.toml"):
    root = Path(__file__).resolve().parents[1]
    folder, limits = Path(folder), Path(limits)
    if not folder.is_absolute():
        folder = root / folder
    if not limits.is_absolute():
        limits = root / limits
    return Model(Devices.load(folder, limits))


__all__ = ["Clamp", "no_load_shortfall", "Design", "Diode", "diodes", "has_natives", "native_peak", "Load", "Model", "ModelError", "Devices", "worst", "corner_results",
           "area_um2", "device_stress", "driver_area", "drawn_driver_widths", "load_model", "pwell_geometry", "conduction_share", "replace", "VERSION"]
