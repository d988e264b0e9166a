"""Pump schematic writer and its xschem netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from latvolt import pump

ROOT = Path(__file__).resolve().parent.parent
CHIPS = ("tag_2ua", "tag_1ua")
CASES = ROOT / "tests" / "cases" / "pump"


def netlist_devices(text):
    """Each X line of a netlist as (name, nodes, model, sizes), continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model_at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        sizes = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
        kept = {key: float(sizes[key]) for key in ("W", "L", "nf") if key in sizes}
        devices[words[0]] = (tuple(node.upper() for node in words[1:model_at]),
                             words[model_at], kept)
    return devices


def xschem_netlist(schematic, folder):
    """Netlist a schematic with the kit's xschemrc into folder."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    name = schematic.stem + ".spice"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
                    "--tcl", "set undo_type memory", "-o", str(folder), "-N", name,
                    str(schematic)], check=True, capture_output=True, timeout=120)
    return (folder / name).read_text()


@pytest.mark.parametrize("chip", CHIPS)
def test_committed_views_match_the_writer(chip, tmp_path):
    print(f"writing the views of {chip} again")
    sizing = ROOT / "design" / chip / "sizing.toml"
    built = pump.build(f"design/{chip}/sizing.toml")
    assert built.cell == f"dickson_{chip}"
    assert pump.schematic(built) == (ROOT / "design" / chip / f"dickson_{chip}.sch").read_text()
    assert pump.symbol(built) == (ROOT / "design" / chip / f"dickson_{chip}.sym").read_text()
    assert sizing.exists()


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not on PATH")
@pytest.mark.parametrize("chip", CHIPS)
def test_xschem_netlist_is_the_pump(chip, tmp_path):
    print(f"netlisting dickson_{chip} with xschem")
    built = pump.build(ROOT / "design" / chip / "sizing.toml")
    fresh = netlist_devices(xschem_netlist(ROOT / "design" / chip / f"dickson_{chip}.sch", tmp_path))
    committed = netlist_devices((ROOT / "design" / chip / f"dickson_{chip}.spice").read_text())
    wanted = netlist_devices(pump.spice(built))
    assert fresh == committed
    assert fresh == wanted
    assert len(wanted) == len(built.devices)


def test_xschem_is_on_path():
    assert shutil.which("xschem"), "xschem is needed for the pump's LVS netlist"


@pytest.mark.parametrize("chip", CHIPS)
def test_netlist_ports_and_devices(chip):
    text = (ROOT / "design" / chip / f"dickson_{chip}.spice").read_text()
    assert re.search(rf"(?m)^\*\*\.subckt dickson_{chip} VIN CLK VOUT VSS$", text)
    devices = netlist_devices(text)
    models = {model for _, model, _ in devices.values()}
    design = pump.read_sizing(ROOT / "design" / chip / "sizing.toml")[1]
    wanted = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
              "sky130_fd_pr__cap_mim_m3_1"}
    if design.get("native_diodes", 0):
        wanted.add("sky130_fd_pr__nfet_03v3_nvt")
    clamp = pump.read_clamp(ROOT / "design" / chip / "sizing.toml")
    if clamp is not None:
        wanted.add(f"sky130_fd_pr__{clamp.device}")
    assert models == wanted

    # Every node but the ports is reached by at least two devices
    counts = {}
    for nodes, _, _ in devices.values():
        for node in set(nodes):
            counts[node] = counts.get(node, 0) + 1
    lonely = [node for node, count in counts.items() if count < 2 and node not in pump.PORTS]
    assert not lonely


def test_chain_follows_the_sizing():
    built = pump.build(ROOT / "design" / "tag_2ua" / "sizing.toml")
    design = built.design
    diodes = [device for device in built.devices if device.name.startswith("D")]
    assert len(diodes) == design["stages"] + 1
    body = "VSS" if design.get("native_diodes", 0) == design["stages"] + 1 else "VIN"
    assert diodes[0].pins == {"D": "VIN", "G": "VIN", "S": "n1", "B": body}
    assert diodes[-1].pins["S"] == "VOUT"

    # Odd stages on PHI1, even on PHI2, each capacitor's top plate on its node
    first = [device for device in built.devices if device.name.startswith("C1_")]
    second = [device for device in built.devices if device.name.startswith("C2_")]
    assert {device.pins["c1"] for device in first} == {"PHI1"}
    assert {device.pins["c1"] for device in second} == {"PHI2"}
    assert {device.pins["c0"] for device in first} == {"n1"}

    # Stage and output capacitance within a unit's rounding of the sizing
    for prefix, wanted in (("C1_", design["c_stage_pf"]), ("COUT_", design["c_out_pf"])):
        units = [device for device in built.devices if device.name.startswith(prefix)]
        total = sum(2.0 * (device.w + 0.15) ** 2 for device in units) / 1000
        assert total == pytest.approx(wanted, rel=0.01)


def final_widths(chip="tag_2ua"):
    design = pump.read_sizing(ROOT / "design" / chip / "sizing.toml")[1]
    return round(design["driver_nfet_w_um"], 3), round(design["driver_pfet_w_um"], 3)


def test_driver_chains_taper_to_the_final_stage():
    nfet_w, pfet_w = final_widths()
    widths = pump.driver_widths(nfet_w, pfet_w, 4)
    assert widths[-1] == (nfet_w, pfet_w)
    assert widths[0][0] >= pump.FIRST_NFET_MIN > widths[0][0] / 4
    for (small, _), (large, _) in zip(widths, widths[1:]):
        assert large / small == pytest.approx(4, rel=1e-3)

    built = pump.build(ROOT / "design" / "tag_2ua" / "sizing.toml")
    assert built.stages["PHI1"][-1] == "PHI1" and built.stages["PHI2"][-1] == "PHI2"
    drawn = pump.driver_widths(*final_widths(), pump.DRAWN_TAPER)
    assert len(built.stages["PHI1"]) == len(drawn)
    widths = drawn

    # The final stages drive the phases, fingered no wider than FINGER_MAX
    final = {device.name: device for device in built.devices}
    count = len(widths)
    for phase in ("PHI1", "PHI2"):
        nfet, pfet = final[f"N{phase}_{count}"], final[f"P{phase}_{count}"]
        assert nfet.pins["D"] == phase and pfet.pins["D"] == phase
        assert nfet.w / nfet.nf <= pump.FINGER_MAX and pfet.w / pfet.nf <= pump.FINGER_MAX


def test_only_the_final_pfets_are_widened():
    print("tag_2ua: final pfets 1.25 times the sizing's, every other driver device as tapered")
    assert pump.FINAL_PFET_SCALE == 1.25
    nfet_final, pfet_final = final_widths()
    widths = pump.driver_widths(nfet_final, pfet_final, pump.DRAWN_TAPER)
    built = {device.name: device
             for device in pump.build(ROOT / "design" / "tag_2ua" / "sizing.toml").devices}
    count = len(widths)
    for phase in ("PHI1", "PHI2"):
        assert built[f"P{phase}_{count}"].w == pytest.approx(1.25 * pfet_final, abs=1e-3)
        assert built[f"N{phase}_{count}"].w == pytest.approx(nfet_final)
        for index, (nfet_w, pfet_w) in enumerate(widths[:-1], start=1):
            assert built[f"N{phase}_{index}"].w == nfet_w
            assert built[f"P{phase}_{index}"].w == pfet_w

    # The clkb inverter follows the first stage, whatever the final scale
    assert built["NCLKB"].w == pytest.approx(pump.FRONT_SCALE * widths[0][0], abs=1e-3)
    assert built["PCLKB"].w == pytest.approx(pump.FRONT_SCALE * widths[0][1], abs=1e-3)
    plain = {device.name: device for device in
             pump.build(ROOT / "design" / "tag_2ua" / "sizing.toml", final_pfet=1.0).devices}
    assert plain[f"PPHI1_{count}"].w == pfet_final


def test_phases_are_complementary():
    """An inverter count of each chain, with the clkb inverter, gives PHI1 = CLK and PHI2 = not CLK."""
    for chip in CHIPS:
        built = pump.build(ROOT / "design" / chip / "sizing.toml")
        drive = {}
        for device in built.devices:
            if device.model == pump.NFET and not device.name.startswith("D"):
                drive[device.pins["D"]] = device.pins["G"]
        for phase, wanted in (("PHI1", 0), ("PHI2", 1)):
            node, inversions = phase, 0
            while node != "CLK":
                node, inversions = drive[node], inversions + 1
            assert inversions % 2 == wanted, (chip, phase, inversions)


@pytest.mark.parametrize("case, words", [
    ("missing_stages.toml", "design.stages is missing"),
    ("native_device.toml", "nfet_01v8_lvt diodes only"),
    ("negative_cap.toml", "design.c_stage_pf"),
    ("garbled.toml", "not TOML"),
    ("taper_one.toml", "driver_taper must be above 1"),
])
def test_bad_sizing_is_refused(case, words, tmp_path):
    with pytest.raises(pump.PumpError, match=re.escape(words)):
        pump.build(CASES / case)
    assert pump.main([str(CASES / case), "--out", str(tmp_path)]) == 2
    assert not list(tmp_path.iterdir())


def test_missing_sizing_is_refused(tmp_path):
    with pytest.raises(pump.PumpError, match="can't read it"):
        pump.build(tmp_path / "absent.toml")


NATIVES = CASES / "sizing_natives.toml"


def natives_variant(path, replace=None, drop=()):
    """The native test sizing with some design lines replaced or dropped, written to path."""
    replace = replace or {}
    lines = []
    for line in NATIVES.read_text().splitlines():
        key = line.split("=", 1)[0].strip()
        if key in drop:
            continue
        lines.append(f"{key} = {replace[key]}" if key in replace else line)
    path.write_text("\n".join(lines) + "\n")
    return path


def diodes(built):
    return [device for device in built.devices if device.name.startswith("D")]


def test_native_diodes_are_the_top_of_the_chain():
    print("natives_8: D6 to D8 native with the body on VSS, D0 to D5 lvt with the p-well on the anode")
    built = pump.build(NATIVES)
    chain = diodes(built)
    assert [device.name for device in chain] == [f"D{index}" for index in range(9)]
    node = ["VIN"] + [f"n{index}" for index in range(1, 9)] + ["VOUT"]
    for index, device in enumerate(chain):
        anode, cathode = node[index], node[index + 1]
        if index < 6:
            assert device.model == pump.NFET
            assert device.pins == {"D": anode, "G": anode, "S": cathode, "B": anode}
            assert (device.w, device.l) == (21.766, 0.5)
        else:
            assert device.model == pump.NATIVE
            assert device.pins == {"D": anode, "G": anode, "S": cathode, "B": "VSS"}
            assert (device.w, device.l) == (5, 0.6)
        assert device.nf == 1


def test_native_width_is_rounded_like_the_lvt_width(tmp_path):
    built = pump.build(natives_variant(tmp_path / "sizing.toml", {"native_w_um": 5.12345}))
    assert {device.w for device in diodes(built) if device.model == pump.NATIVE} == {5.123}


def test_no_native_diode_draws_as_before(tmp_path):
    print("natives_8 with native_diodes = 0 and with no native keys: the same lvt chain")
    none = pump.build(natives_variant(tmp_path / "none.toml", {"native_diodes": 0}))
    absent = pump.build(natives_variant(tmp_path / "absent.toml",
                                        drop=("native_diodes",) + pump.NATIVE_KEYS))
    assert {device.model for device in diodes(none)} == {pump.NFET}
    assert none.devices == absent.devices
    assert pump.schematic(none).replace("none.toml", "absent.toml") == pump.schematic(absent)

    # Only the diodes differ from the native chain
    native = pump.build(NATIVES)
    changed = [device.name for device, other in zip(native.devices, none.devices)
               if device != other]
    assert changed == ["D6", "D7", "D8"]


def test_every_diode_native(tmp_path):
    print("natives_8 with native_diodes = stages + 1 = 9: every diode native, D0 from VIN")
    built = pump.build(natives_variant(tmp_path / "sizing.toml", {"native_diodes": 9}))
    chain = diodes(built)
    assert {device.model for device in chain} == {pump.NATIVE}
    assert {device.pins["B"] for device in chain} == {"VSS"}
    assert chain[0].pins == {"D": "VIN", "G": "VIN", "S": "n1", "B": "VSS"}
    assert chain[-1].pins["S"] == "VOUT"


def test_one_native_diode_is_the_output_diode(tmp_path):
    chain = diodes(pump.build(natives_variant(tmp_path / "sizing.toml", {"native_diodes": 1})))
    assert [device.name for device in chain if device.model == pump.NATIVE] == ["D8"]
    assert chain[-1].pins == {"D": "n8", "G": "n8", "S": "VOUT", "B": "VSS"}


@pytest.mark.parametrize("replace, drop, words", [
    ({"native_diodes": 10}, (), "design.native_diodes = 10 is out of range"),
    ({"native_diodes": -1}, (), "design.native_diodes = -1 is out of range"),
    ({"native_diodes": 3.0}, (), "design.native_diodes = 3.0 must be a whole number"),
    ({"native_diodes": '"3"'}, (), "design.native_diodes = '3' must be a whole number"),
    ({"native_diodes": "true"}, (), "design.native_diodes = True must be a whole number"),
    ({}, ("native_w_um",), "design.native_w_um is missing"),
    ({}, ("native_l_um",), "design.native_l_um is missing"),
    ({}, ("native_device",), "design.native_device is missing"),
    ({"native_device": '"nfet_01v8_lvt"'}, (), "design.native_device = 'nfet_01v8_lvt'"),
    ({"native_device": '"nfet_05v0_nvt"'}, (), "design.native_device = 'nfet_05v0_nvt'"),
    ({"native_w_um": 0}, (), "design.native_w_um = 0 must be a number above zero"),
    ({"native_w_um": -5}, (), "design.native_w_um = -5 must be a number above zero"),
    ({"native_w_um": '"5"'}, (), "design.native_w_um = '5' must be a number above zero"),
    ({"native_l_um": 0}, (), "design.native_l_um = 0 must be a number above zero"),
    ({"native_l_um": 0.499}, (), "design.native_l_um = 0.499 is outside the lengths"),
    ({"native_l_um": 0.909}, (), "design.native_l_um = 0.909 is outside the lengths"),
    ({"native_diodes": 0, "native_l_um": 0.499}, (), "design.native_l_um = 0.499 is outside"),
    ({"native_diodes": 0, "native_device": '"nfet_01v8"'}, (),
     "design.native_device = 'nfet_01v8'"),
])
def test_bad_native_keys_are_refused(replace, drop, words, tmp_path):
    path = natives_variant(tmp_path / "sizing.toml", replace, drop)
    print(f"refusing {replace or ''} {'without ' + ', '.join(drop) if drop else ''}".strip())
    with pytest.raises(pump.PumpError, match=re.escape(words)):
        pump.build(path)
    out = tmp_path / "views"
    assert pump.main([str(path), "--out", str(out)]) == 2
    assert not out.exists()


@pytest.mark.parametrize("length", [pump.NATIVE_L_MIN, pump.NATIVE_L_MAX])
def test_native_length_limits_are_drawn(length, tmp_path):
    built = pump.build(natives_variant(tmp_path / "sizing.toml", {"native_l_um": length}))
    assert {device.l for device in diodes(built) if device.model == pump.NATIVE} == {length}


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not on PATH")
@pytest.mark.parametrize("count", [3, 9])
def test_xschem_netlist_of_native_diodes_is_the_pump(count, tmp_path):
    print(f"netlisting natives_8 with {count} native diodes with xschem")
    sizing = NATIVES
    if count != 3:
        sizing = natives_variant(tmp_path / "sizing.toml", {"native_diodes": count})
    built = pump.build(sizing)
    assert pump.main([str(sizing), "--out", str(tmp_path)]) == 0
    fresh = netlist_devices(xschem_netlist(tmp_path / f"{built.cell}.sch", tmp_path))
    wanted = netlist_devices(pump.spice(built))
    assert fresh == wanted
    assert len(wanted) == len(built.devices)
    natives = {name: nodes for name, (nodes, model, _) in fresh.items()
               if model == f"sky130_fd_pr__{pump.NATIVE}"}
    assert sorted(natives) == sorted(f"XD{index}" for index in range(9 - count, 9))
    assert {nodes[3] for nodes in natives.values()} == {"VSS"}


def drivers_sizing(tmp_path, table):
    path = tmp_path / "sizing.toml"
    path.write_text((ROOT / "design" / "tag_2ua" / "sizing.toml").read_text() + "\n[drivers]\n"
                    + table)
    return path


def test_drivers_table_draws_the_final_pfets_and_the_chain(tmp_path):
    print("a [drivers] table sets the chain's taper and count and the final pfets")
    built = pump.build(drivers_sizing(tmp_path, 'taper = 4.0\nstages = 3\nfinal_pfet = '
                                                '"pfet_01v8"\nfinal_pfet_l_um = 0.5\n'
                                                'final_pfet_stack = 2\nfinal_pfet_scale = 2.0\n'))
    devices = {device.name: device for device in built.devices}
    assert built.stages["PHI1"] == ["phi1_1", "phi1_2", "PHI1"]
    sized = built.design["driver_pfet_w_um"]
    upper, lower = devices["PPHI1_3A"], devices["PPHI1_3B"]
    assert upper.model == lower.model == "pfet_01v8"
    assert upper.w == lower.w == pytest.approx(2.0 * sized, abs=1e-3) and upper.l == 0.5
    assert upper.pins["S"] == "VIN" and upper.pins["D"] == lower.pins["S"] == "phi1_stack"
    assert lower.pins["D"] == "PHI1"
    assert devices["PPHI1_2"].model == pump.PFET
    assert devices["PPHI1_2"].w == pytest.approx(max(sized / 4, 0.42), abs=1e-3)


def test_no_drivers_table_draws_as_before():
    built = pump.build(ROOT / "design" / "tag_2ua" / "sizing.toml")
    assert built.drivers == pump.Drivers()
    assert built.drivers.taper == pump.DRAWN_TAPER


@pytest.mark.parametrize("table, match", [
    ("tapper = 3.0\n", "drivers.tapper is not a driver key"),
    ("taper = 1.0\n", "above 1"),
    ("taper = 0.0\n", "above zero"),
    ("stages = 9\n", "drivers.stages"),
    ("stages = 2.5\n", "drivers.stages"),
    ("final_pfet_stack = 3\n", "drivers.final_pfet_stack"),
    ('final_pfet = "pfet_nokit"\n', "drivers.final_pfet"),
    ("final_pfet_l_um = 0.34\n", "outside 0.35 to 4"),
    ("final_pfet_l_um = 4.01\n", "outside 0.35 to 4"),
    ('final_pfet_scale = "2"\n', "drivers.final_pfet_scale"),
])
def test_drivers_table_refuses_bad_keys(tmp_path, table, match):
    with pytest.raises(pump.PumpError, match=match):
        pump.build(drivers_sizing(tmp_path, table))


CLAMP = CASES / "sizing_clamp.toml"


def clamp_variant(path, replace=None, drop=()):
    """The clamp test sizing with some [clamp] lines replaced or dropped, written to path."""
    replace = replace or {}
    head, table = CLAMP.read_text().split("[clamp]\n")
    lines = []
    for line in table.splitlines():
        key = line.split("=", 1)[0].strip()
        if key in drop:
            continue
        lines.append(f"{key} = {replace.pop(key)}" if key in replace else line)
    lines += [f"{key} = {value}" for key, value in replace.items()]
    path.write_text(head + "[clamp]\n" + "\n".join(lines) + "\n")
    return path


def clamp_stack(built):
    return [device for device in built.devices if device.name.startswith("K")]


def test_clamp_is_a_stack_from_vout_to_vss():
    print("clamp_5: four pfet_01v8_hvt, each well on its own source, VOUT down to VSS")
    built = pump.build(CLAMP)
    stack = clamp_stack(built)
    assert built.clamp == pump.Clamp("pfet_01v8_hvt", 4, 1.5, 4.0)
    assert [device.name for device in stack] == ["K1", "K2", "K3", "K4"]
    assert built.devices[-4:] == stack
    nodes = ["VOUT", "clamp_1", "clamp_2", "clamp_3", "VSS"]
    for index, device in enumerate(stack):
        upper, lower = nodes[index], nodes[index + 1]
        assert device.model == "pfet_01v8_hvt"
        assert device.pins == {"D": lower, "G": lower, "S": upper, "B": upper}
        assert (device.w, device.l, device.nf) == (1.5, 4.0, 1)


def test_nfet_clamp_has_its_body_on_vss(tmp_path):
    print("clamp_5 with three nfet_g5v0d10v5: gate and drain on the upper node, body on VSS")
    built = pump.build(clamp_variant(tmp_path / "sizing.toml",
                                     {"device": '"nfet_g5v0d10v5"', "stack": 3, "l_um": 1}))
    stack = clamp_stack(built)
    nodes = ["VOUT", "clamp_1", "clamp_2", "VSS"]
    assert [device.pins for device in stack] == [
        {"D": nodes[index], "G": nodes[index], "S": nodes[index + 1], "B": "VSS"}
        for index in range(3)]


def test_wide_clamp_is_fingered_and_rounded(tmp_path):
    built = pump.build(clamp_variant(tmp_path / "sizing.toml", {"w_um": 12.34567}))
    assert {(device.w, device.nf) for device in clamp_stack(built)} == {(12.346, 3)}


def test_no_clamp_table_draws_as_before(tmp_path):
    print("clamp_5 without its [clamp] table: the pump of the same design, no clamp device")
    plain = tmp_path / "sizing.toml"
    plain.write_text(CLAMP.read_text().split("[clamp]\n")[0])
    without, clamped = pump.build(plain), pump.build(CLAMP)
    assert without.clamp is None and not clamp_stack(without)
    assert clamped.devices[:-4] == without.devices


@pytest.mark.parametrize("stack", pump.CLAMP_STACKS)
def test_clamp_stack_limits_are_drawn(stack, tmp_path):
    built = pump.build(clamp_variant(tmp_path / "sizing.toml", {"stack": stack}))
    assert len(clamp_stack(built)) == stack
    assert clamp_stack(built)[-1].pins["D"] == "VSS"


@pytest.mark.parametrize("device", sorted(pump.CLAMP_DEVICES))
def test_clamp_bin_edges_are_drawn(device, tmp_path):
    (least_w, most_w), (least_l, most_l) = pump.CLAMP_DEVICES[device]
    for w_um, l_um in ((least_w, least_l), (most_w, most_l)):
        built = pump.build(clamp_variant(tmp_path / "sizing.toml", {
            "device": f'"{device}"', "w_um": w_um, "l_um": l_um}))
        assert {(device.w, device.l) for device in clamp_stack(built)} == {(w_um, l_um)}


@pytest.mark.parametrize("replace, drop, words", [
    ({}, ("device",), "clamp.device is missing"),
    ({}, ("stack",), "clamp.stack is missing"),
    ({}, ("w_um",), "clamp.w_um is missing"),
    ({}, ("l_um",), "clamp.l_um is missing"),
    ({"width_um": 1}, (), "clamp.width_um is not a clamp key"),
    ({"device": '"nfet_01v8"'}, (), "clamp.device = 'nfet_01v8'"),
    ({"device": '"nfet_03v3_nvt"'}, (), "clamp.device = 'nfet_03v3_nvt'"),
    ({"device": 3}, (), "clamp.device = 3"),
    ({"stack": 1}, (), "clamp.stack = 1 must be a whole number from 2 to 8"),
    ({"stack": 9}, (), "clamp.stack = 9 must be a whole number from 2 to 8"),
    ({"stack": 4.0}, (), "clamp.stack = 4.0 must be a whole number"),
    ({"stack": '"4"'}, (), "clamp.stack = '4' must be a whole number"),
    ({"stack": "true"}, (), "clamp.stack = True must be a whole number"),
    ({"w_um": 0}, (), "clamp.w_um = 0 must be a number above zero"),
    ({"w_um": -1.5}, (), "clamp.w_um = -1.5 must be a number above zero"),
    ({"w_um": '"1.5"'}, (), "clamp.w_um = '1.5' must be a number above zero"),
    ({"w_um": "false"}, (), "clamp.w_um = False must be a number above zero"),
    ({"w_um": 0.419}, (), "clamp.w_um = 0.419 is outside 0.42 to 1010.0 um"),
    ({"w_um": 1010.01}, (), "clamp.w_um = 1010.01 is outside 0.42 to 1010.0 um"),
    ({"l_um": 0.149}, (), "clamp.l_um = 0.149 is outside 0.15 to 20.2 um"),
    ({"l_um": 20.21}, (), "clamp.l_um = 20.21 is outside 0.15 to 20.2 um"),
    ({"device": '"pfet_01v8_lvt"', "l_um": 0.34}, (), "clamp.l_um = 0.34 is outside 0.35"),
    ({"device": '"nfet_05v0_nvt"', "l_um": 0.89}, (), "clamp.l_um = 0.89 is outside 0.9"),
    ({"device": '"nfet_05v0_nvt"', "w_um": 101.5}, (), "clamp.w_um = 101.5 is outside 0.42"),
])
def test_bad_clamp_keys_are_refused(replace, drop, words, tmp_path):
    path = clamp_variant(tmp_path / "sizing.toml", dict(replace), drop)
    print(f"refusing {replace or ''} {'without ' + ', '.join(drop) if drop else ''}".strip())
    with pytest.raises(pump.PumpError, match=re.escape(words)):
        pump.build(path)
    out = tmp_path / "views"
    assert pump.main([str(path), "--out", str(out)]) == 2
    assert not out.exists()


def test_clamp_that_is_not_a_table_is_refused(tmp_path):
    with pytest.raises(pump.PumpError, match="clamp must be a table"):
        pump.build(CASES / "clamp_not_table.toml")
    assert pump.main([str(CASES / "clamp_not_table.toml"), "--out", str(tmp_path)]) == 2
    assert not list(tmp_path.iterdir())


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not on PATH")
@pytest.mark.parametrize("device, stack", [("pfet_01v8_hvt", 4), ("nfet_g5v0d10v5", 3)])
def test_xschem_netlist_of_the_clamp_is_the_pump(device, stack, tmp_path):
    print(f"netlisting clamp_5 with {stack} {device} with xschem")
    sizing = clamp_variant(tmp_path / "sizing.toml", {"device": f'"{device}"', "stack": stack})
    built = pump.build(sizing)
    assert pump.main([str(sizing), "--out", str(tmp_path)]) == 0
    fresh = netlist_devices(xschem_netlist(tmp_path / f"{built.cell}.sch", tmp_path))
    wanted = netlist_devices(pump.spice(built))
    assert fresh == wanted
    assert len(wanted) == len(built.devices)
    stack_lines = {name: nodes for name, (nodes, model, _) in fresh.items()
                   if model == f"sky130_fd_pr__{device}"}
    assert sorted(stack_lines) == [f"XK{index}" for index in range(1, stack + 1)]
    body = [nodes[3] for _, nodes in sorted(stack_lines.items())]
    if device.startswith("pfet"):
        assert body == [nodes[2] for _, nodes in sorted(stack_lines.items())]
    else:
        assert set(body) == {"VSS"}
