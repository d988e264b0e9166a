# Output clamp

The clamp is a stack of three diode-connected `pfet_01v8_hvt` devices from VOUT to VSS, L = 3 um, each in its own n-well with the well on its source. It is 8.24 um wide for tag_2ua (two fingers of 4.12 um) and 3.845 um for tag_1ua (one finger). At the load it takes at most 0.45 % of the load current at any corner, and with no load it holds the pumped output near 2.9 V in the cold, where the native chain alone would climb towards 3.5 V. Each device sees a third of VOUT between every pair of its terminals, 1.2 V at a 3.6 V output, inside the 1.8 V rating of the kit's thin-oxide pfet.

| | tag_2ua | tag_1ua |
|---|---|---|
| device | `pfet_01v8_hvt`, body on source | `pfet_01v8_hvt`, body on source |
| stack | 3 | 3 |
| W / L (um) | 8.24 / 3 | 3.845 / 3 |
| gate area (um2) | 74 | 35 |
| most current at the load's VOUT | 8.84 nA, 0.44 %, ff_hot | 4.48 nA, 0.45 %, ff_hot |
| least pull at 3.1 V, cold | 12.2 nA, sf_cold | 6.2 nA, sf_cold |

A sizing file draws the clamp through an optional `[clamp]` table, placed between VOUT and VSS as separate instances `K1` (top, source on VOUT) to `K<stack>` (bottom, drain and gate on VSS), with the inner nets `clamp_1` and up. A pfet's drain and gate go to the node below it and its source and n-well to the node above. An nfet's drain and gate go to the node above it and its body to VSS. The width is rounded to the nanometre and fingered at 5 um as the driver devices are. A sizing without the table draws the pump exactly as before.

| key | meaning | range |
|---|---|---|
| `device` | kit device of every element | `pfet_01v8`, `pfet_01v8_lvt`, `pfet_01v8_hvt`, `pfet_g5v0d10v5`, `nfet_g5v0d10v5`, `nfet_05v0_nvt` |
| `stack` | devices in series | 2 to 8 |
| `w_um` | width of each device | the device's model bins, 0.42 to 1010 um (101 um for `nfet_05v0_nvt`) |
| `l_um` | length of each device | the device's model bins, from 0.15, 0.35, 0.5 or 0.9 um to 20.2 um (25.25 um for `nfet_05v0_nvt`) |

For example, the tag_2ua trial adds:

```toml
[clamp]
device = "pfet_01v8_hvt"
stack = 3
w_um = 8.24
l_um = 3
```

Every key is required once the table is present. A missing or unknown key, a value of the wrong type, or a value outside its range stops `latvolt.pump` with a message that names the key, and nothing is written.

## Why three hvt devices

The clamp must take little current at the hottest operating point and as much as it can near 3.1 to 3.2 V in the cold. The highest VOUT at the load is 2.30 to 2.32 V, at tt_hot, ff_hot and ff_room, while the no-load output is highest at -20 C. Between 2.3 V at ff_hot and 3.1 V at sf_cold, each of k devices gains 0.8/k V of bias, and over those 105 K its threshold rises by roughly 0.1 to 0.2 V. At three high the gain of 0.27 V a device wins clearly, and at four high (0.2 V) the pull in the cold is 30 times smaller for the same share at the load. At two high the stack takes more than the share at the load even at the least width and the longest length. Of the devices at three high, the hvt pfet pulls the most in the cold for both chips. The lvt pfet leaks too much at the hot corners to pass at fewer than eight devices. The 5 V pfet passes at three high for tag_1ua only and pulls a sixth of the hvt stack's current. The stacked `nfet_g5v0d10v5` carries its body on VSS, so its upper devices see the most body effect and its voltage divides unevenly (1.51 V on one device at 3.6 V), and it pulls a third of the hvt stack's current. The native `nfet_05v0_nvt` passes at no count and size.

## Operating points

The start-up bench of the committed pumps at the 15 corners of the locked table gives the operating point the clamp is sized against. The figures are in `operating_points.csv`, with the leakage bench beside them, and the trial's table below repeats them next to the clamped pump's.

```
signoff sim signoff/pump_2ua.toml startup --corner <the 15 corners> --samples 0 -j 2 --out build/output_clamp/op_tag_2ua
signoff sim signoff/pump_1ua.toml startup --corner <the 15 corners> --samples 0 -j 2 --out build/output_clamp/op_tag_1ua
signoff sim signoff/pump_<2ua|1ua>.toml leakage --corner <the 15 corners> --samples 0 -j 2 --out build/output_clamp/op_tag_<chip>_leakage
PYTHONPATH=. build/venv/bin/python studies/output_clamp/figures.py operating
```

Note that without `--samples 0` the start-up bench also runs its 40 mismatch samples at every corner named, since `--corner` replaces the corner of the `_mc` rows too.

## Screen

`screen.py` sweeps stacks of two to eight diode-connected devices from 0 to 3.6 V in 10 mV steps at every corner, one ngspice thread a deck, with each device fingered and given its diffusion areas as the pump's writer and xschem draw it. The kit bins a device by the width of one finger, and the current per um changes by up to four times between bins (a `pfet_01v8_hvt` at W = 1 um passed 0.11 % of the tag_2ua load per um at ff_hot, and at 22 um in five fingers 0.005 % per um). So each stack is run at 2 um first, then at the width that scales its worst share to 0.5 % of the load, twice, and the table gives the last run's figures at that width. A stack whose share still passes 0.5 % after the second pass is marked `within_share = False`. Lengths are taken inside the model bins and off their edges, since a size on an edge picks its bin by round-off. Widths stop at 99.9 um (20 fingers of 4.995 um).

For each chip, the screen keeps a stack only if it takes at most 0.5 % of the load at the VOUT of every corner of step 1, and if no device takes more than its rating at 3.6 V (1.8 V for the thin-oxide pfets, 5 V for the 5 V devices). It then ranks the stacks by their least current at 3.1 V over the five cold corners. The full table is `screen.csv`. The best stack of each device and count is:

| chip | device | stack | L (um) | W (um) | worst share (%) | at | largest drop (V) | least pull at 3.1 V (nA) | at | at 3.2 V (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tag_2ua | pfet_01v8 | 3 | 20.0 | 17.927 | 0.452 | ff_hot | 1.2 | 10.4 | sf_cold | 20.11 |
| tag_2ua | pfet_01v8_lvt | 8 | 12.0 | 0.438 | 0.4864 | fs_hot | 0.45 | 0.00295 | sf_cold | 0.004121 |
| tag_2ua | pfet_01v8_hvt | 3 | 3.0 | 8.24 | 0.4468 | ff_hot | 1.2 | 12.22 | sf_cold | 24.52 |
| tag_2ua | pfet_g5v0d10v5 | 4 | 6.0 | 99.9 | 0.3484 | fs_hot | 0.9 | 0.05655 | sf_cold | 0.1069 |
| tag_2ua | nfet_g5v0d10v5 | 3 | 20.0 | 13.339 | 0.4999 | ff_hot | 1.5073 | 4.222 | fs_cold | 7.475 |
| tag_2ua | nfet_05v0_nvt | 2 to 8 | none passes | | | | | | | |
| tag_1ua | pfet_01v8 | 3 | 20.0 | 6.935 | 0.4257 | ff_hot | 1.2 | 4.67 | sf_cold | 8.997 |
| tag_1ua | pfet_01v8_lvt | 2 to 8 | none passes | | | | | | | |
| tag_1ua | pfet_01v8_hvt | 3 | 3.0 | 3.845 | 0.453 | ff_hot | 1.2 | 6.203 | sf_cold | 12.46 |
| tag_1ua | pfet_g5v0d10v5 | 3 | 20.0 | 9.009 | 0.4382 | ff_hot | 1.2 | 1.014 | sf_cold | 2.191 |
| tag_1ua | nfet_g5v0d10v5 | 3 | 12.0 | 3.698 | 0.4998 | ff_hot | 1.506 | 1.831 | fs_cold | 3.234 |
| tag_1ua | nfet_05v0_nvt | 2 to 8 | none passes | | | | | | | |

Every stack of two devices fails the share even at the least width and length, and the lvt pfet passes only at eight high. The `nfet_05v0_nvt` passes at no count and size. The hvt pfet at three high and L = 3 um pulls the most in the cold for both chips and is kept. Its widths lie inside the 3 to 5 um bin per finger and its length inside the 2 to 4 um bin. The `pfet_01v8` at three high and L = 20 um comes close (10.4 and 4.7 nA), at five to twelve times the gate area.

```
PYTHONPATH=. build/venv/bin/python studies/output_clamp/screen.py -j 2            # 29 minutes of wall time, 48 CPU minutes
PYTHONPATH=. build/venv/bin/python studies/output_clamp/screen.py --summary       # the table above
```

## Trial on the schematic

Each chip's committed sizing is copied with the `[clamp]` table into `build/output_clamp/<chip>/sizing.toml`, its schematic and netlist are written there with `latvolt.pump` and xschem, and a copy of its signoff configuration (`build/output_clamp/pump_<2ua|1ua>_clamp.toml`, named `pump_<2ua|1ua>_clamp`) runs the start-up and leakage benches on that netlist at the 15 corners. The clamp's current at the clamped pump's VOUT comes from `screen.py --stacks` with the drawn sizes (`trial_clamp.csv`), since the bench prints no clamp current.

```
PYTHONPATH=. build/venv/bin/python studies/output_clamp/trial.py tag_2ua --clamp pfet_01v8_hvt:3:8.24:3 --corners <the 15 corners>
PYTHONPATH=. build/venv/bin/python studies/output_clamp/trial.py tag_1ua --clamp pfet_01v8_hvt:3:3.845:3 --corners <the 15 corners>
PYTHONPATH=. build/venv/bin/python studies/output_clamp/figures.py trial
PYTHONPATH=. build/venv/bin/python studies/output_clamp/screen.py --stacks pfet_01v8_hvt:3:8.24:3,pfet_01v8_hvt:3:3.845:3 --operating studies/output_clamp/trial_benches.csv --out studies/output_clamp/trial_clamp.csv
PYTHONPATH=. build/venv/bin/python studies/output_clamp/figures.py report           # the tables below
```

tag_2ua:

| corner | VOUT (V) | with clamp | efficiency (%) | with clamp | t90 (us) | with clamp | ripple (mV) | with clamp | clamp at VOUT (nA) | share (%) | leakage (nA) | with clamp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_room | 2.2262 | 2.2262 | 29.42 | 29.42 | 5.22 | 5.22 | 10.32 | 10.31 | 0.2123 | 0.01061 | 3080.3 | 3080.3 |
| tt_cold | 2.0615 | 2.0615 | 30.73 | 30.73 | 5.33 | 5.33 | 10.11 | 10.09 | 0.001778 | 8.888e-05 | 866.5 | 866.5 |
| tt_hot | 2.3094 | 2.3083 | 22.03 | 22.00 | 5.23 | 5.23 | 10.59 | 10.60 | 6.134 | 0.3067 | 8739.6 | 8739.6 |
| ss_room | 2.1101 | 2.1101 | 30.39 | 30.39 | 5.44 | 5.44 | 10.05 | 10.03 | 0.03778 | 0.001889 | 1596.4 | 1596.4 |
| ss_cold | 1.8271 | 1.8271 | 28.78 | 28.78 | 9.20 | 9.27 | 9.69 | 9.67 | 0.0006389 | 3.194e-05 | 375.0 | 375.0 |
| ss_hot | 2.2583 | 2.2578 | 26.32 | 26.30 | 5.25 | 5.25 | 10.42 | 10.41 | 2.697 | 0.1348 | 5294.9 | 5295.0 |
| ff_room | 2.3052 | 2.3051 | 26.25 | 26.25 | 5.12 | 5.12 | 10.46 | 10.44 | 0.7794 | 0.03897 | 5647.6 | 5647.6 |
| ff_cold | 2.1888 | 2.1888 | 30.80 | 30.80 | 5.12 | 5.12 | 10.28 | 10.26 | 0.01126 | 0.0005628 | 1874.2 | 1874.2 |
| ff_hot | 2.2992 | 2.2977 | 14.78 | 14.75 | 5.42 | 5.42 | 10.86 | 10.89 | 8.843 | 0.4422 | 13821.1 | 13821.2 |
| sf_room | 2.2760 | 2.2760 | 24.09 | 24.09 | 5.44 | 5.44 | 11.02 | 11.01 | 0.1242 | 0.006211 | 10136.0 | 10136.0 |
| sf_cold | 2.0454 | 2.0454 | 29.13 | 29.13 | 8.87 | 8.87 | 12.09 | 12.07 | 0.0009299 | 4.65e-05 | 4006.4 | 4006.4 |
| sf_hot | 2.0753 | 2.0752 | 13.29 | 13.29 | 6.03 | 6.03 | 12.62 | 12.60 | 0.4706 | 0.02353 | 21263.7 | 21263.7 |
| fs_room | 1.9900 | 1.9900 | 24.97 | 24.97 | 5.43 | 5.44 | 9.74 | 9.73 | 0.07246 | 0.003623 | 741.7 | 741.7 |
| fs_cold | 1.6953 | 1.6953 | 25.37 | 25.37 | 11.04 | 11.04 | 8.42 | 8.41 | 0.0006225 | 3.113e-05 | 139.2 | 139.2 |
| fs_hot | 2.1706 | 2.1696 | 14.46 | 14.44 | 5.22 | 5.22 | 10.22 | 10.23 | 5.567 | 0.2783 | 2964.3 | 2964.4 |

tag_1ua:

| corner | VOUT (V) | with clamp | efficiency (%) | with clamp | t90 (us) | with clamp | ripple (mV) | with clamp | clamp at VOUT (nA) | share (%) | leakage (nA) | with clamp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_room | 2.2333 | 2.2333 | 28.71 | 28.71 | 8.53 | 8.53 | 5.16 | 5.16 | 0.1136 | 0.01136 | 1610.1 | 1610.1 |
| tt_cold | 2.0754 | 2.0754 | 30.11 | 30.11 | 8.74 | 8.74 | 5.21 | 5.21 | 0.001382 | 0.0001382 | 452.9 | 452.9 |
| tt_hot | 2.3182 | 2.3172 | 21.36 | 21.33 | 8.71 | 8.64 | 5.23 | 5.24 | 3.14 | 0.314 | 4569.2 | 4569.2 |
| ss_room | 2.1131 | 2.1131 | 29.42 | 29.42 | 8.95 | 8.96 | 5.22 | 5.21 | 0.01978 | 0.001978 | 827.5 | 827.5 |
| ss_cold | 1.8634 | 1.8634 | 28.50 | 28.50 | 12.86 | 12.86 | 5.80 | 5.80 | 0.0006466 | 6.466e-05 | 194.0 | 194.0 |
| ss_hot | 2.2702 | 2.2697 | 25.65 | 25.63 | 8.72 | 8.72 | 5.17 | 5.17 | 1.403 | 0.1403 | 2749.7 | 2749.7 |
| ff_room | 2.3145 | 2.3144 | 25.44 | 25.43 | 8.42 | 8.42 | 5.17 | 5.17 | 0.425 | 0.0425 | 2973.7 | 2973.7 |
| ff_cold | 2.1968 | 2.1968 | 30.12 | 30.12 | 8.43 | 8.43 | 5.15 | 5.14 | 0.006867 | 0.0006867 | 988.2 | 988.2 |
| ff_hot | 2.3053 | 2.3038 | 14.07 | 14.05 | 8.92 | 8.92 | 5.40 | 5.41 | 4.483 | 0.4483 | 7268.4 | 7268.4 |
| sf_room | 2.2903 | 2.2903 | 23.38 | 23.38 | 8.95 | 8.95 | 4.97 | 4.97 | 0.0701 | 0.00701 | 5355.4 | 5355.4 |
| sf_cold | 2.1193 | 2.1193 | 28.97 | 28.97 | 12.26 | 12.26 | 4.64 | 4.64 | 0.001026 | 0.0001026 | 2123.2 | 2123.2 |
| sf_hot | 2.0782 | 2.0781 | 12.78 | 12.78 | 10.15 | 10.22 | 6.05 | 6.05 | 0.2316 | 0.02316 | 11205.9 | 11205.9 |
| fs_room | 2.0055 | 2.0055 | 23.66 | 23.66 | 8.92 | 8.92 | 5.39 | 5.38 | 0.04392 | 0.004392 | 381.8 | 381.8 |
| fs_cold | 1.7689 | 1.7689 | 25.20 | 25.20 | 13.05 | 13.05 | 5.92 | 5.91 | 0.0006699 | 6.699e-05 | 71.3 | 71.3 |
| fs_hot | 2.1813 | 2.1803 | 13.38 | 13.36 | 8.62 | 8.62 | 5.23 | 5.24 | 2.945 | 0.2945 | 1531.7 | 1531.7 |

The clamp costs at most 0.03 points of efficiency (ff_hot and tt_hot), and the efficiency row's thinnest figures stay at 13.29 % (tag_2ua) and 12.78 % (tag_1ua) at sf_hot. VOUT falls by at most 1.6 mV, at ff_hot. The clamp adds under 0.1 nA to the leakage bench's current from a 1.6 V output, against the native chain's own 71 nA to 21 uA, so the leakage stretch row is missed exactly as before.

## No-load output with the clamp

The clamped tag_2ua netlist of the trial was bracketed as in `studies/noload_settle/README.md` at the five -20 C corners and tt 27 C (`reltol=1e-5`, 3000 periods a run):

```
PYTHONPATH=. build/venv/bin/python studies/noload_settle/run.py --netlist build/output_clamp/tag_2ua/dickson_tag_2ua.spice --chip tag_2ua --corners tt_cold,ss_cold,ff_cold,sf_cold,fs_cold,tt_room --out build/output_clamp/noload_tag_2ua_coldroom --jobs 2
```

| corner | rose from (V) | fell from (V) | top node peak (V) |
|---|---|---|---|
| ss -20 C | 2.9094 | 2.9391 | 3.181 to 3.187 |
| tt -20 C | 2.8797 | 2.9094 | 3.176 to 3.178 |
| ff -20 C | 2.8797 | 2.9094 | 3.145 to 3.146 |
| sf -20 C | 2.8797 | 2.9094 | 3.061 to 3.062 |
| fs -20 C | 2.6719 | 2.7016 | 2.934 to 2.940 |
| tt 27 C | 2.8204 | 2.8500 | 3.101 |

Without the clamp the same pump's top node settles at 3.465 to 3.489 V at ss -20 C (`studies/noload_settle/README.md`), so the clamp takes about 0.3 V off it, and every bracketed corner stays at least 0.11 V under the 3.3 V rating. A clamped start falls by millivolts a window where the unclamped chain moved by microvolts. The clamped tag_1ua was bracketed at two corners (`--netlist build/output_clamp/tag_1ua/dickson_tag_1ua.spice --chip tag_1ua --out build/output_clamp/noload_tag_1ua_coldroom`): 2.9094 to 2.9391 V with its top node at 3.177 to 3.187 V at ss -20 C, and 2.8500 to 2.8797 V with its top node at 3.111 to 3.117 V at tt -20 C. Its other corners, the other room corners and the hot corners were not bracketed; the no-load bench of each pump configuration runs every corner of both chips.

## Limits of this study

- Only the schematic was run. Extraction, the two capacitance-low corners of each pump configuration (sf_hot and fs_cold with `cap` and `res` low) and the mismatch samples were not run with the clamp. The clamp takes 0.01 % of the load at tt_room, where the samples run.
- The kit's ngspice models hold no n-well to substrate diode, so the leakage of the clamp's three n-wells to the substrate is in neither the screen nor the trial. The n-wells sit at up to VOUT.
- The pump's layout is not drawn yet, and when it is, it must draw the clamp's three devices in their own n-wells.
- The sizing model takes the clamp from `tables/clamp_forward.csv`, one 4 um finger of the hvt pfet at L 3 um (`doc/sizing.md`).
