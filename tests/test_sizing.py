# Least-area sizing

import csv
import math
import tomllib
from pathlib import Path

import pytest

from latvolt import model, sizing, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/specs"
RELAXED = CASES / "tag_relaxed.toml"
CORNERS = ["tt_room", "fs_cold"]


def quiet(message):
    print(message)


@pytest.fixture(scope="module")
def relaxed():
    """The relaxed spec sized at tt_room and fs_cold."""
    data = spec.load(RELAXED)
    chosen, found, pairs = sizing.search(data, CORNERS, log=quiet)
    return data, chosen, found, pairs


def write_case(folder, chip, text, table):
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / f"{chip}.limits.toml"
    limits.write_text(table)
    path = folder / f"{chip}.toml"
    path.write_text(text.replace(f'chip = "tag_relaxed"', f'chip = "{chip}"')
                    .replace('limits = "tests/cases/specs/pump_relaxed.limits.toml"',
                             f'limits = "{limits}"'))
    return path


def pinned(folder, vout_limit=None):
    """The relaxed spec with every range pinned to one design, and a VOUT limit."""
    text = RELAXED.read_text()
    for old, new in (('w = ["10 um", "60 um"]', 'w = ["30 um", "30 um"]'),
                     ("stages = [12, 13]", "stages = [12, 12]"),
                     ('c_stage = ["1 pF", "6 pF"]', 'c_stage = ["3 pF", "3 pF"]'),
                     ('driver_nfet_w = ["10 um", "1500 um"]',
                      'driver_nfet_w = ["600 um", "600 um"]'),
                     ('driver_pfet_w = ["10 um", "1000 um"]',
                      'driver_pfet_w = ["300 um", "300 um"]')):
        assert old in text
        text = text.replace(old, new)
    table = (CASES / "pump_relaxed.limits.toml").read_text()
    if vout_limit is not None:
        value = f"{vout_limit:.6f}"
        text = text.replace('vout = {min = "1.6 V"}', f'vout = {{min = "{value} V"}}')
        text = text.replace('vout_mc = {min = "1.6 V"}', f'vout_mc = {{min = "{value} V"}}')
        table = table.replace("min = 1.6\n", f"min = {value}\n")
    return write_case(folder, "tag_pinned", text, table)


def test_relaxed_spec_meets_every_row(relaxed):
    print("the pick meets every row's target at every pair, the start-up included")
    data, chosen, _, pairs = relaxed
    targets = sizing.row_targets(data)
    assert chosen.feasible
    for pair in pairs:
        figures = chosen.figures[pair]
        print(f"  {pair}: {figures['vout_v']:.3f} V, {figures['efficiency_pct']:.2f} %, "
              f"{figures['ripple_mv']:.1f} mV, t90 {figures['t90_us']:.1f} us, "
              f"drive {figures['drive_share']:.2f}")
        assert figures["vout_v"] >= targets["vout"][1] * (1 - sizing.TOLERANCE)
        assert figures["efficiency_pct"] >= targets["efficiency"][1] * (1 - sizing.TOLERANCE)
        assert figures["ripple_mv"] <= targets["ripple"][1] * (1 + sizing.TOLERANCE)
        assert figures["t90_us"] <= targets["startup"][1] * (1 + sizing.TOLERANCE)
        assert figures["drive_share"] >= model.DRIVE_SHARE_MIN * (1 - sizing.TOLERANCE)
    assert chosen.area_um2 <= targets["area"][1] * (1 + sizing.TOLERANCE)


def test_pick_against_model_again(relaxed):
    print("the pick's recorded figures against a fresh evaluation of the model")
    data, chosen, _, pairs = relaxed
    pump = model.load_model(limits=data.limits_path)
    values = chosen.variables
    design = model.Design(stages=chosen.stages, diode_w=values["diode_w_um"],
                          diode_l=chosen.length, c_stage_pf=values["c_stage_pf"],
                          driver_nfet_w_um=values["driver_nfet_w_um"],
                          driver_pfet_w_um=values["driver_pfet_w_um"])
    result = pump.evaluate(design, model.Load(current_a=2e-6), "fs_cold", "low")
    assert result.vout_v == pytest.approx(chosen.figures["fs_cold/low"]["vout_v"], rel=1e-9)


def test_corners_in_both_orders(relaxed):
    print("corners given the other way round give the same pick")
    data, chosen, _, _ = relaxed
    again, _, _ = sizing.search(data, list(reversed(CORNERS)), log=quiet)
    assert (again.device, again.length, again.stages) == (chosen.device, chosen.length,
                                                         chosen.stages)
    for name, value in chosen.variables.items():
        assert again.variables[name] == pytest.approx(value, rel=1e-9), name


def test_driver_leaves_its_lower_bound(relaxed):
    print("R7: the drivers grow off their lower bound when the swing binds at fs_cold")
    data, chosen, _, _ = relaxed
    nfet, pfet = chosen.variables["driver_nfet_w_um"], chosen.variables["driver_pfet_w_um"]
    print(f"  drivers {nfet:.0f} um nfet, {pfet:.0f} um pfet, lower bound "
          f"{data.driver_nfet_w_um[0]:g} um")
    assert nfet > 10 * data.driver_nfet_w_um[0]
    assert pfet > 2 * data.driver_pfet_w_um[0]


def test_drivers_held_at_lower_bound_refused(tmp_path):
    print("R7: with the drivers held at 10 um, no size meets the rows at fs_cold")
    text = RELAXED.read_text().replace('driver_nfet_w = ["10 um", "1500 um"]',
                                       'driver_nfet_w = ["10 um", "10 um"]')
    text = text.replace('driver_pfet_w = ["10 um", "1000 um"]', 'driver_pfet_w = ["10 um", "10 um"]')
    path = write_case(tmp_path, "tag_weak", text,
                      (CASES / "pump_relaxed.limits.toml").read_text())
    with pytest.raises(sizing.SizingError, match="no size meets every row.*fs_cold"):
        sizing.search(spec.load(path), CORNERS, log=quiet)


@pytest.fixture(scope="module")
def pinned_vout():
    """Least VOUT over the pairs of the one design the pinned spec allows."""
    pump = model.load_model()
    design = model.Design(stages=12, diode_w=30.0, diode_l=0.5, c_stage_pf=3.0,
                          driver_nfet_w_um=600.0, driver_pfet_w_um=300.0)
    return min(pump.evaluate(design, model.Load(current_a=2e-6), corner, cap).vout_v
               for corner in CORNERS for cap in sizing.CAP_CORNERS)


@pytest.mark.parametrize("share, met", [(1.005, False), (0.995, True)])
def test_limit_either_side_of_feasible(tmp_path, pinned_vout, share, met):
    target = pinned_vout * share
    print(f"VOUT target {target:.4f} V against a best of {pinned_vout:.4f} V: "
          f"{'accepted' if met else 'refused'}")
    data = spec.load(pinned(tmp_path, target / 1.1))
    out = tmp_path / "design"
    if met:
        chosen, _, _ = sizing.search(data, CORNERS, log=quiet, startup=False)
        assert chosen.feasible
    else:
        with pytest.raises(sizing.SizingError, match="misses vout at fs_cold/low"):
            sizing.search(data, CORNERS, log=quiet, startup=False)
        argv = [str(data.path), "--out", str(out), "--corner", "tt_room",
                "--corner", "fs_cold"]
        assert sizing.main(argv) == 2
        assert not out.exists()


def test_native_device_refused_for_its_reverse_current(tmp_path, monkeypatch):
    print("R6: the native device is never picked where its reverse current fails the chain")
    text = RELAXED.read_text()
    for old, new in (('[devices.nfet_01v8_lvt]\nw = ["10 um", "60 um"]\nl = ["0.5 um"]',
                      '[devices.nfet_03v3_nvt]\nw = ["10 um", "20 um"]\nl = ["0.5 um"]'),
                     ("stages = [12, 13]", "stages = [4, 4]"),
                     ('c_stage = ["1 pF", "6 pF"]', 'c_stage = ["0.5 pF", "3 pF"]')):
        assert old in text
        text = text.replace(old, new)
    path = write_case(tmp_path, "tag_native", text,
                      (CASES / "pump_relaxed.limits.toml").read_text())
    data = spec.load(path)
    with pytest.raises(sizing.SizingError, match="no size meets every row") as caught:
        sizing.search(data, ["tt_room"], log=quiet, startup=False)
    print(f"  {caught.value}")

    # Without its reverse current the same native chain would be picked
    monkeypatch.setattr(model.Design, "__init__", _forward_only(model.Design.__init__))
    blind, _, _ = sizing.search(data, ["tt_room"], log=quiet, startup=False)
    print(f"  without reverse current: {blind.name}, {blind.area_um2:,.0f} um2, "
          f"{min(figures['vout_v'] for figures in blind.figures.values()):.3f} V")
    assert blind.device == model.NVT and blind.feasible


def _forward_only(init):
    def changed(self, *args, **kwargs):
        init(self, *args, **kwargs)
        object.__setattr__(self, "reverse_current", False)
    return changed


def test_sizing_file_reads_back(tmp_path, relaxed):
    print("sizing.toml parses, names the model version and holds every pair")
    data, chosen, _, pairs = relaxed
    text = sizing.sizing_text(data, chosen, pairs, None, "latvolt size test", CORNERS)
    parsed = tomllib.loads(text)
    assert parsed["sizing"]["model_version"] == model.VERSION
    assert parsed["design"]["stages"] == chosen.stages
    assert set(parsed["corner"]) == set(pairs)
    assert parsed["worst"]["vout"]["corner"] == model.worst(
        {pair: chosen.figures[pair]["vout_v"] for pair in pairs}, "min")[0]


@pytest.mark.parametrize("chip", ["tag_2ua", "tag_1ua"])
def test_committed_sizing_matches_model(chip):
    print(f"design/{chip}/sizing.toml against the model as it is now")
    path = ROOT / "design" / chip / "sizing.toml"
    parsed = tomllib.loads(path.read_text())
    assert parsed["sizing"]["model_version"] == model.VERSION
    assert len(parsed["sizing"]["corners"]) == 15 and len(parsed["corner"]) == 30
    chosen = parsed["design"]
    natives = {}
    if chosen["native_diodes"]:
        assert chosen["native_device"] == model.NVT
        natives = {"natives": chosen["native_diodes"], "native_w": chosen["native_w_um"],
                   "native_l": chosen["native_l_um"]}
    data = spec.load(ROOT / "specs" / f"{chip}.toml")
    clamp = parsed.get("clamp")
    if data.clamp is not None:
        assert clamp == {"device": data.clamp["device"], "stack": data.clamp["stack"],
                         "w_um": pytest.approx(data.clamp["w_um"]),
                         "l_um": pytest.approx(data.clamp["l_um"])}
        natives["clamp"] = sizing.design_clamp(data)
    design = model.Design(stages=chosen["stages"], diode_w=chosen["diode_w_um"],
                          diode_l=chosen["diode_l_um"], c_stage_pf=chosen["c_stage_pf"],
                          c_out_pf=chosen["c_out_pf"], device=chosen["device"],
                          driver_nfet_w_um=chosen["driver_nfet_w_um"],
                          driver_pfet_w_um=chosen["driver_pfet_w_um"], **natives)
    pump = model.load_model(limits=data.limits_path)
    load = model.Load(vin=data.vin_v, fclk=chosen["fclk_hz"], current_a=data.load_a)
    for name in ("vout", "efficiency"):
        pair = parsed["worst"][name]["corner"]
        corner, cap = pair.split("/")
        value = getattr(pump.evaluate(design, load, corner, cap), sizing.FIGURES[name])
        print(f"  {name} at {pair}: {value:.4g} now, {parsed['worst'][name]['value']:.4g} "
              f"recorded")
        assert value == pytest.approx(parsed["worst"][name]["value"], rel=1e-4)


@pytest.mark.parametrize("chip", ["tag_2ua", "tag_1ua"])
def test_sweep_comparison(chip):
    print(f"{chip}: the optimiser's figure within 5 % of the brute-force sweep's best")
    path = ROOT / "studies/sizing_sweep/comparison.csv"
    with open(path, newline="") as handle:
        rows = {row["chip"]: row for row in
                csv.DictReader(line for line in handle if not line.startswith("#"))}
    row = rows[chip]
    gap = float(row["gap_pct"])
    print(f"  {row['figure']} {row['optimiser']} against {row['sweep']} swept, {gap:+.2f} %")
    parsed = tomllib.loads((ROOT / "design" / chip / "sizing.toml").read_text())
    unmet = parsed["sizing"].get("unmet", [])
    ours = parsed["worst"][unmet[0]]["value"] if unmet else parsed["design"]["area_um2"]
    assert float(row["optimiser"]) == pytest.approx(ours, rel=1e-5)
    assert math.isfinite(gap) and gap <= 5.0


def test_native_over_voltage_refused():
    print("M3: a native chain whose nodes climb past 3.3 V over their body misses the rating")
    pump = model.load_model()
    design = model.Design(stages=12, diode_w=10.0, diode_l=0.6, c_stage_pf=4.0,
                          device=model.NVT)
    with pytest.raises(model.ModelError, match=r"source voltage 3\.3\d* is outside the "
                                               r"table's 0 to 3\.3") as caught:
        pump.evaluate(design, model.Load(), "fs_cold")
    print(f"  {caught.value}")
    slacks = dict(sizing.result_slacks(None, {}, model.NVT))
    assert slacks["device_rating"] == sizing.FAILED


def test_screen_takes_the_widest_diode():
    print("the screen's strong points hold the widest diode, so a wide chain is not dropped")
    data = spec.load(RELAXED)
    problem = sizing.Problem(data, model.load_model(), model.LVT, 0.5, 12,
                             sizing.pairs_of(CORNERS), sizing.row_targets(data))
    widths = [problem.values(point)["diode_w_um"] for point in problem.screens()]
    print(f"  screen widths {', '.join(f'{width:.1f}' for width in widths)} um")
    assert max(widths) == pytest.approx(60.0)


def test_unmet_output_is_not_screened(tmp_path, pinned_vout):
    print("with VOUT named unmet, a chain short of its target is sized for its best VOUT")
    path = pinned(tmp_path, pinned_vout * 1.2 / 1.1)
    path.write_text(path.read_text().replace('margin = "10 %"',
                                             'margin = "10 %"\nunmet = "vout"'))
    chosen, _, _ = sizing.search(spec.load(path), CORNERS, log=quiet, startup=False)
    print(f"  best VOUT {chosen.unmet_figure:.4f} V against {pinned_vout:.4f} V")
    assert chosen.unmet_figure == pytest.approx(pinned_vout, rel=1e-6)


def drawn_file(tmp_path, relaxed, old=None, new=None, name="sizing.toml"):
    data, chosen, _, pairs = relaxed
    text = sizing.sizing_text(data, chosen, pairs, None, "latvolt size test", CORNERS)
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_drawn_design_is_weighed_as_a_candidate(tmp_path, relaxed):
    print("an earlier sizing file's design comes back as a candidate with its own variables")
    data, chosen, _, pairs = relaxed
    path = drawn_file(tmp_path, relaxed)
    pump = model.load_model(limits=str(data.limits_path))
    earlier, reason = sizing.drawn_candidate(data, pump, path, pairs)
    assert reason is None and earlier.job == chosen.job
    assert earlier.variables == pytest.approx(chosen.variables, rel=1e-5)
    assert earlier.feasible and sizing.same_point(earlier, chosen)
    assert str(path) in earlier.name and "sha256" in earlier.origin

    # The file it writes names where the design came from
    text = sizing.sizing_text(data, earlier, pairs, None, "latvolt size test", CORNERS)
    assert tomllib.loads(text)["sizing"]["kept"] == earlier.origin
    assert "kept" not in tomllib.loads(sizing.sizing_text(data, chosen, pairs, None, "test",
                                                          CORNERS))["sizing"]


def test_drawn_design_just_inside_and_just_past_a_bound(tmp_path, relaxed):
    data, chosen, _, pairs = relaxed
    pump = model.load_model(limits=str(data.limits_path))
    low, high = data.c_stage_pf
    written = f"c_stage_pf = {sizing.toml_value(chosen.variables['c_stage_pf'])}"
    for value, kept in ((high, True), (low, True), (high * 1.0001, False),
                        (low * 0.9999, False)):
        path = drawn_file(tmp_path, relaxed, written, f"c_stage_pf = {value!r}")
        earlier, reason = sizing.drawn_candidate(data, pump, path, pairs)
        print(f"  c_stage_pf {value!r}: {reason or 'weighed'}")
        assert (earlier is not None) == kept
        if not kept:
            assert "design.c_stage_pf" in reason


def test_drawn_design_absent_or_outside_the_chains(tmp_path, relaxed):
    data, chosen, _, pairs = relaxed
    pump = model.load_model(limits=str(data.limits_path))
    earlier, reason = sizing.drawn_candidate(data, pump, tmp_path / "absent.toml", pairs)
    assert earlier is None and "no file" in reason
    path = drawn_file(tmp_path, relaxed, f"stages = {chosen.stages}",
                      f"stages = {data.stages[1] + 1}")
    earlier, reason = sizing.drawn_candidate(data, pump, path, pairs)
    assert earlier is None and "chain" in reason


@pytest.mark.parametrize("old, new, match", [
    ('chip = "tag_relaxed"', 'chip = "nokit_chip"', "holds chip nokit_chip"),
    ("[design]", "[design", "not TOML"),
    ("diode_w_um =", "diode_width =", "design.diode_w_um is missing"),
    ("diode_w_um = ", "diode_w_um = '1' # ", "design.diode_w_um"),
    ("[design]", "[drivers]\ntaper = 4.0\n\n[design]", r"\[drivers\]"),
])
def test_drawn_design_garbled_is_refused(tmp_path, relaxed, old, new, match):
    data, _, _, pairs = relaxed
    path = drawn_file(tmp_path, relaxed, old, new)
    with pytest.raises(sizing.SizingError, match=match):
        sizing.read_drawn(data, path)


def test_drawn_design_is_read_before_the_search(tmp_path, relaxed, monkeypatch):
    data, _, _, _ = relaxed
    path = drawn_file(tmp_path, relaxed, "[design]", "[design")

    def never(arguments):
        raise AssertionError("the search ran before the drawn design was read")
    monkeypatch.setattr(sizing, "_work", never)
    with pytest.raises(sizing.SizingError, match="not TOML"):
        sizing.search(data, CORNERS, log=quiet, drawn=path)


def test_pick_keeps_the_drawn_design_where_the_search_best_fails(tmp_path, relaxed,
                                                                 monkeypatch):
    print("the pick checks the drawn design when the search's best fails its check")
    data, chosen, found, pairs = relaxed
    pump = model.load_model(limits=str(data.limits_path))
    earlier, _ = sizing.drawn_candidate(data, pump, drawn_file(tmp_path, relaxed), pairs)

    def only_drawn(arguments):
        _, candidate, _, _ = arguments
        checked = sizing.Candidate(*candidate.job, origin=candidate.origin)
        checked.feasible = bool(candidate.origin)
        checked.shortfall = ("vout", "tt_room/low", -0.1)
        checked.variables = candidate.variables
        return checked
    monkeypatch.setattr(sizing, "_check_work", only_drawn)
    for order in (found + [earlier], [earlier] + found):
        picked = sizing.pick(data, order, pairs, startup=False, log=quiet)
        assert picked.origin == earlier.origin


def test_drawn_only_checks_the_drawn_design_alone(tmp_path, relaxed):
    print("with drawn_only the drawn design is the one candidate, checked as a pick is")
    data, chosen, _, _ = relaxed
    path = drawn_file(tmp_path, relaxed)
    again, found, _ = sizing.search(data, CORNERS, log=quiet, drawn=path, drawn_only=True)
    assert len(found) == 1 and again.job == chosen.job and again.feasible
    assert again.variables == pytest.approx(chosen.variables, rel=1e-5)
    assert "sha256" in again.origin


def test_drawn_only_without_a_design_is_refused(tmp_path, relaxed):
    print("drawn_only with no drawn file, or none named, checks nothing and refuses")
    data = relaxed[0]
    with pytest.raises(sizing.SizingError, match="can't be checked: no file"):
        sizing.search(data, CORNERS, log=quiet, drawn=tmp_path / "sizing.toml", drawn_only=True)
    with pytest.raises(sizing.SizingError, match="drawn_only needs the sizing file"):
        sizing.search(data, CORNERS, log=quiet, drawn_only=True)
