# Chains with lvt diodes from VIN up and native diodes on top: model, rating and sizing

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from latvolt import model, sizing, spec, tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/pump_2ua.limits.toml"
RATING = model.DEVICE_RATING_V[model.NVT]


@pytest.fixture(scope="module")
def pump():
    return model.load_model(ROOT / "tables", LIMITS)


def table(name):
    with open(ROOT / "tables" / f"{name}.csv", newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def hand_drop(rows, corner, length, current_per_um, source_v=None):
    """Forward drop at a current per um, read from the table's rows by hand: the drop
    interpolated on the logarithm of the current, then between source levels."""
    def at(level):
        points = sorted((float(row["current_a_per_um"]), float(row["drop_v"])) for row in rows
                        if row["corner"] == corner and float(row["length_um"]) == length
                        and (level is None or float(row["source_v"]) == level))
        currents, drops = zip(*points)
        return float(np.interp(math.log(current_per_um), np.log(currents), drops))

    if source_v is None:
        return at(None)
    levels = sorted({float(row["source_v"]) for row in rows})
    upper = next(level for level in levels if level >= source_v)
    lower = max(level for level in levels if level <= source_v)
    if upper == lower:
        return at(upper)
    weight = (source_v - lower) / (upper - lower)
    return at(lower) + weight * (at(upper) - at(lower))


def hand_node_cap(rows, corner, device, length, source_v):
    points = sorted((float(row["source_v"]), float(row["cap_f_per_um"])) for row in rows
                    if row["corner"] == corner and row["device"] == device
                    and float(row["length_um"]) == length)
    levels, values = zip(*points)
    return float(np.interp(source_v, levels, values))


def test_two_diodes_against_hand_calculation(pump):
    print("one lvt and one native diode: VOUT within 2 % of a hand calculation from the tables")
    corner, vin, fclk, current, edge = "tt_room", 0.6, 10e6, 2e-6, 1e-9
    lvt_w, native_w, stage_f, output_f = 20.0, 10.0, 2e-12, 10e-12
    design = model.Design(stages=1, diode_w=lvt_w, diode_l=0.5, c_stage_pf=2.0, c_out_pf=10.0,
                          natives=1, native_w=native_w, native_l=0.6, wiring=False,
                          pwell_junction=False, reverse_current=False,
                          drop_at_mean_current=True, edge_s=edge)
    result = pump.evaluate(design, model.Load(vin=vin, fclk=fclk, current_a=current), corner)

    # By hand: each diode conducts the load current in its share of the period,
    # the lvt diode at its drop and the native one at its drop at VOUT as source
    period = 1 / fclk
    share = (period / 2 - edge) / period
    lvt_rows, nvt_rows, caps = table("lvt_forward"), table("nvt_forward"), table("diode_cap")
    lvt_drop = hand_drop(lvt_rows, corner, 0.5, current / share / lvt_w)
    node, vout = vin, vin
    for _ in range(20):
        stray = (0.5 * hand_node_cap(caps, corner, model.LVT, 0.5, 0.0) * lvt_w
                 + 0.5 * hand_node_cap(caps, corner, model.NVT, 0.6, node) * native_w)
        swing = vin * stage_f / (stage_f + stray)
        node = vin + swing / 2 - lvt_drop
        native_drop = hand_drop(nvt_rows, corner, 0.6, current / share / native_w, vout)
        droop = current * period / (stage_f + stray)
        vout = node + swing / 2 - native_drop - droop
    print(f"  lvt drop {lvt_drop * 1e3:.1f} mV, native drop {native_drop * 1e3:.1f} mV, "
          f"swing {swing * 1e3:.1f} mV: hand {vout:.4f} V, model {result.vout_v:.4f} V")
    assert output_f > 0 and result.vout_v == pytest.approx(vout, rel=0.02)


def test_diodes_per_stage(pump):
    print("the top natives diodes are native at their own size, the rest the chain's device")
    design = model.Design(stages=4, diode_w=30.0, diode_l=0.5, c_stage_pf=2.0, natives=2,
                          native_w=5.0, native_l=0.6)
    chain = model.diodes(design)
    assert [diode.device for diode in chain] == [model.LVT] * 3 + [model.NVT] * 2
    assert chain[-1] == model.Diode(model.NVT, 5.0, 0.6) and chain[0].w == 30.0
    assert model.diodes(model.replace(design, natives=0)) == [model.Diode(model.LVT, 30.0, 0.5)] * 5


@pytest.mark.parametrize("changes, message", [
    ({"natives": 6}, "natives = 6 must be a whole number from 0 to 5"),
    ({"natives": -1}, "natives = -1"),
    ({"natives": 2.0}, "natives = 2.0"),
    ({"native_w": 3.9}, "W 3.9 um is outside"),
    ({"native_w": 100.1}, "W 100.1 um is outside"),
    ({"native_l": 0.7}, "L 0.7 um is not a tabulated length"),
    ({"device": model.NVT, "diode_w": 10.0}, "native diodes go on top of an nfet_01v8_lvt chain"),
])
def test_bad_native_design_refused(pump, changes, message):
    print(f"expecting: {message}")
    design = model.Design(stages=4, diode_w=30.0, diode_l=0.5, c_stage_pf=2.0, natives=2,
                          native_w=5.0, native_l=0.6)
    with pytest.raises(model.ModelError, match=message):
        pump.evaluate(model.replace(design, **changes), model.Load(), "tt_room")


def test_native_table_past_its_rating_refused(pump):
    print("a native query at a source level just past 3.3 V is refused, one at 3.3 V is read")
    devices = pump.devices
    assert devices.drop(model.NVT, "sf_hot", 0.6, 1e-7, 3.3) > 0
    for query in (lambda: devices.drop(model.NVT, "sf_hot", 0.6, 1e-7, 3.3001),
                  lambda: devices.reverse(model.NVT, "sf_hot", 0.6, 0.5, 3.3001),
                  lambda: devices.node_cap(model.NVT, "sf_hot", 0.6, 3.3001)):
        with pytest.raises(model.ModelError, match=r"sf_hot: source voltage 3\.3 is outside "
                                                   r"the table's 0 to 3\.3"):
            query()


def test_native_table_missing_corner_refused():
    print("a native table that lacks a corner is refused at that corner, naming both")
    corners = tables.corners(LIMITS)
    data = tables.load(ROOT / "tables", corners)
    for name in ("nvt_forward", "nvt_reverse"):
        keep = data[name]["corner"] != "sf_hot"
        data[name] = {column: values[keep] for column, values in data[name].items()}
    devices = model.Devices(data, corners)
    assert devices.drop(model.LVT, "sf_hot", 0.5, 1e-7) > 0
    with pytest.raises(model.ModelError, match="nvt_forward has no curve at sf_hot, L 0.6 um"):
        devices.drop(model.NVT, "sf_hot", 0.6, 1e-7, 1.0)
    with pytest.raises(model.ModelError, match="nvt_reverse has no curve at sf_hot"):
        devices.reverse(model.NVT, "sf_hot", 0.6, 0.5, 1.0)


def stub(peak):
    return model.Result(corner="sf_hot", cap_corner="typical", vout_v=2.0, swing_share=1.0,
                        conduction_share=0.49, cp_f=0.0, ir_a=0.0, load_a=2e-6, ripple_mv=10.0,
                        efficiency_pct=15.0, native_peak_v=peak, stress_v=1.0)


@pytest.mark.parametrize("margin, met", [(-0.001, True), (0.001, False)])
@pytest.mark.parametrize("open_pair", [False, True])
def test_native_rating_either_side(margin, met, open_pair):
    # With no load the peak is held under the rating by the model's shortfall there
    held = RATING - (model.no_load_shortfall(False) if open_pair else 0.0)
    peak = held + margin
    print(f"a native node peak of {peak:.3f} V {'meets' if met else 'misses'} the {held:.2f} V "
          f"it is held to {'with no load' if open_pair else 'at the load'}")
    slacks = dict(sizing.result_slacks(stub(peak), {}, model.LVT, natives=2, open_pair=open_pair))
    name = "native_rating_open" if open_pair else "native_rating"
    assert (slacks[name] >= 0) == met
    if open_pair:
        assert list(slacks) == ["native_rating_open"]


def test_no_result_misses_the_rating():
    print("a chain the model can't give, as past the native tables, misses every figure")
    for open_pair in (False, True):
        slacks = sizing.result_slacks(None, {}, model.LVT, natives=1, open_pair=open_pair)
        assert all(value == sizing.FAILED for _, value in slacks)
    assert [name for name, _ in sizing.result_slacks(None, {}, model.LVT)] == [
        "device_rating", "driver_drive"]


def test_no_load_pairs_only_with_natives():
    print("a chain with native diodes is held at every pair with no load too, at no current")
    data = spec.load(ROOT / "specs/tag_2ua.toml")
    pairs = sizing.pairs_of(["fs_cold", "sf_hot"])
    pump = model.load_model(limits=data.limits_path)
    plain = sizing.Problem(data, pump, model.LVT, 0.5, 6, pairs, sizing.row_targets(data))
    hybrid = sizing.Problem(data, pump, model.LVT, 0.5, 6, pairs, sizing.row_targets(data),
                            natives=3, native_length=0.6)
    assert plain.pairs == pairs
    assert hybrid.pairs == pairs + [pair + "/open" for pair in pairs]
    values = hybrid.values(hybrid.starts()[0])
    assert hybrid.load(values, open_pair=True).current_a == 0.0
    assert hybrid.load(values).current_a == data.load_a
    assert hybrid.design(values).natives == 3 and hybrid.design(values).native_l == 0.6


def test_screen_drops_a_long_native_chain():
    print("the line screen drops a ten-stage chain with native diodes, whose top node climbs "
          "past 3.3 V with no load, and keeps a five-stage one")
    data = spec.load(ROOT / "specs/tag_2ua.toml")
    pump = model.load_model(limits=data.limits_path)
    pairs = sizing.pairs_of(data.corners)
    targets = sizing.row_targets(data)
    long = sizing.Problem(data, pump, model.LVT, 0.5, 10, pairs, targets, data.unmet,
                          natives=3, native_length=0.6)
    miss = sizing.line_screen(long)
    print(f"  N 10: {miss[0] if miss else 'kept'}")
    assert miss is not None and miss[1][0] == "native_rating_open"
    short = sizing.Problem(data, pump, model.LVT, 0.5, 5, pairs, targets, data.unmet,
                           natives=6, native_length=0.9)
    assert sizing.line_screen(short) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_native_peak_in_both_orders(order):
    print("the sizing file's worst native peak is the highest, whatever the pairs' order")
    figures = {"fs_cold/low": {"native_peak_v": 2.10, "native_peak_open_v": 3.05},
               "sf_hot/typical": {"native_peak_v": 2.40, "native_peak_open_v": 2.95},
               "tt_room/low": {"native_peak_v": 2.20, "native_peak_open_v": 3.20}}
    pairs = list(figures)[::order]
    chosen = sizing.Candidate(model.LVT, 0.5, 5, natives=3, native_length=0.6,
                              figures={pair: figures[pair] for pair in pairs})
    lines = sizing.native_peak_lines(chosen, pairs)
    assert lines == ['native_peak = {corner = "sf_hot/typical", value = 2.4, max = 3.3}',
                     'native_peak_open = {corner = "tt_room/low", value = 3.2, max = 3.3, '
                     'held_to = 2.93}']


@pytest.mark.parametrize("order", [1, -1])
def test_cold_pairs_first_in_both_orders(order):
    print("the screen tries the pairs with no load from -20 C up, whatever the given order")
    pairs = ["sf_hot/low/open", "ff_cold/typical/open", "tt_room/low/open", "ss_cold/low/open"]
    ordered = sorted(pairs[::order], key=sizing.cold_first)
    assert ordered == ["ff_cold/typical/open", "ss_cold/low/open", "tt_room/low/open",
                       "sf_hot/low/open"]


def test_cycle_model_steps_neighbours_apart(pump):
    print("an eight-stage native chain: the cycle model's node means rise along the chain")
    design = model.Design(stages=8, diode_w=10.0, diode_l=0.5, c_stage_pf=3.0, device=model.NVT,
                          wiring=False, pwell_junction=False)
    result = pump.evaluate(design, model.Load(), "tt_room")
    print(f"  nodes {', '.join(f'{value:.3f}' for value in result.nodes_v)} V")
    assert result.method == "cycles"
    assert all(upper > lower for lower, upper in zip(result.nodes_v, result.nodes_v[1:]))


def test_no_load_takes_the_balance(pump):
    print("with no load a native chain's steady state comes from the balance, and lies over "
          "its loaded output")
    design = model.Design(stages=5, diode_w=26.0, diode_l=0.5, c_stage_pf=2.2, natives=6,
                          native_w=36.0, native_l=0.9, driver_nfet_w_um=170.0,
                          driver_pfet_w_um=63.0)
    opened = pump.evaluate(design, model.Load(current_a=0.0), "ff_cold")
    loaded = pump.evaluate(design, model.Load(), "ff_cold", cycles=False)
    print(f"  no load {opened.vout_v:.3f} V, peak {opened.native_peak_v:.3f} V ({opened.method});"
          f" 2 uA {loaded.vout_v:.3f} V")
    assert opened.method == "balance"
    assert opened.native_peak_v > opened.vout_v > loaded.vout_v


def test_efficiency_counts_the_returned_charge(pump):
    print("the phases resupply what each diode passes back, by hand from the model's charges")
    design = model.Design(stages=2, diode_w=20.0, diode_l=0.5, c_stage_pf=2.0, natives=2,
                          native_w=30.0, native_l=0.9, wiring=False, pwell_junction=False)
    load = model.Load()
    result = pump.evaluate(design, load, "sf_hot", cycles=False)
    forwards = result.forward_a

    # Node k's phase gives diode k's forward charge and what diode k - 1 passes back
    returned = [forward - load.current_a for forward in forwards[:-1]]
    stage, _, strays, bottom = pump.capacitances(design, "sf_hot", "typical", result.vout_v,
                                                 result.nodes_v)
    stray = sum(strays) / len(strays)
    switched = 2 * (bottom + stage * stray / (stage + stray))
    power = (0.6 * (load.current_a + sum(forwards[1:]) + sum(returned))
             + load.fclk * 0.6 ** 2 * switched)
    by_hand = 100 * load.current_a * result.vout_v / power
    without = 100 * load.current_a * result.vout_v / (power - 0.6 * sum(returned))
    print(f"  diodes pass back {', '.join(f'{value * 1e9:.1f}' for value in returned)} nA; "
          f"{result.efficiency_pct:.3f} % model, {by_hand:.3f} % by hand, {without:.3f} % "
          "without the returned charge")
    assert returned[1] > 0.05 * load.current_a
    assert result.efficiency_pct == pytest.approx(by_hand, rel=1e-3)
    assert without > 1.02 * by_hand


@pytest.mark.parametrize("corner", ["fs_cold", "sf_hot"])
def test_reverse_current_between_levels_on_a_logarithm(pump, corner):
    print("reverse current between two source levels is read on its logarithm, since it falls "
          "about exponentially with the level")
    devices = pump.devices
    low, high = (devices.reverse(model.NVT, corner, 0.9, 0.8, level) for level in (1.0, 1.5))
    middle = devices.reverse(model.NVT, corner, 0.9, 0.8, 1.25)
    print(f"  {low:.3e}, {middle:.3e}, {high:.3e} A/um at 1, 1.25 and 1.5 V")
    assert high < 0.8 * low
    assert middle == pytest.approx(math.sqrt(low * high), rel=1e-9)
