"""No-load bracket reader and the study's view of a pump netlist."""

import itertools
from pathlib import Path

import pytest

from latvolt import bracket
from studies.noload_settle import run as study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bracket"


def case(name, start_v):
    return bracket.read_run(CASES / name, start_v)


# Single runs

def test_rising_and_falling_runs():
    print("rose.txt rises, fell.txt falls, both steady")
    rising = case("rose.txt", 3.39)
    falling = case("fell.txt", 3.44)
    assert rising.direction == "rose" and falling.direction == "fell"
    assert rising.steady and falling.steady
    assert falling.late_v == pytest.approx(3.4401117296)
    assert falling.top_peak_v == pytest.approx(3.578833)
    assert falling.vout_peak_v == pytest.approx(3.440366)


def test_turning_run_is_not_steady():
    print("a run that rises into the middle window and falls after it")
    run = case("turning.txt", 3.44)
    assert run.direction == "fell" and not run.steady


def test_still_run_fails():
    print("the same mean in the last two windows")
    with pytest.raises(bracket.BracketError, match=r"still\.txt: the output neither rose nor fell"):
        case("still.txt", 3.44)


def test_missing_run_file_fails():
    print("a run file that is not there")
    with pytest.raises(bracket.BracketError, match=r"absent\.txt: no such run file"):
        case("absent.txt", 3.44)


def test_garbled_figure_fails():
    print("a letter O in the late mean")
    with pytest.raises(bracket.BracketError,
                       match=r"garbled\.txt: vout_late_v = '3\.44O111729600e\+00' is not a number"):
        case("garbled.txt", 3.44)


def test_missing_figure_fails():
    print("no top-node peak")
    with pytest.raises(bracket.BracketError, match=r"missing_figure\.txt: no top_peak_v"):
        case("missing_figure.txt", 3.44)


@pytest.mark.parametrize("value", ["nan", "inf", ""])
def test_figure_not_finite_fails(value):
    print(f"late mean {value!r}")
    text = (CASES / "fell.txt").read_text().replace(
        "vout_late_v = 3.440111729600e+00", f"vout_late_v = {value}")
    with pytest.raises(bracket.BracketError, match="probe: vout_late_v"):
        bracket.parse_run("probe", 3.44, text)


def test_figure_printed_twice_fails():
    print("the late mean printed twice")
    text = (CASES / "fell.txt").read_text() + "vout_late_v = 3.5\n"
    with pytest.raises(bracket.BracketError, match="probe: vout_late_v is printed twice"):
        bracket.parse_run("probe", 3.44, text)


# Brackets

def test_same_way_is_unbracketed():
    print("two starts that both fall, and two that both rise")
    with pytest.raises(bracket.BracketError, match=r"unbracketed: every run fell \(starts "
                                                   r"3\.4000, 3\.4400 V\)"):
        bracket.bracket([case("fell.txt", 3.44), case("fell.txt", 3.40)])
    with pytest.raises(bracket.BracketError, match="unbracketed: every run rose"):
        bracket.bracket([case("rose.txt", 3.30), case("rose.txt", 3.39)])


def test_no_runs_fail():
    with pytest.raises(bracket.BracketError, match="no runs"):
        bracket.bracket([])


@pytest.mark.parametrize("falling_v, closed", [(3.3505, False), (3.3495, True),
                                               (3.3500, True)])
def test_width_limit(falling_v, closed):
    print(f"rose from 3.3000 V, fell from {falling_v:.4f} V")
    found = bracket.bracket([case("rose.txt", 3.3000), case("fell.txt", falling_v)])
    print(f"  width {1e3 * found.width_v:.2f} mV, closed {found.closed}")
    assert found.width_v == pytest.approx(falling_v - 3.3)
    assert found.closed is closed


def test_any_order_gives_the_same_bracket():
    print("rises from 3.0 and 3.2 V, falls from 3.4 and 3.6 V, in every order")
    runs = [case("rose.txt", 3.0), case("rose.txt", 3.2), case("fell.txt", 3.4),
            case("fell.txt", 3.6)]
    for order in itertools.permutations(runs):
        found = bracket.bracket(order)
        assert (found.rising.start_v, found.falling.start_v) == (3.2, 3.4)
        assert found.width_v == pytest.approx(0.2) and not found.closed
    assert bracket.bracket(reversed(runs[1:3])).rising.start_v == 3.2


def test_rising_above_falling_fails():
    print("rose from 3.45 V, fell from 3.40 V")
    with pytest.raises(bracket.BracketError, match=r"rose\.txt rose from 3\.4500 V, at or above "
                                                   r".*fell\.txt, which fell from 3\.4000 V"):
        bracket.bracket([case("fell.txt", 3.40), case("rose.txt", 3.45)])


def test_rising_at_falling_start_fails():
    print("rose and fell from the same start")
    with pytest.raises(bracket.BracketError, match="at or above"):
        bracket.bracket([case("rose.txt", 3.42), case("fell.txt", 3.42)])


# The study's view of a netlist

def test_committed_pump_layout():
    print("tag_2ua: five pumped nodes, PHI1 after six inverters, PHI2 after five")
    netlist = ROOT / "design" / "tag_2ua" / "dickson_tag_2ua.spice"
    nodes, phases = study.chain_layout(study.cell_text(netlist, "tag_2ua"), "tag_2ua")
    assert nodes == ["n1", "n2", "n3", "n4", "n5"]
    assert phases == {"n1": ("phi1", 6), "n2": ("phi2", 5), "n3": ("phi1", 6),
                      "n4": ("phi2", 5), "n5": ("phi1", 6)}


def test_four_stage_clamped_pump_profile():
    print("four stages, clamp on VOUT, PHI2 high at t = 0 while CLK is low")
    text = study.cell_text(CASES / "four_stage.spice", "tag_four")
    nodes, phases = study.chain_layout(text, "tag_four")
    assert nodes == ["n1", "n2", "n3", "n4"]
    assert phases["n1"] == ("phi1", 2) and phases["n2"] == ("phi2", 1)
    levels = study.profile(nodes, phases, False, 0.6, 2.6)
    print(f"  {levels}")
    expected = {"n1": 0.6, "n2": 1.6, "n3": 1.6, "n4": 2.6, "vout": 2.6}
    assert levels == pytest.approx(expected)
    high = study.profile(nodes, phases, True, 0.6, 2.6)
    assert high == pytest.approx({"n1": 1.1, "n2": 1.1, "n3": 2.1, "n4": 2.1, "vout": 2.6})


def test_netlist_without_the_subcircuit_fails(tmp_path):
    print("a netlist without dickson_tag_2ua, and none at all")
    with pytest.raises(study.StudyError, match="no single subcircuit dickson_tag_2ua"):
        study.cell_text(CASES / "four_stage.spice", "tag_2ua")
    with pytest.raises(study.StudyError, match="no netlist"):
        study.cell_text(tmp_path / "none.spice", "tag_2ua")


def test_open_diode_chain_fails(tmp_path):
    print("a chain with its top diode removed")
    text = (CASES / "four_stage.spice").read_text()
    text = text.replace("XD4 n4 n4 VOUT VSS", "XD4 n4 n4 nx VSS")
    with pytest.raises(study.StudyError, match="0 diode chains from VIN to VOUT"):
        study.chain_layout(text, "tag_four")


def test_windows_of_whole_periods():
    print("3000 periods at 10 MHz: 150 to 300 us in three windows")
    edges = [edge for window in study.windows(3000, 1e7) for edge in window]
    assert edges == pytest.approx([150e-6, 200e-6, 200e-6, 250e-6, 250e-6, 300e-6])
    with pytest.raises(study.StudyError, match="no window"):
        study.windows(5, 1e7)


def test_deck_body():
    print("four-stage deck body from 2.6 V at 10 MHz over 3000 periods")
    text = study.cell_text(CASES / "four_stage.spice", "tag_four")
    nodes, phases = study.chain_layout(text, "tag_four")
    setup = {"nodes": nodes, "phases": phases, "options": study.SPICE_OPTIONS.split(),
             "clock": ("Vclk CLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk - 1n} {1/fclk})", False)}
    corner = {"vdd": 0.6, "params": {"fclk": 1e7}}
    body = study.body(setup, corner, 2.6, 3000)
    lines = body.splitlines()
    assert "Vvin VIN 0 {vdd}" in lines
    assert (".ic v(xdut.n1)=0.600000 v(xdut.n2)=1.600000 v(xdut.n3)=1.600000 "
            "v(xdut.n4)=2.600000 v(vout)=2.600000") in lines
    assert ".options num_threads=1 reltol=1e-5" in lines and "set num_threads=1" in lines
    assert "tran 50n 0.0003 0.00015" in lines and "uic" not in body
    assert "meas tran top_peak max v(xdut.n4) from=0.00025 to=0.0003" in lines
    assert all(f"print {figure}" in lines for figure in bracket.FIGURES)
    assert not any(line.startswith(("R", "I", "B")) for line in lines)


# Bisection on made-up runs

CORNER = {"name": "ss_cold", "process": "ss", "temp": -20, "vdd": 0.6}


def fake_runs(monkeypatch, settled_v, unsteady=(), stubborn=()):
    """Replace ngspice by a pump that settles at settled_v.

    Runs from a start in unsteady turn over the first count of periods, and those from a
    start in stubborn turn over any count.
    """
    calls = []

    def simulate(setup, corner, start_v, periods):
        calls.append((start_v, periods))
        step = 1e-5 if start_v < settled_v else -1e-5
        turns = start_v in stubborn or (start_v in unsteady and periods == study.PERIODS)
        prior = 2 * step if turns else 0.0
        run = bracket.Run(f"{start_v:.4f}/{periods}", start_v, start_v + prior, start_v + step,
                          start_v + 2 * step, start_v + 0.15, start_v)
        return run, 1.0

    monkeypatch.setattr(study, "simulate", simulate)
    return calls


def settle(most_runs=study.MOST_RUNS):
    setup = {"chip": "tag_2ua", "nodes": ["n1", "n2", "n3", "n4", "n5"]}
    return study.settle(setup, CORNER, study.PERIODS, most_runs)


def test_bisection_closes(monkeypatch):
    print("a pump that settles at 3.25 V")
    calls = fake_runs(monkeypatch, 3.25)
    row = settle()
    print(f"  {row['sequence']}")
    assert [start for start, _ in calls[:3]] == [2.85, 3.8, 3.325]
    assert row["bracket"] == "closed" and row["runs"] == 7
    assert float(row["rise_start_v"]) < 3.25 < float(row["fall_start_v"])
    assert float(row["width_mv"]) <= 50


def test_bisection_widens_downwards(monkeypatch):
    print("a pump that settles at 2.5 V, below the first pair")
    calls = fake_runs(monkeypatch, 2.5)
    row = settle()
    print(f"  {row['sequence']}")
    assert calls[2][0] == pytest.approx(1.9)
    assert row["bracket"] == "closed" and float(row["rise_start_v"]) < 2.5


def test_bisection_unbracketed(monkeypatch):
    print("a pump that settles at 6 V, beyond two widenings")
    fake_runs(monkeypatch, 6.0)
    row = settle()
    print(f"  {row['note']}")
    assert row["bracket"] == "unbracketed" and row["runs"] == 4
    assert "rise_start_v" not in row


def test_bisection_open_when_runs_are_spent(monkeypatch):
    print("five runs at most")
    fake_runs(monkeypatch, 3.25)
    row = settle(most_runs=5)
    print(f"  {row['sequence']}, width {row['width_mv']} mV")
    assert row["bracket"] == "open" and row["runs"] == 5 and float(row["width_mv"]) > 50


def test_unsteady_run_is_repeated(monkeypatch):
    print("the run from 3.325 V turns, so it is repeated over 6000 periods")
    calls = fake_runs(monkeypatch, 3.25, unsteady=(3.325,))
    row = settle()
    print(f"  {row['sequence']}")
    assert (3.325, study.EXTENSION * study.PERIODS) in calls
    assert "3.3250-*" in row["sequence"] and row["runs"] == 8


def test_run_that_keeps_turning_fails(monkeypatch):
    print("the run from 3.325 V turns over 6000 periods too")
    fake_runs(monkeypatch, 3.25, stubborn=(3.325,))
    row = settle()
    print(f"  {row['note']}")
    assert row["bracket"] == "failed" and row["runs"] == 4
    assert "3.3250/6000: the direction flips between the windows over 6000 periods too" in \
        row["note"]


def test_changed_netlist_gets_its_own_cell(monkeypatch, tmp_path):
    print("two netlists bracketed into one run folder keep a cell each")
    cells = []

    def simulate(setup, corner, start_v, periods):
        cells.append(setup["cell"])
        return bracket.Run("probe", start_v, start_v, start_v, start_v + 1e-5, 3.1, start_v), 1.0

    monkeypatch.setattr(study, "simulate", simulate)
    clamped = tmp_path / "clamped.spice"
    clamped.write_text((CASES / "four_stage.spice").read_text().replace("W=5 nf=1", "W=6 nf=1"))
    for netlist in (CASES / "four_stage.spice", clamped):
        study.main(["--netlist", str(netlist), "--chip", "tag_four", "--corners", "ss_cold",
                    "--limits", str(ROOT / "signoff" / "pump_2ua.limits.toml"),
                    "--out", str(tmp_path / "out"), "--starts", "2.6", "--jobs", "1"])
    assert len(cells) == 2 and cells[0] != cells[1]
    assert "W=5 nf=1" in cells[0].read_text() and "W=6 nf=1" in cells[1].read_text()
