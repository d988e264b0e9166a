# test sizing for tests/test_pump.py: design/tag_2ua/sizing.toml cut to 8 stages, the top 3 diodes native

[sizing]
chip = "natives_8"
spec = "specs/tag_2ua.toml"
model_version = "2"
margin = 0.1
corners = ["tt_room", "tt_cold", "tt_hot", "ss_room", "ss_cold", "ss_hot", "ff_room", "ff_cold", "ff_hot", "sf_room", "sf_cold", "sf_hot", "fs_room", "fs_cold", "fs_hot"]
cap_corners = ["typical", "low"]

[design]
stages = 8
device = "nfet_01v8_lvt"
diode_w_um = 21.7658
diode_l_um = 0.5
native_diodes = 3
native_device = "nfet_03v3_nvt"
native_w_um = 5
native_l_um = 0.6
c_stage_pf = 2.67627
c_out_pf = 10
fclk_hz = 1e+07
driver_nfet_w_um = 693.2
driver_pfet_w_um = 258.072
driver_taper = 4
