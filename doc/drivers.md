# Clock drivers

Each pump cell makes its two phases from VIN with two tapered inverter chains, drawn by `latvolt/pump.py` from the sizing. The sizing gives the final stage's nfet and pfet widths. The chain tapers down from them toward CLK, the chain that does not take CLK takes `clkb` from an inverter four times its first stage, and there is no non-overlap gate. The plan holds every driver stage to within 2 % of VIN of each rail at ss, fs and sf -20 C, at 50 % and 40 % CLK duty (the swing rule), and the specification holds efficiency to 12 % at every corner. The drivers are the largest loss that the design controls, so this document records three attempts at their power, each run on the schematic with the real drivers, and the design that the sizing now takes.

## How the drivers are drawn

The optional `[drivers]` table of a sizing file sets how the chains are drawn around the sizing's final widths. Every key left out takes the default in the table below.

| key | meaning | default |
|---|---|---|
| `taper` | width ratio between neighbouring stages of a chain | 3 |
| `stages` | inverters per chain, 1 to 8; where the key is absent, as many as keep the first nfet at 2 um or wider | absent |
| `front` | the `clkb` inverter's width over a chain's first stage | 4 |
| `final_pfet` | the final pfets' device: `pfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_hvt` | `pfet_01v8_lvt` |
| `final_pfet_l_um` | the final pfets' length, 0.35 to 4 um | 0.35 |
| `final_pfet_stack` | 1, or 2 for two pfets in series, each of the final width | 1 |
| `final_pfet_scale` | the drawn final pfet width over the sizing's pfet width | 1.25 |

Every nfet of the drivers is `nfet_01v8_lvt` at L 0.15 um, and every pfet before the final stage is `pfet_01v8_lvt` at L 0.35 um. The sizing model takes the drivers' switching and leakage power from the same drawing (`drawn_driver_widths` in `latvolt/model.py`): the `clkb` inverter and both chains, each stage's gate and drain charge switched once a period, and one device of each inverter off at a time.

## Running the attempts

`studies/driver_power/run.py` draws each trial from the committed sizing with its own `[drivers]` table, in `build/driver_power/<tag>/<trial>/<chip>/`, and runs three benches through `signoff sim`, one ngspice thread each:

| bench | corners | gives |
|---|---|---|
| start-up (`benches/<chip>/startup.sp`, signoff's) | ss, fs and sf -20 C, tt 27 C, ff, sf and fs 85 C | VOUT, efficiency, t90 and the input power |
| power (`power_deck` of `studies/native_picks/run.py`) | the same seven | the input power split into the chain, the drivers' switching, their leakage and the clock input |
| drivers (`latvolt/driverbench.py`, 2000 periods) | ss, fs and sf -20 C | each stage's worst rail gap at 50 % and 40 % duty, both-high and both-low time, the phases' edges |

```
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial drawn --jobs 3
PYTHONPATH=. build/venv/bin/python studies/driver_power/report.py --hand drawn tag_2ua tt_room
```

The first writes `studies/driver_power/results/<trial>_<chip>.csv`, one row a corner. The second reads every table, refuses a table whose parts miss the start-up bench's input power by more than 2 % at any corner, and prints each trial's input power summed over the seven corners, its least efficiency and its worst rail gap. A trial holds where every stage meets the swing rule and it meets the VOUT row (1.6 V) and the efficiency row (12 %) at every corner. Of the trials that hold, the one with the least summed input power is the pick, because the chain's power moves little with the drivers.

The power split is measured as in `studies/native_picks/README.md`. With `--hand` the report also sums the efficiency by hand at one corner, as the load power over the sum of the parts. For the drawn drivers of tag_2ua at tt 27 C that is 2 uA times 2.2262 V over (9.498 + 5.541 + 0.0429 + 0.0153) uW, or 29.49 %, against the start-up bench's 29.42 % (+0.25 %). `tests/test_driver_power.py` holds every corner of both chips' drawn tables to 2 % on this sum.

## The drivers at the start

The drivers as drawn when this work began (taper 3, the final pfets 1.25 times the sizing's width, all lvt) meet the efficiency row at every corner, but not the swing rule. The figures come from `run.py --trial drawn --tag check` (`results/drawn_<chip>.csv`).

| chip | corner | VOUT (V) | efficiency (%) | input (uW) | chain (uW) | switching (uW) | leakage (uW) | worst gap, 50 % | worst gap, 40 % |
|---|---|---|---|---|---|---|---|---|---|
| tag_2ua | ss_cold | 1.827 | 28.78 | 12.70 | 7.87 | 4.77 | 0.000 | 1.18 PHI1 | 1.47 PHI2 |
| tag_2ua | fs_cold | 1.695 | 25.37 | 13.37 | 7.90 | 5.31 | 0.148 | 1.98 PHI1 | 6.06 phi2_1 |
| tag_2ua | sf_cold | 2.045 | 29.13 | 14.04 | 9.28 | 4.73 | 0.000 | 4.68 PHI1 | 11.27 PHI1 |
| tag_2ua | tt_room | 2.226 | 29.42 | 15.14 | 9.50 | 5.54 | 0.043 | | |
| tag_2ua | ff_hot | 2.299 | 14.78 | 31.12 | 18.04 | 6.55 | 6.403 | | |
| tag_2ua | sf_hot | 2.075 | 13.29 | 31.24 | 25.68 | 5.53 | 0.049 | | |
| tag_2ua | fs_hot | 2.171 | 14.46 | 30.03 | 9.66 | 6.00 | 14.185 | | |
| tag_1ua | ss_cold | 1.863 | 28.50 | 6.54 | 4.01 | 2.52 | 0.000 | 1.44 PHI1 | 2.82 PHI1 |
| tag_1ua | fs_cold | 1.769 | 25.20 | 7.02 | 4.00 | 2.88 | 0.095 | 0.97 PHI1 | 0.63 PHI1 |
| tag_1ua | sf_cold | 2.119 | 28.97 | 7.31 | 4.74 | 2.51 | 0.000 | 2.70 PHI1 | 4.93 PHI1 |
| tag_1ua | tt_room | 2.233 | 28.71 | 7.78 | 4.81 | 2.91 | 0.028 | | |
| tag_1ua | ff_hot | 2.305 | 14.07 | 16.38 | 9.26 | 3.38 | 3.694 | | |
| tag_1ua | sf_hot | 2.078 | 12.78 | 16.26 | 13.33 | 2.88 | 0.031 | | |
| tag_1ua | fs_hot | 2.181 | 13.38 | 16.31 | 4.91 | 3.26 | 8.031 | | |

The gaps are in % of VIN. The worst efficiency is at sf 85 C, where the native diodes conduct backwards and the chain takes 82 % of the input. The drivers' leakage peaks at fs 85 C, where the lvt pfets are fast and leak 47 % (tag_2ua) and 49 % (tag_1ua) of the input. The swing fails at sf -20 C, where the lvt pfet is slow and the final pull-up can't bring its phase to VIN within the 40 ns high phase at 40 % duty.

## Attempt 1: the final pfets

The first attempt replaced the final pfets by devices that leak less at fs 85 C: `pfet_01v8_lvt` at L 0.5 and 0.8 um, a stack of two lvt pfets, and the kit's `pfet_01v8` and `pfet_01v8_hvt`. The details, the device probe and every run are in `studies/driver_power/pfet.md`, and the trials in `studies/driver_power/trials_pfet.py`.

A single-device probe (an exploratory deck, not part of the study's scripts) gave the width each candidate needs to keep the drawn pfet's on-resistance at sf -20 C, and what that width costs.

| final pfet | width for the drawn on-resistance | off current at fs 85 C | gate charge |
|---|---|---|---|
| lvt, L 0.5 um | 4.76 times | 0.69 times | 5.7 times |
| lvt, L 0.8 um | 11.6 times | 0.36 times | 20 times |
| two lvt in series | 2.1 times each | 0.60 times | 4.2 times |
| `pfet_01v8` | about 8e4 times | | |
| `pfet_01v8_hvt` | about 3e6 times | | |

At the drawn drive every longer or stacked candidate leaks less, 0.36 to 0.69 times as much, but carries 4 to 20 times the gate charge. The pre-driver must switch that charge every period, so the switching grows faster than the leakage falls, and the pre-driver's own edges slow. The standard and high-threshold pfets barely conduct with 0.6 V on the gate at -20 C.

Screens at sf -20 C and two full trials (`run.py --trial pfet_stack_s260 --tag pfet --jobs 3 --reuse`, and `pfet_l050_s600` with `--no-swing`) gave:

| trial | chip | input over 7 corners (uW) | least efficiency | worst rail gap at the cold corners | fs 85 C leakage (uW) |
|---|---|---|---|---|---|
| drawn | tag_2ua | 147.6 | 13.29 % at sf_hot | 11.27 % (sf_cold, 40 %) | 14.19 |
| `pfet_stack_s260` | tag_2ua | 163.2 | 12.18 % at sf_hot | 32.41 % (sf_cold, 40 %) | 10.36 |
| `pfet_l050_s600` | tag_2ua | 176.7 | 11.87 % at sf_hot | 35.46 % (sf_cold, 40 %, 600 periods) | 11.33 |
| drawn | tag_1ua | 77.6 | 12.78 % at sf_hot | 4.93 % (sf_cold, 40 %) | 8.03 |
| `pfet_stack_s260` | tag_1ua | 84.9 | 11.70 % at sf_hot | 18.19 % (fs_cold, 40 %) | 5.83 |
| `pfet_l050_s600` | tag_1ua | 91.5 | 11.42 % at sf_hot | 15.88 % (sf_cold, 40 %, 600 periods) | 6.29 |

At the drawn width, the L 0.5 pfet and the stack leave VOUT at 0.39 to 1.47 V at sf -20 C, and the standard and high-threshold pfets at ten times the sizing's width do not swing at all (VOUT 0.36 V). The stack saves 2 to 4 uW of leakage at fs 85 C but adds 0.9 to 4.9 uW of switching at every corner, so it costs 15.6 uW (tag_2ua) and 7.3 uW (tag_1ua) more over the seven corners. None of these trials holds the swing rule, so none is picked.

## Attempt 2: the taper and the number of stages

The second attempt changed only the chains before the final stage, with the `taper` and `stages` keys: tapers of 2, 2.5, 4, 6 and 10 against the drawn 3. The details and every run are in `studies/driver_power/taper.md`, and the trials in `studies/driver_power/trials_taper.py`. The full trials were run with `run.py --trial taper_t4 --trial taper_t25 --tag taper --jobs 2 --reuse`, after screens of the others at the cold corners.

| trial | chip | widths before the final stage (nfet/pfet, um) | input over 7 corners (uW) | least efficiency | worst rail gap at the cold corners |
|---|---|---|---|---|---|
| drawn (3) | tag_2ua | 2.377/0.885, 7.131/2.655, 21.392/7.964, 64.177/23.893 | 147.6 | 13.29 % at sf_hot | 11.27 % PHI1 (sf_cold, 40 %) |
| `taper_t25` | tag_2ua | 4.929/1.835, 12.322/4.587, 30.805/11.468, 77.013/28.671 | 154.7 | 13.02 % at sf_hot | 5.54 % PHI1 (sf_cold, 40 %) |
| `taper_t4` | tag_2ua | 3.008/1.12, 12.033/4.48, 48.133/17.919 | 141.0 | 13.60 % at sf_hot | 91.83 % PHI1 (ss_cold, 40 %) |
| drawn (3) | tag_1ua | 3.712/1.382, 11.135/4.145, 33.405/12.436 | 77.6 | 12.78 % at sf_hot | 4.93 % PHI1 (sf_cold, 40 %) |
| `taper_t25` | tag_1ua | 2.566/0.955, 6.414/2.388, 16.034/5.969, 40.086/14.924 | 80.5 | 12.49 % at sf_hot | 5.47 % PHI1 (sf_cold, 40 %) |
| `taper_t4` | tag_1ua | 6.263/2.332, 25.054/9.327 | 73.8 | 12.94 % at sf_hot | 8.63 % PHI1 (sf_cold, 40 %) |

A taper of 4 saves 6.6 uW (tag_2ua) and 3.8 uW (tag_1ua) over the seven corners, most of it leakage of the smaller pre-driver pfets at the hot corners, but the tag_2ua PHI1 chain stalls at ss -20 C and 40 % duty, and at 6 and 10 the chains stop switching at the cold corners (600-period screens). A taper of 2.5 brings every pre-driver within 2 % at every cold corner on both chips, and it clears the drawn tag_2ua's worst pre-driver gap (6.06 % on phi2_1 at fs -20 C). The gap it leaves is on PHI1 itself at sf -20 C and 40 % duty, where the slow pfet pulls up three stage capacitors in the 40 ns high phase (a 26 ns rise against a 12 ns fall at taper 2.5 in tag_2ua). PHI1 follows CLK whatever the stage count, so no taper or count reaches that gap. No trial holds the swing rule, so none is picked on its own.

Against the taper of 4 the drawn taper of 3 switches 1.13 times as much at tt 27 C on both chips and leaks 1.11 times as much at fs 85 C. The model had taken a taper of 4 for a chain drawn with 3, so its switching read 12.5 % low from the taper alone (the pending row `latvolt:model:driver_taper`, now closed). It now takes the drawn chains device by device (`drawn_driver_widths`), the `clkb` inverter and the final pfets' drawn width included.

## Attempt 3: charge sharing between the phases

The third attempt connected PHI1 and PHI2 through an lvt transmission gate (4/0.15 um nfet, 4/0.35 um pfet) for a few ns at each clock edge while all four final devices were held off, so that the falling phase hands part of its charge to the rising one. The trial `share_tg4` (`studies/driver_power/trials_share.py`) redraws each final device with its own gate path, headed by a NAND or NOR of the clock and a late tap of a 15-inverter tap line from VIN, and makes the share window from tap pairs. The circuit, its sizes and every run are in `studies/driver_power/share.md`.

A hand estimate from a small-signal probe gave the charge in reach. The power bench counts the charge the phases push into the stage capacitors as the chain's, so sharing can only recycle the phase nodes' own capacitance, about 0.23 and 0.20 pF on the two tag_2ua phases (the final drains and the pumped nodes' diodes). A lossless share to mid-rail would save 0.78 uW on tag_2ua and 0.40 uW on tag_1ua, and the 4 um switch reaches about 70 % of mid-rail in 6 ns, because each of its devices has only 0.3 V of gate drive there. The generator was estimated at about 1.1 uW.

The runs (`run.py --trial share_tg4 --tag share --jobs 2`, then the warm start-up runs with `--reuse --no-swing` and the four warm corners) confirm it:

| chip | corner | efficiency, shared (drawn) | VOUT, shared (drawn) | generator (uW) | through the switch (uW) |
|---|---|---|---|---|---|
| tag_2ua | tt_room | 27.90 % (29.42 %) | 1.970 V (2.226 V) | 0.755 | 0.248 |
| tag_2ua | ff_hot | 13.86 % (14.78 %) | 2.265 V (2.299 V) | 2.724 | 0.545 |
| tag_2ua | sf_hot | 13.05 % (13.29 %) | 1.988 V (2.075 V) | 0.735 | 0.392 |
| tag_2ua | fs_hot | 6.22 % (14.46 %) | 0.800 V (2.171 V) | 3.267 | 0.063 |
| tag_1ua | tt_room | 25.75 % (28.71 %) | 1.942 V (2.233 V) | 0.824 | 0.162 |
| tag_1ua | ff_hot | 12.33 % (14.07 %) | 2.258 V (2.305 V) | 2.885 | 0.430 |
| tag_1ua | sf_hot | 12.21 % (12.78 %) | 1.918 V (2.078 V) | 0.807 | 0.266 |
| tag_1ua | fs_hot | 12.12 % (13.38 %) | 1.906 V (2.181 V) | 3.574 | 0.253 |

At sf 85 C, the corner of least efficiency on both chips, the switch hands at most 0.39 uW (tag_2ua) and 0.27 uW (tag_1ua) across while the generator alone draws 0.74 and 0.81 uW, so efficiency falls by 0.24 and 0.57 points. At -20 C the tap line does not finish its edges within a half period, the heads never enable a final device, and every stage misses the swing rule by about 100 % at ss, fs and sf (VOUT 0.09 V at ss -20 C on tag_2ua). The full run stopped at the start-up bench of tag_2ua at fs -20 C, where signoff could not measure the ripple of a pump that did not start, so no results table was written for this trial. Charge sharing costs more than it saves at the worst corner, and it is not kept.

The switch must never be on while a final device drives. `studies/driver_power/share_timing.py` reads a waveform table of the switch gates and the four final gates and returns the longest overlap, taking a device as on once its gate is 0.2 V past its source rail. With the final settings, short probe runs of 20 periods at sf and fs 85 C on tag_2ua show no overlap (the switch turns on 1.5 to 4.4 ns after the last final device turns off). An earlier setting of the window taps overlapped a driving nfet by 4.3 ns at fs 85 C, and the other corners and tag_1ua were not probed with the final settings. `tests/test_share_timing.py` checks a table cut from one simulated waveform (ff 85 C, earlier settings, 0.36 ns to spare), the same table with the window moved just past the limit, which fails, and missing, garbled, short and empty tables, which must fail.

## What the swing rule costs

Neither attempt found a design that holds the swing rule, so the lvt pfets at L 0.35 um were widened until it held, to measure its price (`studies/driver_power/trials_width.py`, run folder `build/driver_power/pick/`). A screen at sf -20 C showed that the final pfets alone, twice the sizing's width (`pfet_lvt_s200`), still leave tag_2ua's PHI1 3.68 % from VIN at 40 % duty, while every pfet of the clock path widened together does better for the same final width. The full trials are:

```
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_lvt_all150 --chip tag_1ua --tag pick --jobs 1 --reuse
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_lvt_all200 --chip tag_2ua --tag pick --jobs 1 --reuse
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_lvt_t25_all200 --chip tag_2ua --tag pick --jobs 2
```

| trial | chip | change | worst rail gap at the cold corners | input over 7 corners (uW) | efficiency at fs 85 C | leakage at fs 85 C (uW) |
|---|---|---|---|---|---|---|
| drawn | tag_2ua | none | 11.27 % (sf_cold, 40 %) | 147.6 | 14.46 % | 14.19 |
| `pfet_lvt_all200` | tag_2ua | every pfet twice as wide | 18.75 % phi2_1 (fs_cold, 40 %) | 178.0 | 9.55 % | 27.95 |
| `pfet_lvt_t25_all200` | tag_2ua | every pfet twice as wide, taper 2.5 | 1.09 % (fs_cold, 50 %), holds | 187.4 | 8.90 % | 30.31 |
| drawn | tag_1ua | none | 4.93 % (sf_cold, 40 %) | 77.6 | 13.38 % | 8.03 |
| `pfet_lvt_all150` | tag_1ua | every pfet 1.5 times as wide | 1.61 % (ss_cold, 40 %), holds | 85.1 | 10.81 % | 11.40 |

Both designs that hold the swing rule miss the efficiency row at fs 85 C, by 3.1 points (tag_2ua) and 1.2 points (tag_1ua), because the pfet leakage there grows with the width that the sf -20 C swing needs. With lvt drivers fed from 0.6 V, the swing rule at 40 % duty and the efficiency row can't be held together on either chip by any trial of this document. The efficiency row is the specification's and is met by the drawn drivers, so `report.py` counts a trial as holding only where it also meets the VOUT and efficiency rows, and no trial does.

## The drivers kept

The drivers stay as drawn: both chains taper by 3, the final pfets are `pfet_01v8_lvt` at L 0.35 um and 1.25 times the sizing's width, and there is no share switch. No trial both holds the swing rule and meets the VOUT and efficiency rows at every corner (`report.py` prints none for either chip). Of the trials that meet the rows, only the taper of 4 takes less input power than the drawn drivers (4.5 % less on tag_2ua, 4.9 % on tag_1ua), but its tag_2ua PHI1 chain stalls at ss -20 C and 40 % duty (91.8 % of VIN), where the drawn chain comes within 1.47 %, so the taper of 3 stays. The swing rule stays open in `signoff/pending` (`latvolt:case:driver_swing`) with its best figure, 11.27 % of VIN on tag_2ua's PHI1 and 4.93 % on tag_1ua's PHI1, both at sf -20 C and 40 % duty, and the three attempts and the widened trials above are its record. A driver whose off pfets see a gate above VIN, from a rail that the pump itself makes, would cut the hot leakage without the cold drive, but it needs a level shifter at 0.6 V and was not tried.

The sizing model now charges the drivers as they are drawn (model version 4), and both chips were sized again on it (`doc/sizing.md`).

## The driver bench at every corner

The driver bench (`benches/<chip>/drivers.sp`, written by `latvolt/driverbench.py`) was run on the committed netlists of both chips at all 15 corners and in 10 mismatch samples at ss -20 C, each at 50 % and 40 % CLK duty, with `PYTHONPATH=. build/venv/bin/python studies/drivers/run.py --chip <chip> --jobs 3` (netlists ebb9bd53faba for tag_2ua and 4db7001df44a for tag_1ua, as the script prints them, tables in `studies/drivers/<chip>.csv` and `<chip>_mismatch.csv`). The longest edge is the longest 10-90 % edge of PHI1 and PHI2, and 50.0 ns is the bench's value for a phase that never crosses both 10 and 90 % of VIN. Both high and both low are the time per period that both phases spend above or below VIN/2. The worst gap is the largest rail gap of any stage, in % of VIN, with its stage where it is not 0.

tag_2ua:

| corner | longest edge, 50 % (ns) | both high, 50 % (ns) | both low, 50 % (ns) | worst gap, 50 % | longest edge, 40 % (ns) | both high, 40 % (ns) | both low, 40 % (ns) | worst gap, 40 % |
|---|---|---|---|---|---|---|---|---|
| tt_room | 1.1 | 1.0 | 0.3 | 0.00 | 1.1 | 1.0 | 0.3 | 0.00 |
| tt_cold | 2.1 | 3.5 | 0.0 | 0.00 | 2.1 | 3.5 | 0.0 | 0.00 |
| tt_hot | 1.3 | 0.5 | 0.3 | 0.00 | 1.4 | 0.5 | 0.4 | 0.00 |
| ss_room | 2.5 | 3.0 | 0.0 | 0.00 | 2.5 | 3.0 | 0.0 | 0.00 |
| ss_cold | 9.2 | 14.7 | 0.0 | 1.18 PHI1 | 8.0 | 14.7 | 0.0 | 1.47 PHI2 |
| ss_hot | 1.4 | 1.1 | 0.4 | 0.00 | 1.6 | 1.1 | 0.4 | 0.00 |
| ff_room | 0.7 | 0.3 | 0.3 | 0.00 | 0.8 | 0.3 | 0.3 | 0.00 |
| ff_cold | 0.9 | 0.6 | 0.3 | 0.00 | 0.9 | 0.6 | 0.3 | 0.00 |
| ff_hot | 1.4 | 0.3 | 0.3 | 0.00 | 1.6 | 0.3 | 0.3 | 0.00 |
| sf_room | 6.2 | 0.0 | 3.1 | 0.00 | 7.0 | 0.0 | 3.3 | 0.22 PHI1 |
| sf_cold | 23.6 | 0.0 | 11.2 | 4.68 PHI1 | 50.0 | 0.0 | 11.8 | 11.27 PHI1 |
| sf_hot | 5.5 | 0.0 | 2.1 | 0.00 | 5.8 | 0.0 | 2.4 | 0.00 |
| fs_room | 2.5 | 7.5 | 0.0 | 0.03 PHI1 | 2.4 | 7.5 | 0.0 | 0.00 |
| fs_cold | 13.9 | 22.8 | 0.0 | 1.98 PHI1 | 12.1 | 23.4 | 0.0 | 6.06 phi2_1 |
| fs_hot | 1.4 | 3.2 | 0.0 | 1.15 phi2_1 | 1.4 | 3.2 | 0.0 | 1.15 phi2_1 |

tag_1ua:

| corner | longest edge, 50 % (ns) | both high, 50 % (ns) | both low, 50 % (ns) | worst gap, 50 % | longest edge, 40 % (ns) | both high, 40 % (ns) | both low, 40 % (ns) | worst gap, 40 % |
|---|---|---|---|---|---|---|---|---|
| tt_room | 1.2 | 1.5 | 0.0 | 0.00 | 1.2 | 1.5 | 0.0 | 0.00 |
| tt_cold | 2.3 | 1.2 | 0.6 | 0.00 | 2.3 | 1.2 | 0.6 | 0.00 |
| tt_hot | 1.0 | 1.6 | 0.0 | 0.00 | 1.1 | 1.6 | 0.0 | 0.00 |
| ss_room | 2.6 | 1.3 | 0.9 | 0.00 | 2.6 | 1.4 | 1.0 | 0.00 |
| ss_cold | 6.7 | 0.3 | 5.2 | 1.44 PHI1 | 8.1 | 0.3 | 5.5 | 2.82 PHI1 |
| ss_hot | 1.4 | 1.4 | 0.0 | 0.00 | 1.4 | 1.4 | 0.0 | 0.00 |
| ff_room | 0.7 | 1.4 | 0.0 | 0.00 | 0.7 | 1.4 | 0.0 | 0.00 |
| ff_cold | 0.9 | 1.6 | 0.0 | 0.00 | 0.9 | 1.6 | 0.0 | 0.00 |
| ff_hot | 1.1 | 1.4 | 0.0 | 0.00 | 1.2 | 1.4 | 0.0 | 0.00 |
| sf_room | 4.9 | 5.2 | 0.0 | 0.00 | 5.4 | 5.1 | 0.0 | 0.00 |
| sf_cold | 14.3 | 13.2 | 0.0 | 2.70 PHI1 | 18.7 | 13.1 | 0.0 | 4.92 PHI1 |
| sf_hot | 5.0 | 3.2 | 0.0 | 0.00 | 5.3 | 3.1 | 0.0 | 0.00 |
| fs_room | 2.5 | 0.3 | 1.1 | 0.12 PHI1 | 2.5 | 0.3 | 1.2 | 0.00 |
| fs_cold | 5.4 | 0.0 | 7.0 | 0.97 PHI1 | 5.5 | 0.0 | 7.2 | 0.63 PHI1 |
| fs_hot | 1.4 | 1.1 | 0.0 | 0.55 phi1_1 | 1.4 | 1.1 | 0.0 | 0.55 phi1_1 |

The swing rule fails on the drawn drivers at sf -20 C on both chips (PHI1, 4.68 and 11.27 % on tag_2ua, 2.70 and 4.93 % on tag_1ua at 50 and 40 % duty), at fs -20 C and 40 % duty on tag_2ua (phi2_1, 6.06 %) and at ss -20 C and 40 % duty on tag_1ua (PHI1, 2.82 %). The skew between the chains has opposite signs on the two chips, whose chains differ in parity: tag_2ua's phases are both high at ss and fs and both low at sf, and tag_1ua's the reverse. The longest both-high or both-low time is 23.4 ns (tag_2ua, fs -20 C, 40 %). These figures do not enter the model's conduction share yet (`latvolt:case:driver_timing`).

### Mismatch at ss -20 C

The 10 mismatch samples at ss_cold, from `<chip>_mismatch.csv`:

| chip | duty | worst gap (% of VIN) | samples over 2 % | longest edge (ns) | both high (ns) | both low (ns) |
|---|---|---|---|---|---|---|
| tag_2ua | 50 % | 0.08 to 3.52 | 3 of 10 | 8.2 to 12.9 | 7.0 to 26.8 | 0.0 to 10.0 |
| tag_2ua | 40 % | 0.19 to 32.61 | 2 of 10 | 7.9 to 50.0 | 7.2 to 28.7 | 0.0 to 9.9 |
| tag_1ua | 50 % | 1.11 to 1.88 | 0 of 10 | 6.2 to 8.4 | 0.0 to 7.4 | 0.4 to 14.8 |
| tag_1ua | 40 % | 1.93 to 4.31 | 9 of 10 | 7.1 to 12.2 | 0.0 to 7.3 | 0.5 to 15.3 |

The worst stage is a final one in every sample. In tag_2ua sample 7 at 40 % duty PHI2 stays 32.6 % of VIN from a rail and never completes its swing, and in sample 2 it misses by 8.9 %. Without mismatch tag_2ua holds the rule at ss -20 C (1.47 %), so the skew that mismatch adds between the chains eats the short phase. tag_1ua's PHI1 misses at 40 % duty in 9 of the 10 samples, by at most 4.31 %.
