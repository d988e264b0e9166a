# Four-stage trial: spec copy, times, worst corners and signoff's output

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fewer_stages", ROOT / "studies/fewer_stages/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

TIME_OUTPUT = """\
\tCommand being timed: "build/venv/bin/latvolt size x.toml"
\tUser time (seconds): 1200.50
\tSystem time (seconds): 3.25
\tPercent of CPU this job got: 190%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 10:32.41
\tMaximum resident set size (kbytes): 81234
"""

SIGNOFF_OUTPUT = """\
startup tt_room: vout_v=1.9, efficiency_pct=20, t90_us=8 and 3 more
startup fs_cold: vout_v=1.7, efficiency_pct=18, t90_us=12 and 3 more
row vout, met on the schematic: worst 1.7 V at fs_cold
row efficiency, missed on the schematic: worst 11.9 % at sf_hot
row startup, met on the schematic: worst 12 us at fs_cold
row ripple, met on the schematic: worst 13 mV at sf_hot
Not a sign-off.
"""


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# Spec copy

@pytest.mark.parametrize("chip", ["tag_2ua", "tag_1ua"])
def test_trial_spec_changes_only_the_stages(chip):
    print(f"{chip}: the trial spec differs from the committed one in the stages line only")
    committed = (ROOT / "specs" / f"{chip}.toml").read_text()
    trial = study.trial_spec(committed)
    changed = [(old, new) for old, new in zip(committed.splitlines(), trial.splitlines())
               if old != new]
    assert changed == [("stages = [4, 20]", "stages = [4, 4]")]
    assert len(trial.splitlines()) == len(committed.splitlines())
    assert tomllib.loads(trial)["search"]["stages"] == [4, 4]


def test_trial_spec_without_the_line_fails():
    print("a spec whose stage range is not [4, 20] is refused")
    committed = (ROOT / "specs" / "tag_2ua.toml").read_text()
    with pytest.raises(study.StudyError, match="no single line"):
        study.trial_spec(replaced(committed, "stages = [4, 20]", "stages = [4, 12]"))


def test_trial_spec_outside_search_fails():
    print("a stages line outside [search] is not taken for the search's")
    text = '[operating]\nstages = [4, 20]\n\n[search]\nc_stage = ["0.5 pF", "10 pF"]\n'
    with pytest.raises(study.StudyError, match="no single line"):
        study.trial_spec(text)


def test_trial_spec_with_two_lines_fails():
    print("a [search] table with two stages lines is refused")
    text = "[search]\nstages = [4, 20]\nstages = [4, 20]\n"
    with pytest.raises(study.StudyError, match="no single line"):
        study.trial_spec(text)


# Times

def test_time_output_read():
    print("CPU is user plus system time, wall time in seconds")
    cpu, wall = study.cpu_and_wall(TIME_OUTPUT)
    assert math.isclose(cpu, 1203.75)
    assert math.isclose(wall, 632.41)


def test_time_output_in_hours():
    print("a wall time of h:mm:ss is read in hours")
    text = replaced(TIME_OUTPUT, "10:32.41", "1:02:03")
    assert math.isclose(study.cpu_and_wall(text)[1], 3723.0)


@pytest.mark.parametrize("old, new", [
    ("\tUser time (seconds): 1200.50\n", ""),
    ("\tSystem time (seconds): 3.25\n", ""),
    ("10:32.41", "10:3x.41"),
    ("10:32.41", "632.41"),
])
def test_garbled_time_output_fails(old, new):
    print(f"time output with {old.strip()!r} as {new!r} is refused")
    with pytest.raises(study.StudyError):
        study.cpu_and_wall(replaced(TIME_OUTPUT, old, new))


def test_time_output_given_twice_fails():
    print("two runs' time output in one file is refused")
    with pytest.raises(study.StudyError, match="2 lines of user"):
        study.cpu_and_wall(TIME_OUTPUT + TIME_OUTPUT)


# Worst corners

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_row_takes_the_lowest(order):
    print(f"a least-limit row takes the lower corner, corners in order {order}")
    values = {"a": {"vout": 1.7}, "b": {"vout": 1.65}}
    figures = {name: values[name] for name in order}
    assert study.worst(figures, "vout", "min") == (1.65, "b")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_greatest_row_takes_the_highest(order):
    print(f"a greatest-limit row takes the higher corner, corners in order {order}")
    values = {"a": {"ripple": 12.0}, "b": {"ripple": 12.5}}
    figures = {name: values[name] for name in order}
    assert study.worst(figures, "ripple", "max") == (12.5, "b")


def test_tie_takes_the_first_corner():
    print("equal values keep the first corner")
    figures = {"b": {"vout": 1.7}, "a": {"vout": 1.7}}
    assert study.worst(figures, "vout", "min") == (1.7, "b")


@pytest.mark.parametrize("figures, sense, message", [
    ({}, "min", "no corner"),
    ({"a": {"vout": math.nan}}, "min", "is nan"),
    ({"a": {"vout": 1.7}}, "least", "neither"),
])
def test_bad_worst_input_fails(figures, sense, message):
    print(f"worst of {figures} with sense {sense!r} is refused")
    with pytest.raises(study.StudyError, match=message):
        study.worst(figures, "vout", sense)


def test_limits_give_each_row_its_sense():
    print("the locked table makes vout and efficiency least rows, t90 and ripple greatest")
    assert study.row_sense("tag_2ua") == {"vout": "min", "efficiency": "min",
                                          "startup": "max", "ripple": "max"}


# signoff's output

def test_verdicts_read():
    print("each row's verdict as signoff printed it")
    found = study.verdicts(SIGNOFF_OUTPUT)
    assert found["efficiency"] == "missed: worst 11.9 % at sf_hot"
    assert found["vout"] == "met: worst 1.7 V at fs_cold"


def test_missing_verdict_fails():
    print("output without the ripple row's verdict is refused")
    text = replaced(SIGNOFF_OUTPUT, "row ripple, met on the schematic: worst 13 mV at sf_hot\n",
                    "")
    with pytest.raises(study.StudyError, match="no verdict of row ripple"):
        study.verdicts(text)


def test_verdict_given_twice_fails():
    print("output with two verdicts of a row is refused")
    with pytest.raises(study.StudyError, match="two verdicts"):
        study.verdicts(SIGNOFF_OUTPUT + "row vout, missed on the schematic: worst 1.5 V\n")


def test_clean_output_with_a_missed_row_passes():
    print("exit 1 with figures, verdicts and a missed row is a clean run")
    assert study.rows_only(1, SIGNOFF_OUTPUT)


def test_exit_one_with_every_row_met_fails():
    print("exit 1 with every row met is not a missed row")
    text = SIGNOFF_OUTPUT.replace("missed on", "met on")
    assert not study.rows_only(1, text)
    assert study.rows_only(0, text)


@pytest.mark.parametrize("code, extra", [(1, "ngspice voided the run at sf_hot\n"), (2, ""),
                                         (0, "Traceback (most recent call last):\n")])
def test_unclean_output_fails(code, extra):
    print(f"exit {code} with {extra.strip()!r} is not a clean run")
    assert not study.rows_only(code, SIGNOFF_OUTPUT + extra)


# Run logs

LOG = "vout_v = 1.7\nefficiency_pct = 18.5\nt90_us = 12\nripple_mv = 13.25\n"
VALUES = {"vout": 1.7, "efficiency": 18.5, "startup": 12.0, "ripple": 13.25}


def test_log_agrees_with_values(tmp_path):
    print("a run log whose figures match values.csv")
    log = tmp_path / "run.log"
    log.write_text(LOG)
    figures = study.log_figures(log, VALUES, "tt_room")
    assert figures["ripple_mv"] == 13.25


def test_log_unlike_values_fails(tmp_path):
    print("a run log whose ripple differs from values.csv is refused")
    log = tmp_path / "run.log"
    log.write_text(replaced(LOG, "13.25", "13.5"))
    with pytest.raises(study.StudyError, match="ripple_mv"):
        study.log_figures(log, VALUES, "tt_room")


def test_log_without_a_figure_fails(tmp_path):
    print("a run log without t90 is refused")
    log = tmp_path / "run.log"
    log.write_text(replaced(LOG, "t90_us = 12\n", ""))
    with pytest.raises(study.picks.StudyError, match="no t90_us"):
        study.log_figures(log, VALUES, "tt_room")


# Configuration copy

def test_config_copy_names_itself_and_the_trial_netlist(tmp_path):
    print("the config copy has its own name and the trial netlist, the rest unchanged")
    netlist = study.BUILD / "tag_2ua" / "dickson_tag_2ua.spice"
    path = study.trial_config("tag_2ua", netlist, tmp_path)
    text = path.read_text()
    config = tomllib.loads(text)
    assert config["name"] == "fewer_stages_tag_2ua"
    assert config["cell"][0]["schematic"] == "build/fewer_stages/tag_2ua/dickson_tag_2ua.spice"
    committed = tomllib.loads((ROOT / "signoff" / "pump_2ua.toml").read_text())
    config.pop("name")
    committed["cell"][0]["schematic"] = config["cell"][0]["schematic"]
    assert config == committed
