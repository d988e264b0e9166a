# Clock-driver study

Each pump cell `dickson_<chip>` makes its two phases with two tapered inverter chains of `nfet_01v8_lvt` (L = 0.15 um) and `pfet_01v8_lvt` (L = 0.35 um), fed from VIN (0.6 V) and clocked at 10 MHz with no non-overlap gate. `latvolt/pump.py` writes the chains from `design/<chip>/sizing.toml`. The final nfet has the sizing's width and the final pfet 1.25 times it, each earlier stage is three times smaller than the sizing's final widths, and the chain that does not take CLK takes `clkb`, the output of an inverter four times a chain's first stage.

| chip | diode stages N | bottom plates per phase | stages per chain | final nfet / pfet (um) | chain fed by CLK |
|---|---|---|---|---|---|
| tag_2ua | 5 | 3 and 2 | 5 | 192.5 / 89.6 | PHI2 |
| tag_1ua | 5 | 3 and 2 | 4 | 100.2 / 46.6 | PHI1 |

This study runs the driver bench (`benches/<chip>/drivers.sp`, written by `latvolt/driverbench.py`) through `signoff sim` and judges the swing rule. At ss, fs and sf, -20 C, and at 50 % and 40 % CLK duty, every stage of both chains must come within 2 % of VIN of each rail. The bench measures this as each node's worst closest approach to either rail over each of the last four of 2000 clock periods, so a gap under 2 % shows that the band is reached, not how long the node stays in it. The trial decks described below also print the time each phase spends inside the band.

The sections from "Why the rule fails" on are for the schematic netlists of commit `cc1ec42` (digests `d6c4477ea80c` for tag_2ua and `014436e9fc5a` for tag_1ua, 20 and 18 lvt stages), where the final pfets have the sizing's width, and so are `fix_*.csv` and `power_*.csv`. Since then `latvolt/pump.py` draws the final pfets 1.25 times the sizing's width (`FINAL_PFET_SCALE`) and both chips are five native stages. The driver bench itself was run again on the committed netlists (below).

## Running the study

You run every script from the project's root with the project's Python. `--chip` picks one chip (`run.py` and `power.py` take both by default, `fix_trials.py` takes tag_2ua), `--jobs` sets the number of ngspice runs at once for the two new scripts (at most 3), `run.py --only corners` or `--only mismatch` runs one half, and `fix_trials.py --trial NAME --bench drivers` runs one trial on one bench.

```
PYTHONPATH=. build/venv/bin/python studies/drivers/run.py --chip tag_1ua
PYTHONPATH=. build/venv/bin/python studies/drivers/fix_trials.py --chip tag_2ua
PYTHONPATH=. build/venv/bin/python studies/drivers/power.py --chip tag_2ua
```

| script | runs | writes |
|---|---|---|
| `run.py` | the driver bench at the 15 corners, then 10 mismatch samples at ss_cold, three ngspice runs at once | `<chip>.csv`, `<chip>_mismatch.csv` |
| `fix_trials.py` | the driver bench with each stage's gap split into its low and high rail at ss_cold, fs_cold and sf_cold, and the power bench at tt_room and fs_hot, on each trial's own netlist | `fix_gaps_<chip>.csv`, `fix_power_<chip>.csv` |
| `power.py` | the power bench `power_<chip>.sp` at the 15 corners | `power_<chip>.csv`, `power_<chip>.sp` |

`run.py` refuses a bench deck that differs from what `latvolt.driverbench` writes from the sizing, a `signoff sim` that exits with an error, a run log with an ngspice error, a missing, garbled or non-finite figure, a missing corner or sample, and a pump netlist that changed while it ran. `fix_trials.py` and `power.py` write a copy of `signoff/pump_<chip>.toml` in `build/drivers_fix/` or `build/drivers_power/` that points at their own netlist and decks, so signoff adds the models, corners and cells as it does for the committed benches. `fix_trials.py` refuses to run unless its netlist of the unchanged design matches the baseline netlist device for device, and `--reuse` takes a run's earlier log only where that run's cell netlist is the trial's.

## Swing, edges and overlap

`tag_<chip>.csv` and `tag_<chip>_mismatch.csv` now hold the runs on the committed five-stage native netlists (`run.py --chip <chip> --jobs 3`, netlists ebb9bd53faba and 4db7001df44a), and `doc/drivers.md` sets them out at every corner with the mismatch samples. The tables of the 20- and 18-stage netlists of `cc1ec42` that this section held were not kept, since their CSV files were written over. The sections below are still those of `cc1ec42`.

## Why the rule fails

The trial decks add the time each phase spends within 2 % of each rail and the 10-90 % edges of each final stage's input. In the kit's continuous corner files that signoff includes, the lvt nfet is the slower device of the pair at fs (threshold +27 mV and mobility -5 %, against +155 mV toward zero and +10 % for the lvt pfet) and the lvt pfet is the slower one at sf and ss. The simulated edges agree, with slow falls at fs and slow rises at sf. Each failure is at the rail that the corner's slower device drives to, in a phase that the skew between the chains shortens.

| chip | corner, duty | stage, rail | cause |
|---|---|---|---|
| tag_2ua | ss_cold, 50 and 40 % | PHI1 and PHI2, high | The final pfet is too weak for its 10 bottom plates and the pumped charge. Neither phase enters the top band (0 ns), while each spends 20 to 42 ns in the bottom band. The phases rise 17 ns after the other phase falls, because the final stages' inputs fall in 11 to 12 ns, so at 40 % duty PHI1's high phase is about 22 ns long. |
| tag_2ua | fs_cold, 40 % | phi1_1, low | The first stage of the CLK-fed chain is too slow. Its nfet (2.85/0.15 um) discharges the second stage, three times its size, and reaches 30 mV only as CLK falls after 39 ns (waveform of an exploratory deck in `build/drivers_fix/probe/`). At 50 % duty it has 49 ns and passes. |
| tag_1ua | sf_cold, 50 and 40 % | PHI1 and PHI2, high | The final pfet is too weak at sf. The phases rise in 15 to 23 ns and never enter the top band, and the 4 ns both-low time shortens the high phase further. tag_2ua passes at sf_cold because its skew there is both-high, which lengthens the high phases. |
| tag_1ua | fs_cold, 40 % | PHI2, low | The final nfet is too weak at fs. PHI2 is low only while CLK is high (39 ns at 40 % duty) and falls 12.4 ns after PHI1 rises (both high), and it never enters the bottom band (0 ns), while at 50 % duty it does (9.3 ns). |
| tag_2ua | ss_cold with mismatch, 40 % | PHI1 chain, all from phi1_3 on | The pre-drivers are too slow for a 39 ns pulse. At ss -20 C the final stages' input edges are already 8 to 12 ns without mismatch, and in two samples the mismatch between rise and fall delays eats the short pulse along the chain until it vanishes. |

## Fix trials

`fix_trials.py` writes each trial's netlist from a copy of the sizing in `build/drivers_fix/<chip>/<trial>/` and runs it through a copy of the signoff configuration. The trial `drawn` is the design as committed, and three fixes were tried on tag_2ua:

| trial | change | driver gate area (um2) |
|---|---|---|
| drawn | none | 585.3 |
| ratio | every pfet of both chains 1.3 times wider, the nfets narrower so that the final stage keeps its gate area | 585.3 |
| pfet | every pfet of both chains 1.5 times wider, the nfets as drawn | 721.4 |
| pfet_first | as pfet, and each chain's first stage, with the `clkb` inverter, twice as wide | 727.3 |

Worst gap of each trial in % of VIN, with its stage and rail (`fix_trials.py --chip tag_2ua`, in `fix_gaps_tag_2ua.csv`):

| trial | ss_cold, 50 % | ss_cold, 40 % | fs_cold, 50 % | fs_cold, 40 % | sf_cold, 50 % | sf_cold, 40 % |
|---|---|---|---|---|---|---|
| drawn | 2.15 PHI2 high | 5.08 PHI1 high | 0.00 | 3.25 phi1_1 low | 0.16 PHI1 low | 0.26 PHI2 low |
| ratio | 1.88 PHI1 high | 5.16 PHI1 high | 7.45 phi1_1 low | 17.42 phi1_1 low | 0.00 | 0.00 |
| pfet | 1.57 PHI1 high | 5.33 PHI1 high | 1.12 phi1_1 low | 8.92 phi1_1 low | 0.00 | 1.99 PHI1 high |
| pfet_first | 0.99 PHI1 high | 2.18 PHI1 high | 0.71 PHI1 low | 0.37 PHI1 low | 1.32 PHI2 high | 2.47 PHI1 high |

Both-high or both-low time of each trial in ns, at 50 % duty (40 % differs by at most 2.5 ns):

| trial | ss_cold | fs_cold | sf_cold |
|---|---|---|---|
| drawn | 17.1 both low | 18.2 both low | 19.8 both high |
| ratio | 19.9 both low | 16.5 both low | 9.0 both high |
| pfet | 25.0 both low | 20.1 both low | 6.9 both high |
| pfet_first | 12.6 both low | 5.1 both low | 3.8 both low |

Power of the drivers at 50 % duty, measured as in the power section below (`fix_power_tag_2ua.csv`):

| trial | switching, tt_room (uW) | leakage, tt_room (uW) | switching, fs_hot (uW) | leakage, fs_hot (uW) | VOUT, tt_room (V) |
|---|---|---|---|---|---|
| drawn | 19.00 | 0.121 | 20.99 | 42.3 | 3.708 |
| ratio | 16.62 | 0.160 | 18.39 | 55.0 | 3.701 |
| pfet | 21.31 | 0.177 | 23.81 | 62.8 | 3.731 |
| pfet_first | 21.45 | 0.178 | 23.07 | 63.2 | 3.732 |

Wider pfets alone close the high-rail gap at 50 % duty but lengthen the both-low time, so the 40 % gaps stay above 5 %, and narrower nfets starve the first stage at fs. Widening each chain's first stage and `clkb` as well shortens the skew at every cold corner (from 25.0 to 12.6 ns at ss_cold against `pfet`) and clears the first-stage gap at fs_cold.

The trials `pfet` and `pfet_first` were also run on tag_1ua (`fix_trials.py --chip tag_1ua --trial pfet --trial pfet_first`, in `fix_gaps_tag_1ua.csv` and `fix_power_tag_1ua.csv`). `ratio` was not, because it starved the first stage at fs in tag_2ua. The power of the drawn design comes from `power_tag_1ua.csv`, whose bench and netlist are the same.

| trial | gate area (um2) | ss_cold, 50 % | ss_cold, 40 % | fs_cold, 50 % | fs_cold, 40 % | sf_cold, 50 % | sf_cold, 40 % |
|---|---|---|---|---|---|---|---|
| drawn | 303.5 | 1.49 PHI2 high | 1.55 PHI2 low | 0.80 PHI2 low | 2.14 PHI2 low | 3.87 PHI2 high | 5.89 PHI1 high |
| pfet | 374.0 | 0.53 PHI2 low | 1.20 PHI2 low | 0.83 PHI2 low | 2.26 PHI2 low | 1.14 PHI2 high | 1.86 PHI1 high |
| pfet_first | 383.1 | 0.72 PHI2 high | 1.07 PHI2 low | 0.64 PHI1 low | 1.51 PHI2 low | 1.05 PHI2 high | 1.68 PHI1 high |

| trial | switching, tt_room (uW) | leakage, tt_room (uW) | switching, fs_hot (uW) | leakage, fs_hot (uW) | VOUT, tt_room (V) |
|---|---|---|---|---|---|
| drawn | 9.81 | 0.064 | 10.08 | 22.1 | 3.572 |
| pfet | 10.98 | 0.097 | 11.00 | 33.1 | 3.587 |
| pfet_first | 11.13 | 0.098 | 11.79 | 33.8 | 3.587 |

In tag_1ua, `pfet_first` brings every cold case under 2 %, and it cuts the fs_cold both-high time from 12.3 to 4.0 ns. It costs 13 % more switching power at tt_room, 17 % at fs_hot and 53 % more leakage at fs_hot (11.7 uW), with 26 % more driver gate area. `pfet` alone clears sf_cold but leaves fs_cold at 40 % duty at 2.26 %.

The best fix for both chips is `pfet_first`. In tag_2ua it passes four of the six cold cases and leaves PHI1's 39 ns high phase at 2.18 % (ss_cold) and 2.47 % (sf_cold), where the skew is still both-low. It costs 13 % more switching power at tt_room (2.45 uW), 10 % at fs_hot, and 49 % more leakage at fs_hot (20.9 uW), with 24 % more driver gate area. In `latvolt/pump.py` it needs two changes in `build()`, relative to commit `cc1ec42`:

```
widths = driver_widths(design["driver_nfet_w_um"], 1.5 * design["driver_pfet_w_um"], taper)
widths[0] = tuple(round(2 * w, 3) for w in widths[0])
```

The `clkb` inverter then follows at four times the new first stage. Note that this scales every pfet of the chains, not only the final one as `FINAL_PFET_SCALE` does, and that the first stage has to grow for the fs_cold case whatever the pfet width.

## Driver power

The power bench `power_<chip>.sp` (written by `power.py` from the sizing) takes the drivers' leakage from two operating points, with CLK held low and then held high, and averages them. It then clocks the pump at 50 % duty for 2000 periods and averages over the last four. The drivers' draw is VIN's current less the channel current of the first diode `D0`, the only other path from VIN. Part of that draw is charge that the phases push into their stage capacitors, which the model counts as the pump's input and its switched capacitance, not as driver power, so it is taken out. The current from each phase node into its capacitors is summed, and VIN times its positive part is the power pushed into the pump. Switching power is the draw less that power and less the leakage. The CLK source itself supplies about 0.02 uW to the first stages, which is not counted. The model's figures are `driver_switching_uw` and `driver_leakage_uw` at `[corner."<corner>/typical"]` of `design/<chip>/sizing.toml`.

tag_2ua, from `power.py --chip tag_2ua` (`power_tag_2ua.csv`):

| corner | switching (uW) | model (uW) | measured / model | leakage (uW) | model (uW) | measured / model | pushed into the pump (uW) | VOUT (V) |
|---|---|---|---|---|---|---|---|---|
| tt_room | 19.00 | 15.76 | 1.21 | 0.121 | 0.173 | 0.70 | 29.1 | 3.71 |
| tt_cold | 17.29 | 14.81 | 1.17 | 0.00278 | 0.00502 | 0.55 | 28.9 | 2.98 |
| tt_hot | 20.20 | 17.00 | 1.19 | 2.8 | 3.3 | 0.85 | 29.2 | 4.49 |
| ss_room | 17.90 | 15.42 | 1.16 | 0.00765 | 0.0117 | 0.66 | 29.3 | 3.14 |
| ss_cold | 16.08 | 14.68 | 1.09 | 0.000104 | 0.000283 | 0.37 | 28.3 | 1.79 |
| ss_hot | 19.64 | 16.54 | 1.19 | 0.319 | 0.396 | 0.81 | 29.5 | 4.03 |
| ff_room | 19.48 | 16.26 | 1.20 | 1.69 | 2.25 | 0.75 | 28.8 | 4.16 |
| ff_cold | 18.64 | 15.22 | 1.23 | 0.0776 | 0.127 | 0.61 | 28.6 | 3.52 |
| ff_hot | 20.57 | 17.50 | 1.18 | 19 | 21.3 | 0.89 | 29.2 | 4.93 |
| sf_room | 16.84 | 14.60 | 1.15 | 0.00448 | 0.00557 | 0.80 | 28.2 | 4.16 |
| sf_cold | 15.74 | 14.02 | 1.12 | 0.000115 | 0.000225 | 0.51 | 27.4 | 2.46 |
| sf_hot | 18.17 | 15.57 | 1.17 | 0.151 | 0.179 | 0.85 | 28.6 | 5.06 |
| fs_room | 19.29 | 17.37 | 1.11 | 5.6 | 7.12 | 0.79 | 29.6 | 2.97 |
| fs_cold | 16.70 | 16.30 | 1.02 | 0.409 | 0.635 | 0.64 | 29.0 | 1.84 |
| fs_hot | 20.99 | 18.63 | 1.13 | 42.3 | 46.5 | 0.91 | 29.7 | 3.79 |

The measured switching power is 2 to 23 % above the model's, 17 % at the median. The model charges the chain for a taper of 4 (4/3 of the final stage's charge) while the drawn taper is 3 (3/2), which alone makes it 12.5 % low. The rest was not split out here. It includes the current that flows through both devices of a stage during its input edge, which the model does not take. The leakage is 37 to 91 % of the model's, so the model is conservative there, most of all at the cold corners where the leakage is below 0.5 uW anyway.

Note that the draw still fell by 2.2 to 4.0 % between periods 996 to 1000 and 1996 to 2000 at the sf corners (`settle_pct`), against at most 2.0 % elsewhere.

tag_1ua, from `power.py --chip tag_1ua` (`power_tag_1ua.csv`):

| corner | switching (uW) | model (uW) | measured / model | leakage (uW) | model (uW) | measured / model | pushed into the pump (uW) | VOUT (V) |
|---|---|---|---|---|---|---|---|---|
| tt_room | 9.81 | 8.10 | 1.21 | 0.0638 | 0.0892 | 0.72 | 13.7 | 3.57 |
| tt_cold | 9.06 | 7.62 | 1.19 | 0.00149 | 0.00258 | 0.58 | 13.6 | 2.93 |
| tt_hot | 10.67 | 8.74 | 1.22 | 1.46 | 1.7 | 0.86 | 13.8 | 4.30 |
| ss_room | 9.27 | 7.93 | 1.17 | 0.00404 | 0.00599 | 0.67 | 13.8 | 3.07 |
| ss_cold | 8.53 | 7.55 | 1.13 | 5.78e-05 | 0.000146 | 0.40 | 13.5 | 2.00 |
| ss_hot | 10.16 | 8.51 | 1.20 | 0.167 | 0.204 | 0.82 | 14.0 | 3.88 |
| ff_room | 10.32 | 8.36 | 1.24 | 0.886 | 1.16 | 0.77 | 13.6 | 3.99 |
| ff_cold | 9.64 | 7.83 | 1.23 | 0.0413 | 0.0655 | 0.63 | 13.4 | 3.40 |
| ff_hot | 11.29 | 9.00 | 1.25 | 9.92 | 11 | 0.90 | 13.6 | 4.71 |
| sf_room | 9.04 | 7.51 | 1.20 | 0.00235 | 0.00287 | 0.82 | 13.1 | 4.04 |
| sf_cold | 8.48 | 7.21 | 1.18 | 6.19e-05 | 0.000116 | 0.53 | 12.8 | 2.73 |
| sf_hot | 9.62 | 8.01 | 1.20 | 0.0789 | 0.0919 | 0.86 | 13.4 | 4.84 |
| fs_room | 9.49 | 8.93 | 1.06 | 2.94 | 3.66 | 0.80 | 13.8 | 2.88 |
| fs_cold | 8.81 | 8.38 | 1.05 | 0.216 | 0.327 | 0.66 | 13.6 | 1.96 |
| fs_hot | 10.08 | 9.58 | 1.05 | 22.1 | 23.9 | 0.92 | 14.0 | 3.64 |

In tag_1ua the switching power is 5 to 25 % above the model's (20 % at the median) and the leakage 40 to 92 % of it. Its draw was less settled at 2000 periods, falling by 1.2 to 5.5 % over the second half of the run and by 2 % or more at 12 of the 15 corners, most at sf_cold. A longer run was not made, so you should read the tag_1ua figures as good to a few percent.

## What was not run

The study ran on the schematic only, without extracted parasitics, and at VIN 0.6 V only. The wider final pfets now committed were not run. The tag_2ua corner and mismatch tables were not run again, because the bench deck had not changed since they were written. Their netlist was not recorded, but the `drawn` trial on the netlists of `cc1ec42` reproduces their cold-corner gaps exactly. The fix trials ran without mismatch and only at the three cold corners, tt_room and fs_hot, `ratio` was not run on tag_1ua, and no trial was run for the remaining 40 % gaps of tag_2ua. VOUT and efficiency with the fixed drivers were not measured beyond the power bench's VOUT, and the run-length comparison (`run.py --only length`) was not run. The waveform of the fs_cold first stage comes from an exploratory deck in `build/drivers_fix/probe/`, which is not part of the study's scripts.
