# Pump benches

The pump cell `dickson_<chip>` is measured by five testbenches: start-up, load line, output leakage, lowest VIN and the no-load rating. Each bench is a small deck per chip under `benches/<chip>/` that instantiates the cell and includes a body shared by both chips:

```
* Start-up bench of dickson_tag_2ua
Xdut VIN CLK VOUT 0 dickson_tag_2ua
.include "../pump_startup.sp"
.end
```

The body holds the sources, the load and the measurements. It loads no models and sets no temperature and no `vdd`, `iload` or `fclk`, because signoff supplies them from each corner of `signoff/pump_<chip>.limits.toml`. Every figure is printed as `name = number` in the unit that its name ends with.

| bench | body | analysis | figures |
|---|---|---|---|
| startup | `benches/pump_startup.sp` | one 150 us transient | `vout_v`, `ripple_mv`, `t90_us`, `efficiency_pct`, with `settled_v` and `t90_settled_us` |
| load | `benches/pump_load.sp` | six 150 us transients | `vout_at_<share>_v` and `settled_at_<share>_v` for shares 0x, 0p25x, 0p5x, 1x, 2x and 4x of `iload` |
| leakage | `benches/pump_leakage.sp` | operating point | `ileak_na` |
| vinmin | `benches/pump_vinmin.sp` | one transient of up to 900 us | `vin_min_v` |
| noload | `benches/pump_noload.sp` | one 550 us transient from set node voltages | `fall_mv`, with its two parts and five readings |

## Running a bench

You run a bench through signoff, which writes the deck of each corner with the models, the temperature, the parameters and the cell:

```
signoff sim signoff/pump_2ua.toml startup --corner tt_room --schematic --samples 0 -j 1
```

Note that without `--samples 0` the command also runs the 40 mismatch samples of the `_mc` rows, spread over every core.

To run a body by hand, write a deck with the `.lib` line of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and a section, a `.temp` line, `.param vdd=0.6 iload=2e-6 fclk=10e6`, the cell's netlist with its `**.subckt` and `**.ends` lines uncommented, and the lines of the per-chip deck. Run it with `ngspice -b` and the kit's `spinit` as `.spiceinit`.

## Stimulus and load

| element | startup and load | leakage | vinmin |
|---|---|---|---|
| VIN (`Vvin`) | 0 V, stepping to `{vdd}` in 1 ns at t = 0 | 0 V | `{vdd}` from 1 ns to 100 us, then a linear ramp to 0.2 V at 900 us |
| CLK | pulse of `{vdd}` from `Vclk`, 50 % duty, 1 ns edges, starting low | 0 V from `Vclk` | VIN times a unit pulse of the same timing (`Bclk`) |
| load | `Bload` behind the 0 V source `Vload` | none | `Bload` behind `Vload` |
| VOUT | pump output | held at 1.6 V by `Vhold` | pump output |

The load sinks `{iload}` while VOUT is above 0.1 V and falls linearly to zero at 0 V, so a weak pump is never dragged below ground. Every node starts at 0 V, since the operating point before the transient is taken with VIN and CLK at 0 V. Every run uses one thread and ngspice's own step control. The transient's print step of 50 ns is the only cap on the time step, so the figures are not converged in the step, and efficiency and VOUT at sf_hot read higher than with the step capped at 0.5 ns.

## Start-up bench

| figure | definition |
|---|---|
| `vout_v` | mean of VOUT over 140 to 150 us |
| `ripple_mv` | peak to peak of VOUT over 148 to 150 us |
| `settled_v` | settled value from the three-window estimate below, 0 where the estimate refuses |
| `t90_us` | first time VOUT reaches 90 % of `settled_v`, or of 1.6 V where `settled_v` is lower |
| `t90_settled_us` | first time VOUT reaches 90 % of `settled_v` alone |
| `efficiency_pct` | mean load power over the mean power delivered by `Vvin` and `Vclk`, both over 140 to 150 us, and 0 where that input power is not positive |

The bench also prints the window means `m1_v`, `m2_v` and `m3_v`, `ripple_v`, and the mean powers `load_w` and `input_w`, and a line beginning `settling:` that says how the settled value was found. A t90 that is never reached reads the run length, 150 us, which fails the 100 us row. t90 is interpolated between the two samples either side of the crossing.

### Settling estimate

A pump that is still rising at 150 us reads a low mean and so a short t90 against it. The bench therefore estimates the settled value from the means m1, m2 and m3 over 120 to 130, 130 to 140 and 140 to 150 us:

1. Where m1 and m3 differ by less than 0.1 % of m3, the settled value is m3.
2. Otherwise the steps m2 - m1 and m3 - m2 must have the same sign, and their ratio r must be under 0.9.
3. The settled value is then the geometric limit m3 + (m3 - m2)·r/(1 - r), which is exact for a first-order tail.
4. Where the steps change sign, the first step is zero, r is 0.9 or more, or the limit lies more than 5 % beyond m3, the estimate refuses. The bench then prints `settled_v = 0` and 150 us for both t90 figures.

For a first-order output the estimate refuses from a time constant of about 47.6 us. A 45 us output gives r = 0.80 and a limit 4.2 % beyond m3, so it reads its exact settled value and its true t90 of 103.6 us, which fails the start-up row by t90 alone. `vout_v` stays the mean of the last 10 us, so a pump that is still rising reads below its settled value (1.5 % below at ss, -20 C, in the settling check below).

## Load bench

The load bench runs the start-up transient six times with the load at 0, 0.25, 0.5, 1, 2 and 4 times `iload`, through `alterparam load_share` and `reset`. `vout_at_<share>_v` is the mean of VOUT over 140 to 150 us of that run, and `settled_at_<share>_v` is the three-window estimate of that run, 0 where it refuses. The shares are written 0x, 0p25x, 0p5x, 1x, 2x and 4x. The bench runs at tt only and feeds the datasheet, so it carries no row.

At no load the output still creeps at 150 us and the estimate refuses, so `vout_at_0x_v` is only a lower bound of the highest VOUT. The datasheet must take its highest VOUT from the bound (N+1)·VIN until a longer no-load run is added.

## Leakage bench

The leakage bench solves one operating point with CLK at 0 V, VIN at 0 V and VOUT held at 1.6 V by `Vhold`. `ileak_na` is the current that `Vhold` drives into the pump's output, so it is positive for current flowing from the output back into the pump.

## Lowest-VIN bench

The lowest-VIN bench holds VIN at `{vdd}` for 100 us while the pump starts, then ramps VIN and the clock amplitude down at 0.5 mV/us from 0.6 V to 0.2 V at 900 us. `vin_min_v` is VIN where VOUT first falls through 1.0 V on the ramp, interpolated between the samples either side. The run stops once VOUT is under 0.9 V on the ramp, since nothing after that is read, so most runs end well before 900 us.

| case | log line begins | `vin_min_v` |
|---|---|---|
| VOUT falls through 1 V on the ramp | `vinmin: VOUT falls through 1 V` | VIN at the crossing |
| VOUT is under 1 V when the ramp starts | `vinmin: VOUT is under 1 V when the ramp starts` | VIN at the ramp start, `{vdd}` (0.6 V, which fails the 0.45 V row) |
| VOUT never falls under 1 V | `vinmin: VOUT never falls under 1 V` | 0.2 V, the ramp's end, an upper bound of the true figure |

Because VOUT lags the falling input, the ramp reads low, which is the optimistic side of a maximum. The rate of 0.5 mV/us was chosen from the ramp study below. It halves the error of a 1 mV/us ramp for 10 % (fs, -20 C) to 26 % (tt, 27 C) more CPU time. A 0.25 mV/us ramp halves the error again, but at tt it costs 1.6 times as much.

## No-load rating bench

The native diodes' nodes must stay at or under 3.3 V over their grounded bodies at every corner, also with no load. Near that level and with no load the diodes carry only pA to nA, so the chain settles over milliseconds in the cold, far longer than a bench can run. The no-load bench therefore starts the pump where its top pumped node peaks at the bound and reads only which way the output moves. An output that falls shows that the settled state lies below the start, and an output that rises fails.

The start depends on the stage count, so the per-chip deck `benches/<chip>/noload.sp` is generated from the chip's sizing, and `make pump` writes it after the driver bench:

```
python -m latvolt.noloadbench design/tag_2ua/sizing.toml --out benches/tag_2ua/noload.sp
```

The generator draws the pump with `latvolt.pump`, so it refuses what the pump writer refuses, such as a missing file or a missing or garbled `stages`. It also refuses a pump whose output diode is not native, because that pump has no rated node to start at the bound.

### Start

With no drops, node k of an N-stage chain sits at VIN + (k - 1)·s in its low half and VIN + k·s in its high half, and VOUT at VIN + N·s. The bench takes s = (3.3 V - VIN)/N, so that the top node nN peaks at 3.3 V, and sets each pumped node by `.ic` in the half that its phase is in at t = 0. CLK starts low, and PHI1 follows it through an even number of inverters while PHI2 passes an odd number, so the odd nodes start in their low half and the even nodes in their high half. The generator traces that polarity through the drawn drivers and writes each level as an expression of `{vdd}`. At VIN = 0.6 V the starts are:

| node | five stages, s = 0.54 V | four stages, s = 0.675 V |
|---|---|---|
| n1 | 0.60 V, low half | 0.60 V, low half |
| n2 | 1.68 V, high half | 1.95 V, high half |
| n3 | 1.68 V, low half | 1.95 V, low half |
| n4 | 2.76 V, high half | 3.30 V, high half |
| n5 | 2.76 V, low half | |
| VOUT | 3.13 V | 3.13 V |

VIN is a DC source at `{vdd}` and CLK is the start-up bench's pulse, with no load. The deck has no `uic`, so the drivers take their levels from the operating point, which is solved with the pumped nodes and VOUT held at their starts.

VOUT starts 0.17 V under the bound. In its high half the top node rises above VOUT by the output diode's drop, so the output level whose top node peaks at the bound lies one drop under 3.3 V. Started at 3.3 V instead, tag_2ua without the clamp (commit df96bb4) passes at ss and -20 C, its output falling by 0.7 uV over the last window while its top node peaks at 3.465 V, 0.165 V over the output, at the end of the run (`signoff sim build/noload_bench/config/at_bound_2ua.toml noload --corner ss_cold --schematic --samples 0 -j 1`, a copy of the deck with `output_drop_v=0`). A start at the bound therefore lets through a pump whose top node settles up to one diode drop over it. The bench takes that drop, rounded up to 0.17 V. A start further under the bound errs on the safe side, since it can only fail a pump whose settled output lies between the start and the bound.

### Run and figures

The run is 5500 clock periods (550 us at 10 MHz) with one thread and reltol at 1e-4, and the output is averaged over the last two windows of 100 periods.

| figure | definition |
|---|---|
| `late_fall_mv` | mean of VOUT over periods 5300 to 5400 less its mean over periods 5400 to 5500 |
| `start_fall_mv` | VOUT's start less its mean over periods 5400 to 5500 |
| `fall_mv` | the larger of the two, the figure of the row |
| `vout_start_v`, `vout_early_v`, `vout_end_v` | VOUT's start and its two window means |
| `top_start_peak_v`, `top_end_peak_v` | peak of the top pumped node over the first and the last 100 periods |

The row `native_noload` of each pump configuration holds `fall_mv` to at least 0 at every corner. signoff fails a figure that meets a lone maximum only by being negative, so the row holds a fall to a minimum rather than a rise to a maximum. The top node's peaks are readings only. The phases overshoot VIN by up to 80 mV at their edges (seen at ss and -20 C), so over the first 100 periods the top node peaks 0.06 to 0.17 V over the bound.

The fall from the start counts because an output that has settled well under its start reads only solver noise over the last window. In the runs below, tag_2ua at sf and 85 C settled 0.57 V under its start and read -0.0025 mV over the last window. A first version of the bench, which read the last window alone, failed tag_1ua at that corner by 0.031 mV of such noise. The second window mean is taken about the first, because `meas` keeps seven digits, a microvolt at the output, and the late fall in the cold is a few microvolts.

The run length comes from three runs of 10000 periods from the bench's start, made as plain ngspice decks with the kit from `$PDK_ROOT` and reltol at 1e-4 by a scratch script under `build/noload_bench/exp/` that is not kept in the project. The fall was read after every 10 periods, and the table gives the count after which its direction no longer changed:

| pump | corner | direction at the end | direction fixed from |
|---|---|---|---|
| tag_2ua, five stages (df96bb4, no clamp) | ss, -20 C | rises | 200 periods |
| tag_2ua, four stages | ss, -20 C | falls | 5150 periods |
| tag_2ua, four stages | tt, 27 C | falls | 260 periods |

The four-stage variant is the tag_2ua sizing of commit df96bb4 with `stages = 4` and `native_diodes = 5`, drawn by `latvolt.pump` and xschem as `make pump` does. Its s of 0.675 V exceeds the 0.6 V swing of the phases, so its start holds more charge than the chain can pump, and at ss and -20 C the surplus flows into the output for 5150 periods before the output falls. The bench runs 5500 periods, so that the variant falls by 4.5 uV there rather than 0.07 uV. At the default reltol of 1e-3 an earlier four-stage run at ss and -20 C drifted by 0.3 mV and changed direction again at 9440 periods from solver noise alone. One run took 118 to 232 CPU s, depending on the corner and on the load of the machine (198 s on average over the 15 corners of tag_2ua).

### Results

Both pumps as drawn before the output clamp were run at the 15 corners with

```
signoff sim build/noload_bench/config/noload_2ua.toml noload --corner tt_room,tt_cold,tt_hot,ss_room,ss_cold,ss_hot,ff_room,ff_cold,ff_hot,sf_room,sf_cold,sf_hot,fs_room,fs_cold,fs_hot --schematic --samples 0 -j 2 --out build/noload_bench/runs/tag_2ua
```

where the configuration is a copy of `signoff/pump_2ua.toml` with the bench, the row and a name of its own. tag_1ua ran the same way from `build/noload_bench/config/head_1ua.toml` into `build/noload_bench/runs/head_1ua`. The netlists are those of commit df96bb4, without the output clamp, whose device lines hash to 2cfcf8f35494 (tag_2ua) and d86d62fec66d (tag_1ua) in the first 12 hex digits of their SHA-256. The tag_1ua runs at fs_room, fs_cold and fs_hot were stopped from outside the run, so signoff's decks of those corners were run with ngspice directly, as its `run.log.cmd` gives.

| corner | tag_2ua `fall_mv` | tag_2ua `top_end_peak_v` | tag_1ua `fall_mv` | tag_1ua `top_end_peak_v` |
|---|---|---|---|---|
| tt_room | +0.2349 | 3.201 | +0.1249 | 3.153 |
| tt_cold | -0.0470 (misses) | 3.367 | -0.0231 (misses) | 3.309 |
| tt_hot | +205.40 | 3.054 | +155.28 | 3.048 |
| ss_room | +0.0660 | 3.260 | +0.0385 | 3.189 |
| ss_cold | -0.0845 (misses) | 3.377 | -0.0474 (misses) | 3.349 |
| ss_hot | +94.56 | 3.128 | +51.31 | 3.091 |
| ff_room | +22.41 | 3.143 | +11.25 | 3.140 |
| ff_cold | +0.0150 | 3.297 | +0.0122 | 3.261 |
| ff_hot | +303.18 | 2.947 | +309.92 | 2.947 |
| sf_room | +149.99 | 3.014 | +77.84 | 3.058 |
| sf_cold | +0.1284 | 3.091 | +0.0531 | 3.142 |
| sf_hot | +571.91 | 2.661 | +585.49 | 2.678 |
| fs_room | -0.0037 (misses) | 3.262 | +0.0112 | 3.252 |
| fs_cold | -0.0625 (misses) | 3.356 | -0.0292 (misses) | 3.358 |
| fs_hot | +29.12 | 3.085 | +14.84 | 3.084 |

Both pumps miss at the cold corners of the tt, ss and fs sections, where their top node still peaks 9 to 77 mV over the bound at the end of the run. tag_2ua also misses at fs and 27 C, by 3.7 uV, with its top node at 3.262 V. The four-stage variant, run the same way from a copy that names its netlist (b4a25e75288e) and its own generated deck, passes at both corners that were run:

| corner | `late_fall_mv` | `start_fall_mv` | `fall_mv` | `vout_end_v` | `top_start_peak_v` | `top_end_peak_v` |
|---|---|---|---|---|---|---|
| ss_cold | +0.0045 | -7.82 | +0.0045 | 3.1378 | 3.408 | 3.329 |
| tt_room | +2.228 | +109.96 | +109.96 | 3.0200 | 3.361 | 2.668 |

Both pumps have since taken an output clamp of three stacked `pfet_01v8_hvt` diodes (commit 5981351). tag_1ua with the clamp (device lines 2645cc63365e) ran with the command above into `build/noload_bench/runs/tag_1ua` and passed at every corner, the least `fall_mv` being +179.59 mV at sf_cold, where the output fell to 2.950 V and the top node ended at 3.123 V. tag_2ua with the clamp (5a1c08586620) was started the same way into `build/noload_bench/runs/clamp_2ua`, but its runs were stopped from outside after two corners, tt_room (+296.57 mV) and tt_cold (+248.84 mV), which both pass. Its other 13 corners were not run.

## Known-answer tests

`tests/test_benches.py` runs each committed body on a small stand-in subcircuit with the pump's ports (`tests/cases/benches/`), at tt with the kit's models loaded, and checks each figure within 2 % of its hand answer. The runner writes the `.lib` line from `$PDK_ROOT`, refusing to run where it is unset, and the `.param` line. It fails any run with an ngspice error, a failed measure, a missing figure or a figure that is not a finite number. The readings below come from one run of `PYTHONPATH=. build/venv/bin/python -m pytest tests/test_benches.py -s` (28 passed, 1 expected failure, 138 s), and a second run after the last edit of the bodies passed the same way. No pump netlist enters these runs.

| check | stand-in | hand answer | bench reading |
|---|---|---|---|
| first-order charge to 2 V, tau 10 us | `rc_charge` | settled 2 V, t90 23.03 us | 2 V (windows within 0.1 %), 23.026 us |
| first-order charge to 2 V, tau 20 us | `rc_charge` | settled 2 V, t90 46.05 us | 2 V (geometric limit), 46.052 us |
| first-order charge to 2 V, tau 45 us | `rc_charge` | settled 2 V, t90 103.62 us | 1.99999 V, 103.615 us |
| first-order charge to 2 V, tau 60 us | `rc_charge` | refused, limit 9.8 % beyond m3 | `settled_v` 0, t90 150 us |
| first-order charge to 1 V, tau 20 us | `rc_charge` | t90 150 us (1.44 V never reached), 46.05 us against the settled value | 150 us, 46.052 us |
| window means with r = 0.899 | `window_levels` | settled 2.08901 V, t90 114.011 us | 2.08905 V, 114.013 us |
| window means with r = 0.901 | `window_levels` | refused | `settled_v` 0, t90 150 us |
| limit 4.9 % beyond m3 | `window_levels` | settled 2.098 V, t90 130.000 us | 2.098 V, 130.000 us |
| limit 5.1 % beyond m3 | `window_levels` | refused | `settled_v` 0, t90 150 us |
| falling steps, r = 0.5 | `window_levels` | settled 1.99 V, t90 105.872 us | 1.99 V, 105.872 us |
| steps that change sign | `window_levels` | refused | `settled_v` 0 |
| steps that grow | `window_levels` | refused | `settled_v` 0 |
| means within 0.1 % | `window_levels` | settled 2 V (m3), t90 108.081 us | 2 V, 108.081 us |
| overshoot to 2.5 V falling to 2 V, tau 40 us | `falling_tail` | settled 2 V, t90 7.20 us | 2 V, 7.200 us |
| 2 uA square wave into 100 pF at 1 MHz | `square_current` | ripple 9.990 mV | 9.987 mV |
| 10k and 40k divider, 20 uA load, 25k on CLK | `resistor_network` | VOUT 0.640 V, efficiency 22.863 % | 0.640 V, 22.862 % |
| output fed by no input | `fixed_output` | efficiency 0 | 0 |
| 100k and 200 pF from 2 V, load 0 to 4 times 2 uA | `rc_charge` | 2.0, 1.95, 1.9, 1.8, 1.6, 1.2 V | settled 2, 1.95001, 1.9, 1.8, 1.6, 1.2 V |
| 10 (VIN - 0.35 V) through a 40 us lag | `vin_follower` | 0.430 V (0.45 V less 20 mV of lag) | 0.43001 V |
| output held at 3 V | `fixed_output` | 0.2 V, the ramp's end | 0.2 V |
| output held at 0.5 V | `fixed_output` | 0.6 V, the ramp's start | 0.6 V |
| 1.6, 3.2 and 6.4 GOhm to VSS, VIN and CLK | `leakage_paths` | 1.75 nA | 1.75 nA |
| 0.5 nA pushed out of VOUT | `reverse_current` | -0.5 nA | -0.5 nA |
| resistor value not a number, resistor without a value | `garbled`, `value_missing` | run fails | fails on the ngspice error |
| missing stand-in, missing `iload`, unset `PDK_ROOT` | | run fails, nothing written | fails before ngspice runs |

The test `test_rc_charge_45us_reads_unsettled` is kept as a strict expected failure. It asks that a 45 us charge read as unsettled, which the estimate's own rules do not give (see Settling estimate), and it stays in so that the conflict remains visible. The whole file takes about two minutes, nearly all of it the loading of the kit's models, about 5 s a run.

## Checks on the real pump

Both checks run the schematic netlist of `dickson_tag_2ua` that `latvolt.pump` and xschem write from `design/tag_2ua/sizing.toml`. Every figure below comes from netlist `3ec115c64bf4` (the first 12 hex digits of the SHA-256 of its device lines, recorded in each results file), drawn before the final pfets were widened. The runs use one thread each and at most three at a time, in `build/benches/`.

### Settling estimate against a 400 us run

`build/venv/bin/python studies/settling_estimate/run.py --corner ss_cold --corner fs_cold` runs the start-up bench as committed and the same circuit for 400 us, whose last three windows give the reference settled value. The sizing model's slowest start-up corner is ss at -20 C (`[worst] startup` of the sizing), and fs at -20 C was run beside it. Results are in `studies/settling_estimate/results.csv`.

| corner | run | m3 (V) | settled value (V) | t90 (us) | CPU (s) |
|---|---|---|---|---|---|
| ss, -20 C | bench, 150 us | 1.7463 | 1.7736 | 78.15 | 55 |
| ss, -20 C | 400 us | 1.7734 | 1.7734 | 78.05 | 131 |
| fs, -20 C | bench, 150 us | 1.7698 | 1.7949 | 77.02 | 65 |
| fs, -20 C | 400 us | 1.7954 | 1.7954 | 77.12 | 162 |

The two t90 figures agree within 0.10 us at both corners, against the 2 us asked. Both settled values lie above 1.6 V, so `t90_us` and `t90_settled_us` are equal here.

### Lowest VIN: ramp against bisection

`build/venv/bin/python studies/vinmin_bisection/run.py fs_cold tt_room` runs the ramp at several rates and a bisection with full restarts. Each try of the bisection is a fresh 300 us start-up at a fixed VIN, with the clock at that amplitude, and holds where its three-window settled value (or its last mean, where the estimate refuses) reaches 1.0 V. Three tries run per round, and the bracket is narrowed from 0.30 to 0.60 V until it is under 2 mV. Results are in `studies/vinmin_bisection/results.csv`.

| corner | method | ramp rate (mV/us) | hold (us) | VIN (V) | against bisection (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| fs, -20 C | bisection, 14 tries | | | 0.5901 (fails at 0.5895, holds at 0.5906) | | 1228 |
| fs, -20 C | ramp | 2 | 100 | 0.5697 | -20.4 | 56 |
| fs, -20 C | ramp | 1 | 100 | 0.5738 | -16.2 | 62 |
| fs, -20 C | ramp, as the bench | 0.5 | 100 | 0.5788 | -11.2 | 68 |
| fs, -20 C | ramp | 0.5 | 150 | 0.5784 | -11.6 | 89 |
| fs, -20 C | ramp | 0.25 | 100 | 0.5829 | -7.2 | 80 |
| tt, 27 C | bisection, 14 tries | | | 0.5033 (fails at 0.5027, holds at 0.5039) | | 1273 |
| tt, 27 C | ramp | 2 | 100 | 0.4630 | -40.3 | 73 |
| tt, 27 C | ramp | 1 | 100 | 0.4766 | -26.7 | 106 |
| tt, 27 C | ramp, as the bench | 0.5 | 100 | 0.4891 | -14.3 | 134 |
| tt, 27 C | ramp | 0.5 | 150 | 0.4891 | -14.3 | 150 |
| tt, 27 C | ramp | 0.25 | 100 | 0.4958 | -7.5 | 209 |

A longer hold at VIN = 0.6 V changes the reading by 0.4 mV or less, so 100 us is enough. The lowest-VIN row (at most 0.45 V) fails at both corners by either method.

At fs and -20 C a fresh start-up has a cliff. It holds 1.04 V at 0.5906 V but stays near 0.1 V at 0.5859 V, while the slowest ramp still holds 1 V down to 0.5829 V. The study can't tell whether that gap is lag alone or also hysteresis, because the ramp's error still shrinks with the rate. At tt and 27 C VOUT falls smoothly with VIN (0.94 V at 0.5016 V, 1.05 V at 0.5039 V).

## Figures of both chips

`signoff run signoff/pump_2ua.toml --only spec -j 3 --out build/runs/spec2_2ua`, and the same for pump_1ua into `build/runs/spec2_1ua`, ran the start-up, lowest-VIN and leakage benches on the committed schematic netlists at the 15 corners, and the start-up bench in the 40 mismatch samples at tt_room. The worst of each row:

| row | limit | tag_2ua | tag_1ua |
|---|---|---|---|
| vout | at least 1.6 V | 1.8003 V at fs_cold | 1.9194 V at fs_cold |
| efficiency | at least 12 % | 7.4028 % at fs_hot, 5 corners fail | 7.1594 % at fs_hot, 4 corners fail |
| startup | at most 100 us | 90.64 us at sf_cold | 84.13 us at sf_cold |
| ripple | at most 40 mV | 14.43 mV at ss_cold | 8.75 mV at sf_cold |
| vout_mc, efficiency_mc, startup_mc, ripple_mc | as above, 40 samples | every sample passes | every sample passes |
| vin_min (stretch) | at most 0.45 V | 0.5836 V at ss_cold, 12 corners fail | 0.5727 V at ss_cold, 11 corners fail |
| leakage (stretch) | at most 1 nA | 0.5518 nA at sf_hot | 0.3533 nA at sf_hot |

The runs took 1562 s and 1246 s of wall time, side by side on the 8 cores with other work. The first runs of the benches (`--out build/runs/spec_2ua` and `spec_1ua`), on the netlists drawn before the final pfets were widened, gave t90 at sf_cold of 98.94 us (tag_2ua) and 103.73 us (tag_1ua, failing the row), and efficiency worsts of 7.4821 % (tag_2ua, fs_cold) and 7.7545 % (tag_1ua, fs_hot). `studies/pick_schematic/` sets the start-up figures beside the sizing model's at every corner.

At tt and 27 C on tag_2ua the start-up bench gave `vout_v` 3.7348, `ripple_mv` 11.998, `settled_v` 3.7471, `t90_us` 52.111 and `efficiency_pct` 14.824, the leakage bench 0.0109 nA and the lowest-VIN bench 0.48815 V. The load bench carries no row, so `signoff run` does not run it. One run of it at tt and 27 C on tag_2ua (`signoff sim` with the load bench of a throwaway copy of the configuration, before the benches were wired in and the final pfets widened, 357 s) gave:

| load share | 0x | 0.25x | 0.5x | 1x | 2x | 4x |
|---|---|---|---|---|---|---|
| `vout_at_<share>_v` | 6.0707 | 5.1625 | 4.5951 | 3.7221 | 2.1553 | 0.0840 |
| `settled_at_<share>_v` | 0 (refused) | 5.2429 | 4.6187 | 3.7304 | 2.1590 | 0.0840 |

At four times the load the pump collapses to 0.084 V, where the fading load meets what the chain can deliver. The load bench of tag_1ua has not been run.

## Limits of the benches

- The lowest-VIN ramp reads low by 11 to 14 mV at the corners checked, the optimistic side of its maximum.
- The no-load point of the load bench does not settle in 150 us, so it gives no highest VOUT for the datasheet.
- A start-up run of the schematic takes about a minute (55 s at tt, 65 CPU s at fs and -20 C), over the budget's 30 CPU s for an extracted run, and a lowest-VIN run 68 to 134 CPU s.
- The no-load bench reads a direction, not a settled level, so it bounds neither how far a failing pump settles over 3.3 V nor the margin of one that passes.
- In the cold the output moves by microvolts per 100 periods. The four-stage variant passes at ss and -20 C by 4.5 uV, tag_2ua misses at fs and 27 C by 3.7 uV, and those verdicts rest on reltol 1e-4.
- The output diode's drop of 0.17 V comes from one run at ss and -20 C. At the end of the runs the top node stood from 0.05 V under the output to 0.23 V over it, depending on the corner and on how fast the output still moved.
- A start whose stage swing exceeds the phases' swing holds more charge than the chain can pump, as with four stages at VIN = 0.6 V, and its output rises first. Fewer stages would take longer than 5500 periods to turn at the cold corners.
- The fall from the start passes a pump whose output ends under its start. A pump whose output dips and later climbs past its start would pass too, and no such pump was seen.
- A no-load run takes 118 to 232 CPU s, so the 15 corners of one chip take about 50 CPU minutes.
- signoff voids a measure of exactly 0 over a window that it reads as a peak to peak, so a stand-in with a flat output would void `ripple_v` under signoff. The stand-in tests run ngspice directly.
