# Worked case in SKY130

The worked case is the eight-stage Dickson chain of *Characterisation and evolution of RF energy harvesting structures on Si and SOI substrates, applied to the power management of microwatt systems* (section 4.3), drawn in sky130A as the cell `dickson_ref`: 600 mV input, eight stages of 1 pF, a 10 pF output capacitor and `nfet_01v8_lvt` diodes of 10/0.5 um. It is run here on its RC-extracted netlist with ideal phases, and the sizing model is evaluated beside each run. The figures are reported as they come out. They are not matched against the thesis's 28 nm FDSOI figures, and the cell is not a candidate for sign-off.

## How the figures were made

| step | command | output |
|---|---|---|
| extraction | `signoff extract signoff/pump_2ua.toml dickson_ref` (run by the next step when the netlist is missing or older than the GDS) | `build/extracted/dickson_ref.spice` |
| simulation | `build/venv/bin/python studies/reference_case/run.py` | `studies/reference_case/results.csv` |
| model | `build/venv/bin/python studies/reference_case/report.py` | `studies/reference_case/comparison.csv` |

`make reference-case` runs the last two. Each run is one ngspice transient of 150 us with one thread and ngspice's own step control. PHI1 and PHI2 are ideal complementary 0.6 V pulses straight on the cell's phase ports, with edges of 1 % of the period, and VIN is an ideal 0.6 V source. The 2 uA load fades to zero below 0.1 V, as the benches' load does, and the 54 kOhm load is a resistor from VOUT to VSS.

The figures follow the benches' definitions. VOUT is the mean over the last 10 us and ripple the peak to peak over the last 2 us. t90 is the first time VOUT reaches 90 % of its settled value, or of 1.6 V where the settled value is lower, and a run that never gets there reads its length, 150 us. The settled value is the three-window estimate from the means over 120 to 130, 130 to 140 and 140 to 150 us, and every run here settled by it. Efficiency is the load power over the power drawn from VIN and both phase sources over the last 10 us. The table also gives t90 against each run's own settled value (t90 own), to compare the shape of the start-up where the 1.6 V floor is not reached.

The model is the one of `latvolt/model.py` with the wiring and node coupling of the extracted cell. Magic extracts the p-well to deep n-well junction as a linear overlap capacitance, so the model takes the p-well junction out and keeps the extracted 18 fF of stray wiring per node in its place.

## Results

Each cell reads simulated / model.

| corner | clock | load | VOUT (V) | ripple (mV) | t90 (us) | t90 own (us) | efficiency (%) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 10 MHz | 2 uA | 0.687 / 0.691 | 12.2 / 10.8 | 150.0 / 150.0 | 21.9 / 23.7 | 13.2 / 11.2 |
| tt, 27 C | 10 MHz | 54 kOhm | 0.147 / 0.148 | 17.3 / 14.5 | 150.0 / 150.0 | 1.5 / 2.9 | 2.9 / 2.5 |
| tt, 27 C | 100 MHz | 2 uA | 1.428 / 1.459 | 10.9 / 1.6 | 150.0 / 8.3 | 3.8 / 3.7 | 21.3 / 11.0 |
| tt, 27 C | 100 MHz | 54 kOhm | 0.563 / 0.577 | 8.7 / 6.0 | 150.0 / 150.0 | 1.0 / 1.1 | 10.4 / 8.4 |
| fs, -20 C | 10 MHz | 2 uA | 0.151 / 0.172 | 12.6 / 10.8 | 150.0 / 150.0 | 11.7 / 24.6 | 2.9 / 2.8 |
| fs, -20 C | 10 MHz | 54 kOhm | 0.111 / 0.112 | 12.9 / 11.2 | 150.0 / 150.0 | 1.5 / 3.0 | 2.1 / 1.8 |
| fs, -20 C | 100 MHz | 2 uA | 0.943 / 0.990 | 11.5 / 1.6 | 150.0 / 150.0 | 3.7 / 3.7 | 13.9 / 7.5 |
| fs, -20 C | 100 MHz | 54 kOhm | 0.390 / 0.409 | 10.1 / 4.4 | 150.0 / 150.0 | 1.0 / 1.1 | 7.0 / 5.5 |
| sf, -20 C | 10 MHz | 2 uA | 0.675 / 0.688 | 12.6 / 10.7 | 150.0 / 150.0 | 22.0 / 23.7 | 12.9 / 11.2 |
| sf, -20 C | 10 MHz | 54 kOhm | 0.146 / 0.147 | 17.7 / 14.4 | 150.0 / 150.0 | 1.5 / 2.9 | 2.8 / 2.5 |
| sf, -20 C | 100 MHz | 2 uA | 1.471 / 1.510 | 9.6 / 1.5 | 6.3 / 4.8 | 3.4 / 3.4 | 22.2 / 11.9 |
| sf, -20 C | 100 MHz | 54 kOhm | 0.600 / 0.616 | 7.2 / 6.3 | 150.0 / 150.0 | 1.0 / 1.1 | 11.1 / 9.2 |

## Reading the results

At the specification point (10 MHz, 2 uA) the worked case gives 0.69 V at tt and 27 C, far under the 1.6 V row. Each 1 pF stage loses I/(f·C) = 0.2 V to the load and about 0.3 V to its diode out of a 0.6 V swing. At fs and -20 C the slow nfet leaves the chain at 0.15 V, where it has stalled. The 54 kOhm resistor draws 3 to 11 uA from these outputs, and every run with it stays under 0.61 V. At 100 MHz the stage loss falls tenfold and VOUT reaches 1.43 V at tt. Only sf and -20 C at 100 MHz passes 1.44 V, 90 % of 1.6 V, and so has a t90 under the run length.

Apart from the stalled case, the model reads VOUT 0.2 to 4.9 % high, and 14 % high in the stalled fs case at 10 MHz (0.172 against 0.151 V). At tt and 100 MHz it reads 1.459 V, just over 1.44 V, so its t90 is 8.3 us where the run never gets there. At 10 MHz its ripple is 11 to 19 % low, its efficiency 4 to 15 % low, and its t90 against the run's own settled value 8 % long at 2 uA outside the stalled case. With the 54 kOhm resistor at 10 MHz the outputs settle in 1.5 us and the model's start-up is twice as long, a miss of little weight at 0.15 V. Two figures miss at 100 MHz:

- Ripple. The model gives 1.5 to 1.6 mV at 2 uA, against 9.6 to 11.5 mV simulated, and 14 to 56 % low with the resistor. At 100 MHz the load takes only 1 mV per period from 10 pF. The rest is likely the output diode's charge pulses through the resistance of the extracted wiring, which the model does not have, but no run has separated the two.
- Efficiency. The model gives 11.0 % against 21.3 % at tt and 2 uA, 46 to 48 % low at every corner at 2 uA and 17 to 22 % low with the resistor. It charges f·VIN²·(N·Cb + N·Cp) to every run, the loss of a driver that switches its load hard. The ideal ramps of this bench charge the bottom plates through almost no resistance and return the charge on the falling edge, so the simulation should have almost no such loss. No run has checked that split. With real drivers the loss returns, so the model is not changed for it.

The pump cells are sized at 10 MHz, where neither of these two misses arises. Both are recorded in `signoff/pending` as `latvolt:model:ripple_100mhz` and `latvolt:model:efficiency_ideal_phases`, so that the model is checked again on the first pump with its drivers.

## Cost

The extracted runs took 20.7 to 34.4 CPU seconds at 10 MHz and 146 to 184 at 100 MHz (the `cpu_s` column of `results.csv`, four runs at once on an 8-core machine). The 10 MHz runs sit within the plan's 30 CPU seconds for one extracted start-up run, except the 54 kOhm runs at fs and sf, -20 C. The 100 MHz runs are five to six times over it, so a pump clocked at 100 MHz would need a shorter run.
