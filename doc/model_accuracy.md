# Model accuracy

The sizing model in `latvolt/model.py` predicts a Dickson chain's output from the device tables in `tables/`. It is checked here against ngspice on the plan's acceptance grid: N = 4, 8 and 12 stages at 1, 2 and 4 uA, at tt and 27 C, and the same grid at fs and -20 C. The acceptance limit is 15 % on VOUT at tt and 27 C.

## The model

VOUT comes from the Dickson equation with the parasitic ratio,

    VOUT = VIN + N·a·VIN·C/(C+Cp) - (N+1)·Vd - N·(I + Ir)/(f·(C+Cp))

with the terms taken as follows.

| term | how the model takes it |
|---|---|
| d | share of the period in which a diode conducts, (T/2 - edge - overlap)/T |
| Vd | drop left at the end of the conduction window. Each diode empties a loop of capacitors (the two stage capacitors it joins with their stray capacitance, VIN counting as infinite) for d·T, and integrating C·du/I over the tabulated forward curve gives the drop at which the charge I/f has passed. The loop also carries N times the driver's resistance, because each phase carries the current of the N/2 stages on it. |
| a | share of VIN that the phase edge reaches through the driver's resistance in the half period, with N/2 bottom plates and their stray capacitance as its load |
| Cp | tabulated node capacitance of the diodes, the p-well to deep n-well junction at its bias, and for a drawn cell the extracted wiring |
| Ir | reverse charge per period at Vgs = 0, limited to what the loop holds at the reverse voltage |

Where the reverse charge of any diode exceeds 1 % of the load charge, and always for `nfet_03v3_nvt`, the equation is not used. VOUT then comes from the cycle model, which steps every node half period by half period with each diode passing charge forwards or backwards through the same loop integral, run until the output moves less than 0.1 mV in 200 periods. The cycle model from all nodes at 0 V also gives the start-up.

Ripple is I·(T - d·T)/Cout plus the swing of the last node coupled to the output through the output diode, taken as half the tabulated node capacitance. Efficiency is I·VOUT over VIN·(I + the forward current of every stage) plus f·VIN²·(N·Cb + N·C·Cp/(C+Cp) + Cdrv).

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
| 4 | 1 uA | tt, 27 C | 1.135 | 1.153 (+1.6 %) | 1.102 (-2.9 %) | 1.516 (+33.5 %) |
| 4 | 1 uA | fs, -20 C | 0.820 | 0.842 (+2.7 %) | 0.793 (-3.2 %) | 1.276 (+55.7 %) |
| 4 | 2 uA | tt, 27 C | 0.959 | 0.970 (+1.1 %) | 0.884 (-7.8 %) | 1.320 (+37.6 %) |
| 4 | 2 uA | fs, -20 C | 0.657 | 0.672 (+2.3 %) | 0.591 (-10.1 %) | 1.093 (+66.3 %) |
| 4 | 4 uA | tt, 27 C | 0.699 | 0.695 (-0.6 %) | 0.565 (-19.2 %) | 1.021 (+46.0 %) |
| 4 | 4 uA | fs, -20 C | 0.405 | 0.409 (+1.0 %) | 0.288 (-28.8 %) | 0.805 (+98.8 %) |
| 8 | 1 uA | tt, 27 C | 1.943 | 1.989 (+2.3 %) | 1.957 (+0.7 %) | 2.432 (+25.1 %) |
| 8 | 1 uA | fs, -20 C | 1.371 | 1.427 (+4.1 %) | 1.399 (+2.0 %) | 1.952 (+42.4 %) |
| 8 | 2 uA | tt, 27 C | 1.555 | 1.583 (+1.8 %) | 1.544 (-0.7 %) | 2.040 (+31.2 %) |
| 8 | 2 uA | fs, -20 C | 1.008 | 1.045 (+3.7 %) | 1.013 (+0.5 %) | 1.585 (+57.2 %) |
| 8 | 4 uA | tt, 27 C | 0.971 | 0.949 (-2.2 %) | 0.927 (-4.5 %) | 1.441 (+48.5 %) |
| 8 | 4 uA | fs, -20 C | 0.442 | 0.434 (-1.6 %) | 0.425 (-3.7 %) | 1.011 (+128.9 %) |
| 12 | 1 uA | tt, 27 C | 2.675 | 2.764 (+3.3 %) | 2.816 (+5.3 %) | 3.347 (+25.1 %) |
| 12 | 1 uA | fs, -20 C | 1.846 | 1.951 (+5.7 %) | 2.008 (+8.8 %) | 2.628 (+42.3 %) |
| 12 | 2 uA | tt, 27 C | 2.017 | 2.076 (+2.9 %) | 2.208 (+9.4 %) | 2.760 (+36.8 %) |
| 12 | 2 uA | fs, -20 C | 1.222 | 1.298 (+6.2 %) | 1.439 (+17.8 %) | 2.078 (+70.1 %) |
| 12 | 4 uA | tt, 27 C | 0.981 | 0.968 (-1.3 %) | 1.293 (+31.8 %) | 1.862 (+89.8 %) |
| 12 | 4 uA | fs, -20 C | 0.210 | 0.226 (+7.9 %) | 0.563 (+168.5 %) | 1.216 (+479.7 %) |

Each cell of the next table reads ngspice / model.

| N | load | corner | ripple (mV) | efficiency (%) | t90 own (us) |
|---|---|---|---|---|---|
| 4 | 1 uA | tt, 27 C | 7.2 / 6.8 | 23.9 / 20.2 | 5.3 / 6.3 |
| 4 | 1 uA | fs, -20 C | 7.3 / 6.8 | 16.2 / 14.1 | 5.3 / 6.2 |
| 4 | 2 uA | tt, 27 C | 12.0 / 11.9 | 24.9 / 22.2 | 4.4 / 5.5 |
| 4 | 2 uA | fs, -20 C | 12.0 / 11.9 | 16.4 / 15.0 | 4.4 / 5.5 |
| 4 | 4 uA | tt, 27 C | 21.7 / 22.1 | 20.6 / 18.8 | 4.0 / 5.3 |
| 4 | 4 uA | fs, -20 C | 21.8 / 22.1 | 11.7 / 10.9 | 3.8 / 5.8 |
| 8 | 1 uA | tt, 27 C | 7.3 / 6.8 | 19.6 / 18.6 | 17.2 / 20.0 |
| 8 | 1 uA | fs, -20 C | 7.3 / 6.8 | 12.9 / 12.8 | 17.2 / 20.1 |
| 8 | 2 uA | tt, 27 C | 11.9 / 11.9 | 20.4 / 19.6 | 14.4 / 17.5 |
| 8 | 2 uA | fs, -20 C | 11.8 / 11.9 | 12.7 / 12.6 | 14.3 / 17.8 |
| 8 | 4 uA | tt, 27 C | 21.1 / 22.1 | 15.1 / 14.0 | 13.0 / 16.8 |
| 8 | 4 uA | fs, -20 C | 20.8 / 22.1 | 6.7 / 6.3 | 12.7 / 18.6 |
| 12 | 1 uA | tt, 27 C | 7.4 / 6.8 | 17.7 / 17.8 | 38.7 / 45.1 |
| 12 | 1 uA | fs, -20 C | 7.3 / 6.8 | 11.4 / 12.0 | 39.0 / 45.3 |
| 12 | 2 uA | tt, 27 C | 11.8 / 11.9 | 17.7 / 17.7 | 33.0 / 39.7 |
| 12 | 2 uA | fs, -20 C | 11.7 / 11.9 | 10.2 / 10.7 | 33.3 / 40.5 |
| 12 | 4 uA | tt, 27 C | 20.7 / 22.1 | 10.3 / 9.8 | 29.1 / 38.8 |
| 12 | 4 uA | fs, -20 C | 20.2 / 22.1 | 2.1 / 2.3 | 23.2 / 60.7 |

At tt and 27 C the model is within 3.4 % of ngspice at every point, inside the 15 % limit, and at fs and -20 C within 7.9 %. The plan's reading of Vd is within 10 % at tt except at 4 uA, where it reads N = 4 19.2 % low and N = 12 31.8 % high. The statement of work's form is 25 to 90 % high at tt, because it takes the full 0.6 V swing per stage, leaves out the stray capacitance and counts one diode fewer.

The model's t90 against its own settled value is 16 to 33 % longer than ngspice's at tt and 16 to 53 % longer at fs and -20 C, but for the stalled N = 12, 4 uA chain at fs and -20 C, where it is 2.6 times as long. Its ripple is within 9.2 % of ngspice's at every point. Its efficiency is within 16 % at every point, lowest at N = 4 and 1 uA, where it charges the bottom plates' switching as a hard-switched driver would (see `doc/reference_case.md`).

## What is still open

The plan's acceptance is with real drivers, and the grid here drives the chain through a resistor. The grid is run again with the drivers when they exist, and until then `latvolt:model:grid` stays in `signoff/pending`. No tt point misses by more than 15 % on this grid, so no point is listed on its own.

The native `nfet_03v3_nvt` chain is the weak spot of the cycle model. Eight stages of 3 pF at 10/0.5 um and 2 uA give 0.83 V in ngspice and 1.21 V in the model, 45 % high. Both are under the 1.6 V row, so the model still keeps the optimiser off the native device there, and without its reverse current the model would read over 4 V. The test `test_native_chain_agrees_with_simulation` holds the 35 % bound that the model misses, and the miss is listed as `latvolt:model:native_chain`.
