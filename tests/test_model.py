# Dickson model over the device tables

import csv
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from latvolt import model, tables
from latvolt import pump as drawn

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/pump_2ua.limits.toml"


@pytest.fixture(scope="module")
def pump():
    return model.load_model(ROOT / "tables", LIMITS)


def bare(**changes):
    """A chain with no wiring, no p-well junction and ideal phases."""
    design = model.Design(stages=1, diode_w=10.0, diode_l=0.5, c_stage_pf=1.0,
                          c_out_pf=10.0, wiring=False, pwell_junction=False)
    return model.replace(design, **changes)


def end_drop_by_stepping(drops, currents, width, loop, window, charge):
    """Drop left after a window in which a diode passes a charge, by time steps.

    A second calculation of the model's transfer: Euler steps of C·du/dt = -I(u)
    from a start that a bisection moves until the charge passed is the one asked.
    """
    def run(start):
        voltage, step = start, window / 20000
        for _ in range(20000):
            current = math.exp(np.interp(voltage, drops, np.log(currents))) * width
            voltage -= current * step / loop
        return voltage

    low, high = drops[0] + charge / loop, drops[-1]
    for _ in range(30):
        start = 0.5 * (low + high)
        if loop * (start - run(start)) > charge:
            high = start
        else:
            low = start
    start = 0.5 * (low + high)
    return start - charge / loop


def test_one_stage_by_hand(pump):
    print("N = 1 at tt_room: VIN + a·VIN·C/(C+Cp) - Vd0 - Vd1 - I/(f·(C+Cp)), a = 1")
    design = bare(reverse_current=False)
    load = model.Load(current_a=2e-6)
    forward = pump.devices.data["lvt_forward"]
    rows = (forward["corner"] == "tt_room") & np.isclose(forward["length_um"], 0.5)
    drops, currents = forward["drop_v"][rows], forward["current_a_per_um"][rows]
    window = model.conduction_share(design, load) / 10e6
    charge = 2e-6 / 10e6

    # Each diode passes I/f per period into its loop of capacitors
    stray = pump.devices.node_cap(model.LVT, "tt_room", 0.5) * 10.0
    total = 1e-12 + stray
    output = 10e-12 * pump.devices.mim_ratio("typical", 28.72)
    first = end_drop_by_stepping(drops, currents, 10.0, total, window, charge)
    second = end_drop_by_stepping(drops, currents, 10.0, total * output / (total + output),
                                  window, charge)
    hand = 0.6 + 0.6 * 1e-12 / total - first - second - charge / total
    result = pump.evaluate(design, load, "tt_room")
    print(f"  Cp {stray * 1e15:.1f} fF, drops {first:.4f} and {second:.4f} V by stepping, "
          f"{result.drops_v[0]:.4f} and {result.drops_v[1]:.4f} V in the model")
    print(f"  hand {hand:.4f} V, model {result.vout_v:.4f} V")
    assert result.drops_v == pytest.approx([first, second], abs=2e-3)
    assert result.vout_v == pytest.approx(hand, rel=0.01)


def test_reverse_current_lowers_output(pump):
    print("an lvt chain loses almost nothing to reverse current, an nvt chain a lot")
    load = model.Load()
    lvt = model.Design(stages=8, diode_w=10.0, diode_l=0.5, c_stage_pf=3.0)
    with_leak = pump.evaluate(lvt, load, "tt_room").vout_v
    without = pump.evaluate(model.replace(lvt, reverse_current=False), load, "tt_room").vout_v
    print(f"  lvt: {with_leak:.4f} V with reverse current, {without:.4f} V without")
    assert abs(with_leak - without) < 0.01

    nvt = model.replace(lvt, device=model.NVT, pwell_junction=False)
    with_leak = pump.evaluate(nvt, load, "tt_room").vout_v
    print(f"  nvt: {with_leak:.4f} V with reverse current")
    assert with_leak < 1.6

    # Without it the chain climbs past the native tables' last source level
    with pytest.raises(model.ModelError, match=r"nvt_forward at tt_room: source voltage "
                                               r"3\.\d+ is outside the table's 0 to 3\.3"):
        pump.evaluate(model.replace(nvt, reverse_current=False), load, "tt_room")


@pytest.mark.parametrize("query, message", [
    (lambda d: d.drop(model.LVT, "tt_room", 0.5, 1.0), "current per um"),
    (lambda d: d.drop(model.LVT, "tt_room", 0.5, 1e-30), "current per um"),
    (lambda d: d.forward(model.LVT, "tt_room", 0.5, 2.01), "drop 2.01"),
    (lambda d: d.forward(model.LVT, "tt_room", 0.5, 0.0019), "drop 0.0019"),
    (lambda d: d.reverse(model.LVT, "tt_room", 0.5, 1.61), "reverse voltage 1.61"),
    (lambda d: d.reverse(model.NVT, "tt_room", 0.5, 0.5, 3.31), "source voltage 3.31"),
    (lambda d: d.drop(model.NVT, "tt_room", 0.6, 1e-6, 3.301), "source voltage 3.301"),
    (lambda d: d.forward(model.NVT, "tt_room", 0.6, 0.2, 3.31), "outside the table's 0 to 3.3"),
    (lambda d: d.drop(model.NVT, "tt_room", 0.5, 1e-6, -0.01), "source voltage -0.01"),
    (lambda d: d.pwell_cap("tt_room", 8.01, 1.0, 1.0), "reverse voltage 8.01"),
    (lambda d: d.ron(model.LVT, "tt_room", 0.71), "supply 0.71"),
    (lambda d: d.ron(model.LVT, "tt_room", 0.39), "supply 0.39"),
    (lambda d: d.drop(model.LVT, "tt_room", 0.3, 1e-6), "not a tabulated length"),
    (lambda d: d.drop(model.LVT, "nokit_room", 0.5, 1e-6), "unknown corner"),
])
def test_query_past_table_refused(pump, query, message):
    print(f"expecting: {message}")
    with pytest.raises(model.ModelError, match=message):
        query(pump.devices)


def test_query_at_table_ends(pump):
    print("queries at each end of a table are answered")
    devices = pump.devices
    assert devices.forward(model.LVT, "tt_room", 0.5, 0.002) > 0
    assert devices.forward(model.LVT, "tt_room", 0.5, 1.40) > 0
    assert devices.reverse(model.LVT, "tt_room", 0.5, 1.6) > 0
    assert devices.ron(model.LVT, "tt_room", 0.4) > 0


@pytest.mark.parametrize("changes, message", [
    ({"diode_w": 6.9}, "W 6.9 um is outside"),
    ({"diode_w": 100.1}, "W 100.1 um is outside"),
    ({"diode_l": 0.3}, "not a tabulated length"),
    ({"c_stage_pf": 0.0}, "c_stage_pf must be positive"),
    ({"device": "nokit_nfet"}, "unknown diode device"),
    ({"edge_s": 50e-9}, "no conduction time"),
])
def test_bad_design_refused(pump, changes, message):
    print(f"expecting: {message}")
    with pytest.raises(model.ModelError, match=message):
        pump.evaluate(bare(**changes), model.Load(), "tt_room")


def test_missing_and_garbled_table(tmp_path):
    print("a model over a folder with a missing or a garbled table is refused")
    missing = tmp_path / "missing"
    shutil.copytree(ROOT / "tables", missing)
    (missing / "mim.csv").unlink()
    with pytest.raises(tables.TableError, match="mim"):
        model.load_model(missing, LIMITS)

    garbled = tmp_path / "garbled"
    shutil.copytree(ROOT / "tables", garbled)
    path = garbled / "lvt_reverse.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ";", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="lvt_reverse"):
        model.load_model(garbled, LIMITS)


@pytest.mark.parametrize("sense, expected", [("min", ("fs_cold", 1.1)),
                                             ("max", ("ff_hot", 3.9))])
def test_worst_in_both_orders(sense, expected):
    print(f"the worst of a {sense} row is the same whichever order the corners come in")
    figures = {"tt_room": 2.0, "fs_cold": 1.1, "ff_hot": 3.9, "ss_cold": 1.4}
    forward = model.worst(figures, sense)
    backward = model.worst(dict(reversed(list(figures.items()))), sense)
    assert forward == backward == expected


def test_worst_tie_and_bad_input():
    print("a tie goes to the same corner in both orders; a missing figure is refused")
    tie = {"sf_cold": 1.2, "fs_cold": 1.2, "tt_room": 2.0}
    assert model.worst(tie, "min") == model.worst(dict(reversed(list(tie.items()))), "min")
    assert model.worst(tie, "min")[0] == "fs_cold"
    tie_high = {"ff_hot": 3.0, "ff_cold": 3.0}
    assert (model.worst(tie_high, "max")
            == model.worst(dict(reversed(list(tie_high.items()))), "max"))
    assert model.worst(tie_high, "max")[0] == "ff_cold"
    with pytest.raises(model.ModelError, match="no finite figure"):
        model.worst({"tt_room": math.nan, "fs_cold": 1.0}, "min")
    with pytest.raises(model.ModelError, match="min or max"):
        model.worst({"tt_room": 1.0}, "least")


def test_low_capacitance_corner_is_worse(pump):
    print("the capacitance low corner lowers VOUT and raises ripple at fs_cold")
    design = model.Design(stages=12, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0)
    results = model.corner_results(pump, design, model.Load(), ["fs_cold", "tt_room"])
    typical, low = results["fs_cold/typical"], results["fs_cold/low"]
    print(f"  fs_cold VOUT {typical.vout_v:.3f} V typical, {low.vout_v:.3f} V low")
    assert low.vout_v < typical.vout_v
    assert low.ripple_mv > typical.ripple_mv
    vout = {key: result.vout_v for key, result in results.items()}
    assert model.worst(vout, "min")[0] == "fs_cold/low"


def test_area_against_drawn_worked_case():
    print("the area model against the built dickson_ref bounding box")
    import klayout.db as db

    from latvolt import params
    layout = db.Layout()
    layout.read(str(ROOT / "build/gds/dickson_ref.gds"))
    drawn = layout.top_cell().dbbox().area()
    cell = params.load(ROOT / "cells/params.toml")["dickson_ref"]
    design = model.Design(stages=cell["stages"], diode_w=cell["diode_w"],
                          diode_l=cell["diode_l"], c_stage_pf=cell["c_stage_pf"],
                          c_out_pf=cell["c_out_pf"])
    modelled = model.area_um2(design)
    print(f"  drawn {drawn:.0f} um2, modelled {modelled:.0f} um2")
    assert modelled == pytest.approx(drawn, rel=0.01)


def simulate(tmp_path, **options):
    from latvolt import chain
    text = chain.deck(**options)
    return chain.run(text, tmp_path / "run")


SMALL_CHAIN = {"stages": 4, "diode_w": 30.0, "diode_l": 0.5, "c_stage_pf": 4.0, "c_out_pf": 2.5}


@pytest.fixture(scope="module")
def small_chain(pump, tmp_path_factory):
    """A four-stage chain with a 2.5 pF output capacitor at 2 uA, in ngspice and the model."""
    design = model.Design(**SMALL_CHAIN, wiring=False, pwell_junction=False)
    load = model.Load(current_a=2e-6)
    result = pump.evaluate(design, load, "tt_room")
    startup = pump.startup(design, load, "tt_room", stop_s=60e-6)
    figures = simulate(tmp_path_factory.mktemp("small"), **SMALL_CHAIN, section="tt", temp=27,
                       load_current=2e-6, run_length=60e-6)
    return result, startup, figures


def test_ripple_against_simulation(small_chain):
    print("ripple I·(T - tc)/Cout against ngspice with a 2.5 pF output capacitor")
    result, _, figures = small_chain
    simple = 1e3 * 2e-6 / (10e6 * 2.5e-12)
    print(f"  simulated {figures['ripple_mv']:.1f} mV, model {result.ripple_mv:.1f} mV, "
          f"I/(f·Cout) {simple:.1f} mV")
    assert result.ripple_mv == pytest.approx(figures["ripple_mv"], rel=0.20)
    assert simple != pytest.approx(figures["ripple_mv"], rel=0.20)


def test_efficiency_against_simulation(small_chain):
    print("efficiency of the same chain against ngspice")
    result, _, figures = small_chain
    print(f"  simulated {figures['efficiency_pct']:.1f} %, model {result.efficiency_pct:.1f} %")
    assert result.efficiency_pct == pytest.approx(figures["efficiency_pct"], rel=0.25)


def test_startup_within_factor_of_two(small_chain):
    print("the model's t90 against its own settled value is not off by a factor of two")
    _, startup, figures = small_chain
    ratio = startup["t90_own_s"] * 1e6 / figures["t90_own_us"]
    print(f"  simulated {figures['t90_own_us']:.2f} us, model "
          f"{startup['t90_own_s'] * 1e6:.2f} us, ratio {ratio:.2f}")
    assert 0.6 < ratio < 1.6


@pytest.mark.xfail(reason="listed miss latvolt:model:startup: the cycle model's start-up "
                          "is 16 to 53 % slow", strict=True)
def test_startup_against_simulation(small_chain):
    print("the model's t90 against its own settled value within 40 % of ngspice")
    _, startup, figures = small_chain
    assert startup["t90_own_s"] * 1e6 == pytest.approx(figures["t90_own_us"], rel=0.40)


@pytest.fixture(scope="module")
def native_chain(pump, tmp_path_factory):
    design = model.Design(stages=8, diode_w=10.0, diode_l=0.5, c_stage_pf=3.0,
                          device=model.NVT, wiring=False, pwell_junction=False)
    result = pump.evaluate(design, model.Load(), "tt_room")
    figures = simulate(tmp_path_factory.mktemp("native"), stages=8, device=model.NVT,
                       diode_w=10.0, diode_l=0.5, c_stage_pf=3.0, section="tt", temp=27,
                       load_current=2e-6, run_length=60e-6)
    print(f"  simulated {figures['vout_v']:.3f} V, model {result.vout_v:.3f} V "
          f"({result.method})")
    return result, figures


def test_native_chain_under_limit(pump, native_chain):
    print("an eight-stage nfet_03v3_nvt chain stays under 1.6 V once its reverse current is in")
    result, figures = native_chain
    assert result.method == "cycles"
    assert result.vout_v < 1.6 and figures["vout_v"] < 1.6

    # Without its reverse current a shorter chain already passes 1.6 V
    forward_only = pump.evaluate(model.Design(stages=4, diode_w=10.0, diode_l=0.5,
                                              c_stage_pf=3.0, device=model.NVT, wiring=False,
                                              pwell_junction=False, reverse_current=False),
                                 model.Load(), "tt_room")
    print(f"  four stages with no reverse current: {forward_only.vout_v:.3f} V")
    assert forward_only.vout_v > 1.6


def test_native_chain_agrees_with_simulation(native_chain):
    print("the nfet_03v3_nvt chain's VOUT within 15 % of its simulation, the grid's bound")
    result, figures = native_chain
    assert result.vout_v == pytest.approx(figures["vout_v"], rel=0.15)


def committed(path):
    with open(ROOT / path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_inner_step_against_grid(pump):
    print("the inner stage step of n12_2ua_fs_cold against the committed ngspice node means")
    row = {line["case"]: line for line in committed("studies/model_grid/results.csv")}[
        "n12_2ua_fs_cold"]
    design = model.Design(stages=12, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0,
                          driver_ohm=1000.0, wiring=False, pwell_junction=True)
    nodes = pump.evaluate(design, model.Load(), "fs_cold").nodes_v
    simulated = [float(row[f"n{index}_mean_v"]) for index in range(1, 13)]
    step, expected = (nodes[10] - nodes[1]) / 9, (simulated[10] - simulated[1]) / 9
    print(f"  {expected * 1e3:.1f} mV simulated, {step * 1e3:.1f} mV model")
    assert step == pytest.approx(expected, abs=3e-3)


@pytest.mark.parametrize("path", ["studies/model_grid/results.csv",
                                  "studies/model_grid/wide.csv"])
def test_model_against_committed_runs(pump, path):
    print(f"the model within 15 % of every tt_room run in {path}")
    for row in committed(path):
        if row["corner"] != "tt_room":
            continue
        if "diode_w_um" in row:
            design = model.Design(stages=int(row["stages"]), diode_w=float(row["diode_w_um"]),
                                  diode_l=float(row["diode_l_um"]),
                                  c_stage_pf=float(row["c_stage_pf"]),
                                  driver_ohm=float(row["phase_ohm"]), wiring=False)
            load, simulated = model.Load(), float(row["vout_sim_v"])
        else:
            design = model.Design(stages=int(row["stages"]), diode_w=30.0, diode_l=0.5,
                                  c_stage_pf=4.0, driver_ohm=1000.0, wiring=False)
            load = model.Load(current_a=float(row["load_ua"]) * 1e-6)
            simulated = float(row["vout_v"])
        predicted = pump.evaluate(design, load, "tt_room").vout_v
        print(f"  {row['case']}: {simulated:.3f} V simulated, {predicted:.3f} V model")
        assert predicted == pytest.approx(simulated, rel=0.15)


def test_driver_widths_take_each_corners_resistance(pump):
    print("a driver given by widths takes each corner's on-resistance from the tables")
    design = model.Design(stages=12, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0,
                          driver_nfet_w_um=200.0, driver_pfet_w_um=76.0)
    load = model.Load()
    for corner in ("tt_room", "ss_cold"):
        pull_down = pump.devices.ron(model.LVT, corner, 0.6) / 200.0
        pull_up = pump.devices.ron("pfet_01v8_lvt", corner, 0.6) / 76.0
        near_rail = [pump.devices.ron(device, corner, 0.6, "ron_lin_ohm_um") / width
                     for device, width in ((model.LVT, 200.0), ("pfet_01v8_lvt", 76.0))]
        edge, loop = pump.driver_resistance(design, load, corner)
        print(f"  {corner}: edge nfet {pull_down:.0f} ohm, pfet {pull_up:.0f} ohm; "
              f"loop {loop:.0f} ohm")
        assert edge == pytest.approx(max(pull_down, pull_up))
        assert loop == pytest.approx(6 * sum(near_rail))
        assert loop < 6 * (pull_down + pull_up) / 2
    tt = pump.evaluate(design, load, "tt_room").vout_v
    cold = pump.evaluate(design, load, "ss_cold").vout_v
    print(f"  VOUT {tt:.3f} V at tt_room, {cold:.3f} V at ss_cold")
    assert cold < tt
    with pytest.raises(model.ModelError, match="not both"):
        pump.evaluate(model.replace(design, driver_ohm=100.0), load, "tt_room")
    with pytest.raises(model.ModelError, match="both driver widths"):
        pump.evaluate(model.replace(design, driver_pfet_w_um=0.0), load, "tt_room")


def test_long_chain_in_range(pump):
    print("sixteen stages at ff_hot and 1 uA stay inside the p-well junction table")
    design = model.Design(stages=16, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0)
    result = pump.evaluate(design, model.Load(current_a=1e-6), "ff_hot")
    print(f"  VOUT {result.vout_v:.3f} V")
    assert result.vout_v > 4.0


def test_cycle_model_takes_over_without_a_step(pump, monkeypatch):
    print("where the cycle model takes over from the equation, VOUT does not jump")
    design = model.Design(stages=12, diode_w=100.0, diode_l=0.15, c_stage_pf=4.0,
                          wiring=False)
    load = model.Load(current_a=1e-6)
    cycles = pump.evaluate(design, load, "ff_hot")
    monkeypatch.setattr(model, "LEAK_LIMIT", 1.0)
    equation = pump.evaluate(design, load, "ff_hot")
    print(f"  {cycles.method} {cycles.vout_v:.4f} V, {equation.method} {equation.vout_v:.4f} V")
    assert cycles.method == "cycles" and equation.method == "equation"
    assert cycles.vout_v == pytest.approx(equation.vout_v, abs=0.01)


def test_startup_never_reached_reads_run_length(pump):
    print("a start-up that never reaches 1.44 V reads the run length")
    design = model.Design(stages=4, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0)
    startup = pump.startup(design, model.Load(), "fs_cold", stop_s=20e-6)
    print(f"  settled {startup['settled_v']:.3f} V, t90 {startup['t90_s'] * 1e6:.1f} us")
    assert startup["settled_v"] < 1.44
    assert startup["t90_s"] == pytest.approx(20e-6)


def test_drive_share_by_hand(pump):
    print("the edge into N/2 conducting stage pairs against a hand RC")
    design = model.Design(stages=12, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0,
                          driver_nfet_w_um=200.0, driver_pfet_w_um=76.0, wiring=False)
    result = pump.evaluate(design, model.Load(), "fs_cold")
    edge = pump.driver_resistance(design, model.Load(), "fs_cold")[0]
    _, side, _, _ = model._cap_units(4.0)
    stage = 4e-12 * pump.devices.mim_ratio("high", side)
    load = 6 * (0.018 * 4e-12 + stage / 2)
    expected = 1 - math.exp(-(50e-9 - 1e-9) / (edge * load))
    print(f"  {result.drive_share:.3f} model, {expected:.3f} by hand, edge {edge:.0f} ohm")
    assert result.drive_share == pytest.approx(expected, rel=1e-6)
    assert result.drive_share < model.DRIVE_SHARE_MIN
    strong = model.replace(design, driver_nfet_w_um=1000.0, driver_pfet_w_um=500.0)
    assert pump.evaluate(strong, model.Load(), "fs_cold").drive_share > model.DRIVE_SHARE_MIN


def test_device_stress_by_hand():
    print("the voltage across a diode in its off half, and a native body on VSS")
    nodes, swings = [1.0, 1.4], [0.6, 0.5]
    lvt = model.Design(stages=2, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0)
    # Diode 1 blocks 1.4 + 0.25 less 1.0 - 0.3, diode 2 blocks 1.9 less 1.4 - 0.25
    assert model.device_stress(lvt, 0.6, 1.9, nodes, swings) == pytest.approx(0.95)
    nvt = model.replace(lvt, device=model.NVT, diode_l=0.6)
    assert model.device_stress(nvt, 0.6, 1.9, nodes, swings) == pytest.approx(1.9)
    assert model.device_stress(nvt, 0.6, 1.5, nodes, swings) == pytest.approx(1.65)


def test_dense_area_by_hand():
    print("the dense floorplan takes 1.5 times its MIM arrays")
    from latvolt.layout.pump_cap import units
    design = model.Design(stages=2, diode_w=10.0, diode_l=0.5, c_stage_pf=1.0)
    count, side, columns, rows = units(1.0)
    assert (count, columns, rows) == (1, 1, 1)
    out = units(10.0)
    out_side = out[2] * out[1] + (out[2] - 1) * 1.2
    out_rows = out[3] * out[1] + (out[3] - 1) * 1.2
    expected = 1.5 * (2 * side ** 2 + out_side * out_rows)
    assert model.area_um2(design, floorplan="dense") == pytest.approx(expected)
    with pytest.raises(model.ModelError, match="floorplan"):
        model.area_um2(design, floorplan="ring")


def test_driver_charge_against_inverter_run(pump):
    print("one driver stage's charge per period against the ngspice inverter of switched_cap.csv")
    row = {line["corner"]: line for line in committed("studies/driver_loop/switched_cap.csv")}[
        "tt_room"]
    # One inverter in each chain at the final widths, and no clkb inverter to speak of
    drivers = drawn.Drivers(stages=1, front=1e-9, final_pfet_scale=1.0)
    design = model.Design(stages=2, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0,
                          driver_nfet_w_um=100.0, driver_pfet_w_um=50.0, drivers=drivers)
    assert model.drawn_driver_widths(design) == pytest.approx((200.0, 100.0))
    load = model.Load()
    switching, leakage = pump.driver_power(design, load, "tt_room")

    # Both chains back to one stage's charge per period
    stage = switching / 2 / load.fclk
    simulated = float(row["q_supply_c"])
    print(f"  {stage * 1e15:.1f} fC model, {simulated * 1e15:.1f} fC ngspice (own gate and "
          f"drain, a copy's gate, through-current), leakage {leakage * 1e9:.2f} nW")
    assert stage == pytest.approx(simulated, rel=0.3)

    # Leakage by hand: each device off half the time, VIN across it
    off = {(line["device"], float(line["vin_v"])): float(line["off_a_per_um"])
           for line in committed("tables/driver_charge.csv") if line["corner"] == "tt_room"}
    expected = 2 * 0.6 * (off[(model.LVT, 0.6)] * 100 + off[(model.PFET, 0.6)] * 50) / 2
    assert leakage == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("chip", ["tag_2ua", "tag_1ua"])
def test_driver_widths_are_the_drawn_ones(chip):
    print("the model's driver widths against every driver device the pump writer draws")
    built = drawn.build(ROOT / "design" / chip / "sizing.toml")
    design = model.Design(stages=built.design["stages"], diode_w=1.0, diode_l=0.5,
                          c_stage_pf=1.0, driver_nfet_w_um=built.design["driver_nfet_w_um"],
                          driver_pfet_w_um=built.design["driver_pfet_w_um"])
    nfets = sum(device.w for device in built.devices if device.model == drawn.NFET
                and device.pins["G"] != device.pins["D"])
    clamp = {device.name for device in drawn.clamp_devices(built.clamp)} if built.clamp else set()
    pfets = sum(device.w for device in built.devices if device.model in drawn.FINAL_PFETS
                and device.name not in clamp)
    print(f"  {chip}: nfets {nfets:.3f} um, pfets {pfets:.3f} um")
    assert model.drawn_driver_widths(design) == pytest.approx((nfets, pfets), abs=1e-6)


def test_driver_widths_refuse_an_untabulated_pfet():
    for change in ({"final_pfet": "pfet_01v8_hvt"}, {"final_pfet_l_um": 0.5},
                   {"final_pfet_stack": 2}):
        design = model.Design(stages=5, diode_w=1.0, diode_l=0.5, c_stage_pf=1.0,
                              driver_nfet_w_um=100.0, driver_pfet_w_um=40.0,
                              drivers=drawn.Drivers(**change))
        with pytest.raises(model.ModelError, match="driver tables hold"):
            model.drawn_driver_widths(design)
