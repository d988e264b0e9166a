# hand-written sizing for tests/test_native_picks.py: four stages, the top two diodes native

[sizing]
chip = "fixture4"
spec = "specs/tag_2ua.toml"
model_version = "2"
margin = 0.1
corners = ["ss_cold", "sf_hot"]
cap_corners = ["typical", "low"]

[design]
stages = 4
device = "nfet_01v8_lvt"
diode_w_um = 20
diode_l_um = 0.5
c_stage_pf = 2
c_out_pf = 10
fclk_hz = 1e+07
driver_nfet_w_um = 100
driver_pfet_w_um = 40
driver_taper = 4
native_diodes = 2
native_device = "nfet_03v3_nvt"
native_w_um = 5
native_l_um = 0.6

[corner."ss_cold/typical"]
vout_v = 1.8
efficiency_pct = 9
t90_us = 70
driver_switching_uw = 10
driver_leakage_uw = 0.001
native_peak_v = 2.2

[corner."sf_hot/typical"]
vout_v = 2.4
efficiency_pct = 12
t90_us = 44
driver_switching_uw = 11
driver_leakage_uw = 0.25
native_peak_v = 3.1
native_peak_open_v = 3.25
vout_open_v = 3

[corner."sf_hot/low"]
vout_v = 2.3
efficiency_pct = 11.5
t90_us = 43
driver_switching_uw = 11
driver_leakage_uw = 0.25
native_peak_v = 3.0
native_peak_open_v = 3.2
