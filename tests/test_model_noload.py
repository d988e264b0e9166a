# The model's no-load balance: against ngspice, its limits and its refusals

import csv
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from latvolt import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noload_model"
LIMIT_V = 0.050


@pytest.fixture(scope="module")
def pump():
    return model.load_model(ROOT / "tables", ROOT / "signoff/pump_2ua.limits.toml")


def committed_design(chip):
    """The model's design of a committed sizing file, as latvolt.sizing builds it."""
    table = tomllib.loads((ROOT / "design" / chip / "sizing.toml").read_text())["design"]
    return model.Design(
        stages=table["stages"], diode_w=table["diode_w_um"], diode_l=table["diode_l_um"],
        c_stage_pf=table["c_stage_pf"], c_out_pf=table["c_out_pf"], device=table["device"],
        driver_nfet_w_um=table["driver_nfet_w_um"], driver_pfet_w_um=table["driver_pfet_w_um"],
        natives=table["native_diodes"], native_w=table["native_w_um"],
        native_l=table["native_l_um"])


def read_figures(path, columns):
    """Rows of a fixture, every listed column a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such fixture")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    for number, row in enumerate(rows, start=1):
        for column in columns:
            text = row.get(column)
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise ValueError(f"{path}: row {number}: {column} = {text!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {number}: {column} = {text!r} is not finite")
            row[column] = value
    return rows


def settled(chip, corner):
    rows = read_figures(CASES / "settled.csv", ("vout_v", "top_peak_v"))
    found = [row for row in rows if row["chip"] == chip and row["corner"] == corner]
    if len(found) != 1:
        raise ValueError(f"settled.csv holds {len(found)} rows for {chip} {corner}")
    return found[0]


def bracket_miss(value, low, high):
    """How far a figure lies outside a bracket, 0 inside it; a settled figure is low = high."""
    for name, number in (("value", value), ("low", low), ("high", high)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) \
                or not math.isfinite(number):
            raise ValueError(f"{name} = {number!r} is not a finite number")
    if low > high:
        raise ValueError(f"bracket {low} to {high} V runs backwards")
    return max(low - value, value - high, 0.0)


def within(value, low, high, limit=LIMIT_V):
    return bracket_miss(value, low, high) <= limit + 1e-12


# The comparison helper

@pytest.mark.parametrize("offset, met", [(0.049, True), (0.051, False),
                                         (-0.049, True), (-0.051, False)])
def test_limit_either_side(offset, met):
    print(f"a model figure {1e3 * offset:+.0f} mV off a bracket {'meets' if met else 'misses'} "
          "the 50 mV limit")
    low, high = 3.20, 3.25
    value = high + offset if offset > 0 else low + offset
    assert within(value, low, high) is met


@pytest.mark.parametrize("value, low, high", [(3.0, 3.1, 3.0), (math.nan, 3.0, 3.1),
                                              (3.0, None, 3.1), (True, 3.0, 3.1)])
def test_bad_bracket_refused(value, low, high):
    print(f"refused: value {value!r}, bracket {low!r} to {high!r}")
    with pytest.raises(ValueError):
        bracket_miss(value, low, high)


def test_garbled_or_missing_fixture_refused():
    print("a fixture with a figure that is not a number, or no fixture, is refused")
    with pytest.raises(ValueError, match=r"vout_v = '3\.0O01' is not a number"):
        read_figures(CASES / "garbled.csv", ("vout_v", "top_peak_v"))
    with pytest.raises(ValueError, match="no such fixture"):
        read_figures(CASES / "absent.csv", ("vout_v",))


# Against ngspice

def test_against_settled_schematic(pump):
    print("tag_2ua at sf_cold with no load: VOUT and top peak within 50 mV of the settled "
          "schematic")
    reference = settled("tag_2ua", "sf_cold")
    result = pump.evaluate(committed_design("tag_2ua"), model.Load(current_a=0.0), "sf_cold")
    print(f"  model {result.vout_v:.4f} / {result.native_peak_v:.4f} V, schematic "
          f"{reference['vout_v']:.4f} / {reference['top_peak_v']:.4f} V")
    assert result.method == "balance"
    assert within(result.vout_v, reference["vout_v"], reference["vout_v"])
    assert within(result.native_peak_v, reference["top_peak_v"], reference["top_peak_v"])


@pytest.mark.xfail(strict=True, reason="listed miss: the drawn drivers' phases overshoot both "
                   "rails before each edge at ss_cold, which the model's square phases lack")
def test_against_settled_schematic_at_ss_cold(pump):
    print("tag_2ua at ss_cold with no load: VOUT and top peak within 50 mV of the settled "
          "schematic")
    reference = settled("tag_2ua", "ss_cold")
    result = pump.evaluate(committed_design("tag_2ua"), model.Load(current_a=0.0), "ss_cold")
    print(f"  model {result.vout_v:.4f} / {result.native_peak_v:.4f} V, schematic "
          f"{reference['vout_v']:.4f} / {reference['top_peak_v']:.4f} V")
    assert within(result.vout_v, reference["vout_v"], reference["vout_v"])
    assert within(result.native_peak_v, reference["top_peak_v"], reference["top_peak_v"])


def test_diodes_against_ngspice_with_ideal_phases(pump):
    print("tag_2ua at ss_cold, ideal phases and no wiring: each diode's drop within 3 mV and "
          "VOUT within 20 mV of ngspice's balance on the same phases")
    rows = read_figures(CASES / "ideal.csv", ("diode", "forward_fc", "end_drop_mv",
                                              "upper_mean_v"))
    design = model.replace(committed_design("tag_2ua"), wiring=False)
    result = pump.evaluate(design, model.Load(current_a=0.0), "ss_cold")
    for row, drop in zip(rows, result.drops_v):
        print(f"  diode {int(row['diode'])}: ngspice {row['end_drop_mv']:.1f} mV, model "
              f"{1e3 * drop:.1f} mV")
        assert abs(1e3 * drop - row["end_drop_mv"]) < 3.0
    print(f"  VOUT: ngspice {rows[-1]['upper_mean_v']:.4f} V, model {result.vout_v:.4f} V")
    assert len(rows) == len(result.drops_v) == 6
    assert abs(result.vout_v - rows[-1]["upper_mean_v"]) < 0.020


# The balance of one diode by hand

class Exponential:
    """Forward current a·exp(v/slope), a flat reverse current b."""

    names = ("stub_forward", "stub_reverse")
    corner = "stub"

    def __init__(self, a, b, slope):
        self.a, self.b, self.slope = a, b, slope

    def current(self, across, lower, upper):
        return np.where(across > 0, self.a * np.exp(np.minimum(across, 1.0) / self.slope),
                        -self.b)


class Symmetric:
    """The same curve both ways, i0·sinh(v/slope)."""

    names = ("stub_forward", "stub_reverse")
    corner = "stub"

    def current(self, across, lower, upper):
        return 1e-9 * np.sinh(across / 0.03)


def test_one_diode_by_hand():
    print("a diode with a forward a·exp(v/s) and a flat reverse b, forward in one half and "
          "backward in the other, settles at a drop of s·ln(b/a)")
    count = 64
    lower = np.zeros(count)
    shape = np.where(np.arange(count) < count // 2, 0.0, 0.5)
    a, b, slope = 1e-12, 1e-9, 0.03
    base = model.Model._open_base(Exponential(a, b, slope), lower, shape, None)
    drop = slope * math.log(b / a)
    print(f"  hand {1e3 * drop:.4f} mV, balance {-1e3 * base:.4f} mV")
    assert -base == pytest.approx(drop, abs=1e-6)


@pytest.mark.parametrize("guess", [None, 0.01, -0.015])
def test_equal_curves_settle_level(guess):
    print(f"a diode with equal curves both ways under an even square swing settles with its "
          f"node's base on the lower node's level (guess {guess})")
    count = 64
    lower = np.full(count, 1.0)
    shape = np.where(np.arange(count) < count // 2, -0.3, 0.3)
    base = model.Model._open_base(Symmetric(), lower, shape, None if guess is None
                                  else 1.0 + guess)
    print(f"  base {base:.7f} V")
    assert base == pytest.approx(1.0, abs=1e-6)


def test_curves_read_as_devices_reads_them(pump):
    print("the balance reads the nvt tables between source levels as Devices does one at a time")
    diode = model.Diode(model.NVT, 24.0, 0.9)
    curves = pump.diode_curves(diode, "ss_cold")
    devices = pump.devices
    for drop, source in ((0.05, 1.2), (0.1, 2.75), (0.3, 0.25)):
        read = curves.current(np.array([drop]), np.array([source + drop]), np.array([source]))
        by_hand = devices.forward(model.NVT, "ss_cold", 0.9, drop, source)
        print(f"  forward {drop} V at {source} V: {read[0]:.4e} against {by_hand:.4e} A/um")
        assert read[0] == pytest.approx(by_hand, rel=1e-9)
    for reverse, source in ((0.55, 1.3), (1.05, 2.1)):
        read = curves.current(np.array([-reverse]), np.array([source]),
                              np.array([source + reverse]))
        by_hand = devices.reverse(model.NVT, "ss_cold", 0.9, reverse, source)
        print(f"  reverse {reverse} V at {source} V: {-read[0]:.4e} against {by_hand:.4e} A/um")
        assert -read[0] == pytest.approx(by_hand, rel=1e-9)


# Refusals

def test_state_past_the_tables_refused(pump):
    print("a ten-stage native chain passes the native tables' 3.3 V with no load and is refused")
    design = model.Design(stages=10, diode_w=20.0, diode_l=0.5, c_stage_pf=3.0, natives=11,
                          native_w=20.0, native_l=0.9, wiring=False)
    with pytest.raises(model.ModelError, match=r"source voltage .* outside the table's 0 to 3\.3"):
        pump.evaluate(design, model.Load(current_a=0.0), "ss_cold")


def test_unsettled_balance_refused(pump, monkeypatch):
    print("a balance that has not settled within its count of sweeps is refused, not returned")
    monkeypatch.setattr(model, "OPEN_SWEEPS", 1)
    with pytest.raises(model.ModelError, match="did not settle in 1 sweeps"):
        pump.evaluate(committed_design("tag_2ua"), model.Load(current_a=0.0), "sf_hot")


# The clamped pump against its brackets

def clamped_design(chip="tag_2ua"):
    from latvolt import sizing, spec
    return model.replace(committed_design(chip),
                         clamp=sizing.design_clamp(spec.load(ROOT / f"specs/{chip}.toml")))


def clamped_brackets(chip="tag_2ua"):
    rows = read_figures(CASES / "clamped_brackets.csv", ("top_peak_low_v", "top_peak_high_v"))
    return {row["corner"]: (row["top_peak_low_v"], row["top_peak_high_v"]) for row in rows
            if row["chip"] == chip}


def test_clamped_peak_against_its_bracket_at_sf_cold(pump):
    print("the clamped tag_2ua's no-load top node at sf_cold within 50 mV of its bracket")
    low, high = clamped_brackets()["sf_cold"]
    peak = pump.evaluate(clamped_design(), model.Load(current_a=0.0), "sf_cold").native_peak_v
    print(f"  model {peak:.4f} V, bracket {low:.4f} to {high:.4f} V")
    assert within(peak, low, high)


@pytest.mark.parametrize("chip", ["tag_2ua", "tag_1ua"])
def test_clamped_shortfall_covers_every_bracket(pump, chip):
    print(f"{chip}: the model's clamped no-load peak plus the sizing's shortfall reaches every "
          "bracket")
    design = clamped_design(chip)
    brackets = clamped_brackets(chip)
    assert brackets
    for corner, (low, high) in brackets.items():
        peak = pump.evaluate(design, model.Load(current_a=0.0), corner).native_peak_v
        print(f"  {corner}: model {peak:.4f} V, bracket {low:.4f} to {high:.4f} V")
        assert peak + model.no_load_shortfall(True) >= high
