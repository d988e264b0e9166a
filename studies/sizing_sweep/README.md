# Brute-force sizing sweep

The sweep evaluates the sizing model over a coarse grid of each chip's spec ranges, so that you can check the optimiser's pick against the best grid point. It tests every row in its own code and shares only the model with the optimiser (`latvolt/sizing.py`). A chain runs `nfet_01v8_lvt` diodes from VIN up with k native `nfet_03v3_nvt` diodes on top, k from 0 to N + 1 with the output diode counted. An all-native chain is the case k = N + 1, so there is no separate loop over the native device as the lower one.

```
make sizing-sweep JOBS=3
```

This runs `run.py` for each chip, which writes `tag_2ua.csv` and `tag_1ua.csv` here, and then `report.py`, which writes `comparison.csv` from the sweeps and `design/<chip>/sizing.toml`. For a trial on a small grid, `run.py` takes `--stages` and `--corner` (each repeatable), `--checks 0` to skip the check, and `--out` to write the CSV elsewhere, for example under `build/`.

## Grid

Values outside the spec file's ranges are dropped, so the native lengths are those of the spec file (0.5 and 0.9 um at present).

| variable | lvt chain, k = 0 | native diodes on top, k = 1 to N + 1 |
|---|---|---|
| stage count N | every second count of the spec's range | every count of the spec's range that the screen keeps |
| lvt length | every length of the spec file | every length of the spec file |
| lvt width | 7, 12, 20, 35, 60, 100 um | 12, 35 um |
| native width | | 5, 12, 30, 80 um |
| native length | | every length of the spec file |
| stage capacitor | 0.5, 1, 1.5, 2, 3, 4, 6, 8, 10 pF | 1, 2, 4, 10 pF |
| final driver nfet | 10, 50, 250, 1000, 2000 um | 250, 1000, 2000 um |
| final driver pfet | 10, 50, 250, 1000, 2000 um | 250, 1000 um |

A native point is run at twice the pairs of an lvt one, and there are N + 1 values of k at each stage count, so the lvt part of its grid is coarser. An all-native chain has no lvt diode, and it is swept at the first lvt width only. Its `diode_w_um` in the CSV means nothing.

## Rows

Every point is tested at each corner of the locked table with the low and the typical capacitance corner (30 pairs), at the spec's load, on the model's equation. A point with native diodes is also run with no load at the same 30 pairs. Each point stops at its first miss. The pair a point misses at goes first for the next point of its job, which changes which miss is named but never whether a point misses.

| test | at the load | with no load |
|---|---|---|
| VOUT and ripple against their targets, the spec's margin taken off | every pair | |
| unmet row (worst figure kept for the ranking) | every pair | |
| lvt rating, the highest voltage across a diode | every pair | |
| native rating, every native diode's nodes at 3.3 V or less over VSS | every pair | every pair |
| drive share of 0.7 or more | every pair | |
| dense-floorplan area against its target | once | |

Where the model refuses a point, the point misses. A query past the native tables' 3.3 V source level is named `native_rating <pair>: past the native tables' 3.3 V`.

## Screen of the native stage counts

Before the native points are swept, a screen runs them with no load from the least stage count up, each point until its first miss, and stops at the first point that holds the native rating at all 30 pairs. A stage count where no point does is cut. Once two counts in a row are cut, the counts above them are cut unscreened, because each added stage raises the chain's climb with no load by about VIN.

## Check

The points that meet every row but the unmet one are ranked on the equation, and the best are run again at every loaded pair with the full model, which runs its cycle model for a chain with native diodes or a leaky one. They are checked two at a time, eight at most. The no-load pairs stay on the equation, which the model takes there in any case. In the first batch where a point passes, the best on its checked figure is run through start-up at every loaded pair, as many pairs at once as the sweep runs processes, against the start-up target. If it starts in time it is the sweep's best (`yes`), else the other is tried. A point that passed the steady-state check but was not started is marked `also`. Only one point of the batch is started because a native point's start-up at the 30 pairs takes about 18 CPU minutes (tag_2ua in the last run below).

## Output

Each CSV holds the points that meet every row but the unmet one on the equation. Its first line names the command and the stage counts the screen cut.

| column | meaning |
|---|---|
| device, length_um | lvt device and length |
| stages | N |
| diode_w_um | lvt width |
| natives | k, the native diodes on top, 0 for an lvt chain |
| native_w_um, native_l_um | native width and length, empty where k = 0 |
| c_stage_pf | stage capacitor |
| driver_nfet_w_um, driver_pfet_w_um | final driver stage widths |
| area_um2 | dense-floorplan area |
| native_peak_open_v | highest native node peak with no load over the 30 pairs |
| unmet_figure | worst figure of the unmet row, from the cycle model where checked |
| t90_us | slowest model t90 of a started point |
| checked | `yes`, `also`, or the first miss of the check |

## Last run

Both chips were run with `build/venv/bin/python studies/sizing_sweep/run.py specs/<chip>.toml --jobs 3` (the commands of `make sizing-sweep` with `JOBS=3`) under `/usr/bin/time -v`, on the model of commit 8b4214b. `report.py` was not run then, because the optimiser's picks for the native chain had not been written yet. It was run later with the sizing files of model version 4 (`doc/sizing.md`), while the sweep itself stayed on the model of commit 8b4214b (version 3).

| | tag_2ua | tag_1ua |
|---|---|---|
| grid points | 93,750 | 93,750 |
| native stage counts screened and cut | 13 to 15 | 13 to 15 |
| native stage counts cut unscreened | 16 to 20 | 16 to 20 |
| points swept | 41,526 | 41,526 |
| points meeting every row but efficiency | 88 (53 with natives) | 456 (164 with natives) |
| CPU, screen | 2.2 min | 2.7 min |
| CPU, equation sweep | 19.4 min | 20.5 min |
| CPU, check | 25.6 min | 0.5 min |
| CPU, whole run | 47.2 min | 23.6 min |
| elapsed | 21 min | 8 min |

The sweep's best points after the check:

| | tag_2ua | tag_1ua |
|---|---|---|
| N | 5 | 20 |
| lvt width | none (all native) | 20 um |
| native diodes | 6 (all) at 30/0.9 um | none |
| stage capacitor | 4 pF | 2 pF |
| final drivers, nfet/pfet | 1000/250 um | 1000/250 um |
| area | 28,493 um2 | 38,186 um2 |
| worst-corner efficiency, cycle model | 5.69 % | 4.41 % |
| slowest t90 | 5.0 us | 76.5 us |
| highest native peak with no load | 3.13 V | |

On tag_2ua the two best points on the equation were checked. The one at native 80 um missed VOUT at sf_hot/low on the cycle model. On tag_1ua the two best were lvt chains, which the model gives on its equation, and the check took half a minute.
