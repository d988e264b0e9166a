# Model accuracy

The sizing model in `latvolt/model.py` predicts a Dickson chain's output from the device tables in `tables/`. It is checked here against ngspice on the plan's acceptance grid: N = 4, 8 and 12 stages at 1, 2 and 4 uA, at tt and 27 C, and the same grid at fs and -20 C. The acceptance limit is 15 % on VOUT at tt and 27 C.

## The model

VOUT comes from the Dickson equation with the parasitic ratio,

    VOUT = VIN + N·a·VIN·C/(C+Cp) - (N+1)·Vd - N·(I + Ir)/(f·(C+Cp))

with the terms taken as follows.

| term | how the model takes it |
|---|---|
| d | share of the period in which a diode conducts, (T/2 - edge - overlap)/T |
| Vd | drop left at the end of the conduction window. Each diode empties a loop of capacitors (the two stage capacitors it joins with their stray capacitance, VIN counting as infinite) for d·T, and integrating C·du/I over the tabulated forward curve gives the drop at which the charge I/f has passed. The loop also carries N/2 times the resistance of one pull-up and one pull-down, because each phase carries the current of the N/2 stages on it. A driver given by its widths sits within a few mV of its rail while the diodes conduct, so the loop takes the tabulated resistance at 10 mV (`ron_lin_ohm_um`). |
| a | share of VIN that the phase edge reaches through the driver's resistance in the half period, with N/2 bottom plates and their stray capacitance as its load. A driver given by the widths of its final stage takes each corner's mean resistance over the swing (`ron_eff_ohm_um` in `tables/driver_ron.csv`), and a stand-in resistance is the same at every corner. |
| Cp | tabulated node capacitance of the diodes, the p-well to deep n-well junction at its bias, and for a drawn cell the extracted wiring. An lvt diode's capacitance lies between two nodes that swing against each other, so in the swing it counts twice at inner nodes and 1.5 times at the two end nodes. |
| Ir | reverse charge per period at Vgs = 0, limited to what the loop holds at the reverse voltage |

Under 0.1 V the load fades as the benches' load does, so a stalled chain is solved with the load as a resistor. Where the reverse charge of any diode exceeds 1 % of the load charge, and always for `nfet_03v3_nvt`, the equation is not used. VOUT then comes from the cycle model, which steps every node half period by half period with each diode passing charge forwards or backwards through the same loop integral, run until the output moves less than 0.1 mV in 200 periods, with the stray capacitance at the node voltages that the equation or a first run gives. The cycle model from all nodes at 0 V also gives the start-up.

Ripple is I·(T - d·T)/Cout plus the swing of the last node coupled to the output through the output diode, taken as half the tabulated node capacitance. Efficiency is I·VOUT over VIN·(I + the forward current of every stage) plus f·VIN²·(N·Cb + N·C·Cp/(C+Cp)) plus the drivers' own power. The drivers are taken as `latvolt.pump` draws them from the final widths (model version 4): the `clkb` inverter and both chains tapered by 3, the final pfets 1.25 times the sizing's width. Every device switches its gate and drain charge once a period, and half of the time each leaks with Vgs = 0 and VIN across it. Both come per corner from `tables/driver_charge.csv`. Up to version 3 the model took a chain tapered by 4 at the sizing's widths. Against the power bench on the two picks' schematics (`studies/native_picks/`, seven corners) version 4 reads the drivers' switching within -10.8 to +3.8 % (tag_2ua) and -7.8 to +1.9 % (tag_1ua) of the measured figure, where version 3 read it 14 to 26 % low, and their leakage 11 to 28 % high at the hot corners, where it counts.

Vd is the one term that departs from the plan, which reads it at the mean current I/d. A diode passes most of its charge early in its window and falls to a lower drop by the end, and the drop at the end sets the stage's gain. Both readings are given below, as is the statement of work's (N+1)·VIN - N·Vd - N·I/(f·C), taken with Vd at I/d and C without Cp.

## The grid

| parameter | value |
|---|---|
| diode | `nfet_01v8_lvt`, W/L 30/0.5 um, p-well on the anode, with its p-well to deep n-well junction to VOUT |
| capacitors | 4 pF stages and a 10 pF output, as kit MIM units, with a bottom-plate capacitance of 0.018 F per F to VSS |
| phases | ideal complementary 0.6 V pulses, 10 MHz, 1 ns edges, each through 1 kOhm standing in for a driver |
| load | 1, 2 and 4 uA, fading to zero below 0.1 V |
| run | 150 us from every node at 0 V, one ngspice thread, ngspice's own step control |

The figures come from these commands, which `make model-grid` runs in turn:

```
build/venv/bin/python studies/model_grid/run.py      # 18 ngspice runs, writes studies/model_grid/results.csv
build/venv/bin/python studies/model_grid/report.py   # the model at each point, writes studies/model_grid/accuracy.csv
```

VOUT and the settled value follow the startup bench's definitions (`latvolt/waveform.py`). Every run settled by the three-window estimate.

Note that the kit's p-well junction model, `sky130_fd_pr__model__parasitic__diode_pw2dn`, stops every one of these transients in ngspice 45 with "Timestep too small". Its series resistance, divided by an area given in um2, comes to about 1e-11 ohm, and ngspice builds its sidewall charge past about 0.27 V forward on the bottom-wall term, so the charge jumps. The grid therefore uses the kit's model card read from `$PDK_ROOT` at run time and split into two diodes without series resistance, one for the bottom wall and one for the sidewall. A check at seven biases from -1.5 to 0.6 V at tt, 27 C and fs, -20 C gave the same capacitance as the kit's model, and the same current but for one more gmin of 1e-12 S. The finding stays in `signoff/pending` as `latvolt:kit:pw2dn_transient`, because the pump's own netlists will carry the junction once the drawn pump is simulated with it.

## Output voltage

| N | load | corner | ngspice (V) | model (V) | plan's form, Vd(I/d) (V) | statement of work (V) |
|---|---|---|---|---|---|---|
| 4 | 1 uA | tt, 27 C | 1.135 | 1.128 (-0.6 %) | 1.077 (-5.1 %) | 1.516 (+33.5 %) |
| 4 | 1 uA | fs, -20 C | 0.820 | 0.817 (-0.3 %) | 0.768 (-6.2 %) | 1.276 (+55.7 %) |
| 4 | 2 uA | tt, 27 C | 0.959 | 0.945 (-1.5 %) | 0.859 (-10.4 %) | 1.320 (+37.6 %) |
| 4 | 2 uA | fs, -20 C | 0.657 | 0.647 (-1.5 %) | 0.566 (-13.8 %) | 1.093 (+66.3 %) |
| 4 | 4 uA | tt, 27 C | 0.699 | 0.670 (-4.1 %) | 0.540 (-22.8 %) | 1.021 (+46.0 %) |
| 4 | 4 uA | fs, -20 C | 0.405 | 0.385 (-5.0 %) | 0.264 (-34.9 %) | 0.805 (+98.8 %) |
| 8 | 1 uA | tt, 27 C | 1.943 | 1.931 (-0.7 %) | 1.899 (-2.3 %) | 2.432 (+25.1 %) |
| 8 | 1 uA | fs, -20 C | 1.371 | 1.369 (-0.1 %) | 1.341 (-2.2 %) | 1.952 (+42.4 %) |
| 8 | 2 uA | tt, 27 C | 1.555 | 1.525 (-1.9 %) | 1.486 (-4.4 %) | 2.040 (+31.2 %) |
| 8 | 2 uA | fs, -20 C | 1.008 | 0.988 (-2.1 %) | 0.956 (-5.2 %) | 1.585 (+57.2 %) |
| 8 | 4 uA | tt, 27 C | 0.971 | 0.891 (-8.2 %) | 0.869 (-10.5 %) | 1.441 (+48.5 %) |
| 8 | 4 uA | fs, -20 C | 0.442 | 0.377 (-14.5 %) | 0.368 (-16.6 %) | 1.011 (+128.9 %) |
| 12 | 1 uA | tt, 27 C | 2.675 | 2.673 (-0.1 %) | 2.724 (+1.8 %) | 3.347 (+25.1 %) |
| 12 | 1 uA | fs, -20 C | 1.846 | 1.860 (+0.8 %) | 1.917 (+3.8 %) | 2.628 (+42.3 %) |
| 12 | 2 uA | tt, 27 C | 2.017 | 1.984 (-1.7 %) | 2.116 (+4.9 %) | 2.760 (+36.8 %) |
| 12 | 2 uA | fs, -20 C | 1.222 | 1.207 (-1.2 %) | 1.348 (+10.4 %) | 2.078 (+70.1 %) |
| 12 | 4 uA | tt, 27 C | 0.981 | 0.876 (-10.7 %) | 1.201 (+22.4 %) | 1.862 (+89.8 %) |
| 12 | 4 uA | fs, -20 C | 0.210 | 0.137 (-34.7 %) | 0.473 (+125.5 %) | 1.216 (+479.7 %) |

Each cell of the next table reads ngspice / model.

| N | load | corner | ripple (mV) | efficiency (%) | t90 own (us) |
|---|---|---|---|---|---|
| 4 | 1 uA | tt, 27 C | 7.2 / 6.8 | 23.9 / 19.7 | 5.3 / 6.3 |
| 4 | 1 uA | fs, -20 C | 7.3 / 6.8 | 16.2 / 13.7 | 5.3 / 6.3 |
| 4 | 2 uA | tt, 27 C | 12.0 / 11.9 | 24.9 / 21.6 | 4.4 / 5.5 |
| 4 | 2 uA | fs, -20 C | 12.0 / 11.9 | 16.4 / 14.4 | 4.4 / 5.5 |
| 4 | 4 uA | tt, 27 C | 21.7 / 22.1 | 20.6 / 18.1 | 4.0 / 5.3 |
| 4 | 4 uA | fs, -20 C | 21.8 / 22.1 | 11.7 / 10.3 | 3.8 / 5.9 |
| 8 | 1 uA | tt, 27 C | 7.3 / 6.8 | 19.6 / 18.1 | 17.2 / 20.1 |
| 8 | 1 uA | fs, -20 C | 7.3 / 6.8 | 12.9 / 12.3 | 17.2 / 20.2 |
| 8 | 2 uA | tt, 27 C | 11.9 / 11.9 | 20.4 / 18.9 | 14.4 / 17.6 |
| 8 | 2 uA | fs, -20 C | 11.8 / 11.9 | 12.7 / 11.8 | 14.3 / 17.9 |
| 8 | 4 uA | tt, 27 C | 21.1 / 22.1 | 15.1 / 13.1 | 13.0 / 16.9 |
| 8 | 4 uA | fs, -20 C | 20.8 / 22.1 | 6.7 / 5.5 | 12.7 / 19.4 |
| 12 | 1 uA | tt, 27 C | 7.4 / 6.8 | 17.7 / 17.1 | 38.7 / 45.3 |
| 12 | 1 uA | fs, -20 C | 7.3 / 6.8 | 11.4 / 11.4 | 39.0 / 45.6 |
| 12 | 2 uA | tt, 27 C | 11.8 / 11.9 | 17.7 / 16.9 | 33.0 / 39.9 |
| 12 | 2 uA | fs, -20 C | 11.7 / 11.9 | 10.2 / 9.9 | 33.3 / 40.7 |
| 12 | 4 uA | tt, 27 C | 20.7 / 22.1 | 10.3 / 8.9 | 29.1 / 39.1 |
| 12 | 4 uA | fs, -20 C | 20.2 / 22.1 | 2.1 / 1.4 | 23.2 / 150.0 |

At tt and 27 C the model is within 10.7 % of ngspice at every point, inside the 15 % limit, and within 2 % at 1 and 2 uA. At fs and -20 C it is within 5 % but for 4 uA at N = 8 (14.5 % low) and N = 12 (34.7 % low), where the chain has nearly stalled at 0.44 and 0.21 V. The model's error grows with the load because its last step, from node N to VOUT, is larger than ngspice's: at N = 12, 4 uA and tt it is -0.242 V against -0.166 V, while its inner steps are within 3 mV. The plan's reading of Vd is 23 % low to 22 % high at tt. The statement of work's form is 25 to 90 % high at tt, because it takes the full 0.6 V swing per stage, leaves out the stray capacitance and counts one diode fewer.

The model's t90 against its own settled value is 17 to 34 % longer than ngspice's at tt, and 17 to 56 % longer at fs and -20 C but for the stalled N = 12, 4 uA chain. Its ripple is within 9.1 % of ngspice's at every point. Its efficiency is within 18 % at tt, lowest at N = 4 and 1 uA, where it charges the bottom plates' switching as a hard-switched driver would (see `doc/reference_case.md`).

## Checks off the grid

The model's design review (`doc/design_review.rst`, section "Review of the sizing model") raised cases with wider and longer diodes and with higher phase resistance, which the grid does not cover. They are run by `build/venv/bin/python studies/model_grid/wide.py`, which writes `studies/model_grid/wide.csv`, each at 2 uA into 10 pF with 1 ns edges.

| case | ngspice (V) | model (V) | error | efficiency, ngspice / model (%) |
|---|---|---|---|---|
| N = 12, 100/1.0 um, 4 pF, ideal phases, tt, 27 C | 2.497 | 2.449 | -1.9 % | 32.8 / 14.0 |
| N = 10, 100/1.0 um, 2 pF, ideal phases, tt, 27 C | 1.270 | 1.238 | -2.6 % | 23.1 / 9.0 |
| N = 12, 50/1.0 um, 3 pF, 300 ohm, fs, -20 C | 1.448 | 1.468 | +1.4 % | 11.7 / 10.8 |
| N = 12, 30/0.5 um, 4 pF, 2 kOhm, tt, 27 C | 1.346 | 1.364 | +1.4 % | 11.6 / 11.5 |
| N = 8, 30/0.5 um, 4 pF, 3 kOhm, tt, 27 C | 0.973 | 0.956 | -1.7 % | 12.3 / 11.7 |

Before the stray capacitance was counted twice in the swing, the first two cases read 10.5 and 30 % high, and the second passed the 1.6 V row in the model while failing it in ngspice. With ideal phases and no resistance the model's efficiency is less than half of ngspice's, for the reason given above. Through a resistance it is within 8 %. The test `test_model_against_committed_runs` holds every tt point of both files within 15 % without running ngspice again.

## Real inverters on the phases

`studies/driver_loop/` drives the twelve-stage grid chain (30/0.5 um, 4 pF, 2 uA) with one lvt inverter per phase, whose input is an ideal 0.6 V pulse with 1 ns edges, at tt 27 C, fs, ss and sf -20 C and ff 85 C. Three inverter sizes were run, 15 runs in all (`build/venv/bin/python studies/driver_loop/run.py`, then `report.py`, which writes `comparison.csv`).

| inverter (nfet/pfet, um) | tt 27 C | fs -20 C | ss -20 C | sf -20 C | ff 85 C |
|---|---|---|---|---|---|
| 200/76, ngspice | 2.435 V | 0.093 V | 0.461 V | 0.087 V | 3.285 V |
| 200/76, model | 2.373 V | 1.133 V | 1.152 V | 1.682 V | 3.201 V |
| 600/300, ngspice | 2.579 V | 1.580 V | 1.711 V | 2.317 V | 3.363 V |
| 600/300, model | 2.507 V | 1.606 V | 1.695 V | 2.358 V | 3.277 V |
| 1000/500, ngspice | 2.608 V | 1.683 V | 1.844 V | 2.480 V | 3.374 V |
| 1000/500, model | 2.528 V | 1.673 V | 1.776 V | 2.443 V | 3.289 V |

Where the phases reach their rails, the model is within -3.7 to +1.7 % of ngspice. With the loop taken at the mean switching resistance, as the model took it before, it read 3 to 48 % low. In the waveforms the driving device ends each window 1 to 5 mV from its rail, and its resistance measured over the window is within 4 to 18 % of the tabulated value at 10 mV.

The 200/76 um inverter can't pump at the cold corners, and starting those runs from the model's node voltages falls back to the same state, so it is not a start-up that a high state would outlast. Its phases stop 34 to 183 mV short of a rail, and the driver spends the window near saturation. The steady-state equation does not show this, so the model reports a drive share: the share of VIN that the edge reaches in the half period with every diode on its phase conducting, which puts the N/2 stage capacitor pairs in series on the edge besides the bottom plates. It takes that load at the high capacitance corner, where it is largest. It reads 0.32 to 0.41 for the three stalled runs and 0.69 or more for every run that pumps. The optimiser holds it at 0.7 or more at every corner, which also refuses the 600/300 um inverter at fs -20 C (0.689), whose run pumped at typical capacitance. No run lies between 0.41 and 0.69, and that gap is listed as `latvolt:model:drive_share`.

The model's efficiency charges a tapered driver chain, whose gate charge the ideal input pulses of these runs give back. The runs therefore do not test the drivers' part of it, which waits for the drivers' own bench.

## The grid on the pump's own drivers

The grid's chains were run again with the phases driven by the drivers that `latvolt.pump` draws for the 2 uA chip, in place of the 1 kOhm resistors. Diodes, capacitors, loads and the run are as in the grid above. An ideal CLK of 0.6 V with 1 ns edges drives the driver chains, and they are fed from VIN. The grid was run before the pump's final pfets were drawn 1.25 times the sizing's width (`doc/pump.rst`), so its chains keep the final pfets at the sizing's width and have not been run again with the wider ones.

| parameter | value |
|---|---|
| final stage | 693.2/0.15 um nfet, 258.072/0.35 um pfet, from `design/tag_2ua/sizing.toml` |
| pre-drivers | five stages tapered by 3, the pump's drawn taper (`pump.DRAWN_TAPER`) |
| CLKB | an inverter four times the first stage (`pump.FRONT_SCALE`), so PHI2's chain is one inverter longer than PHI1's |
| devices | lvt, in fingers of at most 5 um, with the junctions of the pump's xschem netlist, and no non-overlap gate |
| efficiency in ngspice | load power over the power of VIN and CLK, so the drivers' own power is counted |
| model | `Design` with the same final-stage widths, 1 ns edges, no overlap and no wiring |

`chain.deck(..., driver_chain=(nfet_w_um, pfet_w_um, taper, clkb_scale))` writes these decks, and `tests/test_chain_driver.py` holds their drivers equal to `latvolt.pump.build` device by device. The figures come from these commands:

```
build/venv/bin/python studies/model_grid_drivers/run.py      # 18 ngspice runs, writes studies/model_grid_drivers/results.csv
build/venv/bin/python studies/model_grid_drivers/report.py   # the model at each point, writes studies/model_grid_drivers/comparison.csv
```

With `--sizing-taper`, both scripts run and report the chains as the sizing gives them instead, tapered by 4 with a first-stage CLKB inverter, and write `results_sizing_taper.csv` and `comparison_sizing_taper.csv`. Every run of both sets settled by the three-window estimate and printed no ngspice warning.

| N | load | corner | ngspice (V) | model (V) | model with the run's edges and skew (V) | taper 4, ngspice / model (V) |
|---|---|---|---|---|---|---|
| 4 | 1 uA | tt, 27 C | 1.181 | 1.165 (-1.3 %) | 1.161 (-1.6 %) | 1.170 / 1.165 (-0.5 %) |
| 4 | 1 uA | fs, -20 C | 0.817 | 0.847 (+3.7 %) | 0.785 (-3.9 %) | 0.803 / 0.847 (+5.5 %) |
| 4 | 2 uA | tt, 27 C | 1.028 | 1.015 (-1.2 %) | 1.012 (-1.6 %) | 1.018 / 1.015 (-0.2 %) |
| 4 | 2 uA | fs, -20 C | 0.667 | 0.703 (+5.5 %) | 0.635 (-4.8 %) | 0.652 / 0.703 (+7.8 %) |
| 4 | 4 uA | tt, 27 C | 0.802 | 0.792 (-1.2 %) | 0.788 (-1.7 %) | 0.792 / 0.792 (+0.1 %) |
| 4 | 4 uA | fs, -20 C | 0.438 | 0.479 (+9.6 %) | 0.404 (-7.7 %) | 0.418 / 0.479 (+14.7 %) |
| 8 | 1 uA | tt, 27 C | 2.090 | 2.063 (-1.3 %) | 2.054 (-1.7 %) | 2.075 / 2.063 (-0.6 %) |
| 8 | 1 uA | fs, -20 C | 1.402 | 1.476 (+5.3 %) | 1.345 (-4.0 %) | 1.355 / 1.476 (+9.0 %) |
| 8 | 2 uA | tt, 27 C | 1.802 | 1.775 (-1.5 %) | 1.766 (-1.9 %) | 1.786 / 1.775 (-0.6 %) |
| 8 | 2 uA | fs, -20 C | 1.108 | 1.187 (+7.2 %) | 1.036 (-6.5 %) | 1.044 / 1.187 (+13.7 %) |
| 8 | 4 uA | tt, 27 C | 1.359 | 1.331 (-2.0 %) | 1.321 (-2.8 %) | 1.343 / 1.331 (-0.9 %) |
| 8 | 4 uA | fs, -20 C | 0.605 | 0.726 (+20.1 %) | 0.544 (-10.1 %) | 0.490 / 0.726 (+48.3 %) |
| 12 | 1 uA | tt, 27 C | 2.992 | 2.958 (-1.2 %) | 2.943 (-1.6 %) | 2.977 / 2.958 (-0.7 %) |
| 12 | 1 uA | fs, -20 C | 1.963 | 2.092 (+6.6 %) | 1.876 (-4.4 %) | 1.870 / 2.092 (+11.8 %) |
| 12 | 2 uA | tt, 27 C | 2.562 | 2.527 (-1.4 %) | 2.511 (-2.0 %) | 2.545 / 2.527 (-0.7 %) |
| 12 | 2 uA | fs, -20 C | 1.480 | 1.644 (+11.1 %) | 1.379 (-6.8 %) | 1.345 / 1.644 (+22.2 %) |
| 12 | 4 uA | tt, 27 C | 1.894 | 1.855 (-2.1 %) | 1.838 (-3.0 %) | 1.877 / 1.855 (-1.1 %) |
| 12 | 4 uA | fs, -20 C | 0.607 | 0.925 (+52.4 %) | 0.579 (-4.7 %) | 0.129 / 0.925 (+617.4 %) |

At tt and 27 C the model is within -2.1 to -1.2 % of ngspice at every point, so no tt point misses the 15 % limit. With the sizing's taper of 4 it is within -1.1 to +0.1 % at tt.

At fs and -20 C the model reads 3.7 to 52.4 % high, and past 15 % at 4 uA for N = 8 (+20.1 %) and N = 12 (+52.4 %). The cause is the drivers' timing, which the model does not take from a driver given by its widths. The report reads each phase over the last two periods of its waveform.

| drivers | corner | delay from CLK (ns) | 10-90 % edge (ns) | both phases high (+) or low (-) at a CLK edge (ns) |
|---|---|---|---|---|
| drawn, taper 3 | tt, 27 C | 11.3 to 11.7 | 1.2 to 1.7 | +0.7 to +0.9 |
| drawn, taper 3 | fs, -20 C | 41.7 to 42.7 | 5.1 to 8.0 | -11.4 to -11.0 |
| sizing, taper 4 | tt, 27 C | 12.1 to 12.5 | 1.8 to 2.1 | +1.4 to +1.5 |
| sizing, taper 4 | fs, -20 C | 45.7 to 47.6 | 6.4 to 14.6 | +15.7 to +17.8 |

The last column is the longer of the two gaps between the phases' VIN/2 crossings at a CLK edge, positive where the rising phase crosses first, so that both phases are high together. At fs and -20 C, with its slow nfet, the drawn chains leave both phases low for about 11 ns at a CLK edge, and the chains at the sizing's taper hold both high for up to 18 ns. Each edge takes 5 to 8 ns where the model takes 1 ns. Every phase of the drawn drivers reaches its rail within each half. Given the run's edge as `edge_s` and the size of that gap as `overlap_s`, the model reads 3.9 to 10.1 % low at fs and -20 C, so there ngspice lies between the model's two readings at every point. At tt it reads 1.6 to 3.0 % low. The model's drive share is 0.98, 0.87 and 0.74 at fs and -20 C for N = 4, 8 and 12, above the optimiser's 0.7 at every point, and it does not show the timing. With the sizing's taper, N = 12 at 4 uA stalls at 0.129 V at fs and -20 C. Its PHI2 stops 65 mV short of ground, and the model reads 0.925 V there at the same drive share of 0.74.

Each cell of the next table reads ngspice / model, for the drawn drivers.

| N | load | corner | ripple (mV) | efficiency (%) | input power (uW) | t90 own (us) |
|---|---|---|---|---|---|---|
| 4 | 1 uA | tt, 27 C | 13.3 / 6.8 | 4.5 / 5.4 | 26.0 / 21.6 | 4.4 / 5.0 |
| 4 | 1 uA | fs, -20 C | 17.4 / 6.8 | 3.2 / 3.7 | 25.7 / 22.9 | 4.7 / 5.2 |
| 4 | 2 uA | tt, 27 C | 18.2 / 11.9 | 7.1 / 8.2 | 28.9 / 24.7 | 3.8 / 4.4 |
| 4 | 2 uA | fs, -20 C | 22.9 / 11.9 | 4.7 / 5.4 | 28.6 / 25.9 | 3.9 / 4.7 |
| 4 | 4 uA | tt, 27 C | 28.0 / 22.1 | 9.2 / 10.3 | 34.8 / 30.7 | 3.5 / 4.4 |
| 4 | 4 uA | fs, -20 C | 34.0 / 22.1 | 5.1 / 6.0 | 34.4 / 31.9 | 3.5 / 4.9 |
| 8 | 1 uA | tt, 27 C | 17.5 / 6.8 | 6.6 / 7.8 | 31.7 / 26.6 | 12.0 / 13.5 |
| 8 | 1 uA | fs, -20 C | 25.0 / 6.8 | 4.5 / 5.3 | 30.9 / 28.1 | 13.8 / 14.7 |
| 8 | 2 uA | tt, 27 C | 22.5 / 11.9 | 9.8 / 11.1 | 36.9 / 32.0 | 10.5 / 12.0 |
| 8 | 2 uA | fs, -20 C | 30.5 / 11.9 | 6.1 / 7.1 | 36.2 / 33.5 | 12.4 / 13.0 |
| 8 | 4 uA | tt, 27 C | 32.3 / 22.1 | 11.5 / 12.4 | 47.4 / 42.9 | 9.8 / 11.7 |
| 8 | 4 uA | fs, -20 C | 42.0 / 22.1 | 5.2 / 6.5 | 46.5 / 44.5 | 11.1 / 13.1 |
| 12 | 1 uA | tt, 27 C | 20.9 / 6.8 | 8.1 / 9.4 | 37.2 / 31.5 | 23.2 / 26.0 |
| 12 | 1 uA | fs, -20 C | 31.4 / 6.8 | 5.4 / 6.3 | 36.2 / 33.2 | 29.8 / 29.5 |
| 12 | 2 uA | tt, 27 C | 25.9 / 11.9 | 11.4 / 12.8 | 44.7 / 39.4 | 20.3 / 23.1 |
| 12 | 2 uA | fs, -20 C | 37.4 / 11.9 | 6.8 / 8.0 | 43.6 / 41.1 | 27.1 / 26.1 |
| 12 | 4 uA | tt, 27 C | 35.8 / 22.1 | 12.6 / 13.5 | 60.0 / 55.1 | 19.1 / 22.4 |
| 12 | 4 uA | fs, -20 C | 49.6 / 22.1 | 4.1 / 6.5 | 58.6 / 57.0 | 27.6 / 25.8 |

The drivers draw 93 to 98 % of the input power in ngspice, since the phases' load is charged through them. The model's input power is 8.1 to 16.9 % below ngspice's at tt and 2.8 to 11.0 % below at fs and -20 C, so its efficiency reads 6.6 to 18.7 % high at tt and 15.7 to 56.8 % high at fs and -20 C (relative to ngspice's). Part of the gap is the taper. The model charges 4/3 of the final stage's charge per driver, as a taper of 4 gives, and the six stages drawn at a taper of 3 switch about 3/2. With the sizing's taper the model's input power is 4.1 to 9.1 % low at tt.

The model's ripple is 21 to 67 % below ngspice's at tt and 35 to 78 % below at fs and -20 C. At tt and 1 uA the difference is a spike at each phase edge. Sampled every 5 ns, VOUT spans 6.6 mV at N = 4 and 6.8 mV at N = 12, against the model's 6.8 mV and ngspice's peak-to-peak of 13.3 and 20.9 mV. At fs and -20 C the ripple is large between the edges as well (35.0 mV sampled every 5 ns against 37.4 mV in full at N = 12, 2 uA). The model's t90 against its own settled value is 12 to 25 % longer than ngspice's at tt, and 7 % shorter to 40 % longer at fs and -20 C.

## What is still open

The plan's acceptance grid has run with the pump's own drivers (above) and meets 15 % at tt and 27 C, so no tt point is listed on its own. At fs and -20 C the model reads up to 52 % high because it takes no driver timing, and that finding keeps `latvolt:model:grid` in `signoff/pending`.

The native chain's 45 % miss is mended (below), and the rows that still miss are listed under `latvolt:model:native_grid`.

## Chains with native diodes on top

Model version 3 takes a device, width and length per diode: `nfet_01v8_lvt` diodes from VIN up with the p-well on the anode, and the top k diodes (the output diode counted) `nfet_03v3_nvt` with the body on VSS, read from `tables/nvt_*.csv` at their node's source level (`natives`, `native_w` and `native_l` in `model.Design`). Each pumped node takes half the tabulated node capacitance of the diode below it and half of the one above, the p-well junction of the lvt diode it feeds, and half the coupling of each lvt diode that joins it to another pumped node. The native tables stop at a source level of 3.3 V, the device's rating, so a query past it is refused, and `make tables` was run again for that. Their forward sweep now reaches a 2.0 V drop (it stopped at 1.4 V), since a native chain's first periods from 0 V put more than 1.4 V across some diodes at sf 85 C.

### The native miss

The cycle model read eight native stages (10/0.5 um, 3 pF, 2 uA, tt 27 C) at 1.213 V against ngspice's 0.831 V. A run with a 0 V probe on each diode (`studies/native_grid/native8_charges.csv`) showed every diode passing 1.05 to 1.53 pC forward and 0.85 to 1.33 pC back each period, four to seven times the 200 fC it nets, and the model's node means alternating between odd and even nodes where ngspice's rise steadily. The cycle model stepped every diode at once from the same node voltages, so two neighbours each emptied their shared node as if the other were not there, and with this much charge moving the nodes overshot. It now steps the even diodes, then the odd ones from the voltages the even ones leave, since diodes two apart share no node. A node's mean is taken between its values at the ends of the two halves, and its peak is the highest value it reaches in the last period. With that the eight stages read 0.831 V against 0.831 V, and `test_native_chain_agrees_with_simulation` holds them within 15 %.

With no load the model solves the charge balance of every diode directly (No load, below), since the cycle model creeps to that steady state over tens of thousands of periods.

### The native grid

`studies/native_grid/run.py --jobs 3` ran ngspice on the chains of the plan's native grid, every deck written by `latvolt.chain.deck` beside the kit's spinit, with ideal phases, no wiring and no p-well junctions, over 150 us. `studies/native_grid/report.py` set model version 3 beside each (`comparison.csv`), with the returned charge in the efficiency and the reverse current read on its logarithm between source levels (`doc/design_review.rst`, P4 and P6).

| chain | corner | VOUT ngspice / model (V) | efficiency ngspice / model (%) | native peak ngspice / model (V) |
|---|---|---|---|---|
| 8 native stages 10/0.5 um, 3 pF, 1 ns edges | tt 27 C | 0.831 / 0.831 (0.0 %) | 1.86 / 1.44 (-22.8 %) | 1.242 / 1.418 (+14.2 %) |
| same | fs -20 C | 3.663 / refused | 19.6 / - | 3.874 / - |
| same | sf 85 C | 0.647 / 0.616 (-4.8 %) | 1.43 / 1.16 (-19.2 %) | 1.036 / 1.249 (+20.6 %) |
| 10 stages, lvt 30/0.5 um, 4 pF, 2 natives 5/0.6 um, 3 ns edges | fs -20 C | 1.804 / 1.796 (-0.4 %) | 19.1 / 20.4 (+6.6 %) | 2.191 / 2.179 |
| same | sf 85 C | 3.073 / 3.026 (-1.5 %) | 33.7 / 34.0 (+0.9 %) | 3.394 / 3.348 |
| 2 natives 20 um | fs -20 C | 1.895 / 1.886 (-0.5 %) | 20.0 / 21.3 (+6.6 %) | 2.234 / 2.223 |
| same | sf 85 C | 3.178 / 3.137 (-1.3 %) | 34.5 / 34.9 (+1.1 %) | 3.446 / 3.403 |
| 3 natives 5 um | fs -20 C | 1.906 / 1.904 (-0.1 %) | 20.6 / 21.8 (+6.1 %) | 2.302 / 2.298 |
| same | sf 85 C | 3.134 / 3.094 (-1.3 %) | 34.8 / 35.1 (+0.8 %) | 3.460 / 3.421 |
| 3 natives 20 um | fs -20 C | 2.035 / 2.027 (-0.4 %) | 21.7 / 23.0 (+5.9 %) | 2.387 / 2.382 |
| same | sf 85 C | 3.282 / 3.247 (-1.1 %) | 35.5 / 35.8 (+0.7 %) | 3.558 / 3.522 |
| 4 natives 5 um | fs -20 C | 2.009 / 2.010 (+0.1 %) | 22.1 / 23.3 (+5.4 %) | 2.415 / 2.418 |
| same | sf 85 C | 3.206 / 3.175 (-1.0 %) | 35.8 / 36.1 (+0.8 %) | 3.538 / 3.509 |
| 4 natives 20 um | fs -20 C | 2.173 / 2.175 (+0.1 %) | 23.5 / 24.8 (+5.7 %) | 2.537 / 2.540 |
| same | sf 85 C | 3.391 / refused | 36.1 / - | 3.675 / - |
| 6 stages, 3 natives 5 um | fs -20 C | 1.478 / 1.482 (+0.3 %) | 26.3 / 27.5 (+4.6 %) | 1.832 / 1.837 |
| same | sf 85 C | 2.257 / 2.236 (-0.9 %) | 34.3 / 34.3 (-0.1 %) | 2.514 / 2.491 |
| 7 stages, 3 natives 5 um | fs -20 C | 1.584 / 1.586 (+0.1 %) | 24.3 / 25.5 (+5.1 %) | 1.949 / 1.950 |
| same | sf 85 C | 2.487 / 2.466 (-0.9 %) | 36.2 / 36.4 (+0.5 %) | 2.761 / 2.742 |

On every chain with lvt diodes below the natives the model is within 1.6 % on VOUT, -0.1 to +6.6 % on efficiency and 1.4 % on the native peak. Where it refuses, a native source passes the tables' 3.3 V, and ngspice puts a native node over 3.3 V there as well (3.67 to 3.87 V), so the refusal reads as a missed rating. Each no-load run at sf 85 C (every chain above) is refused by the model, and ngspice's native peak there is 3.316 to 4.801 V after 150 us and still rising 0.4 to 0.6 % each 10 us, so all of them miss the rating. The all-native chain misses 15 % on efficiency at tt 27 C (-22.8 %) and sf 85 C (-19.2 %) and on the peak at sf 85 C (+20.6 %), where its efficiency is under 2 %. The split stepping makes the even diodes carry more charge than the odd ones in the model (1.75 against 0.97 pC forward at tt), where ngspice gives every diode about 1.5 pC, which is the likely source. These three figures stay listed (`latvolt:model:native_grid`). The picks are checked with the cycle model at every corner and run on the schematic (`doc/sizing.md`).

### The shared study

`python3 ../shared/studies/hybrid_chain.py 8` was run once (`studies/native_grid/hybrid_chain_rerun.txt`, 2 min 8 s on this machine). It printed the plan's figures to the digit: 1.725 V and 36.8 % for six stages with three natives at 5 um at fs -20 C, 2.378 V and 32.3 % for ten stages with four at fs -20 C. Its decks run ngspice in a folder with no `.spiceinit`, so the kit's models run without its `ngbehavior=hsa` setting. `studies/native_grid/spinit_check.py` ran three of its decks both ways: 2.378 V becomes 2.034 V, 3.558 V becomes 3.217 V and 1.725 V becomes 1.492 V, within 1.3 % of the project's own decks (2.009, 3.206 and 1.478 V), so the shared study reads 11 to 17 % high. The plan's figures that rest on it are high by as much, which is listed as `latvolt:shared:hybrid_chain_spinit`.

## No load

With no load every diode passes no net charge over a period, and model version 5 solves that balance directly. Each pumped node is sampled 64 times over the period as its base, plus its swing times its phase, plus the ramp that its two diodes' currents leave on it. The phases are complementary square waves with the design's edges. Diode by diode from VIN, the base of the upper node is set where the diode's tabulated current sums to zero over the samples, read forward at the upper node's source level and backward at the lower node's. The ramps are then taken from the currents and the chain is solved again until no ramp moves by 1 mV. VOUT is the output's mean and the native peak is the highest sample of a native diode's nodes. A state whose source levels pass the native tables' 3.3 V is refused, as before.

Version 4 took the no-load figure from the loaded equation with no current. Each diode's reverse charge was limited to its off window and its drop read at the end of its own window, so the node below could lose charge backwards only in the other half. At the leaky hot corners each node also empties backwards through the diode below it while it feeds the one above, and version 4 read sf 85 C 0.24 V above the settled schematic. That term is what version 5 replaces. At -20 C the two read alike, since there the diodes' terms were right. With ideal phases on the committed tag_2ua diodes at ss -20 C, ngspice and the model give these drops at the end of each diode's forward half (`studies/noload_model/terms.csv`, from `PYTHONPATH=. build/venv/bin/python studies/noload_model/terms.py`):

| diode | 0 | 1 | 2 | 3 | 4 | 5 (output) | VOUT |
|---|---|---|---|---|---|---|---|
| ngspice, ideal phases | 31.0 mV | 104.3 mV | 95.3 mV | 89.9 mV | 86.1 mV | 71.1 mV | 3.076 V |
| version 4 | 34.3 mV | 102.7 mV | 96.9 mV | 91.8 mV | 88.7 mV | 72.0 mV | 3.045 V |
| version 5 | 31.6 mV | 102.9 mV | 94.6 mV | 89.8 mV | 86.4 mV | 71.2 mV | 3.055 V |

The drops do not fall to a thermal voltage. A native diode's body is VSS, so while it conducts forward its gate and source sit a swing higher against the body than while it conducts backward at Vgs = 0, and the body effect asks 70 to 105 mV of forward drop to pass the same charge. The model's VOUT is 21 mV under ngspice's here, and the model carries the extracted wiring's capacitance, which the ngspice run does not.

The schematic settles higher at the cold corners because its phases are not square. Before each edge the final inverter's input moves while neither of its lvt devices holds the output, and the gate-drain charge kicks the phase past the rail, up to 0.13 V over VIN and 0.12 V under ground at -20 C (`settled.csv`, below). With no load the diodes follow those peaks. On the same diodes at ss -20 C, ngspice's balance settles at 3.076 V with ideal phases and at 3.249 V with the schematic's recorded ones (`terms.csv`), so the phases, not the diodes, make the difference. The model's tables hold no driver waveform, and no estimate of the kick from them was found that holds at every corner, so the kick is not modelled. This is a listed miss.

The settled schematic comes from `PYTHONPATH=. build/venv/bin/python studies/noload_model/run.py --jobs 2` (`studies/noload_model/settled.csv`). At each corner it records the committed netlist's phases and nodes over 30 periods, solves the balance of every node over 200 slices of the last period in one ngspice operating point, each slice a copy of the chain's diodes, and records again from that state until VOUT and the top peak move less than 2 mV. The comparison is `studies/noload_model/comparison.csv`, from `PYTHONPATH=. build/venv/bin/python studies/noload_model/compare.py`. Each entry gives the schematic's VOUT and top-node peak, and the models' errors on them in mV, at typical capacitance:

| corner | tag_2ua schematic (V) | version 4 (mV) | version 5 (mV) | tag_1ua schematic (V) | version 4 (mV) | version 5 (mV) |
|---|---|---|---|---|---|---|
| tt 27 C | 3.039 / 3.186 | -29 / -101 | -32 / -105 | 3.030 / 3.149 | -37 / -80 | -39 / -84 |
| tt -20 C | 3.161 / 3.316 | -119 / -201 | -111 / -195 | 3.130 / 3.252 | -104 / -154 | -96 / -148 |
| tt 85 C | 2.918 / 3.047 | +31 / -18 | -12 / -61 | 2.914 / 3.034 | +18 / -22 | -24 / -65 |
| ss 27 C | 3.091 / 3.254 | -75 / -163 | -69 / -158 | 3.065 / 3.183 | -66 / -108 | -59 / -104 |
| ss -20 C | 3.249 / 3.383 | -204 / -266 | -194 / -257 | 3.270 / 3.392 | -241 / -291 | -232 / -283 |
| ss 85 C | 2.972 / 3.111 | +0 / -60 | -16 / -77 | 2.967 / 3.083 | -12 / -49 | -28 / -66 |
| ff 27 C | 3.001 / 3.114 | -4 / -41 | -21 / -60 | 2.996 / 3.123 | -16 / -66 | -33 / -85 |
| ff -20 C | 3.095 / 3.250 | -58 / -140 | -54 / -139 | 3.070 / 3.204 | -49 / -111 | -46 / -110 |
| ff 85 C | 2.825 / 2.943 | +74 / +37 | -10 / -47 | 2.813 / 2.920 | +70 / +43 | -14 / -39 |
| sf 27 C | 2.904 / 3.008 | +44 / +17 | +21 / -8 | 2.908 / 3.047 | +24 / -39 | +1 / -64 |
| sf -20 C | 3.000 / 3.090 | +8 / -8 | +23 / +5 | 3.024 / 3.138 | -33 / -74 | -18 / -61 |
| sf 85 C | 2.552 / 2.655 | +238 / +217 | +64 / +52 | 2.538 / 2.654 | +237 / +203 | +64 / +38 |
| fs 27 C | 3.031 / 3.136 | -14 / -42 | -6 / -36 | 3.033 / 3.138 | -32 / -61 | -24 / -55 |
| fs -20 C | 3.067 / 3.170 | -20 / -55 | -15 / -44 | 3.074 / 3.185 | -44 / -86 | -39 / -76 |
| fs 85 C | 2.972 / 3.077 | +12 / -14 | +7 / -20 | 2.970 / 3.073 | -3 / -27 | -8 / -34 |

Version 5 reads VOUT within 50 mV at 21 of the 30 corners and the top peak at 9, where version 4 read 19 and 12. It reads low at the cold corners by the phases' overshoot (ss -20 C: 0.19 and 0.23 V on VOUT, 0.26 and 0.28 V on the peak), and the top node's own overshoot leaves its peak low at most corners. It reads sf 85 C 64 mV high. The schematic's top node peaks 3.38 and 3.39 V at ss -20 C, past the 3.3 V rating, where both model versions read 3.11 to 3.13 V, so the sizing's no-load rating check can't rest on the model's figure alone. The brackets of `studies/noload_settle` (`doc/sizing.md`) put tag_2ua's settled state higher still at -20 C: at ss -20 C its output lies between 3.295 and 3.325 V and its top node peaks at 3.465 to 3.489 V, 0.36 V over the model's 3.126 V.

### With the output clamp

With a clamp the model takes the chain's net current as a small load that every diode passes on average, solves the balance at that current, and searches the current on its logarithm until it equals the clamp's at the output it leaves (to 1 % of the current). The clamp's current is read from `tables/clamp_forward.csv` at a third of VOUT for each device of the stack. At the load the chain carries the load and the clamp's current, and the efficiency counts the load's power only. The clamped tag_2ua beside its brackets at typical capacitance (model from `design/tag_2ua/sizing.toml`, brackets from `studies/output_clamp/`):

| corner | brackets, top node (V) | model, top node (V) | model under the brackets (mV) |
|---|---|---|---|
| ss -20 C | 3.181 to 3.187 | 3.000 | 181 to 187 |
| tt -20 C | 3.176 to 3.178 | 3.015 | 161 to 163 |
| ff -20 C | 3.145 to 3.146 | 3.026 | 119 to 120 |
| sf -20 C | 3.061 to 3.062 | 3.065 | -4 to -3 |
| fs -20 C | 2.934 to 2.940 | 2.908 | 26 to 32 |
| tt 27 C | 3.101 | 2.997 | 104 |

The clamped tag_1ua's brackets read 3.177 to 3.187 V at ss -20 C and 3.111 to 3.117 V at tt -20 C, against the model's 2.991 and 3.005 V, 0.196 V and 0.112 V low at most. The clamp takes part of the phases' extra swing, so the model's shortfall falls from 0.36 V without a clamp to 0.196 V with it. The sizing holds the model's no-load peak under 3.3 V by these shortfalls, 0.37 V without a clamp and 0.2 V with one (`NO_LOAD_PEAK_SHORTFALL_V` and `CLAMPED_PEAK_SHORTFALL_V` in `latvolt/model.py`), and the no-load bench of each pump configuration holds the drawn pump at every corner. The clamped tag_1ua was bracketed at two corners only, and neither chip at the other room corners and the hot corners, so the clamped shortfall rests on eight brackets, and the worst of them, 0.196 V, lies 4 mV inside the 0.2 V held (`latvolt:model:native_noload`).

At the specification load nothing changed: both picks read the same VOUT, efficiency and ripple with either version at ss -20 C, fs -20 C, sf 85 C and tt 27 C, at typical and low capacitance (`studies/noload_model/loaded.csv`, from the same `compare.py`).

