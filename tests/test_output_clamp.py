# Output clamp study scripts

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parents[1] / "studies" / "output_clamp"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import figures  # noqa: E402
import screen  # noqa: E402


def test_width_is_sized_to_the_share_limit():
    print("a stack taking 0.1 % a um may be 5 um wide, floored to the nanometre")
    assert screen.pick_width(0.001) == 5.0
    assert screen.pick_width(0.005 / 3.0) == 3.0
    assert screen.pick_width(0.005 / 2.9999999) == 2.999
    assert screen.pick_width(0.0) == screen.WIDEST_W
    assert screen.pick_width(1e-9) == screen.WIDEST_W


def test_width_under_the_least_is_refused():
    least = screen.LEAST_W
    assert screen.pick_width(screen.SHARE_LIMIT / least) == least
    assert screen.pick_width(screen.SHARE_LIMIT / (least - 0.001)) is None


@pytest.mark.parametrize("figures_in", [{"a_hot": 2.0, "b_cold": 1.0},
                                        {"a_hot": 1.0, "b_cold": 2.0}])
def test_worst_corner_both_ways(figures_in):
    high = max(figures_in, key=figures_in.get)
    low = min(figures_in, key=figures_in.get)
    assert screen.worst(figures_in) == high
    assert screen.worst(figures_in, highest=False) == low


def test_worst_corner_tie_goes_to_the_first_name():
    assert screen.worst({"b": 1.0, "a": 1.0}) == "a"
    assert screen.worst({"b": 1.0, "a": 1.0}, highest=False) == "a"


def test_current_is_interpolated_on_its_logarithm():
    volts = np.array([0.0, 1.0, 2.0])
    current = np.array([1e-12, 1e-10, 1e-8])
    assert screen.current_at(volts, current, 1.5) == pytest.approx(1e-9)
    assert screen.current_at(volts, current, 2.0) == pytest.approx(1e-8)
    with pytest.raises(screen.ScreenError, match="outside the sweep"):
        screen.current_at(volts, current, 2.01)


def test_wrdata_table_is_read_and_checked(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("v-sweep i(vs0) i(vs1)\n0 1e-12 2e-12\n0.01 3e-12 4e-12\n")
    names, data = screen.read_columns(path, 2, 2)
    assert names == ["i(vs0)", "i(vs1)"]
    assert data[1, 2] == 4e-12

    # A short, cut or garbled table, and no table at all, must fail
    with pytest.raises(screen.ScreenError, match="expected 2 and 3"):
        screen.read_columns(path, 2, 3)
    path.write_text("v-sweep i(vs0) i(vs1)\n0 1e-12 2e-12\n0.01 3e-12\n")
    with pytest.raises(screen.ScreenError, match="short or non-finite"):
        screen.read_columns(path, 2, 2)
    path.write_text("v-sweep i(vs0) i(vs1)\n0 1e-12 2e-12\n0.01 3e-12 nan\n")
    with pytest.raises(screen.ScreenError, match="short or non-finite"):
        screen.read_columns(path, 2, 2)
    path.write_text("v-sweep i(vs0) i(vs1)\n0 1e-12 2e-12\n0.01 3e-12 x\n")
    with pytest.raises(screen.ScreenError, match="not a number"):
        screen.read_columns(path, 2, 2)
    with pytest.raises(screen.ScreenError, match="can't read it"):
        screen.read_columns(tmp_path / "absent.txt", 2, 2)


def test_operating_points_are_read_and_checked(tmp_path):
    path = tmp_path / "operating.csv"
    path.write_text("# generated\nchip,corner,iload_a,vout_v\ntag_2ua,tt_room,2e-06,2.2\n")
    assert screen.read_operating(path) == {("tag_2ua", "tt_room"): (2.2, 2e-6)}
    path.write_text("# generated\nchip,corner,iload_a,vout_v\ntag_2ua,tt_room,2e-06,\n")
    with pytest.raises(screen.ScreenError, match="without a number"):
        screen.read_operating(path)
    with pytest.raises(screen.ScreenError, match="can't read it"):
        screen.read_operating(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, words", [
    ("pfet_01v8_hvt:3:20", "is not device:count"),
    ("pfet_nokit:3:20:20", "is not device:count"),
    ("pfet_01v8_hvt:three:20:20", "not a number"),
    ("pfet_01v8_hvt:9:20:20", "out of range"),
    ("pfet_01v8_hvt:3:0.419:20", "out of range"),
])
def test_bad_stack_is_refused(text, words):
    with pytest.raises(screen.ScreenError, match=words):
        screen.parse_stack(text)


def test_stack_is_diode_connected_from_the_top():
    pfet = screen.CANDIDATES["pfet_01v8_hvt"]
    lines, nodes = screen.stack_lines("s0", pfet, 3, 2.0, 20.0, "top")
    assert nodes == ["s0_1", "s0_2"]
    assert [line.split()[1:5] for line in lines] == [
        ["s0_1", "s0_1", "top", "top"], ["s0_2", "s0_2", "s0_1", "s0_1"], ["0", "0", "s0_2", "s0_2"]]
    nfet = screen.CANDIDATES["nfet_g5v0d10v5"]
    lines, _ = screen.stack_lines("s1", nfet, 2, 2.0, 1.0, "top")
    assert [line.split()[1:5] for line in lines] == [["top", "top", "s1_1", "0"],
                                                     ["s1_1", "s1_1", "0", "0"]]


def test_largest_device_drop():
    stacks = [(3, 1.0, 1.0), (2, 1.0, 1.0)]
    nodes = np.array([2.6, 1.0, 1.5])
    assert screen.device_voltages(stacks, nodes, 3.6) == pytest.approx([1.6, 2.1])


def test_bench_figures_are_read_once_each(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_v = 2.2\nnoise\nefficiency_pct = 13.3\n")
    assert figures.run_figures(log, ("vout_v", "efficiency_pct")) == {
        "vout_v": 2.2, "efficiency_pct": 13.3}

    # A missing, repeated or garbled figure, and a missing log, must fail
    with pytest.raises(figures.FigureError, match="no t90_us"):
        figures.run_figures(log, ("vout_v", "t90_us"))
    log.write_text("vout_v = 2.2\nvout_v = 2.3\n")
    with pytest.raises(figures.FigureError, match="printed twice"):
        figures.run_figures(log, ("vout_v",))
    log.write_text("vout_v = 2.2V\n")
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.run_figures(log, ("vout_v",))
    log.write_text("vout_v = nan\n")
    with pytest.raises(figures.FigureError, match="vout_v = nan"):
        figures.run_figures(log, ("vout_v",))
    with pytest.raises(figures.FigureError, match="can't read it"):
        figures.run_figures(tmp_path / "absent.log", ("vout_v",))


def test_bench_table_needs_every_corner(tmp_path):
    names = [name for name, _ in figures.corners("tag_1ua")]
    for name in names[:-1]:
        folder = tmp_path / "spec" / "leakage" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("ileak_na = 5\n")
    with pytest.raises(figures.FigureError, match=names[-1]):
        figures.bench_table(tmp_path, "leakage", "tag_1ua", ("ileak_na",))
    folder = tmp_path / "spec" / "leakage" / names[-1]
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ileak_na = 7\n")
    rows = figures.bench_table(tmp_path, "leakage", "tag_1ua", ("ileak_na",))
    assert [row["corner"] for row in rows] == names
    assert rows[-1]["ileak_na"] == "7" and rows[0]["iload_a"] == "1e-06"


def test_geometry_fingers_as_the_pump_does():
    print("10 um: two fingers of 5 um, one drain and two sources as xschem's formulas give")
    words = dict(word.split("=") for word in screen.geometry(10.0).split())
    assert words["nf"] == "2"
    assert float(words["ad"]) == pytest.approx(1.45) and float(words["as"]) == pytest.approx(2.9)
    assert float(words["pd"]) == pytest.approx(10.58) and float(words["ps"]) == pytest.approx(21.16)
    assert dict(word.split("=") for word in screen.geometry(4.9).split())["nf"] == "1"
    assert dict(word.split("=") for word in screen.geometry(99.9).split())["nf"] == "20"


BRACKET = ("chip,corner,bracket,rise_start_v,fall_start_v,rise_late_v,fall_late_v,"
           "rise_top_peak_v,fall_top_peak_v,rise_vout_peak_v,fall_vout_peak_v,runs")


def bracket_tables(folder, peaks=None, kinds=None, drop=()):
    """Bracket tables of both chips, every corner closed at a 3.2 V top peak unless given."""
    peaks, kinds = peaks or {}, kinds or {}
    for chip in figures.CHIPS:
        names = [name for name, _ in figures.corners(chip)]
        for group, chosen in (("coldroom", [n for n in names if not n.endswith("_hot")]),
                              ("hot", [n for n in names if n.endswith("_hot")])):
            lines = ["# generated", BRACKET]
            for name in chosen:
                if (chip, name) in drop:
                    continue
                peak = peaks.get((chip, name), 3.2)
                kind = kinds.get((chip, name), "closed")
                lines.append(f"{chip},{name},{kind},2.9,2.93,2.90,2.91,{peak},3.19,2.95,2.96,7")
            (folder / f"noload_{chip}_{group}.csv").write_text("\n".join(lines) + "\n")


def test_noload_table_holds_the_bound(tmp_path):
    bracket_tables(tmp_path, peaks={("tag_1ua", "ss_cold"): 3.3})
    text = figures.noload(tmp_path)
    assert "| tag_1ua | ss_cold | closed |" in text
    assert text.endswith("bound is not shown held: none")


@pytest.mark.parametrize("peaks, kinds, missed", [
    ({("tag_2ua", "sf_cold"): 3.3001}, {}, "tag_2ua sf_cold"),
    ({("tag_1ua", "ff_hot"): 3.31}, {}, "tag_1ua ff_hot"),
    ({}, {("tag_2ua", "tt_room"): "open"}, "tag_2ua tt_room"),
    ({}, {("tag_1ua", "fs_cold"): "unbracketed"}, "tag_1ua fs_cold"),
])
def test_noload_table_names_each_miss(tmp_path, peaks, kinds, missed):
    print(f"expecting {missed} listed as a miss")
    bracket_tables(tmp_path, peaks, kinds)
    text = figures.noload(tmp_path)
    assert text.endswith(f"bound is not shown held: {missed}")


def test_noload_table_needs_every_corner(tmp_path):
    bracket_tables(tmp_path, drop={("tag_2ua", "fs_hot")})
    with pytest.raises(figures.FigureError, match="tag_2ua at fs_hot"):
        figures.noload(tmp_path)
    bracket_tables(tmp_path)
    (tmp_path / "noload_tag_1ua_hot.csv").unlink()
    with pytest.raises(figures.FigureError, match="can't read it"):
        figures.noload(tmp_path)


def bench_tables(folder, vout_shift=0.0, drop=None):
    """Operating, trial and clamp tables of both chips at every corner."""
    head = "chip,corner,iload_a,vout_v,efficiency_pct,t90_us,ripple_mv,ileak_na"
    operating, trial = ["# generated", head], ["# generated", head]
    clamp = ["# generated", "device,stack,w_um,l_um,chip,corner,vout_v,clamp_na,share_pct"]
    for chip, width in (("tag_2ua", 8.24), ("tag_1ua", 3.845)):
        for name, iload in figures.corners(chip):
            if (chip, name) == drop:
                continue
            operating.append(f"{chip},{name},{iload:g},2.2,13.3,5,10,100")
            trial.append(f"{chip},{name},{iload:g},2.199,13.29,5,10,100")
            clamp.append(f"pfet_01v8_hvt,3,{width},3.0,{chip},{name},{2.199 + vout_shift},1,0.1")
    for name, lines in (("operating_points", operating), ("trial_benches", trial),
                        ("trial_clamp", clamp)):
        (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def test_report_sets_the_runs_side_by_side(tmp_path):
    bench_tables(tmp_path)
    text = figures.report({"tag_2ua": 8.24, "tag_1ua": 3.845}, tmp_path)
    assert "| ff_hot | 2.2000 | 2.1990 | 13.30 | 13.29 |" in text
    assert text.count("| sf_cold |") == 2


def test_report_refuses_a_missing_or_shifted_row(tmp_path):
    bench_tables(tmp_path, drop=("tag_1ua", "fs_hot"))
    with pytest.raises(figures.FigureError, match="tag_1ua at fs_hot"):
        figures.report({"tag_2ua": 8.24, "tag_1ua": 3.845}, tmp_path)
    bench_tables(tmp_path, vout_shift=0.001)
    with pytest.raises(figures.FigureError, match="not at the trial's VOUT"):
        figures.report({"tag_2ua": 8.24, "tag_1ua": 3.845}, tmp_path)
    with pytest.raises(figures.FigureError, match="tag_2ua at tt_room"):
        figures.report({"tag_2ua": 8.0, "tag_1ua": 3.845}, tmp_path)


def test_summary_takes_each_best_and_names_a_gap(tmp_path):
    columns = ("chip,device,stack,l_um,w_um,share_pct,share_corner,within_share,"
               "largest_device_v,rating_v,within_rating,cold_least_na_3.1,"
               "cold_least_corner_3.1,cold_least_na_3.2")
    lines = ["# generated", columns]
    for chip in screen.LIMITS:
        for device in screen.CANDIDATES:
            for count in screen.STACKS:
                pull = {3: "5.0", 4: "0.5"}.get(count, "0.01")
                fits = "True" if device != "nfet_05v0_nvt" else "False"
                lines.append(f"{chip},{device},{count},3.0,2.0,0.4,ff_hot,{fits},1.2,1.8,True,"
                             f"{pull},sf_cold,9.0")
    path = tmp_path / "screen.csv"
    path.write_text("\n".join(lines) + "\n")
    text = screen.summary(path)
    assert "| tag_2ua | pfet_01v8 | 3 | 3.0 | 2.0 |" in text
    assert "| tag_1ua | nfet_05v0_nvt | 2 to 8 | none passes |" in text
    path.write_text("\n".join(line for line in lines if ",pfet_01v8_hvt,8," not in line) + "\n")
    with pytest.raises(screen.ScreenError, match="no row of tag_2ua pfet_01v8_hvt stack"):
        screen.summary(path)
