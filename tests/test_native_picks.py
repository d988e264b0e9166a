# New picks on the schematic with the power split

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from latvolt import pump

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/native_picks"

spec = importlib.util.spec_from_file_location("native_picks", ROOT / "studies/native_picks/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SIZING = tomllib.loads((CASES / "sizing.toml").read_text())
POWER_NAMES = study.power.FIGURES + ("vin_uw", "diode_uw", "peak_n3_v", "peak_n4_v",
                                     "peak_vout_v")


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# Run logs

def test_log_figures_read():
    print("start-up log: echoed and measured figures")
    figures = study.read_log(case("startup_log.txt"), study.STARTUP_FIGURES, "startup.log")
    assert figures == {"vout_v": 2.5, "efficiency_pct": 12.5, "t90_us": 40.0,
                       "input_w": 4e-05, "load_w": 5e-06}


def test_log_leaves_other_lines():
    print("a log line of a figure not asked for is passed over")
    figures = study.read_log(case("startup_log.txt"), ("vout_v",), "startup.log")
    assert figures == {"vout_v": 2.5}


@pytest.mark.parametrize("name", study.STARTUP_FIGURES)
def test_missing_log_figure_fails(name):
    print(f"start-up log without {name}")
    text = "\n".join(line for line in case("startup_log.txt").splitlines()
                     if not line.startswith(name + " "))
    with pytest.raises(study.StudyError, match=f"no {name}"):
        study.read_log(text, study.STARTUP_FIGURES, "startup.log")


@pytest.mark.parametrize("old, new", [
    ("vout_v = 2.5", "vout_v = 2.5x"),
    ("vout_v = 2.5", "vout_v ="),
    ("vout_v = 2.5", "vout_v = 2.5 V"),
    ("efficiency_pct = 12.5", "efficiency_pct = twelve"),
    ("input_w             =  4.000000e-05 from=", "input_w             =  4.000000e-05 form="),
])
def test_garbled_log_line_fails(old, new):
    print(f"garbled: {new!r}")
    text = replaced(case("startup_log.txt"), old, new)
    with pytest.raises(study.StudyError, match="garbled"):
        study.read_log(text, study.STARTUP_FIGURES, "startup.log")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_log_figure_fails(value):
    text = replaced(case("startup_log.txt"), "t90_us = 40", f"t90_us = {value}")
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.read_log(text, study.STARTUP_FIGURES, "startup.log")


def test_figure_given_twice_fails():
    text = case("startup_log.txt") + "vout_v = 2.6\n"
    with pytest.raises(study.StudyError, match="given twice"):
        study.read_log(text, study.STARTUP_FIGURES, "startup.log")


@pytest.mark.parametrize("line", ["Error: no such vector peak_n4_a",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted"])
def test_ngspice_error_fails(line):
    print(f"log with {line!r}")
    with pytest.raises(study.StudyError, match="ngspice reported"):
        study.read_log(case("power_log.txt") + line + "\n", POWER_NAMES, "power.log")


def test_startup_against_values_file():
    figures = study.startup_figures(case("startup_log.txt"), CASES / "values.csv", "sf_hot",
                                    "startup.log")
    assert figures["vout_v"] == 2.5 and figures["input_w"] == 4e-05


def test_startup_unlike_values_file_fails(tmp_path):
    print("values file records another output voltage than the log")
    values = tmp_path / "values.csv"
    values.write_text(replaced(case("values.csv"), "vout,sf_hot,2.5,", "vout,sf_hot,2.6,"))
    with pytest.raises(study.StudyError, match="records vout = 2.6"):
        study.startup_figures(case("startup_log.txt"), values, "sf_hot", "startup.log")


def test_startup_values_file_without_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(replaced(case("values.csv"), "startup,sf_hot,40,us,schematic\n", ""))
    with pytest.raises(study.StudyError, match="no startup at sf_hot"):
        study.startup_figures(case("startup_log.txt"), values, "sf_hot", "startup.log")


# Nodes and the highest peak

def test_rated_nodes():
    print("native diodes' nodes, and the top node and VOUT with none")
    assert study.rated_nodes(4, 0) == ["n4", "vout"]
    assert study.rated_nodes(4, 1) == ["n4", "vout"]
    assert study.rated_nodes(4, 2) == ["n3", "n4", "vout"]
    assert study.rated_nodes(4, 4) == ["n1", "n2", "n3", "n4", "vout"]

    # The first diode's anode is VIN, which is not pumped
    assert study.rated_nodes(4, 5) == ["n1", "n2", "n3", "n4", "vout"]


@pytest.mark.parametrize("nodes", [["n3", "n4", "vout"], ["vout", "n4", "n3"]])
def test_highest_peak_either_order(nodes):
    print(f"highest peak, nodes in the order {nodes}")
    peaks = {"n3": 2.9, "n4": 3.2, "vout": 3.1}
    assert study.highest(peaks, nodes) == ("n4", 3.2)
    assert study.highest(dict(reversed(peaks.items())), nodes) == ("n4", 3.2)


def test_highest_peak_tie_goes_to_first():
    assert study.highest({"n4": 3.0, "vout": 3.0}, ["vout", "n4"]) == ("vout", 3.0)


def test_highest_peak_without_node_fails():
    with pytest.raises(study.StudyError, match="no peak of vout"):
        study.highest({"n4": 3.0}, ["n4", "vout"])


# Model figures

def test_model_figures_by_hand():
    print("model at sf_hot/typical, input and chain power derived")
    model = study.model_figures(SIZING, "sf_hot", 2, 2e-6)
    assert model["vout_v"] == 2.4 and model["native_peak_open_v"] == 3.25
    assert model["input_uw"] == pytest.approx(40.0)
    assert model["chain_uw"] == pytest.approx(40.0 - 11 - 0.25)


def test_model_figures_skip_low_capacitance():
    assert study.model_figures(SIZING, "sf_hot", 2, 2e-6)["efficiency_pct"] == 12.0


@pytest.mark.parametrize("key", study.MODEL_KEYS + ("native_peak_v",))
def test_missing_model_figure_fails(key):
    print(f"sizing without ss_cold/typical {key}")
    sizing = tomllib.loads(case("sizing.toml"))
    del sizing["corner"]["ss_cold/typical"][key]
    with pytest.raises(study.StudyError, match=f"{key} = None is missing"):
        study.model_figures(sizing, "ss_cold", 2, 2e-6)


def test_missing_open_peak_fails_only_at_open_corner():
    sizing = tomllib.loads(case("sizing.toml"))
    assert "native_peak_open_v" not in sizing["corner"]["ss_cold/typical"]
    study.model_figures(sizing, "ss_cold", 2, 2e-6)
    del sizing["corner"]["sf_hot/typical"]["native_peak_open_v"]
    with pytest.raises(study.StudyError, match="native_peak_open_v"):
        study.model_figures(sizing, "sf_hot", 2, 2e-6)


def test_native_figures_not_needed_without_natives():
    sizing = tomllib.loads(case("sizing.toml"))
    del sizing["corner"]["ss_cold/typical"]["native_peak_v"]
    model = study.model_figures(sizing, "ss_cold", 0, 2e-6)
    assert "native_peak_v" not in model


def test_native_figures_left_out_without_natives():
    print("a pick without natives compares no peak with the model's 0 V")
    model = study.model_figures(SIZING, "sf_hot", 0, 2e-6)
    assert "native_peak_v" not in model and "native_peak_open_v" not in model
    assert model["vout_open_v"] == 3.0


@pytest.mark.parametrize("value", ['"2.4"', "true", "nan"])
def test_model_figure_not_a_number_fails(value):
    text = replaced(case("sizing.toml"), "vout_v = 2.4\n", f"vout_v = {value}\n")
    with pytest.raises(study.StudyError, match="vout_v"):
        study.model_figures(tomllib.loads(text), "sf_hot", 2, 2e-6)


def test_model_without_corner_fails():
    with pytest.raises(study.StudyError, match="tt_room/typical"):
        study.model_figures(SIZING, "tt_room", 2, 2e-6)


def test_model_without_efficiency_fails():
    text = replaced(case("sizing.toml"), "efficiency_pct = 12\n", "efficiency_pct = 0\n")
    with pytest.raises(study.StudyError, match="no input power"):
        study.model_figures(tomllib.loads(text), "sf_hot", 2, 2e-6)


# Comparison

def test_error_sense_both_orders():
    print("model 2.0 against schematic 1.6, and the reverse")
    assert study.error_pct(2.0, 1.6) == pytest.approx(25.0)
    assert study.error_pct(1.6, 2.0) == pytest.approx(-20.0)
    assert study.error_pct(-1.0, -2.0) == pytest.approx(50.0)
    assert math.isnan(study.error_pct(1.0, 0.0))
    assert study.error_pct(None, 1.0) is None


def corner_table():
    startup = study.read_log(case("startup_log.txt"), study.STARTUP_FIGURES, "startup.log")
    bench = study.read_log(case("power_log.txt"), POWER_NAMES, "power.log")
    model = study.model_figures(SIZING, "sf_hot", 2, 2e-6)
    rows = study.corner_lines("sf_hot", startup, bench, model, 4, 2)
    return {row["figure"]: row for row in rows}


def test_power_split_by_hand():
    print("the parts of the case logs, added by hand")
    table = corner_table()
    assert table["chain_uw"]["schematic"] == pytest.approx(2.0 + 25.0)
    assert table["leakage_uw"]["schematic"] == pytest.approx(0.2)
    assert table["switching_uw"]["schematic"] == pytest.approx(38.0 - 25.0 - 0.2)
    assert table["split_total_uw"]["schematic"] == pytest.approx(40.02)
    assert table["input_uw"]["schematic"] == pytest.approx(40.0)
    assert table["split_gap_pct"]["schematic"] == pytest.approx(0.05)
    assert table["power_settle_pct"]["schematic"] == pytest.approx(100 * (38 - 39) / 38)


def test_corner_against_model():
    table = corner_table()
    assert table["vout_v"]["error_pct"] == pytest.approx(100 * (2.4 - 2.5) / 2.5)
    assert table["t90_us"]["error_pct"] == pytest.approx(10.0)
    assert table["chain_uw"]["model"] == pytest.approx(28.75)
    assert table["switching_uw"]["error_pct"] == pytest.approx(100 * (11 - 12.8) / 12.8)
    assert table["clock_uw"]["model"] is None and table["clock_uw"]["error_pct"] is None

    # Highest of n3, n4 and VOUT
    assert table["native_peak_v"]["schematic"] == 3.2
    assert table["native_peak_v"]["error_pct"] == pytest.approx(100 * (3.1 - 3.2) / 3.2)
    assert "highest n4" in table["native_peak_v"]["note"]


def test_power_log_without_peak_fails():
    text = "\n".join(line for line in case("power_log.txt").splitlines()
                     if not line.startswith("peak_n3_v"))
    with pytest.raises(study.StudyError, match="no peak_n3_v"):
        study.read_log(text, POWER_NAMES, "power.log")


def test_no_load_by_hand():
    print("no-load case: VOUT, drift and the rated nodes' highest peak")
    figures = study.read_log(case("noload_log.txt"), study.open_figures(4), "noload.log")
    model = study.model_figures(SIZING, "sf_hot", 2, 2e-6)
    table = {row["figure"]: row for row in study.open_lines("sf_hot", figures, model, 4, 2)}
    assert table["vout_open_v"]["schematic"] == 3.03
    assert table["vout_open_v"]["model"] == 3.0
    assert table["vout_open_drift_mv"]["schematic"] == pytest.approx(10.0)
    assert table["native_peak_open_v"]["schematic"] == 3.29
    assert table["native_peak_open_v"]["model"] == 3.25
    assert table["native_peak_open_drift_mv"]["schematic"] == pytest.approx(10.0)
    assert table["peak_open_n1_v"]["schematic"] == 1.0


def test_no_load_without_natives_takes_top_node():
    figures = study.read_log(case("noload_log.txt"), study.open_figures(4), "noload.log")
    model = study.model_figures(SIZING, "sf_hot", 0, 2e-6)
    table = {row["figure"]: row for row in study.open_lines("sf_hot", figures, model, 4, 0)}
    assert table["native_peak_open_v"]["schematic"] == 3.29
    assert table["native_peak_open_v"]["note"].startswith("no native diode")


def test_no_load_log_without_node_fails():
    text = "\n".join(line for line in case("noload_log.txt").splitlines()
                     if not line.startswith("peak_n2_late_v"))
    with pytest.raises(study.StudyError, match="no peak_n2_late_v"):
        study.read_log(text, study.open_figures(4), "noload.log")


@pytest.mark.parametrize("gap, over", [(2.0, False), (2.01, True), (-2.0, False),
                                       (-2.01, True), (math.nan, True)])
def test_sum_limit(gap, over):
    print(f"parts {gap} % off the input power")
    assert study.over_limit({"tt_room": 0.1, "sf_hot": gap}) == (["sf_hot"] if over else [])


# Netlists

def test_netlist_forms_agree():
    print("the xschem netlist and signoff's copy hold the same devices")
    xschem = study.netlist_devices(case("netlist_xschem.spice"), "dickson_fixture4")
    cells = study.netlist_devices(case("netlist_cells.spice"), "dickson_fixture4")
    assert xschem == cells
    assert xschem["XD3"] == ("nfet_03v3_nvt", ("n3", "n3", "n4", "vss"), (5.0, 0.6), 1)
    assert study.device_differences(xschem, cells) == []


@pytest.mark.parametrize("old, new, says", [
    ("l=0.6 w=5 ", "l=0.6 w=6 ", "XD3 is"),
    ("XD3 n3 n3 n4 VSS", "XD3 n3 n3 n4 n3", "XD3 is"),
    ("sky130_fd_pr__nfet_03v3_nvt l=0.6", "sky130_fd_pr__nfet_01v8_lvt l=0.6", "XD3 is"),
    ("XC1_1 n1 PHI1", "XC1_9 n1 PHI1", "XC1_1 missing"),
])
def test_netlist_change_found(old, new, says):
    print(f"signoff's copy with {new!r}")
    expected = study.netlist_devices(case("netlist_xschem.spice"), "dickson_fixture4")
    found = study.netlist_devices(replaced(case("netlist_cells.spice"), old, new),
                                  "dickson_fixture4")
    assert any(line.startswith(says) for line in study.device_differences(expected, found))


def test_netlist_without_cell_fails():
    with pytest.raises(study.StudyError, match="no subcircuit dickson_other"):
        study.netlist_devices(case("netlist_cells.spice"), "dickson_other")


def test_garbled_device_line_fails():
    text = replaced(case("netlist_cells.spice"), "XC1_1 n1 PHI1 sky130_fd_pr__cap_mim_m3_1",
                    "XC1_1 n1 PHI1 cap_mim_m3_1")
    with pytest.raises(study.StudyError, match="can't read the device line"):
        study.netlist_devices(text, "dickson_fixture4")


def test_drawn_pump_matches_its_own_netlist():
    print("the pump writer's own netlist of the case sizing")
    chip_pump = pump.build(CASES / "sizing.toml")
    drawn = study.drawn_devices(chip_pump)
    assert study.device_differences(drawn, study.netlist_devices(pump.spice(chip_pump),
                                                                 chip_pump.cell)) == []
    assert drawn["XD2"][0] == "nfet_01v8_lvt" and drawn["XD3"][0] == "nfet_03v3_nvt"


# Decks

def test_decks_print_every_figure():
    print("power and no-load decks of the case sizing print what the study reads")
    chip_pump = pump.build(CASES / "sizing.toml")
    power_text = study.power_deck(chip_pump, 2)
    open_text = study.open_deck(chip_pump)
    printed = {name for text in (power_text, open_text) for line in text.splitlines()
               if line.startswith("print ") for name in line.split()[1:]}
    assert set(study.power_figures(chip_pump, 2)) <= printed
    assert set(study.open_figures(4)) <= printed
    assert ".save v(xdut.n3)" in power_text and ".save v(xdut.n2)" not in power_text
    assert "iload" not in open_text
    assert f"let stop = {study.OPEN_PERIODS}*period" in open_text


def test_first_diode_current_signed():
    print("the first diode's current takes the sign of VIN less n1 wherever it is used")
    chip_pump = pump.build(CASES / "sizing.toml")
    text = study.power_deck(chip_pump, 2)
    diode = "@m.xdut.xd0.msky130_fd_pr__nfet_01v8_lvt[id]"
    signed = f"{diode}*(2*((v(vin) - v(xdut.n1)) ge 0) - 1)"
    uses = [line for line in text.splitlines() if diode in line and not line.startswith(".save")]
    assert len(uses) == 4 and all(signed in line for line in uses)
    assert ".save v(xdut.n1)" in text


# signoff sim's exit

def test_missed_row_is_a_clean_run():
    print("exit 1 for a missed efficiency row")
    assert study.only_rows_missed(1, case("sim_missed.out"), "startup", "ss_cold")


def test_met_rows_exit_zero():
    text = case("sim_missed.out").replace("missed on", "met on")
    assert study.only_rows_missed(0, text, "startup", "ss_cold")


@pytest.mark.parametrize("code, name, corner", [
    (1, "sim_voided.out", "ss_cold"),
    (2, "sim_missed.out", "ss_cold"),
    (1, "sim_missed.out", "sf_hot"),
])
def test_failed_sim_refused(code, name, corner):
    print(f"exit {code} with {name} at {corner}")
    assert not study.only_rows_missed(code, case(name), "startup", corner)


def test_exit_one_without_missed_row_refused():
    text = case("sim_missed.out").replace("missed on", "met on")
    assert not study.only_rows_missed(1, text, "startup", "ss_cold")


def test_exit_one_with_extra_line_refused():
    text = case("sim_missed.out") + "startup ss_cold: ngspice: Error: timestep too small\n"
    assert not study.only_rows_missed(1, text, "startup", "ss_cold")
