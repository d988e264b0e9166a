# No-load rating bench

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from latvolt import noloadbench, pump

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/noload"
BUILD = ROOT / "build/noload_bench/tests"
BODY = ROOT / "benches/pump_noload.sp"
CHIPS = ("tag_2ua", "tag_1ua")
VIN = 0.6

FIGURES = ("fall_mv", "late_fall_mv", "start_fall_mv", "vout_start_v", "vout_early_v",
           "vout_end_v", "top_start_peak_v", "top_end_peak_v")
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
VOIDING = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|timestep too small|no such command|"
                     r"^undefined parameter|unable to open|failed!|^\w+ *= +failed", re.I)


class RunError(Exception):
    """A bench run whose figures can't be read."""


def read_figures(log):
    """Every figure of the bench, printed once as a finite number."""
    voiding = [line.strip() for line in log.splitlines() if VOIDING.search(line)]
    if voiding:
        raise RunError(f"ngspice: {voiding[0]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"{match[1]} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value) or match[1] in figures:
            raise RunError(f"{match[1]} printed as {match[2]} or more than once")
        figures[match[1]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError(f"the bench printed no {', '.join(missing)}")
    return figures


def holds(figures):
    """The row's verdict: the output must not rise."""
    return figures["fall_mv"] >= 0


def evaluate(expression, names):
    """A brace expression of the deck, with the names given."""
    text = expression.strip()
    assert text.startswith("{") and text.endswith("}"), f"not a brace expression: {text}"
    return eval(text[1:-1], {"__builtins__": {}}, dict(names))


def start_levels(text):
    """The .param values and every .ic start of a deck, at VIN."""
    params = re.search(r"(?m)^\.param (.*)$", text)[1]
    names = {"vdd": VIN}
    for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", params):
        names[name] = evaluate(value, names) if value.startswith("{") else float(value)
    levels = {node: evaluate(value, names)
              for node, value in re.findall(r"(?m)^\.ic v\(([\w.]+)\)=(\{.*\})$", text)}
    return names, levels


def log_of(**figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


GOOD = {"late_fall_mv": 0.0, "start_fall_mv": 0.0, "vout_start_v": 3.13, "vout_early_v": 3.13,
        "vout_end_v": 3.13, "top_start_peak_v": 3.41, "top_end_peak_v": 3.3}


# Generator: hand answers of the start

def test_start_five_stages():
    text = noloadbench.deck(pump.build(CASES / "sizing_five.toml"))
    names, levels = start_levels(text)
    print(text)

    # s = (3.3 - 0.6)/5 = 0.54 V; PHI1 (odd nodes) low at t = 0, PHI2 (even) high
    assert names["stage_swing"] == pytest.approx(0.54)
    expected = {"xdut.n1": 0.6, "xdut.n2": 0.6 + 2 * 0.54, "xdut.n3": 0.6 + 2 * 0.54,
                "xdut.n4": 0.6 + 4 * 0.54, "xdut.n5": 0.6 + 4 * 0.54, "vout": 3.13}
    assert levels.keys() == expected.keys()
    for node, value in expected.items():
        print(f"{node}: {levels[node]:.4f} V against {value:.4f} V")
        assert levels[node] == pytest.approx(value)

    # n5 starts low, so it peaks at its low level plus one swing: the bound
    assert levels["xdut.n5"] + names["stage_swing"] == pytest.approx(3.3)
    assert "Etop top 0 xdut.n5 0 1\n" in text


def test_start_four_stages():
    text = noloadbench.deck(pump.build(CASES / "sizing_four.toml"))
    names, levels = start_levels(text)
    print(text)

    # s = (3.3 - 0.6)/4 = 0.675 V; n4 is even, so it starts at the bound
    assert names["stage_swing"] == pytest.approx(0.675)
    expected = {"xdut.n1": 0.6, "xdut.n2": 1.95, "xdut.n3": 1.95, "xdut.n4": 3.3,
                "vout": 3.13}
    assert levels.keys() == expected.keys()
    for node, value in expected.items():
        print(f"{node}: {levels[node]:.4f} V against {value:.4f} V")
        assert levels[node] == pytest.approx(value)
    assert "Etop top 0 xdut.n4 0 1\n" in text


def test_phase_polarity():
    chip_pump = pump.build(CASES / "sizing_five.toml")
    inversions = {phase: noloadbench.phase_inversions(chip_pump, phase)
                  for phase in noloadbench.PHASES}
    print(f"inverters from CLK: {inversions}")
    assert inversions["PHI1"] % 2 == 0 and inversions["PHI2"] % 2 == 1
    assert noloadbench.pumped_phases(chip_pump) == ["PHI1", "PHI2", "PHI1", "PHI2", "PHI1"]


def test_deck_leaves_corner_to_signoff():
    text = noloadbench.deck(pump.build(CASES / "sizing_five.toml"))
    first = text.splitlines()[0]
    assert first.startswith("* ") and "generated by python -m latvolt.noloadbench" in first
    assert not re.search(r"^\.lib|^\.temp|^\.param\s+(vdd|iload|fclk)\b", text,
                         flags=re.I | re.M)
    assert "uic" not in text.lower()
    assert '.include "../pump_noload.sp"\n' in text


@pytest.mark.parametrize("chip", CHIPS)
def test_committed_deck_is_current(chip, monkeypatch):
    monkeypatch.chdir(ROOT)
    committed = ROOT / f"benches/{chip}/noload.sp"
    print(f"comparing {committed} with a fresh deck")
    assert committed.read_text() == noloadbench.deck(pump.build(f"design/{chip}/sizing.toml")), \
        f"{committed} is stale: python -m latvolt.noloadbench design/{chip}/sizing.toml"


# Generator: refusals

@pytest.mark.parametrize("case, says", [
    ("stages_missing.toml", "design.stages is missing"),
    ("stages_garbled.toml", "design.stages must be a whole number"),
    ("no_such_sizing.toml", "can't read it"),
    ("all_lvt.toml", "the output diode is nfet_01v8_lvt"),
])
def test_refused_sizing(case, says, tmp_path, capsys):
    out = tmp_path / "noload.sp"
    status = noloadbench.main([str(CASES / case), "--out", str(out)])
    error = capsys.readouterr().err
    print(f"{case}: exit {status}: {error.strip()}")
    assert status == 2
    assert says in error
    assert not out.exists()


# Figure reader

def test_fall_just_over_zero_holds():
    figures = read_figures(log_of(fall_mv=1e-6, **GOOD))
    print(figures)
    assert holds(figures)


def test_fall_just_under_zero_misses():
    figures = read_figures(log_of(fall_mv=-1e-6, **GOOD))
    print(figures)
    assert not holds(figures)


@pytest.mark.parametrize("log, says", [
    (log_of(**GOOD), "printed no fall_mv"),
    (log_of(fall_mv="0.0.1", **GOOD), "not a number"),
    (log_of(fall_mv="nan", **GOOD), "printed as nan"),
    (log_of(fall_mv=0.2, **GOOD) + "fall_mv = 0.3\n", "more than once"),
    ("Error: no such vector vout_end_v\n" + log_of(fall_mv=0.2, **GOOD), "ngspice"),
    ("", "printed no"),
])
def test_unreadable_log_fails(log, says):
    with pytest.raises(RunError, match=says) as error:
        read_figures(log)
    print(error.value)


# The bench body's figures on a stand-in output of known slopes

def run_deck(folder, deck, spinit=None):
    """Run ngspice on a deck in its own folder; return its figures and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    if spinit:
        (folder / ".spiceinit").write_text(spinit.read_text())
    (folder / "deck.sp").write_text(deck)
    print(f"running ngspice on {folder / 'deck.sp'} (5500 periods, one thread)")
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    assert os.waitstatus_to_exitcode(status) == 0, f"ngspice failed, log {folder / 'deck.log'}"
    figures = read_figures((folder / "deck.log").read_text(errors="replace"))
    print(", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures, usage.ru_utime + usage.ru_stime


def bench_lines(sizing):
    """The generated deck without its title, with the body's path made absolute."""
    text = noloadbench.deck(pump.build(sizing))
    return text.split("\n", 1)[1].replace('.include "../pump_noload.sp"', f'.include "{BODY}"')


# Hand answers: VOUT starts at 3.13 V on 10 pF and moves by 0.1 mV/us per nA,
# at first_na up to 530 us and at last_na over the two windows after. The late
# fall is -last_na mV, the fall from the start -(53 first_na + 1.5 last_na) mV,
# and the bench reads the larger.
@pytest.mark.parametrize("first_na, last_na, late, start", [
    (1.0, -1.0, 1.0, -51.5),
    (-1.0, 0.1, -0.1, 52.85),
    (1.0, 0.1, -0.1, -53.15),
    (0.0, -0.001, 0.001, 0.0015),
    (0.0, 0.001, -0.001, -0.0015),
])
def test_fall_on_known_slopes(first_na, last_na, late, start):
    deck = "\n".join(["* no-load bench body on an output of known slopes",
                      f".param vdd={VIN} iload=2e-6 fclk=10meg first_na={first_na} "
                      f"last_na={last_na}",
                      f'.include "{CASES / "ramp_output.sp"}"',
                      bench_lines(CASES / "sizing_five.toml")])
    folder = BUILD / f"ramp_{first_na:+g}_{last_na:+g}"
    figures, _ = run_deck(folder, deck)

    assert figures["vout_start_v"] == pytest.approx(3.13, abs=1e-9)
    assert figures["late_fall_mv"] == pytest.approx(late, rel=0.01, abs=1e-5)
    assert figures["start_fall_mv"] == pytest.approx(start, rel=0.01, abs=1e-5)
    assert figures["fall_mv"] == pytest.approx(max(late, start), rel=0.01, abs=1e-5)
    assert holds(figures) == (max(late, start) >= 0)

    # n5 starts in its low half at 2.76 V and decays with 1 ms
    assert figures["top_start_peak_v"] == pytest.approx(2.76, rel=0.001)
    assert figures["top_end_peak_v"] == pytest.approx(2.76 * math.exp(-0.54), rel=0.01)


# The bench on the committed five-stage pump, which breaks the rating

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the sky130A models can't be found")
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        pytest.fail(f"no model library at {library}")
    return library


def fixture_cell(path):
    text = path.read_text()
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    assert ".subckt dickson_tag_2ua VIN CLK VOUT VSS" in text
    assert re.search(r"(?m)^XD5 n5 n5 VOUT VSS sky130_fd_pr__nfet_03v3_nvt ", text)
    return text


def test_five_stage_pump_misses_at_ss_cold():
    library = kit_library()
    corners = tomllib.loads((ROOT / "signoff/pump_2ua.limits.toml").read_text())["corner"]
    corner = next(item for item in corners if item["name"] == "ss_cold")
    params = " ".join(f"{name}={value:g}" for name, value in
                      [("vdd", corner["vdd"]), *corner["params"].items()])

    # Deck: kit, corner, the fixture's cell and the bench written from its sizing
    deck = "\n".join([f"* no-load bench on {CASES / 'dickson_tag_2ua_five.spice'} at ss_cold",
                      f'.lib "{library}" {corner["process"]}', f".temp {corner['temp']}",
                      f".param {params}", fixture_cell(CASES / "dickson_tag_2ua_five.spice"),
                      bench_lines(CASES / "sizing_five.toml")])
    figures, cpu = run_deck(BUILD / "five_ss_cold", deck,
                            spinit=library.parents[1] / "ngspice" / "spinit")
    print(f"CPU {cpu:.0f} s")

    # The output rises, so the row misses; the top node ends over the bound
    assert not holds(figures), f"fall_mv = {figures['fall_mv']} passes a pump over the bound"
    assert figures["top_end_peak_v"] > noloadbench.RATED_V
