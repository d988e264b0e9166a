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

SCREEN_TABLE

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

TRIAL_TABLES

The clamp costs at most 0.03 points of efficiency (ff_hot and tt_hot), and the efficiency row's thinnest figures stay at 13.29 % (tag_2ua) and 12.78 % (tag_1ua) at sf_hot. VOUT falls by at most 1.6 mV, at ff_hot. The clamp adds under 0.1 nA to the leakage bench's current from a 1.6 V output, against the native chain's own 71 nA to 21 uA, so the leakage stretch row is missed exactly as before.

## No-load output with the clamp

NOLOAD

## Limits of this study

- Only the schematic was run. Extraction, the two capacitance-low corners of each pump configuration (sf_hot and fs_cold with `cap` and `res` low) and the mismatch samples were not run with the clamp. The clamp takes 0.01 % of the load at tt_room, where the samples run.
- The kit's ngspice models hold no n-well to substrate diode, so the leakage of the clamp's three n-wells to the substrate is in neither the screen nor the trial. The n-wells sit at up to VOUT.
- The layout writer does not draw the clamp yet, so a committed sizing with a `[clamp]` table would fail LVS until it does.
- The sizing model does not know the clamp. Its efficiency and its no-load figure leave it out.
