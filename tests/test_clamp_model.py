# The output clamp in the model and the sizing

import math
from pathlib import Path

import pytest

from latvolt import model, sizing, spec
from latvolt.pump import read_clamp

ROOT = Path(__file__).resolve().parents[1]
CLAMP = model.Clamp("pfet_01v8_hvt", 3, 8.24, 3.0)


@pytest.fixture(scope="module")
def pump():
    return model.load_model(ROOT / "tables", ROOT / "signoff/pump_2ua.limits.toml")


def chain(clamp=None):
    return model.Design(stages=5, diode_w=41.2, diode_l=0.5, c_stage_pf=2.474, natives=6,
                        native_w=24.25, native_l=0.9, driver_nfet_w_um=192.5,
                        driver_pfet_w_um=71.7, clamp=clamp)


def test_clamp_current_by_hand(pump):
    print("the stack shares its output equally: 8.24 um times the table's current at a third")
    table = pump.devices.clamp
    for corner, vout in (("ss_cold", 3.0), ("ff_hot", 2.3)):
        rows = [(drop, current) for name, drop, current in
                zip(table["corner"], table["drop_v"], table["current_a_per_um"])
                if name == corner]
        drop = vout / 3
        below = max(row for row in rows if row[0] <= drop)
        above = min(row for row in rows if row[0] >= drop)
        share = (drop - below[0]) / (above[0] - below[0]) if above[0] > below[0] else 0.0
        by_hand = 8.24 * math.exp(math.log(below[1]) + share * (math.log(above[1])
                                                                 - math.log(below[1])))
        found = pump.clamp_current(chain(CLAMP), corner, vout)
        print(f"  {corner} at {vout} V: {found * 1e9:.4g} nA, by hand {by_hand * 1e9:.4g} nA")
        assert found == pytest.approx(by_hand, rel=1e-9)
    assert pump.clamp_current(chain(), "ss_cold", 3.0) == 0.0
    assert pump.clamp_current(chain(CLAMP), "ss_cold", -0.1) == 0.0
    with pytest.raises(model.ModelError, match="clamp_forward at ss_cold: drop"):
        pump.clamp_current(chain(CLAMP), "ss_cold", 4.5)


def test_clamp_with_no_load_takes_its_own_current(pump):
    print("with no load the chain gives the clamp exactly the current it takes at the output")
    for corner in ("ss_cold", "sf_hot"):
        opened = pump.evaluate(chain(), model.Load(current_a=0.0), corner)
        clamped = pump.evaluate(chain(CLAMP), model.Load(current_a=0.0), corner)
        taken = pump.clamp_current(chain(CLAMP), corner, clamped.vout_v)
        print(f"  {corner}: open {opened.vout_v:.3f} V, clamped {clamped.vout_v:.3f} V at "
              f"{clamped.clamp_a * 1e9:.3g} nA (the clamp takes {taken * 1e9:.3g} nA there)")
        assert clamped.clamp_a == pytest.approx(taken, rel=0.03)
        assert clamped.vout_v < opened.vout_v
        assert clamped.native_peak_v < opened.native_peak_v
        assert clamped.efficiency_pct == 0.0


def test_clamp_at_the_load_counts_only_the_load(pump):
    print("at the load the chain carries the clamp's current too, and the efficiency counts "
          "the load's power only")
    load = model.Load()
    plain = pump.evaluate(chain(), load, "ff_hot", cycles=False)
    clamped = pump.evaluate(chain(CLAMP), load, "ff_hot", cycles=False)
    print(f"  {plain.vout_v:.4f} V and {plain.efficiency_pct:.3f} % without, "
          f"{clamped.vout_v:.4f} V and {clamped.efficiency_pct:.3f} % with "
          f"{clamped.clamp_a * 1e9:.3g} nA")
    assert clamped.load_a == load.current_a
    assert clamped.clamp_a == pytest.approx(
        pump.clamp_current(chain(CLAMP), "ff_hot", clamped.vout_v), rel=0.01)
    assert clamped.vout_v < plain.vout_v
    assert clamped.efficiency_pct < plain.efficiency_pct
    assert clamped.efficiency_pct > plain.efficiency_pct * (1 - 2 * clamped.clamp_a / 2e-6)


def test_clamp_without_its_table_is_refused(tmp_path):
    print("a clamp with no clamp table is refused")
    for path in (ROOT / "tables").glob("*.csv"):
        if path.stem != model.CLAMP_TABLE:
            (tmp_path / path.name).write_text(path.read_text())
    bare = model.load_model(tmp_path, ROOT / "signoff/pump_2ua.limits.toml")
    with pytest.raises(model.ModelError, match="no clamp_forward table"):
        bare.evaluate(chain(CLAMP), model.Load(current_a=0.0), "ss_cold")


def test_garbled_clamp_table_is_refused(tmp_path):
    print("a clamp table with a garbled current stops the model's loading")
    for path in (ROOT / "tables").glob("*.csv"):
        text = path.read_text()
        if path.stem == model.CLAMP_TABLE:
            lines = text.splitlines()
            lines[5] = lines[5].rsplit(",", 1)[0] + ",lots"
            text = "\n".join(lines) + "\n"
        (tmp_path / path.name).write_text(text)
    with pytest.raises(Exception, match="current_a_per_um value 'lots' is not a number"):
        model.load_model(tmp_path, ROOT / "signoff/pump_2ua.limits.toml")


@pytest.mark.parametrize("clamped, held", [(False, 3.3 - 0.37), (True, 3.3 - 0.2)])
def test_no_load_rating_held_under_the_shortfall(clamped, held):
    print(f"the no-load peak is held to {held:.2f} V {'with' if clamped else 'without'} a clamp")
    for peak, sign in ((held - 1e-3, 1), (held + 1e-3, -1)):
        result = model.Result(corner="ss_cold", cap_corner="typical", vout_v=3.0,
                              swing_share=1.0, conduction_share=0.5, cp_f=0.0, ir_a=0.0,
                              load_a=0.0, ripple_mv=0.0, efficiency_pct=0.0, native_peak_v=peak,
                              clamp_a=1e-9 if clamped else 0.0)
        (name, value), = sizing.result_slacks(result, {}, model.NVT, natives=6, open_pair=True)
        print(f"  peak {peak:.3f} V: slack {value:+.5f}")
        assert name == "native_rating_open" and value * sign > 0


def test_sizing_writes_the_spec_clamp(tmp_path):
    print("the sizing file carries the spec's clamp, which the pump writer reads back")
    chip = spec.load(ROOT / "specs/tag_2ua.toml")
    candidate = sizing.Candidate(model.LVT, 0.5, 5, natives=6, native_length=0.9)
    candidate.variables = {"diode_w_um": 41.2, "c_stage_pf": 2.474, "driver_nfet_w_um": 192.5,
                           "driver_pfet_w_um": 71.7, "native_w_um": 24.25}
    candidate.area_um2 = 17000.0
    candidate.figures = {}
    text = sizing.sizing_text(chip, candidate, [], None, "test", list(chip.corners))
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    drawn = read_clamp(path)
    print(f"  {drawn}")
    assert (drawn.device, drawn.stack, drawn.w_um, drawn.l_um) == (
        chip.clamp["device"], chip.clamp["stack"], pytest.approx(chip.clamp["w_um"]),
        chip.clamp["l_um"])
