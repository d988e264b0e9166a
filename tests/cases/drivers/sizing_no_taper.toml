# tag_2ua sizing with design.driver_taper left out, for the driver bench's missing-key test

[sizing]
chip = "tag_2ua"
spec = "specs/tag_2ua.toml"
model_version = "2"
margin = 0.1
corners = ["tt_room", "tt_cold", "tt_hot", "ss_room", "ss_cold", "ss_hot", "ff_room", "ff_cold", "ff_hot", "sf_room", "sf_cold", "sf_hot", "fs_room", "fs_cold", "fs_hot"]
cap_corners = ["typical", "low"]
unmet = ["efficiency"]

[design]
stages = 20
device = "nfet_01v8_lvt"
diode_w_um = 21.7658
diode_l_um = 0.5
c_stage_pf = 2.67627
c_out_pf = 10
fclk_hz = 1e+07
driver_nfet_w_um = 693.2
driver_pfet_w_um = 258.072
area_um2 = 48406.8
