"""Pump bench bodies on stand-in circuits with answers known by hand."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"

# Figures that each bench body must print
FIGURES = {
    "startup": ["vout_v", "ripple_mv", "settled_v", "t90_us", "t90_settled_us",
                "efficiency_pct"],
    "load": [f"{kind}_at_{label}_v" for label in ("0x", "0p25x", "0p5x", "1x", "2x", "4x")
             for kind in ("vout", "settled")],
    "leakage": ["ileak_na"],
    "vinmin": ["vin_min_v"],
}

# Log lines that void a run, as signoff reads them
VOIDING = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|timestep too small|no such command|"
                     r"is not a valid .* line|^undefined parameter|unable to open|"
                     r"^warning: .*(upper|lower) limit|failed!|^\w+ *= +failed", re.I)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")

RUN_US = 150.0
TOLERANCE = 0.02


class BenchError(Exception):
    """A bench run that can't give its figures."""


def library_line():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the sky130A models can't be found")
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise BenchError(f"no model library at {library}")
    return f'.lib "{library}" tt'


def stand_in_name(path):
    """The subcircuit that a stand-in file defines, with the pump's ports."""
    if not path.is_file():
        raise BenchError(f"no stand-in circuit {path}")
    found = re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*?)\s*$", path.read_text())
    if len(found) != 1 or found[0][1].split() != ["VIN", "CLK", "VOUT", "VSS"]:
        raise BenchError(f"{path}: expected one .subckt with ports VIN CLK VOUT VSS")
    return found[0][0]


def run_bench(folder, bench, stand_in, **params):
    """Run a committed bench body on a stand-in; return its figures and its log."""
    body = BENCHES / f"pump_{bench}.sp"
    if bench not in FIGURES or not body.is_file():
        raise BenchError(f"no bench body {body}")
    for name in ("vdd", "iload", "fclk"):
        if not isinstance(params.get(name), (int, float)):
            raise BenchError(f"parameter {name} must be given as a number")
    stand_in = CASES / f"{stand_in}.sp"
    cell = stand_in_name(stand_in)
    values = " ".join(f"{name}={value:.10g}" for name, value in params.items())

    # Deck of the stand-in with the kit's ngspice start-up file
    deck = "\n".join([f"* {bench} bench on the stand-in {cell}", library_line(),
                      f".param {values}", f'.include "{stand_in}"',
                      f"Xdut VIN CLK VOUT 0 {cell}", f'.include "{body}"', ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    spinit = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice", "spinit")
    (folder / ".spiceinit").write_text(spinit.read_text())
    (folder / "deck.sp").write_text(deck)

    print(f"  ngspice: {bench} on {cell} ({values})")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode}, log {folder / 'deck.log'}")
    voiding = [line.strip() for line in log.splitlines() if VOIDING.search(line)]
    if voiding:
        raise BenchError(f"ngspice: {voiding[0]} (log {folder / 'deck.log'})")

    # Every expected figure printed once as a finite number
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in FIGURES[bench]:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value) or match[1] in figures:
                raise BenchError(f"{match[1]} printed as {match[2]} or more than once")
            figures[match[1]] = value
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        raise BenchError(f"the {bench} bench printed no {', '.join(missing)}")
    print("   " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures, log


def close(value, expected):
    return value == pytest.approx(expected, rel=TOLERANCE, abs=1e-12)


def first_order_mean(final, tau, start, stop):
    """Mean of final (1 - exp(-t/tau)) over start..stop."""
    return final * (1 - tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start))


# Start-up on first-order charges

@pytest.mark.parametrize("tau_us", [10, 20, 45])
def test_rc_charge_t90(tmp_path, tau_us):
    print(f"RC charge to 2 V, tau {tau_us} us")
    figures, _ = run_bench(tmp_path, "startup", "rc_charge", vdd=2.0, iload=0, fclk=1e6,
                           rc_r=tau_us * 1e3, rc_c=1e-9)
    expected_t90 = tau_us * math.log(10)
    print(f"  hand: settled 2 V, t90 {expected_t90:.2f} us")
    assert close(figures["settled_v"], 2.0)
    assert close(figures["t90_us"], expected_t90)
    assert close(figures["t90_settled_us"], expected_t90)
    assert close(figures["vout_v"], first_order_mean(2.0, tau_us, 140, 150))


@pytest.mark.xfail(strict=True, reason="with a 45 us time constant the step ratio is 0.80 and "
                   "the limit lies 4.2 % beyond m3, inside the 5 % reach, so the estimate "
                   "converges to the exact 2 V and t90 reads the true 103.6 us; the estimate "
                   "refuses only past about 47.6 us (see test_rc_charge_60us_unsettled)")
def test_rc_charge_45us_reads_unsettled(tmp_path):
    print("RC charge, tau 45 us, expected to read as unsettled")
    figures, _ = run_bench(tmp_path, "startup", "rc_charge", vdd=2.0, iload=0, fclk=1e6,
                           rc_r=45e3, rc_c=1e-9)
    assert figures["settled_v"] == 0 and figures["t90_us"] == RUN_US


def test_rc_charge_60us_unsettled(tmp_path):
    print("RC charge, tau 60 us: limit 9.8 % beyond m3, so failing figures")
    figures, log = run_bench(tmp_path, "startup", "rc_charge", vdd=2.0, iload=0, fclk=1e6,
                             rc_r=60e3, rc_c=1e-9)
    assert "more than 5 % beyond m3" in log
    assert figures["settled_v"] == 0
    assert figures["t90_us"] == RUN_US and figures["t90_settled_us"] == RUN_US


def test_rc_charge_under_floor(tmp_path):
    print("RC charge to 1 V, tau 20 us, never reaches 90 % of 1.6 V")
    figures, _ = run_bench(tmp_path, "startup", "rc_charge", vdd=1.0, iload=0, fclk=1e6,
                           rc_r=20e3, rc_c=1e-9)
    assert close(figures["settled_v"], 1.0)
    assert figures["t90_us"] == RUN_US
    assert close(figures["t90_settled_us"], 20 * math.log(10))


# Settling estimate at its limits, on exact window means

def levels(settled_step, ratio, final=2.0):
    """Window means ending at final, with last step settled_step and step ratio ratio."""
    level2 = final - settled_step
    return {"level1": level2 - settled_step / ratio, "level2": level2, "level3": final}


def level_crossing(means, target):
    """First time in us that the window_levels output reaches target."""
    points = [(0, 0), (120, means["level1"]), (130, means["level1"]),
              (130.000001, means["level2"]), (140, means["level2"]),
              (140.000001, means["level3"]), (150, means["level3"])]
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if value1 >= target > value0:
            return time0 + (target - value0) / (value1 - value0) * (time1 - time0)
    return RUN_US


def geometric_limit(level1, level2, level3):
    ratio = (level3 - level2) / (level2 - level1)
    return level3 + (level3 - level2) * ratio / (1 - ratio)


@pytest.mark.parametrize("name, means, accepted", [
    ("ratio 0.899", levels(0.01, 0.899), True),
    ("ratio 0.901", levels(0.01, 0.901), False),
    ("limit 4.9 % beyond m3", levels(0.098, 0.5), True),
    ("limit 5.1 % beyond m3", levels(0.102, 0.5), False),
    ("falling steps", levels(-0.01, 0.5), True),
    ("steps change sign", {"level1": 1.99, "level2": 2.01, "level3": 2.0}, False),
    ("steps grow", {"level1": 1.985, "level2": 1.99, "level3": 2.0}, False),
])
def test_estimate_limits(tmp_path, name, means, accepted):
    print(f"window means {means['level1']:.6f}, {means['level2']:.6f}, {means['level3']:.6f} V: "
          f"{name}")
    figures, _ = run_bench(tmp_path, "startup", "window_levels", vdd=1.0, iload=0, fclk=1e6,
                           **means)
    if not accepted:
        assert figures["settled_v"] == 0 and figures["t90_us"] == RUN_US
        return

    settled = geometric_limit(means["level1"], means["level2"], means["level3"])
    expected_t90 = level_crossing(means, 0.9 * settled)
    print(f"  hand: settled {settled:.5f} V, t90 {expected_t90:.3f} us")
    assert figures["settled_v"] == pytest.approx(settled, rel=1e-4)
    assert close(figures["t90_us"], expected_t90)


def test_estimate_within_tolerance(tmp_path):
    print("window means within 0.1 %: the last mean is the settled value")
    figures, log = run_bench(tmp_path, "startup", "window_levels", vdd=1.0, iload=0, fclk=1e6,
                             level1=1.9985, level2=1.9995, level3=2.0)
    assert "agree within 0.1 %" in log
    assert figures["settled_v"] == pytest.approx(2.0, rel=1e-6)
    assert close(figures["t90_us"], level_crossing(
        {"level1": 1.9985, "level2": 1.9995, "level3": 2.0}, 0.9 * 2.0))


def test_falling_first_order_tail(tmp_path):
    print("output overshoots to 2.5 V and falls to 2 V with a 40 us time constant")
    figures, _ = run_bench(tmp_path, "startup", "falling_tail", vdd=1.0, iload=0, fclk=1e6)
    assert close(figures["settled_v"], 2.0)
    assert close(figures["t90_us"], 0.9 * 2.0 / 0.25)


# Ripple and efficiency

def test_square_current_ripple(tmp_path):
    print("square wave of 2 uA into 100 pF at 1 MHz")
    figures, _ = run_bench(tmp_path, "startup", "square_current", vdd=1.0, iload=0, fclk=1e6,
                           square_i=2e-6)

    # Each half period is 500 ns less half of the 1 ns clock edges
    expected = 1e3 * 2e-6 * (500e-9 - 0.5e-9) / 100e-12
    print(f"  hand: ripple {expected:.3f} mV")
    assert close(figures["ripple_mv"], expected)


def test_resistor_network_efficiency(tmp_path):
    print("divider of 10k and 40k from 1 V, 20 uA load, 25k on the clock")
    figures, _ = run_bench(tmp_path, "startup", "resistor_network", vdd=1.0, iload=20e-6,
                           fclk=1e6)

    # Node equation at VOUT, then the powers of VIN, the clock and the load
    vout = (1.0 / 10e3 - 20e-6) / (1 / 10e3 + 1 / 40e3)
    vin_power = 1.0 * (1.0 - vout) / 10e3
    clock_power = 1.0 ** 2 / 25e3 * (0.5 - 1e-9 / (3 * 1e-6))
    expected = 100 * vout * 20e-6 / (vin_power + clock_power)
    print(f"  hand: VOUT {vout:.4f} V, efficiency {expected:.3f} %")
    assert close(figures["vout_v"], vout)
    assert close(figures["efficiency_pct"], expected)


def test_no_input_power(tmp_path):
    print("an output that no input feeds prints an efficiency of 0")
    figures, _ = run_bench(tmp_path, "startup", "fixed_output", vdd=1.0, iload=1e-6, fclk=1e6,
                           fixed_v=2.0)
    assert figures["efficiency_pct"] == 0
    assert close(figures["vout_v"], 2.0)


# Load line

def test_load_line(tmp_path):
    print("100k and 200 pF from 2 V, loads of 0 to 4 times 2 uA")
    figures, _ = run_bench(tmp_path, "load", "rc_charge", vdd=2.0, iload=2e-6, fclk=1e6,
                           rc_r=100e3, rc_c=200e-12)
    for label, share in (("0x", 0), ("0p25x", 0.25), ("0p5x", 0.5), ("1x", 1), ("2x", 2),
                         ("4x", 4)):
        final = 2.0 - share * 2e-6 * 100e3
        assert close(figures[f"settled_at_{label}_v"], final), label
        assert close(figures[f"vout_at_{label}_v"], final), label


# Lowest VIN

def test_vinmin_ramp_through_threshold(tmp_path):
    print("output of 10 (VIN - 0.35 V) through a 40 us lag on the 0.5 mV/us ramp")
    figures, log = run_bench(tmp_path, "vinmin", "vin_follower", vdd=0.6, iload=0, fclk=1e6)

    # The lag delays the crossing by 40 us, which the ramp turns into 20 mV
    expected = 0.45 - 0.5e-3 * 40
    print(f"  hand: VIN {expected:.3f} V")
    assert "falls through 1 V" in log
    assert close(figures["vin_min_v"], expected)


def test_vinmin_never_falls(tmp_path):
    print("output held at 3 V: the ramp's end value is printed")
    figures, log = run_bench(tmp_path, "vinmin", "fixed_output", vdd=0.6, iload=2e-6, fclk=1e6,
                             fixed_v=3.0)
    assert "never falls" in log
    assert close(figures["vin_min_v"], 0.2)


def test_vinmin_never_reached(tmp_path):
    print("output held at 0.5 V: VIN at the ramp start is printed")
    figures, log = run_bench(tmp_path, "vinmin", "fixed_output", vdd=0.6, iload=2e-6, fclk=1e6,
                             fixed_v=0.5)
    assert "under 1 V when the ramp starts" in log
    assert close(figures["vin_min_v"], 0.6)


# Output leakage

def test_leakage_paths(tmp_path):
    print("1.6 G, 3.2 G and 6.4 G from VOUT to VSS, VIN and CLK")
    figures, _ = run_bench(tmp_path, "leakage", "leakage_paths", vdd=0.6, iload=2e-6, fclk=1e7)
    assert close(figures["ileak_na"], 1.75)


def test_leakage_sign(tmp_path):
    print("0.5 nA pushed out of VOUT reads negative")
    figures, _ = run_bench(tmp_path, "leakage", "reverse_current", vdd=0.6, iload=2e-6,
                           fclk=1e7)
    assert close(figures["ileak_na"], -0.5)


# Runs that must fail

@pytest.mark.parametrize("stand_in", ["garbled", "value_missing"])
def test_unreadable_stand_in(tmp_path, stand_in):
    print(f"a stand-in with a line ngspice can't read fails the run: {stand_in}")
    with pytest.raises(BenchError, match="ngspice"):
        run_bench(tmp_path, "startup", stand_in, vdd=1.0, iload=0, fclk=1e6)


def test_missing_stand_in(tmp_path):
    print("a missing stand-in fails before ngspice runs")
    with pytest.raises(BenchError, match="no stand-in circuit"):
        run_bench(tmp_path, "startup", "absent", vdd=1.0, iload=0, fclk=1e6)
    assert not (tmp_path / "deck.sp").exists()


def test_missing_parameter(tmp_path):
    print("a missing iload fails before ngspice runs")
    with pytest.raises(BenchError, match="iload"):
        run_bench(tmp_path, "startup", "rc_charge", vdd=1.0, fclk=1e6, rc_r=1e3, rc_c=1e-9)


def test_missing_kit(tmp_path, monkeypatch):
    print("an unset PDK_ROOT fails with its name")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        run_bench(tmp_path, "leakage", "leakage_paths", vdd=0.6, iload=2e-6, fclk=1e7)
