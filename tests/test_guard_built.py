# Guard-ring check on the built pump cells

from pathlib import Path

import pytest

import guard_mutations as mutate
from guard_mutations import run
from latvolt.layout.pump_diode import SUB_GAP

ROOT = Path(__file__).resolve().parents[1]
DIODE = ROOT / "build/gds/pump_diode.gds"
CHAIN = ROOT / "build/gds/dickson_ref.gds"

# Substrate ring band around its centre line outside the deep n-well
SUB_BAND = (SUB_GAP - 0.4, SUB_GAP + 0.4)


@pytest.fixture(scope="module")
def built():
    # The cells come from make cells; a missing one fails here, never skips
    for path in (DIODE, CHAIN):
        assert path.is_file(), f"{path} is not built: run make cells"


def test_clean_cells_pass(built):
    print("built pump_diode and dickson_ref pass")
    assert run(DIODE, "--tie", "NW").returncode == 0
    assert run(CHAIN, "--tie", "VOUT", "--expect", "9").returncode == 0


def test_ring_removed_fails(built, tmp_path):
    print("pump_diode with its n-well ring removed")
    out = mutate.clear_band(DIODE, "pump_diode", ["nwell"], tmp_path / "bad.gds")
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert "no closed n-well ring" in result.stdout


@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_gap_fails(built, tmp_path, side):
    print(f"pump_diode with a gap in the n-well ring and N+ tap on the {side}")
    box = mutate.gap_box(DIODE, "pump_diode", side=side)
    out = mutate.cut_gap(DIODE, "pump_diode", ["nwell", "tap", "nsdm"], box, tmp_path / "bad.gds")
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert "no closed n-well ring" in result.stdout


def test_tap_gap_fails(built, tmp_path):
    print("pump_diode with a gap in the N+ tap only")
    box = mutate.gap_box(DIODE, "pump_diode", side="right", start=-0.4, stop=0.3)
    out = mutate.cut_gap(DIODE, "pump_diode", ["tap"], box, tmp_path / "bad.gds")
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert "no continuous N+ tap ring" in result.stdout


def test_tap_without_contacts_fails(built, tmp_path):
    print("pump_diode with no licon or mcon on its tap ring")
    out = mutate.remove_cuts(DIODE, "pump_diode", tmp_path / "bad.gds", start=-0.4, stop=0.4)
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert "no licon on the N+ tap ring" in result.stdout


def test_substrate_gap_fails(built, tmp_path):
    print("pump_diode with a gap in its P+ substrate ring")
    box = mutate.gap_box(DIODE, "pump_diode", side="bottom", start=SUB_BAND[0], stop=SUB_BAND[1])
    out = mutate.cut_gap(DIODE, "pump_diode", ["tap", "psdm"], box, tmp_path / "bad.gds")
    result = run(out, "--tie", "NW")
    assert result.returncode == 1
    assert "no closed P+ substrate ring" in result.stdout


def test_chain_names_the_broken_well(built, tmp_path):
    print("dickson_ref with the fifth deep n-well's ring cut")
    box = mutate.gap_box(CHAIN, "dickson_ref", index=4, side="left")
    out = mutate.cut_gap(CHAIN, "dickson_ref", ["nwell"], box, tmp_path / "bad.gds")
    result = run(out, "--tie", "VOUT", "--expect", "9")
    assert result.returncode == 1
    assert "dnw 5: no closed n-well ring" in result.stdout
    assert "dnw 4 at" in result.stdout and "dnw 4:" not in result.stdout


def test_chain_ring_not_on_vout_fails(built, tmp_path):
    print("dickson_ref with the output port renamed, so the rings reach no VOUT")
    out = mutate.relabel(CHAIN, "dickson_ref", "VOUT", "VOUT2", tmp_path / "bad.gds")
    result = run(out, "--tie", "VOUT", "--expect", "9")
    assert result.returncode == 1
    assert "not tied to VOUT" in result.stdout
