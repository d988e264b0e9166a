# sizing_five.toml with four stages and five native diodes
[sizing]
chip = "tag_2ua"
spec = "specs/tag_2ua.toml"
model_version = "4"
margin = 0.1
corners = ["tt_room", "tt_cold", "tt_hot", "ss_room", "ss_cold", "ss_hot", "ff_room", "ff_cold", "ff_hot", "sf_room", "sf_cold", "sf_hot", "fs_room", "fs_cold", "fs_hot"]
cap_corners = ["typical", "low"]
unmet = ["efficiency"]

[design]
stages = 4
device = "nfet_01v8_lvt"
diode_w_um = 41.2129
diode_l_um = 0.5
c_stage_pf = 2.47412
c_out_pf = 10
fclk_hz = 1e+07
driver_nfet_w_um = 192.532
driver_pfet_w_um = 71.6777
driver_taper = 3
native_diodes = 5
native_device = "nfet_03v3_nvt"
native_w_um = 24.2531
native_l_um = 0.9
area_um2 = 17178.4
