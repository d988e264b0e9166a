"""Chain decks with one inverter per phase."""

import re
from pathlib import Path

import pytest

from latvolt import chain, pump

SETTINGS = {"stages": 4, "diode_w": 30.0, "diode_l": 0.5, "c_stage_pf": 4.0,
            "load_current": 2e-6, "pwell_junction": "kit_split"}


def driver_deck(driver=(200, 76)):
    return chain.deck(**SETTINGS, driver=driver)


def test_deck_holds_both_inverters():
    print("deck with a 200/76 um driver: one nfet and one pfet on each phase")
    text = driver_deck()
    for phase in ("phi1", "phi2"):
        nfet = re.search(rf"^XN{phase} {phase} {phase}_in down_{phase} down_{phase} "
                         r"sky130_fd_pr__nfet_01v8_lvt w=200 l=0\.15 ad=58 as=58 "
                         r"pd=400\.58 ps=400\.58$", text, flags=re.M)
        pfet = re.search(rf"^XP{phase} {phase} {phase}_in up_{phase} up_{phase} "
                         r"sky130_fd_pr__pfet_01v8_lvt w=76 l=0\.35 ad=22\.04 as=22\.04 "
                         r"pd=152\.58 ps=152\.58$", text, flags=re.M)
        print(f"  {phase}: nfet {'found' if nfet else 'missing'}, "
              f"pfet {'found' if pfet else 'missing'}")
        assert nfet and pfet


def test_deck_holds_supply_and_complementary_inputs():
    print("driver supply at VIN, and PHI1's input the complement of PHI2's")
    text = driver_deck()
    assert re.search(r"^Vdrv vdrv 0 0\.6$", text, flags=re.M)
    for phase in ("phi1", "phi2"):
        assert re.search(rf"^Vup_{phase} vdrv up_{phase} 0$", text, flags=re.M)
        assert re.search(rf"^Vdown_{phase} down_{phase} 0 0$", text, flags=re.M)
    phi1 = re.search(r"^Vphi1_in phi1_in 0 pulse\(0\.6 0 0 1e-09 1e-09 ", text, flags=re.M)
    phi2 = re.search(r"^Vphi2_in phi2_in 0 pulse\(0 0\.6 0 1e-09 1e-09 ", text, flags=re.M)
    assert phi1 and phi2

    # No ideal phase sources left
    assert not re.search(r"^Vphi[12] ", text, flags=re.M)
    print("  Vdrv and both input pulses found, no ideal phase source")


def test_deck_holds_the_measures():
    print("driver supply, input pulse and phase measures beside the chain's own")
    figures = chain.expected_figures(driver_deck())
    wanted = ["pvin_w", "pdrv_w", "pphi1_in_w", "pphi2_in_w", "pload_w", "vout_mean_v",
              "phi1_min_v", "phi1_max_v", "phi2_min_v", "phi2_max_v", "phi1_high_end_v",
              "phi1_low_end_v", "phi2_high_end_v", "phi2_low_end_v"]
    absent = [figure for figure in wanted if figure not in figures]
    print(f"  {len(figures)} measures, absent: {', '.join(absent) or 'none'}")
    assert not absent
    assert "pphi1_w" not in figures and "pphi2_w" not in figures
    _, _, columns = chain.run_settings(driver_deck())
    assert {"v(vout)", "v(phi1)", "v(phi2)", "i(vdrv)"} <= set(columns)


def test_ideal_phases_unchanged():
    print("without a driver the deck keeps its ideal phase sources")
    text = chain.deck(**SETTINGS)
    assert re.search(r"^Vphi1 phi1 0 pulse\(0 0\.6 ", text, flags=re.M)
    assert "Vdrv" not in text and "XNphi1" not in text
    assert "pphi1_w" in chain.expected_figures(text)


@pytest.mark.parametrize("driver, named", [
    ((0, 76), "driver nfet width"),
    ((200, -5), "driver pfet width"),
    (("wide", 76), "driver nfet width"),
    ((200, "76"), "driver pfet width"),
    ((200, True), "driver pfet width"),
    ((200,), "driver"),
    (200, "driver"),
])
def test_bad_width_refused(driver, named):
    print(f"driver {driver!r} is refused, naming the {named}")
    with pytest.raises(chain.ChainError) as caught:
        driver_deck(driver)
    print(f"  {caught.value}")
    assert str(caught.value).startswith(named)


def test_driver_with_phase_resistance_refused():
    print("a driver and a phase resistance together are refused")
    with pytest.raises(chain.ChainError, match="phase_resistance"):
        chain.deck(**SETTINGS, driver=(200, 76), phase_resistance=1000.0)


# Pump driver chains behind an ideal CLK

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "tag_2ua" / "sizing.toml"
FET = re.compile(r"^(X[NP]\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+) "
                 r"nf=(\d+) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+) nrd=(\S+) nrs=(\S+) "
                 r"sa=0 sb=0 sd=0$", flags=re.M)


def chain_deck(driver_chain=(693.2, 258.072, 3, 4), **options):
    return chain.deck(**SETTINGS, driver_chain=driver_chain, **options)


def driver_fets(text):
    return {found.group(1): found.groups()[1:] for found in FET.finditer(text)}


def inversions(text, phase):
    """Inverters between CLK and a phase, traced through the deck's drivers."""
    fets = driver_fets(text)
    gate_of = {drain: gate for drain, gate, *_ in fets.values()}
    node, count = phase, 0
    while node != "clk":
        assert node in gate_of, f"{node} is driven by no inverter"
        node, count = gate_of[node], count + 1
    return count


@pytest.mark.parametrize("taper, clkb_scale", [(pump.DRAWN_TAPER, pump.FRONT_SCALE), (4, 1)])
def test_chain_deck_holds_the_pumps_drivers(taper, clkb_scale):
    print(f"driver chain deck against latvolt.pump's build of the 2 uA sizing, taper {taper}, "
          f"clkb {clkb_scale} times the first stage")
    _, design = pump.read_sizing(SIZING)

    # The grid's chain keeps the final pfets at the sizing's width, as the grid was run
    built = pump.build(SIZING, taper=taper, front=clkb_scale, final_pfet=1.0)
    driver_chain = (design["driver_nfet_w_um"], design["driver_pfet_w_um"], taper, clkb_scale)
    fets = driver_fets(chain_deck(driver_chain))
    wanted = [device for device in built.devices
              if device.model in (pump.NFET, pump.PFET) and not device.name.startswith("D")]
    print(f"  {len(wanted)} driver devices in the pump, {len(fets)} in the deck")
    assert len(fets) == len(wanted)

    # Same widths, lengths, fingers and nets, the rails on the deck's names
    nets = {"VIN": ("vdrv", "up_phi1", "up_phi2"), "VSS": ("0", "down_phi1", "down_phi2")}
    for device in wanted:
        drain, gate, source, bulk, model, width, length, fingers, *_ = fets[f"X{device.name}"]
        assert model == device.model
        assert float(width) == pytest.approx(device.w, rel=1e-5)
        assert float(length) == pytest.approx(device.l)
        assert int(fingers) == device.nf
        assert drain == device.pins["D"].lower() and gate == device.pins["G"].lower()
        assert source == bulk and source in nets[device.pins["S"]]
    print("  every device matches in model, size, fingers and nets")


def test_chain_deck_junctions_follow_the_xschem_netlist():
    print("final pfet of 258.072 um in 52 fingers: junctions as xschem writes them")
    fets = driver_fets(chain_deck((693.2, 258.072, 4, 1)))
    drain, gate, source, bulk, model, width, length, fingers, ad, as_, pd, ps, nrd, nrs = \
        fets["XPPHI1_5"]
    assert (drain, gate, source, bulk) == ("phi1", "phi1_4", "up_phi1", "up_phi1")
    finger = 258.072 / 52
    assert float(ad) == pytest.approx(26 * finger * 0.29, rel=1e-5)
    assert float(as_) == pytest.approx(27 * finger * 0.29, rel=1e-5)
    assert float(pd) == pytest.approx(52 * (finger + 0.29), rel=1e-5)
    assert float(ps) == pytest.approx(54 * (finger + 0.29), rel=1e-5)
    assert float(nrd) == float(nrs) == pytest.approx(0.29 / 258.072, rel=1e-5)
    print(f"  ad {ad}, as {as_}, pd {pd}, ps {ps}, nrd {nrd}")


@pytest.mark.parametrize("driver_chain, stages", [((693.2, 258.072, 4, 1), 5),
                                                  ((693.2, 258.072, 3, 4), 6),
                                                  ((30, 12, 4, 1), 2), ((100, 40, 4, 4), 3)])
def test_phi1_follows_clk(driver_chain, stages):
    print(f"driver chain {driver_chain}: {stages} stages, PHI1 even and PHI2 odd from CLK")
    text = chain_deck(driver_chain)
    assert len(pump.driver_widths(*driver_chain[:3])) == stages
    phi1, phi2 = inversions(text, "phi1"), inversions(text, "phi2")
    print(f"  PHI1 {phi1} inversions, PHI2 {phi2}")
    assert phi1 % 2 == 0 and phi2 % 2 == 1
    assert {phi1, phi2} == {stages, stages + 1}


def test_chain_deck_holds_supply_clock_and_sense_sources():
    print("drivers fed from VIN through Vdrv, one ideal CLK, no other supply or phase source")
    text = chain_deck()
    assert re.search(r"^Vin vin 0 0\.6$", text, flags=re.M)
    assert re.search(r"^Vdrv vin vdrv 0$", text, flags=re.M)
    assert re.search(r"^Vclk clk 0 pulse\(0 0\.6 0 1e-09 1e-09 4\.9e-08 1e-07\)$", text,
                     flags=re.M)
    for phase in ("phi1", "phi2"):
        assert re.search(rf"^Vup_{phase} vdrv up_{phase} 0$", text, flags=re.M)
        assert re.search(rf"^Vdown_{phase} down_{phase} 0 0$", text, flags=re.M)
    sources = re.findall(r"^(V\w+) ", text, flags=re.M)
    print(f"  voltage sources: {', '.join(sources)}")
    assert sorted(sources) == sorted(["Vin", "Vdrv", "Vclk", "Vup_phi1", "Vdown_phi1",
                                      "Vup_phi2", "Vdown_phi2", "Vload"])


def test_chain_deck_holds_the_measures():
    print("CLK and driver powers, phase extremes, and the clock in the waveform")
    text = chain_deck()
    figures = chain.expected_figures(text)
    wanted = ["pvin_w", "pclk_w", "pdriver_w", "pload_w", "vout_mean_v", "phi1_min_v",
              "phi1_max_v", "phi2_min_v", "phi2_max_v"]
    absent = [figure for figure in wanted if figure not in figures]
    print(f"  {len(figures)} measures, absent: {', '.join(absent) or 'none'}")
    assert not absent

    # No ideal-phase or single-inverter powers, and no phase reads at the CLK edges
    assert not {"pphi1_w", "pphi2_w", "pdrv_w", "pphi1_in_w", "phi1_high_end_v"} & set(figures)
    assert re.search(r"^\.meas tran pdriver_w avg par\('v\(vin\)\*i\(vdrv\)'\) ", text, flags=re.M)
    _, _, columns = chain.run_settings(text)
    assert {"v(vout)", "v(phi1)", "v(phi2)", "v(clk)", "i(vclk)", "i(vdrv)"} <= set(columns)


def test_input_power_counts_vin_and_clk_once():
    print("input power of a driver chain run is VIN and CLK, the drivers inside VIN")
    figures = {"pvin_w": 26e-6, "pclk_w": 9e-9, "pdriver_w": 25e-6, "pload_w": 2e-6}
    assert chain.input_power(figures) == pytest.approx(26.009e-6)
    ideal = {"pvin_w": 1e-6, "pphi1_w": 2e-6, "pphi2_w": 3e-6}
    inverter = {"pvin_w": 1e-6, "pdrv_w": 2e-6, "pphi1_in_w": 3e-6, "pphi2_in_w": 4e-6}
    assert chain.input_power(ideal) == pytest.approx(6e-6)
    assert chain.input_power(inverter) == pytest.approx(10e-6)
    print("  driver chain, ideal and single-inverter sums as expected")


def test_chain_deck_leaves_other_decks_alone():
    print("ideal and single-inverter decks hold no driver chain")
    for text in (chain.deck(**SETTINGS), driver_deck()):
        assert "Vclk" not in text and "XNCLKB" not in text and "pclk_w" not in text


@pytest.mark.parametrize("driver_chain, named", [
    ((0, 258, 3, 4), "driver chain nfet width"),
    ((693, -1, 3, 4), "driver chain pfet width"),
    ((693, 258, 0, 4), "driver chain taper"),
    ((693, 258, 1, 4), "driver chain taper"),
    ((693, 258, 0.5, 4), "driver chain taper"),
    ((693, 258, 3, 0), "driver chain clkb scale"),
    ((693, 258, 3, "4"), "driver chain clkb scale"),
    (("wide", 258, 3, 4), "driver chain nfet width"),
    ((693, True, 3, 4), "driver chain pfet width"),
    ((693, 258, 4), "driver_chain"),
    (693, "driver_chain"),
])
def test_bad_driver_chain_refused(driver_chain, named):
    print(f"driver_chain {driver_chain!r} is refused, naming the {named}")
    with pytest.raises(chain.ChainError) as caught:
        chain_deck(driver_chain)
    print(f"  {caught.value}")
    assert str(caught.value).startswith(named)


@pytest.mark.parametrize("other, named", [({"driver": (200, 76)}, "driver"),
                                          ({"phase_resistance": 1000.0}, "phase_resistance")])
def test_driver_chain_with_other_drive_refused(other, named):
    print(f"a driver chain with {named} is refused")
    with pytest.raises(chain.ChainError, match=named):
        chain_deck(**other)
