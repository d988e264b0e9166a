# deliberately bad sizing for tests/test_pump.py, made from design/tag_2ua/sizing.toml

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
driver_taper = 1
area_um2 = 48406.8

# worst corner of each binding row, and the target the margin sets
[worst]
vout = {corner = "fs_cold/low", value = 1.76939, min = 1.6, target = 1.76}
efficiency = {corner = "fs_cold/low", value = 6.61736, min = 12, target = 13.2}
startup = {corner = "ss_cold/typical", value = 71.4, max = 100, target = 90}
ripple = {corner = "fs_hot/low", value = 13.2224, max = 40, target = 36}
area = {corner = "-", value = 48406.8, max = 60000, target = 54000}
# vout_mc: the model has no mismatch, so it is held by vout at tt_room
# efficiency_mc: the model has no mismatch, so it is held by efficiency at tt_room
# startup_mc: the model has no mismatch, so it is held by startup at tt_room
# ripple_mc: the model has no mismatch, so it is held by ripple at tt_room

[corner."ff_cold/typical"]
vout_v = 3.31631
efficiency_pct = 13.328
ripple_mv = 11.2223
stress_v = 0.73535
swing_share = 1
drive_share = 0.999998
driver_switching_uw = 15.2155
driver_leakage_uw = 0.127441
method = "equation"
t90_us = 56.9

[corner."ff_cold/low"]
vout_v = 3.14919
efficiency_pct = 12.6562
ripple_mv = 12.6867
stress_v = 0.724363
swing_share = 1
drive_share = 0.999998
driver_switching_uw = 15.2155
driver_leakage_uw = 0.127441
method = "equation"
t90_us = 56.7

[corner."ff_hot/typical"]
vout_v = 4.69681
efficiency_pct = 12.6896
ripple_mv = 11.5596
stress_v = 0.797799
swing_share = 1
drive_share = 1
driver_switching_uw = 17.505
driver_leakage_uw = 21.3188
method = "equation"
t90_us = 57.3

[corner."ff_hot/low"]
vout_v = 4.53576
efficiency_pct = 12.2562
ripple_mv = 13.0645
stress_v = 0.786748
swing_share = 1
drive_share = 1
driver_switching_uw = 17.505
driver_leakage_uw = 21.3188
method = "equation"
t90_us = 56.9

[corner."ff_room/typical"]
vout_v = 3.94898
efficiency_pct = 14.8329
ripple_mv = 11.3585
stress_v = 0.76418
swing_share = 1
drive_share = 1
driver_switching_uw = 16.2561
driver_leakage_uw = 2.24614
method = "equation"
t90_us = 56.9

[corner."ff_room/low"]
vout_v = 3.78498
efficiency_pct = 14.2179
ripple_mv = 12.8394
stress_v = 0.753208
swing_share = 1
drive_share = 1
driver_switching_uw = 16.2561
driver_leakage_uw = 2.24614
method = "equation"
t90_us = 56.6

[corner."fs_cold/typical"]
vout_v = 1.94311
efficiency_pct = 7.26995
ripple_mv = 11.4138
stress_v = 0.663778
swing_share = 0.999994
drive_share = 0.7
driver_switching_uw = 16.2988
driver_leakage_uw = 0.635154
method = "equation"
t90_us = 68.1

[corner."fs_cold/low"]
vout_v = 1.76939
efficiency_pct = 6.61736
ripple_mv = 12.9001
stress_v = 0.651493
swing_share = 0.999994
drive_share = 0.7
driver_switching_uw = 16.2988
driver_leakage_uw = 0.635154
method = "equation"
t90_us = 67

[corner."fs_hot/typical"]
vout_v = 3.55316
efficiency_pct = 6.9572
ripple_mv = 11.7024
stress_v = 0.738656
swing_share = 1
drive_share = 0.999206
driver_switching_uw = 18.6316
driver_leakage_uw = 46.4767
method = "equation"
t90_us = 62.4

[corner."fs_hot/low"]
vout_v = 3.37967
efficiency_pct = 6.61762
ripple_mv = 13.2224
stress_v = 0.726385
swing_share = 1
drive_share = 0.999206
driver_switching_uw = 18.6316
driver_leakage_uw = 46.4767
method = "equation"
t90_us = 62

[corner."fs_room/typical"]
vout_v = 2.74083
efficiency_pct = 8.95849
ripple_mv = 11.5231
stress_v = 0.70129
swing_share = 1
drive_share = 0.957362
driver_switching_uw = 17.3716
driver_leakage_uw = 7.12275
method = "equation"
t90_us = 63.2

[corner."fs_room/low"]
vout_v = 2.56489
efficiency_pct = 8.38227
ripple_mv = 13.0221
stress_v = 0.689
swing_share = 1
drive_share = 0.957362
driver_switching_uw = 17.3716
driver_leakage_uw = 7.12275
method = "equation"
t90_us = 62.8

[corner."sf_cold/typical"]
vout_v = 3.0133
efficiency_pct = 12.5176
ripple_mv = 11.1764
stress_v = 0.722122
swing_share = 1
drive_share = 0.7
driver_switching_uw = 14.015
driver_leakage_uw = 0.000225132
method = "equation"
t90_us = 69.4

[corner."sf_cold/low"]
vout_v = 2.86827
efficiency_pct = 11.9153
ripple_mv = 12.6354
stress_v = 0.712341
swing_share = 1
drive_share = 0.7
driver_switching_uw = 14.015
driver_leakage_uw = 0.000225132
method = "equation"
t90_us = 66.9

[corner."sf_hot/typical"]
vout_v = 4.8187
efficiency_pct = 19.0294
ripple_mv = 11.5231
stress_v = 0.804497
swing_share = 1
drive_share = 0.999242
driver_switching_uw = 15.5741
driver_leakage_uw = 0.178754
method = "equation"
t90_us = 58.4

[corner."sf_hot/low"]
vout_v = 4.66169
efficiency_pct = 18.4132
ripple_mv = 13.024
stress_v = 0.793752
swing_share = 1
drive_share = 0.999242
driver_switching_uw = 15.5741
driver_leakage_uw = 0.178754
method = "equation"
t90_us = 57.7

[corner."sf_room/typical"]
vout_v = 3.98756
efficiency_pct = 16.264
ripple_mv = 11.3182
stress_v = 0.767027
swing_share = 1
drive_share = 0.965603
driver_switching_uw = 14.603
driver_leakage_uw = 0.0055744
method = "equation"
t90_us = 59.9

[corner."sf_room/low"]
vout_v = 3.83133
efficiency_pct = 15.6282
ripple_mv = 12.7944
stress_v = 0.756554
swing_share = 1
drive_share = 0.965603
driver_switching_uw = 14.603
driver_leakage_uw = 0.0055744
method = "equation"
t90_us = 59

[corner."ss_cold/typical"]
vout_v = 2.00793
efficiency_pct = 7.90296
ripple_mv = 11.3662
stress_v = 0.668187
swing_share = 1
drive_share = 0.807274
driver_switching_uw = 14.6802
driver_leakage_uw = 0.000282906
method = "equation"
t90_us = 71.4

[corner."ss_cold/low"]
vout_v = 1.8423
efficiency_pct = 7.24864
ripple_mv = 12.847
stress_v = 0.656495
swing_share = 1
drive_share = 0.807274
driver_switching_uw = 14.6802
driver_leakage_uw = 0.000282906
method = "equation"
t90_us = 69.4

[corner."ss_hot/typical"]
vout_v = 3.70563
efficiency_pct = 13.8254
ripple_mv = 11.6641
stress_v = 0.746949
swing_share = 1
drive_share = 0.999879
driver_switching_uw = 16.5403
driver_leakage_uw = 0.395996
method = "equation"
t90_us = 62.6

[corner."ss_hot/low"]
vout_v = 3.53602
efficiency_pct = 13.1939
ripple_mv = 13.1799
stress_v = 0.735004
swing_share = 1
drive_share = 0.999879
driver_switching_uw = 16.5403
driver_leakage_uw = 0.395996
method = "equation"
t90_us = 62

[corner."ss_room/typical"]
vout_v = 2.8766
efficiency_pct = 11.1197
ripple_mv = 11.4801
stress_v = 0.708936
swing_share = 1
drive_share = 0.984155
driver_switching_uw = 15.4164
driver_leakage_uw = 0.0116482
method = "equation"
t90_us = 64.1

[corner."ss_room/low"]
vout_v = 2.70607
efficiency_pct = 10.4594
ripple_mv = 12.9743
stress_v = 0.69707
swing_share = 1
drive_share = 0.984155
driver_switching_uw = 15.4164
driver_leakage_uw = 0.0116482
method = "equation"
t90_us = 63.4

[corner."tt_cold/typical"]
vout_v = 2.77381
efficiency_pct = 11.0857
ripple_mv = 11.2978
stress_v = 0.707223
swing_share = 1
drive_share = 0.994816
driver_switching_uw = 14.8106
driver_leakage_uw = 0.0050158
method = "equation"
t90_us = 60.5

[corner."tt_cold/low"]
vout_v = 2.60389
efficiency_pct = 10.4054
ripple_mv = 12.7709
stress_v = 0.695781
swing_share = 1
drive_share = 0.994816
driver_switching_uw = 14.8106
driver_leakage_uw = 0.0050158
method = "equation"
t90_us = 60

[corner."tt_hot/typical"]
vout_v = 4.21272
efficiency_pct = 14.9862
ripple_mv = 11.6158
stress_v = 0.772922
swing_share = 1
drive_share = 1
driver_switching_uw = 17.0004
driver_leakage_uw = 3.29625
method = "equation"
t90_us = 59.4

[corner."tt_hot/low"]
vout_v = 4.0472
efficiency_pct = 14.3994
ripple_mv = 13.1266
stress_v = 0.761423
swing_share = 1
drive_share = 1
driver_switching_uw = 17.0004
driver_leakage_uw = 3.29625
method = "equation"
t90_us = 59

[corner."tt_room/typical"]
vout_v = 3.44642
efficiency_pct = 13.4002
ripple_mv = 11.4227
stress_v = 0.738203
swing_share = 1
drive_share = 0.999971
driver_switching_uw = 15.7587
driver_leakage_uw = 0.1734
method = "equation"
t90_us = 59.3

[corner."tt_room/low"]
vout_v = 3.27813
efficiency_pct = 12.7458
ripple_mv = 12.9107
stress_v = 0.726748
swing_share = 1
drive_share = 0.999971
driver_switching_uw = 15.7587
driver_leakage_uw = 0.1734
method = "equation"
t90_us = 58.9
