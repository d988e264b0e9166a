"""Chain decks with native diodes at the top."""

import hashlib
import os
import re

import pytest

from latvolt import chain

HYBRID = {"stages": 6, "diode_w": 30.0, "diode_l": 0.5, "c_stage_pf": 4.0, "edge": 3e-9,
          "load_current": 2e-6, "natives": 3, "native_w": 5.0, "native_l": 0.6}

# Deck of the chain before natives existed, the kit root written as $PDK_ROOT
TWO_STAGES = {"stages": 2, "c_stage_pf": 0.5, "c_out_pf": 0.5, "load_resistance": 1e6,
              "pwell_junction": "kit"}
TWO_STAGE_DECK = """\
* Dickson chain, 2 stages of 0.5 pF, nfet_01v8_lvt 30/0.5, tt 27 C, 10 MHz, 1000 kOhm

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

* supply and complementary phases
Vin vin 0 0.6
Vphi1 phi1 0 pulse(0 0.6 0 1e-09 1e-09 4.9e-08 1e-07)
Vphi2 phi2 0 pulse(0.6 0 0 1e-09 1e-09 4.9e-08 1e-07)

* diodes
XD0 vin vin n1 vin sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XD1 n1 n1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XD2 n2 n2 vout n2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* p-well junctions
XJ0 vin vout sky130_fd_pr__model__parasitic__diode_pw2dn area=106.243 perim=71.7
XJ1 n1 vout sky130_fd_pr__model__parasitic__diode_pw2dn area=106.243 perim=71.7
XJ2 n2 vout sky130_fd_pr__model__parasitic__diode_pw2dn area=106.243 perim=71.7
* stage capacitors
XC1_1 n1 phi1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
CB1 phi1 0 9e-15
XC2_1 n2 phi2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
CB2 phi2 0 9e-15
* output capacitor
XCOUT_1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* load
Vload vout load 0
Rload load 0 1e+06

* figures
.meas tran pvin_w avg par('-v(vin)*i(vin)') from=0.00014 to=0.00015
.meas tran pphi1_w avg par('-v(phi1)*i(vphi1)') from=0.00014 to=0.00015
.meas tran pphi2_w avg par('-v(phi2)*i(vphi2)') from=0.00014 to=0.00015
.meas tran pload_w avg par('v(vout)*i(vload)') from=0.00014 to=0.00015
.meas tran vout_mean_v avg v(vout) from=0.00014 to=0.00015
.meas tran phi1_min_v min v(phi1) from=0.0001499 to=0.00015
.meas tran phi1_max_v max v(phi1) from=0.0001499 to=0.00015
.meas tran phi2_min_v min v(phi2) from=0.0001499 to=0.00015
.meas tran phi2_max_v max v(phi2) from=0.0001499 to=0.00015
.meas tran n1_mean_v avg v(n1) from=0.00014 to=0.00015
.meas tran n2_mean_v avg v(n2) from=0.00014 to=0.00015

.control
set num_threads=1
tran 5e-08 0.00015
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waveform.txt v(vout) i(vin) i(vphi1) i(vphi2)
.endc
.end
"""

# SHA-256 of decks written before natives existed, the kit root as $PDK_ROOT
EARLIER_DECKS = [
    ({"stages": 8, "device": "nfet_03v3_nvt", "diode_w": 10.0, "diode_l": 0.5,
      "c_stage_pf": 3.0, "section": "tt", "temp": 27, "load_current": 2e-6,
      "run_length": 60e-6},
     "0610e61fbd09f52a6f0fb0b9438bda2a3af5d123b78aedfb076e96cb178d2ae1"),
    ({"stages": 12, "section": "fs", "temp": -20, "load_current": 2e-6,
      "pwell_junction": "kit", "phase_resistance": 1000.0},
     "7a690a634d1c495c4a9daeebcceba7754ddadaacf7f06d2f28f70bdac5c0b052"),
    ({"stages": 10, "load_current": 0, "driver_chain": (40, 100, 3.0, 1.0)},
     "cf1fc197d6c9ea2820d0b4d0ed0e1fce2096ed1eab6f44cbb6863c63803084d1"),
]


def kit_neutral(text):
    return text.replace(os.environ["PDK_ROOT"], "$PDK_ROOT")


def diode_lines(text):
    return re.findall(r"^XD\d+ .*$", text, flags=re.M)


def test_top_diodes_are_native():
    print("six stages with three natives: XD4 to XD6 nfet_03v3_nvt 5/0.6 on VSS, XD0 to XD3 lvt")
    lines = diode_lines(chain.deck(**HYBRID))
    assert len(lines) == 7
    nodes = ["vin", "n1", "n2", "n3", "n4", "n5", "n6", "vout"]
    for k, line in enumerate(lines):
        anode, cathode = nodes[k], nodes[k + 1]
        if k < 4:
            expected = (f"XD{k} {anode} {anode} {cathode} {anode} sky130_fd_pr__nfet_01v8_lvt "
                        "w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58")
        else:
            expected = (f"XD{k} {anode} {anode} {cathode} 0 sky130_fd_pr__nfet_03v3_nvt "
                        "w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58")
        print(f"  {line}")
        assert line == expected


@pytest.mark.parametrize("junction", ["kit", "kit_split"])
def test_pwell_junctions_only_under_lvt_diodes(junction):
    print(f"{junction} p-well junctions on XD0 to XD3 only, with three natives of seven")
    text = chain.deck(**HYBRID, pwell_junction=junction)
    wells = re.findall(r"^XJ(\d+) (\S+) vout ", text, flags=re.M)
    print(f"  junctions: {wells}")
    assert wells == [("0", "vin"), ("1", "n1"), ("2", "n2"), ("3", "n3")]


def test_one_native_is_the_output_diode():
    print("natives=1 makes only the output diode native")
    text = chain.deck(**{**HYBRID, "natives": 1}, pwell_junction="kit")
    natives = [line for line in diode_lines(text) if "nfet_03v3_nvt" in line]
    assert natives == ["XD6 n6 n6 vout 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 ad=1.45 "
                       "as=1.45 pd=10.58 ps=10.58"]
    assert len(re.findall(r"^XJ\d+ ", text, flags=re.M)) == 6


def test_every_diode_native():
    print("natives = stages + 1 draws every diode native and names it so in the title")
    text = chain.deck(**{**HYBRID, "natives": 7})
    assert all(" 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 " in line
               for line in diode_lines(text))
    assert text.splitlines()[0] == ("* Dickson chain, 6 stages of 4 pF, all 7 diodes native "
                                    "nfet_03v3_nvt 5/0.6, tt 27 C, 10 MHz, 2 uA")


def test_title_names_the_natives():
    print("the title gives the lower device and the native count and size")
    title = chain.deck(**HYBRID).splitlines()[0]
    print(f"  {title}")
    assert title == ("* Dickson chain, 6 stages of 4 pF, nfet_01v8_lvt 30/0.5 with the top 3 "
                     "diodes native nfet_03v3_nvt 5/0.6, tt 27 C, 10 MHz, 2 uA")


def test_native_deck_measures_every_peak():
    print("a deck with natives measures the peak of n1 to n6 and VOUT over the last 10 us")
    text = chain.deck(**HYBRID)
    peaks = re.findall(r"^\.meas tran (\w+_peak_v) max v\((\w+)\) from=0\.00014 to=0\.00015$",
                       text, flags=re.M)
    print(f"  {peaks}")
    assert peaks == [(f"n{k}_peak_v", f"n{k}") for k in range(1, 7)] + [("vout_peak_v", "vout")]
    assert set(chain.native_peaks(6, 3)) <= set(chain.expected_figures(text))


def test_peaks_on_request_only():
    print("an lvt deck has no peak measures unless peaks=True")
    plain = {key: value for key, value in HYBRID.items()
             if key not in ("natives", "native_w", "native_l")}
    assert "_peak_v" not in chain.deck(**plain)
    asked = chain.deck(**plain, peaks=True)
    assert len(re.findall(r"^\.meas tran \w+_peak_v max ", asked, flags=re.M)) == 7


@pytest.mark.parametrize("stages, natives, expected", [
    (6, 3, ["n4_peak_v", "n5_peak_v", "n6_peak_v", "vout_peak_v"]),
    (6, 1, ["n6_peak_v", "vout_peak_v"]),
    (6, 7, [f"n{k}_peak_v" for k in range(1, 7)] + ["vout_peak_v"]),
    (6, 0, []),
])
def test_native_peak_names(stages, natives, expected):
    print(f"{natives} natives of {stages} stages touch {expected}")
    assert chain.native_peaks(stages, natives) == expected


@pytest.mark.parametrize("change, message", [
    ({"natives": 8}, "natives = 8 must be a whole number from 0 to 7"),
    ({"natives": -1}, "natives = -1 must be a whole number from 0 to 7"),
    ({"natives": 2.0}, "natives = 2.0 must be a whole number"),
    ({"natives": True}, "natives = True must be a whole number"),
    ({"natives": "3"}, "natives = '3' must be a whole number"),
    ({"native_w": None}, "native_w = None must be a positive number for 3 native diodes"),
    ({"native_w": 0.0}, "native_w = 0.0 must be a positive number"),
    ({"native_w": -5.0}, "native_w = -5.0 must be a positive number"),
    ({"native_w": "5"}, "native_w = '5' must be a positive number"),
    ({"native_l": None}, "native_l = None must be a positive number for 3 native diodes"),
    ({"native_l": 0}, "native_l = 0 must be a positive number"),
    ({"native_l": False}, "native_l = False must be a positive number"),
    ({"device": "nfet_03v3_nvt"}, "the diodes below the native ones must be nfet_01v8_lvt, "
                                  "not nfet_03v3_nvt"),
    ({"natives": 7, "pwell_junction": "kit"}, "all 7 diodes are native"),
    ({"peaks": 1}, "peaks = 1 must be True or False"),
])
def test_bad_native_arguments_fail(change, message):
    print(f"{change} is refused with a message naming it")
    with pytest.raises(chain.ChainError, match=re.escape(message)):
        chain.deck(**{**HYBRID, **change})


def test_limits_just_inside_pass():
    print("natives 1 and stages + 1, and a narrow native, are drawn")
    for natives in (1, 7):
        chain.deck(**{**HYBRID, "natives": natives})
    chain.deck(**{**HYBRID, "native_w": 0.42, "native_l": 0.5})


def test_native_size_without_natives_is_ignored():
    print("natives=0 with a native size given writes the plain deck")
    plain = chain.deck(**TWO_STAGES)
    assert chain.deck(**TWO_STAGES, natives=0, native_w=5.0, native_l=0.6) == plain
    with pytest.raises(chain.ChainError, match="native_w = -1"):
        chain.deck(**TWO_STAGES, natives=0, native_w=-1)


def test_default_deck_unchanged():
    print("the two-stage deck is byte for byte the one written before natives existed")
    text = kit_neutral(chain.deck(**TWO_STAGES))
    assert text == TWO_STAGE_DECK
    assert kit_neutral(chain.deck(**TWO_STAGES, natives=0)) == TWO_STAGE_DECK


@pytest.mark.parametrize("options, digest", EARLIER_DECKS)
def test_earlier_decks_unchanged(options, digest):
    print(f"deck {options} hashes as it did before natives existed")
    for text in (chain.deck(**options), chain.deck(**options, natives=0)):
        assert hashlib.sha256(kit_neutral(text).encode()).hexdigest() == digest
