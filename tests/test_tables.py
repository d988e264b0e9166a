# Device tables: reader, generator steps and hand checks

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from latvolt import tablegen, tables
from latvolt.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"
SMALL_TABLE = CASES / "lvt_forward_small.csv"
CORNERS = tables.corners()

# The grid of the canned run in tests/cases/tables/run_small
SMALL = tablegen.Grid(lvt_lengths=(0.5,), nvt_lengths=(0.5,), source_levels=(0.0, 1.0),
                      drops=tablegen.Sweep(0.02, 0.1, 0.02), low_drops=None,
                      high_drops=None,
                      reverses=tablegen.Sweep(0.0, 0.3, 0.1), pwell_reverses=(0.0, 1.0),
                      supplies=tablegen.Sweep(0.55, 0.6, 0.05))


def pick(columns, **wanted):
    """Return the rows of a table that match every column value given."""
    mask = np.ones(len(next(iter(columns.values()))), dtype=bool)
    for column, value in wanted.items():
        if isinstance(value, str):
            mask &= columns[column] == value
        else:
            mask &= np.isclose(columns[column], value)
    return mask


def value(columns, column, **wanted):
    mask = pick(columns, **wanted)
    assert mask.sum() == 1, f"{wanted} picks {mask.sum()} rows"
    return float(columns[column][mask][0])


@pytest.fixture(scope="module")
def committed():
    return tables.load(ROOT / "tables")


def test_committed_tables_hold_every_corner(committed):
    print("loading the committed tables and counting their corners")
    names = {corner[0] for corner in CORNERS}
    assert len(names) == 15
    assert set(committed) == set(tables.SCHEMA)
    for name, columns in committed.items():
        if "corner" in columns:
            print(f"  {name}: {len(columns['corner'])} rows, "
                  f"{len(set(columns['corner']))} corners")
            assert set(columns["corner"]) == names
    assert list(committed["mim"]["cap_corner"]) == ["low", "typical", "high"]


# Reader refusals

def edit_small(tmp_path, change):
    lines = SMALL_TABLE.read_text().splitlines()
    path = tmp_path / "lvt_forward.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def garble(lines):
    fields = lines[4].split(",")
    fields[3] = "1.2.3e-12"
    return lines[:4] + [",".join(fields)] + lines[5:]


def drop_column(lines):
    return [lines[0]] + [",".join(line.split(",")[:3]) for line in lines[1:]]


def drop_corner(lines):
    return [line for line in lines if not line.startswith("fs_hot,")]


def fold_curve(lines):
    # Give tt_room's middle point a current below its first
    fields = lines[3].split(",")
    fields[3] = "1e-14"
    return lines[:3] + [",".join(fields)] + lines[4:]


def negative(lines):
    fields = lines[2].split(",")
    fields[3] = "-" + fields[3]
    return lines[:2] + [",".join(fields)] + lines[3:]


def not_a_number(lines):
    fields = lines[6].split(",")
    fields[3] = "nan"
    return lines[:6] + [",".join(fields)] + lines[7:]


@pytest.mark.parametrize("change, message", [
    (garble, r"line 5: current_a_per_um value '1\.2\.3e-12' is not a number"),
    (drop_column, "missing column current_a_per_um"),
    (drop_corner, "corner fs_hot is missing"),
    (fold_curve, "curve corner tt_room, length_um 0.5: current does not rise"),
    (negative, "negative current_a_per_um"),
    (not_a_number, "line 7: current_a_per_um is nan"),
    (lambda lines: ["# hand-written"] + lines[1:], "not the generated-file comment"),
    (lambda lines: lines[:1] + [lines[1] + ",note"] + lines[2:], "unknown column note"),
    (lambda lines: lines[:5] + [lines[5] + ",1"] + lines[6:], "line 6 has 5 fields"),
])
def test_bad_table_refused(tmp_path, change, message):
    print(f"expecting: {message}")
    path = edit_small(tmp_path, change)
    with pytest.raises(TableError, match=message):
        tables.read(path, "lvt_forward", CORNERS)


def test_small_table_and_missing_file(tmp_path):
    print("the canned table reads, and a missing table file is refused by name")
    columns = tables.read(SMALL_TABLE, "lvt_forward", CORNERS)
    assert len(columns["corner"]) == 45
    folder = tmp_path / "tables"
    shutil.copytree(ROOT / "tables", folder)
    (folder / "lvt_reverse.csv").unlink()
    with pytest.raises(TableError, match=r"lvt_reverse: no such file .*lvt_reverse\.csv"):
        tables.load(folder, CORNERS)


# Generator parse and write steps on canned ngspice output

@pytest.fixture
def canned_run(tmp_path):
    """Copy the canned tt_room output to every corner, with the MIM runs beside it."""
    run = tmp_path / "run"
    for corner in CORNERS:
        shutil.copytree(CASES / "run_small" / "tt_room", run / corner[0])
    for cap_corner in ("low", "typical", "high"):
        shutil.copytree(CASES / "run_small" / f"mim_{cap_corner}", run / f"mim_{cap_corner}")
    return run


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def test_generator_writes_canned_run(canned_run, tmp_path):
    print("the canned run parses into every table, and the reader accepts them")
    out = tmp_path / "tables"
    tablegen.generate(canned_run, out, CORNERS, SMALL)
    loaded = tables.load(out, CORNERS)
    assert len(loaded["lvt_forward"]["corner"]) == 15 * 5
    assert len(loaded["driver_ron"]["corner"]) == 15 * 2 * 2
    assert len(loaded["driver_charge"]["corner"]) == 15 * 2 * 2
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run", "tables"]


def cut_line(run):
    path = run / "sf_room" / "nvt_forward.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3][:30]
    path.write_text("\n".join(lines) + "\n")


def put_nan(run):
    path = run / "ss_cold" / "lvt_reverse.dat"
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "nan"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def fail_exit(run):
    (run / "ff_hot" / "inverter.status").write_text("1\n")


def log_error(run):
    with open(run / "tt_cold" / "static.out", "a") as log:
        log.write("Error: no convergence in dc sweep\n")


def cut_delay(run):
    path = run / "tt_hot" / "inverter.out"
    text = path.read_text()
    start = text.index("inverter_delay 0.6")
    end = text.index("\n", start) + 1
    path.write_text(text[:start] + "inverter_delay 0.6 1.2E-09\n" + text[end:])


def charge_line(run, corner, start):
    """Return the charge log of a corner and the index of the line that starts so."""
    path = run / corner / "charge.out"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    return path, lines, index


def garble_charge(run):
    path, lines, index = charge_line(run, "ff_hot", "driver_charge pfet_01v8_lvt gate")
    fields = lines[index].split()
    fields[5] = fields[5] + ".5"
    lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_charge(run):
    start = "driver_charge pfet_01v8_lvt drain 1e-08 0.6 "
    path, lines, index = charge_line(run, "ss_cold", start)
    path.write_text("\n".join(lines[:index] + lines[index + 1:]) + "\n")


def slow_ramp_apart(run):
    # Double both charges of the slow ramp, as a leak that did not cancel would
    path, lines, index = charge_line(run, "sf_hot", "driver_charge nfet_01v8_lvt gate 1e-08")
    fields = lines[index].split()
    fields[5:] = [f"{2 * float(field):g}" for field in fields[5:]]
    lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("breakage, message", [
    (cut_line, r"nvt_forward: corner sf_room: nvt_forward\.dat line 4 has 2 values"),
    (put_nan, r"lvt_reverse: corner ss_cold: lvt_reverse\.dat line 3: out_lr_l500 is nan"),
    (lambda run: shutil.rmtree(run / "fs_cold"), "corner fs_cold has no ngspice output"),
    (fail_exit, r"inverter_delay: corner ff_hot: ngspice exit 1 on the inverter deck"),
    (log_error, "corner tt_cold: ngspice error in the static deck: Error: no convergence"),
    (cut_delay, r"inverter_delay: corner tt_hot, vin 0\.6: inverter\.out line \d+ does not"),
    (lambda run: shutil.rmtree(run / "mim_high"), "mim: cap_corner high has no ngspice"),
    (garble_charge, r"driver_charge: corner ff_hot: charge\.out line \d+ does not hold"),
    (drop_charge, r"driver_charge: corner ss_cold, pfet_01v8_lvt drain, vin 0\.6: no charge "
                  r"for the 10 ns ramp"),
    (slow_ramp_apart, r"driver_charge: corner sf_hot, nfet_01v8_lvt gate, vin 0\.55: ramps "
                      r"of 2 ns and 10 ns give .* more than 1% apart"),
    (lambda run: (run / "tt_hot" / "driver_off.dat").unlink(),
     r"driver_charge: corner tt_hot: no ngspice output driver_off\.dat"),
])
def test_bad_run_leaves_tables_alone(canned_run, tmp_path, breakage, message):
    print(f"expecting: {message}")
    out = tmp_path / "tables"
    tablegen.generate(canned_run, out, CORNERS, SMALL)
    before = snapshot(out)

    breakage(canned_run)
    with pytest.raises(TableError, match=message):
        tablegen.generate(canned_run, out, CORNERS, SMALL)
    assert snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run", "tables"]


def test_command_line_refuses_wrong_grid(canned_run, tmp_path):
    print("the command line stops on a run of another grid and writes nothing")
    out = tmp_path / "tables"
    result = subprocess.run([sys.executable, "-m", "latvolt.tablegen", "--out", str(out),
                             "--runs", str(canned_run)], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "lvt_forward: corner tt_room: no ngspice output lvt_forward_low.dat" \
        in result.stderr
    assert not out.exists()


# Hand checks at tt_room against separate ngspice runs and the kit's nominal values

HAND_DECK = """Hand checks of the device tables at tt_room
.lib {library} tt
.temp 27
.options num_threads=1

* nfet 5/0.15 at vin 0.6 and 10 mV
Vg1 g1 0 0.6
Vd1 d1 0 0.01
X1 d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* lvt diode 10/0.5, 0.3 V forward, p-well on the anode
Va2 a2 0 0.3
X2 a2 a2 0 a2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nvt diode 10/0.5, cathode 0.8 V above an anode at 0
Vk3 k3 0 0.8
X3 0 0 k3 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pfet 4/0.35 at vin 0.6, nine drains from vin/2 to 0 below the source
Vs4 s4 0 0.6
{pfets}

* lvt pumped node at L 0.5 stepped 1 mV up and 1 mV down
Vn5 n5 0 pwl(0 0 1n 0 2n 1m 20n 1m 21n 0 40n 0 41n -1m 60n -1m 61n 0 80n 0)
X5a n5 n5 0 n5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
X5b 0 0 n5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lvt inverter driving its twin at 0.6 V, one pass at a fixed fine step
Vdd6 vdd6 0 0.6
Vin6 in6 0 pulse(0 0.6 20n 1n 1n 40n 200n)
X60 in6 a6 vdd6 inv
X61 a6 b6 vdd6 inv
X62 b6 c6 vdd6 inv
X63 c6 d6 vdd6 inv
.subckt inv in out vdd
Xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.control
set num_threads=1
op
let nfet = -i(vd1)
let lvt = -i(va2)
let nvt = -i(vk3)
echo "hand nfet_id $&nfet"
echo "hand lvt_forward $&lvt"
echo "hand nvt_reverse $&nvt"
{pfet_echo}
tran 5p 82n
meas tran qup integ i(vn5) from=0 to=20n
meas tran qdown integ i(vn5) from=40n to=60n
echo "hand charge_up $&qup"
echo "hand charge_down $&qdown"
meas tran tphl trig v(a6) val=0.3 rise=1 targ v(b6) val=0.3 fall=1
echo "hand tphl $&tphl"
.endc
.end
"""

PFET_POINTS = 9


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """Run the hand-check deck once and return its figures."""
    library = tablegen.library_path()
    folder = tmp_path_factory.mktemp("hand")
    shutil.copy(library.parents[1] / "ngspice" / "spinit", folder / ".spiceinit")
    pfets, echoes = [], []
    for index in range(PFET_POINTS):
        drain = 0.6 - (0.3 + 0.3 * index / (PFET_POINTS - 1))
        pfets += [f"Vd4_{index} d4_{index} 0 {drain:.6g}",
                  f"X4_{index} d4_{index} 0 s4 s4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 "
                  f"ad=1.16 as=1.16 pd=8.58 ps=8.58"]
        echoes += [f"let pfet{index} = i(vd4_{index})", f'echo "hand pfet{index} $&pfet{index}"']
    deck = HAND_DECK.format(library=library, pfets="\n".join(pfets),
                            pfet_echo="\n".join(echoes))
    (folder / "hand.sp").write_text(deck)
    print("running the hand-check deck at tt_room")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "hand":
            figures[fields[1]] = float(fields[2])
    assert len(figures) == 6 + PFET_POINTS, result.stdout[-2000:]
    return figures


def close(label, table, hand_value, tolerance=0.02):
    print(f"  {label}: table {table:.5g}, hand {hand_value:.5g}")
    assert table == pytest.approx(hand_value, rel=tolerance)


def test_hand_driver_ron(committed, hand):
    print("ron_lin of the nfet and ron_eff of the pfet at vin 0.6, tt_room")
    driver = committed["driver_ron"]
    close("nfet ron_lin (ohm um)",
          value(driver, "ron_lin_ohm_um", corner="tt_room", device="nfet_01v8_lvt", vin_v=0.6),
          0.01 / hand["nfet_id"] * 5)

    # Take the mean of Vsd/Id by Simpson's rule over the nine drains
    drains = 0.3 + 0.3 * np.arange(PFET_POINTS) / (PFET_POINTS - 1)
    ratio = drains / np.array([hand[f"pfet{index}"] for index in range(PFET_POINTS)])
    weights = np.array([1] + [4, 2] * ((PFET_POINTS - 3) // 2) + [4, 1]) / 3
    mean = np.sum(weights * ratio) * (drains[1] - drains[0]) / 0.3
    close("pfet ron_eff (ohm um)",
          value(driver, "ron_eff_ohm_um", corner="tt_room", device="pfet_01v8_lvt", vin_v=0.6),
          mean * 4)


def test_hand_diode_currents(committed, hand):
    print("lvt forward at 0.3 V and nvt reverse at 0.8 V, L 0.5, tt_room")
    close("lvt forward (A/um)",
          value(committed["lvt_forward"], "current_a_per_um", corner="tt_room",
                length_um=0.5, drop_v=0.3), hand["lvt_forward"] / 10)
    close("nvt reverse (A/um)",
          value(committed["nvt_reverse"], "current_a_per_um", corner="tt_room",
                length_um=0.5, source_v=0.0, reverse_v=0.8), hand["nvt_reverse"] / 10)


def test_hand_node_capacitance(committed, hand):
    print("lvt pumped node at L 0.5 from the charge of a 1 mV step each way, tt_room")
    up = -hand["charge_up"] / 1e-3
    down = hand["charge_down"] / 1e-3
    close("diode_cap (F/um)",
          value(committed["diode_cap"], "cap_f_per_um", corner="tt_room",
                device="nfet_01v8_lvt", length_um=0.5, source_v=0.0), (up + down) / 2 / 10)


def test_hand_inverter_delay(committed, hand):
    print("inverter tphl at 0.6 V, tt_room, against one pass at a 5 ps step")
    close("tphl (s)", value(committed["inverter_delay"], "tphl_s", corner="tt_room",
                            vin_v=0.6), hand["tphl"])


def test_hand_pwell_junction(committed):
    # Kit pw2dn at tt: cj 3.824e-4 F/m2, mj 0.33982, pb 0.58758, cjsw 3.743e-10 F/m,
    # mjsw 0.23357, php 0.5348, so at 1 V reverse the parts are these
    print("p-well junction at 1 V, tt_room, against the kit model's formula")
    area = 3.824e-16 * (1 + 1 / 0.58758) ** -0.33982
    perimeter = 3.743e-16 * (1 + 1 / 0.5348) ** -0.23357
    junction = committed["pwell_junction"]
    close("area part (F/um2)",
          value(junction, "cap_f_per_um2", corner="tt_room", reverse_v=1.0), area)
    close("perimeter part (F/um)",
          value(junction, "cap_f_per_um", corner="tt_room", reverse_v=1.0), perimeter)


def test_hand_mim(committed):
    print("MIM at the typical corner against the kit's nominal 2 fF/um2 and 0.15 um")
    mim = committed["mim"]
    close("cap_f_per_um2", value(mim, "cap_f_per_um2", cap_corner="typical"), 2e-15)
    close("edge_um", value(mim, "edge_um", cap_corner="typical"), 0.15)


def test_hand_driver_gate_charge(committed):
    # Kit nfet_01v8_lvt: toxe 4.148 nm and epsrox 3.9, so Cox W L at the drawn length
    print("nfet gate charge per volt at vin 0.6, tt_room, against Cox W L")
    oxide = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12
    close("gate_c_per_um (F/um)",
          value(committed["driver_charge"], "gate_c_per_um", corner="tt_room",
                device="nfet_01v8_lvt", vin_v=0.6), oxide * 0.15, tolerance=0.3)


def test_pfet_leaks_more_when_fast_and_hot(committed):
    print("pfet off current at ff_hot against tt_room, at every vin")
    charge = committed["driver_charge"]
    supplies = sorted(set(charge["vin_v"]))
    assert len(supplies) == 7
    for supply in supplies:
        hot, room = (value(charge, "off_a_per_um", corner=corner, device="pfet_01v8_lvt",
                           vin_v=supply) for corner in ("ff_hot", "tt_room"))
        print(f"  vin {supply:g}: ff_hot {hot:.4g} A/um, tt_room {room:.4g} A/um")
        assert hot > 10 * room


def test_garbled_driver_charge_row_refused(tmp_path):
    print("a driver_charge row with a garbled or negative figure is refused")
    lines = (ROOT / "tables" / "driver_charge.csv").read_text().splitlines()
    for column, field, message in ((5, "9.7e-16e", r"line 9: gate_c_per_um value '9\.7e-16e' "
                                                    r"is not a number"),
                                   (7, "-1e-12", r"off_a_per_um -1e-12 is not positive")):
        fields = lines[8].split(",")
        fields[column] = field
        path = tmp_path / "driver_charge.csv"
        path.write_text("\n".join(lines[:8] + [",".join(fields)] + lines[9:]) + "\n")
        with pytest.raises(TableError, match=message):
            tables.read(path, "driver_charge", CORNERS)


# Output clamp table

def canned_clamp_run(folder, corners=CORNERS):
    """A clamp run folder with an exponential forward curve at every corner."""
    drops = tablegen.clamp_drops().values()
    for number, corner in enumerate(corners):
        where = folder / corner[0]
        where.mkdir(parents=True)
        (where / "clamp.status").write_text("0\n")
        (where / "clamp.out").write_text("Note: simulation done\n")
        currents = 1e-12 * (1 + number) * (np.exp(drops / 0.05) - 1)
        lines = ["v-sweep out_clamp"] + [f"{drop:.6e} {current:.6e}"
                                         for drop, current in zip(drops, currents)]
        (where / "clamp_forward.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_clamp_table_from_canned_run(tmp_path):
    print("a canned clamp run makes the table, per um of the 4 um finger, and reads back")
    run = canned_clamp_run(tmp_path / "run")
    out = tmp_path / "tables"
    tablegen.write_clamp(tablegen.clamp_columns(run, CORNERS), out, CORNERS)
    assert sorted(path.name for path in out.iterdir()) == ["clamp_forward.csv"]
    columns = tablegen.read_clamp(out / "clamp_forward.csv", CORNERS)
    assert len(columns["corner"]) == 15 * 131
    assert value(columns, "current_a_per_um", corner="tt_room", drop_v=0.0) == 0.0
    expected = 1e-12 * (math.exp(1.0 / 0.05) - 1) / tablegen.CLAMP_FINGER_UM
    assert value(columns, "current_a_per_um", corner="tt_room", drop_v=1.0) == \
        pytest.approx(expected, rel=1e-5)


def flat_curve(run):
    path = run / "sf_cold" / "clamp_forward.dat"
    lines = path.read_text().splitlines()
    lines[51] = lines[51].split()[0] + " " + lines[50].split()[1]
    path.write_text("\n".join(lines) + "\n")


def clamp_nan(run):
    path = run / "ff_hot" / "clamp_forward.dat"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")


def short_sweep(run):
    path = run / "tt_cold" / "clamp_forward.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


@pytest.mark.parametrize("breakage, message", [
    (flat_curve, r"clamp_forward: corner sf_cold: current does not rise from drop_v 0\.49"),
    (clamp_nan, r"clamp_forward: corner ff_hot: clamp_forward\.dat line 8: out_clamp is nan"),
    (short_sweep, r"clamp_forward: corner tt_cold: ngspice swept the drop over 130 points"),
    (lambda run: shutil.rmtree(run / "fs_hot"), "clamp_forward: corner fs_hot has no ngspice"),
    (lambda run: (run / "ss_room" / "clamp.status").write_text("1\n"),
     r"clamp_forward: corner ss_room: ngspice exit 1 on the clamp deck"),
])
def test_bad_clamp_run_leaves_table_alone(tmp_path, breakage, message):
    print(f"expecting: {message}")
    run = canned_clamp_run(tmp_path / "run")
    out = tmp_path / "tables"
    tablegen.write_clamp(tablegen.clamp_columns(run, CORNERS), out, CORNERS)
    before = snapshot(out)
    breakage(run)
    with pytest.raises(TableError, match=message):
        tablegen.write_clamp(tablegen.clamp_columns(run, CORNERS), out, CORNERS)
    assert snapshot(out) == before


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["# hand-written"] + lines[1:], "line 1 is not the generated-file comment"),
    (lambda lines: [line for line in lines if not line.startswith("fs_cold,")],
     "corner fs_cold is missing"),
    (lambda lines: lines[:5] + [lines[5].replace(",pfet_01v8_hvt,", ",pfet_01v8,")]
     + lines[6:], "device pfet_01v8 is not pfet_01v8_hvt"),
    (lambda lines: lines[:9] + [lines[9].rsplit(",", 1)[0] + ",-1e-15"] + lines[10:],
     "negative current_a_per_um -1e-15"),
    (lambda lines: lines[:9] + [lines[9] + ",1"] + lines[10:], "line 10 has 7 fields"),
    (lambda lines: lines[:9] + [lines[9].rsplit(",", 1)[0] + ",1e-9x"] + lines[10:],
     r"line 10: current_a_per_um value '1e-9x' is not a number"),
])
def test_bad_clamp_table_refused(tmp_path, change, message):
    print(f"expecting: {message}")
    run = canned_clamp_run(tmp_path / "run")
    out = tmp_path / "tables"
    tablegen.write_clamp(tablegen.clamp_columns(run, CORNERS), out, CORNERS)
    lines = (out / "clamp_forward.csv").read_text().splitlines()
    path = tmp_path / "edited.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(TableError, match=message):
        tablegen.read_clamp(path, CORNERS)
    with pytest.raises(TableError, match="no such file"):
        tablegen.read_clamp(tmp_path / "absent.csv", CORNERS)


def test_committed_clamp_table():
    print("the committed clamp table: every corner, and the stack's pull in the cold "
          "against the screen's run of the drawn stack")
    columns = tablegen.read_clamp(ROOT / "tables" / "clamp_forward.csv", CORNERS)
    assert set(columns["corner"]) == {corner[0] for corner in CORNERS}
    assert set(columns["length_um"]) == {tablegen.CLAMP_LENGTH_UM}

    # Three 3.845 um devices at 3.1 V at sf_cold took 6.203 nA in the screen
    # (studies/output_clamp/trial_clamp.csv), so one device at 3.1/3 V takes the same
    rows = pick(columns, corner="sf_cold")
    drops, currents = columns["drop_v"][rows], columns["current_a_per_um"][rows]
    pull = 3.845 * math.exp(np.interp(3.1 / 3, drops, np.log(np.maximum(currents, 1e-30))))
    print(f"  sf_cold, 1.033 V a device: {pull * 1e9:.4g} nA against 6.203 nA")
    close("pull at sf_cold (A)", pull, 6.203e-9, tolerance=0.1)

    # The clamp takes more when hot and fast than when cold and slow
    for drop in (0.7, 1.0):
        hot = value(columns, "current_a_per_um", corner="ff_hot", drop_v=drop)
        cold = value(columns, "current_a_per_um", corner="sf_cold", drop_v=drop)
        assert hot > 10 * cold
