"""Chain decks with one inverter per phase."""

import re

import pytest

from latvolt import chain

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
