# Final pfets of the phase drivers against the hot leakage

Each phase chain of both chips ends in an inverter whose pfet is a `pfet_01v8_lvt` at L 0.35 um, drawn 1.25 times the sizing's width (89.597 um in tag_2ua, 46.636 um in tag_1ua). At fs 85 C the off pfet of the two chains leaks most of the drivers' 14.19 uW (tag_2ua) and 8.03 uW (tag_1ua). This attempt replaces that pfet by a longer lvt pfet, by a stack of two lvt pfets, or by the kit's `pfet_01v8` and `pfet_01v8_hvt`, through the `[drivers]` table of the sizing, and leaves every other device as drawn.

None of these candidates holds the swing rule at sf -20 C on either chip, at any width that was tried. The two that come nearest cost more input power than the drawn drivers, summed over the seven corners, so no trial of this attempt is picked. Note that the drawn drivers do not hold the swing rule either (`studies/driver_power/results/drawn_<chip>.csv`).

## Device probe

Before any pump run, single devices were probed at the seven corners to find the width each candidate needs. The probe is an exploratory deck in `build/driver_power/pfet/probe/` (`probe.py` for the currents, `gate.py` for the gate charge, both run with `build/venv/bin/python` from that folder), which is not part of the study's scripts. On-resistance is taken with 30 mV across the pfet and 0.6 V on its gate, the off current with 0.6 V across it and its gate on its source, and the gate charge as one 0.6 V gate edge with the drain swinging the other way. A stack is given per um of the width of each of its two devices.

| pfet | L (um) | devices in series | on-resistance at sf_cold (kOhm um) | off current at fs_hot (nA/um) | gate charge at tt_room (fF/um) |
|---|---|---|---|---|---|
| `pfet_01v8_lvt` | 0.35 | 1 | 272.6 | 190.5 | 1.22 |
| `pfet_01v8_lvt` | 0.5 | 1 | 1298 | 27.7 | 1.47 |
| `pfet_01v8_lvt` | 0.8 | 1 | 3163 | 5.92 | 2.15 |
| `pfet_01v8_lvt` | 0.35 | 2 | 573.8 | 54.7 | 2.43 |
| `pfet_01v8` | 0.35 | 1 | 2.1e7 | below 1e-4 | 1.10 |
| `pfet_01v8_hvt` | 0.35 | 1 | 8.2e8 | below 1e-4 | not probed |

To keep the drawn pfet's on-resistance at sf_cold, L 0.5 must be 4.76 times as wide as L 0.35, L 0.8 11.6 times, and each device of a stack 2.1 times. At that width the off current at fs_hot falls only to 0.69, 0.36 and 0.60 of the drawn pfet's, while the gate charge rises 5.7, 20 and 4.2 times. The final pfet's gate is driven by the stage before it, so every candidate that keeps the drive also loads the pre-driver several times as heavily. `pfet_01v8` and `pfet_01v8_hvt` conduct so little with 0.6 V on the gate that they would need about 8e4 and 3e6 times the lvt pfet's width.

## Trials

The trials are in `studies/driver_power/trials_pfet.py`. The scale is the final pfet's width over the sizing's `driver_pfet_w_um`, and for a stack it is the width of each device.

| trial | final pfet | scale | width in tag_2ua (um) | width in tag_1ua (um) |
|---|---|---|---|---|
| `pfet_l050_s125` | lvt, L 0.5 | 1.25 (as drawn) | 89.597 | 46.636 |
| `pfet_l050_s600` | lvt, L 0.5 | 6.0 (drawn on-resistance) | 430.068 | 223.854 |
| `pfet_l080_s1450` | lvt, L 0.8 | 14.5 (drawn on-resistance) | 1039.33 | 540.981 |
| `pfet_stack_s125` | two lvt, L 0.35 | 1.25 (as drawn) | 2 x 89.597 | 2 x 46.636 |
| `pfet_stack_s260` | two lvt, L 0.35 | 2.6 (drawn on-resistance) | 2 x 186.363 | 2 x 97.003 |
| `pfet_std_s1000` | `pfet_01v8`, L 0.35 | 10 | 716.78 | 373.09 |
| `pfet_hvt_s1000` | `pfet_01v8_hvt`, L 0.35 | 10 | 716.78 | 373.09 |

The file also holds `pfet_l050_s300`, `pfet_l080_s125`, `pfet_stack_s190`, `pfet_std_s125` and `pfet_hvt_s125`, which were not run (see below).

## Screens at sf -20 C

Every candidate was first run at sf_cold only, where the lvt pfet is weakest, with a 600-period driver bench. Each command runs both chips:

```
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_l050_s125 --trial pfet_stack_s125 --corner sf_cold --swing-periods 600 --tag pfet --jobs 3
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_l050_s600 --trial pfet_stack_s260 --corner sf_cold --swing-periods 600 --tag pfet --jobs 3
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_std_s1000 --trial pfet_hvt_s1000 --trial pfet_l080_s1450 --corner sf_cold --swing-periods 600 --tag pfet --jobs 3
```

The gaps are the worst stage's in % of VIN. The first two commands printed the rows below. The third stopped when the tag_1ua start-up run of `pfet_std_s1000` came back from `signoff sim` with exit 1, because its ripple row could not be measured at a VOUT of 0.368 V. Its rows are read from the run logs it left in `build/driver_power/pfet/<trial>/<chip>/`, and the L 0.8 trial's VOUT is the power bench's, since its start-up runs were stopped.

| trial | chip | VOUT (V) | input (uW) | switching (uW) | gap 50 % | gap 40 % |
|---|---|---|---|---|---|---|
| `drawn` (2000 periods) | tag_2ua | 2.045 | 14.04 | 4.73 | 4.68 PHI1 | 11.27 PHI1 |
| `pfet_l050_s125` | tag_2ua | 0.387 | 9.12 | 3.70 | 88.38 PHI1 | 95.98 PHI1 |
| `pfet_stack_s125` | tag_2ua | 0.620 | 12.75 | 4.37 | 75.43 PHI1 | 88.92 PHI1 |
| `pfet_l050_s600` | tag_2ua | 1.826 | 17.06 | 7.92 | 10.88 PHI1 | 35.46 PHI1 |
| `pfet_stack_s260` | tag_2ua | 1.953 | 15.70 | 6.41 | 8.25 PHI1 | 32.64 PHI1 |
| `pfet_l080_s1450` | tag_2ua | 0.360 | not run | not run | 98.13 | 98.57 |
| `pfet_std_s1000` | tag_2ua | 0.362 | not read | not read | 99.90 | 99.95 |
| `pfet_hvt_s1000` | tag_2ua | 0.362 | not read | not read | 99.89 | 99.95 |
| `drawn` (2000 periods) | tag_1ua | 2.119 | 7.31 | 2.51 | 2.70 PHI1 | 4.93 PHI1 |
| `pfet_l050_s125` | tag_1ua | 0.429 | 5.53 | 2.03 | 84.37 PHI1 | 89.74 PHI1 |
| `pfet_stack_s125` | tag_1ua | 1.474 | 7.20 | 2.59 | 38.66 PHI1 | 67.11 PHI1 |
| `pfet_l050_s600` | tag_1ua | 1.914 | 8.71 | 4.13 | 7.44 phi1_3 | 15.88 phi2_3 |
| `pfet_stack_s260` | tag_1ua | 2.042 | 8.09 | 3.43 | 4.62 PHI1 | 6.70 PHI1 |
| `pfet_l080_s1450` | tag_1ua | 0.366 | not run | not run | 98.78 | 99.17 |
| `pfet_std_s1000` | tag_1ua | 0.368 | not read | not read | 99.50 | 99.43 |
| `pfet_hvt_s1000` | tag_1ua | 0.368 | not read | not read | 99.52 | 99.45 |

At the drawn width, the L 0.5 pfet and the stack are too weak at sf_cold, and VOUT stays at 0.39 to 1.47 V, below the 1.6 V row. With the drawn on-resistance restored, VOUT is above 1.8 V, but the phases swing worse than with the drawn pfet. The pre-driver now has to move 4 to 6 times the gate charge (from the probe), and its edges slow with it. In tag_1ua at L 0.5 the worst stage moves to that pre-driver (`phi1_3`, `phi2_3`). At L 0.8 the 1039 um gate is too much for the pre-driver, and neither phase swings.

`pfet_01v8` and `pfet_01v8_hvt` can't meet the swing rule at sf -20 C. At ten times the sizing's width (eight times the drawn pfet) neither phase leaves its rail by more than a few mV, and the output stays at 0.36 V. The third command above is the run that shows it.

The 600-period gaps at sf_cold agree with the 2000-period ones where both were run. For `pfet_stack_s260` they were 8.25 and 32.64 % against 8.25 and 32.41 % in tag_2ua, and 4.62 and 6.70 % against 4.62 and 6.66 % in tag_1ua.

## Full trials

Only `pfet_stack_s260` was run at all seven corners with the 2000-period driver bench, so that one candidate's cold-corner gaps are settled. The sf_cold start-up and power runs were taken from its screen:

```
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_stack_s260 --tag pfet --jobs 3 --reuse
```

That run wrote `studies/driver_power/results/pfet_stack_s260_<chip>.csv`. `pfet_l050_s600` was run at the seven corners without the driver bench, which writes no table, and its figures below are the printed ones:

```
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial pfet_l050_s600 --no-swing --tag pfet --jobs 3 --reuse
```

The `drawn` rows come from `studies/driver_power/results/drawn_<chip>.csv`. Gaps are the worst stage's in % of VIN. The `pfet_l050_s600` gaps at sf_cold are the 600-period screen's.

### tag_2ua

| trial | corner | VOUT (V) | efficiency (%) | input (uW) | switching (uW) | leakage (uW) | gap 50 % | gap 40 % |
|---|---|---|---|---|---|---|---|---|
| `drawn` | ss_cold | 1.827 | 28.78 | 12.70 | 4.77 | 0.000 | 1.18 PHI1 | 1.47 PHI2 |
| `drawn` | fs_cold | 1.695 | 25.37 | 13.37 | 5.31 | 0.148 | 1.98 PHI1 | 6.06 phi2_1 |
| `drawn` | sf_cold | 2.045 | 29.13 | 14.04 | 4.73 | 0.000 | 4.68 PHI1 | 11.27 PHI1 |
| `drawn` | tt_room | 2.226 | 29.42 | 15.14 | 5.54 | 0.043 | | |
| `drawn` | ff_hot | 2.299 | 14.78 | 31.12 | 6.55 | 6.403 | | |
| `drawn` | sf_hot | 2.075 | 13.29 | 31.24 | 5.53 | 0.049 | | |
| `drawn` | fs_hot | 2.171 | 14.46 | 30.03 | 6.00 | 14.185 | | |
| `pfet_stack_s260` | ss_cold | 1.771 | 24.46 | 14.48 | 6.62 | 0.000 | 2.67 PHI1 | 22.43 PHI2 |
| `pfet_stack_s260` | fs_cold | 1.668 | 20.24 | 16.48 | 8.53 | 0.093 | 2.80 PHI1 | 6.05 phi2_1 |
| `pfet_stack_s260` | sf_cold | 1.953 | 24.88 | 15.70 | 6.41 | 0.000 | 8.25 PHI1 | 32.41 PHI1 |
| `pfet_stack_s260` | tt_room | 2.226 | 24.81 | 17.95 | 8.43 | 0.028 | | |
| `pfet_stack_s260` | ff_hot | 2.300 | 13.72 | 33.53 | 11.09 | 4.426 | | |
| `pfet_stack_s260` | sf_hot | 2.074 | 12.18 | 34.06 | 8.28 | 0.038 | | |
| `pfet_stack_s260` | fs_hot | 2.171 | 14.00 | 31.01 | 10.94 | 10.364 | | |
| `pfet_l050_s600` | ss_cold | 1.658 | 20.72 | 16.00 | 8.16 | 0.000 | not run | not run |
| `pfet_l050_s600` | fs_cold | 1.661 | 18.55 | 17.91 | 10.02 | 0.076 | not run | not run |
| `pfet_l050_s600` | sf_cold | 1.826 | 21.40 | 17.06 | 7.92 | 0.000 | 10.88 PHI1 | 35.46 PHI1 |
| `pfet_l050_s600` | tt_room | 2.230 | 22.65 | 19.69 | 10.20 | 0.025 | | |
| `pfet_l050_s600` | ff_hot | 2.311 | 12.93 | 35.74 | 13.37 | 4.398 | | |
| `pfet_l050_s600` | sf_hot | 2.121 | 11.87 | 35.75 | 10.21 | 0.039 | | |
| `pfet_l050_s600` | fs_hot | 2.171 | 12.57 | 34.55 | 13.52 | 11.334 | | |

### tag_1ua

| trial | corner | VOUT (V) | efficiency (%) | input (uW) | switching (uW) | leakage (uW) | gap 50 % | gap 40 % |
|---|---|---|---|---|---|---|---|---|
| `drawn` | ss_cold | 1.863 | 28.50 | 6.54 | 2.52 | 0.000 | 1.44 PHI1 | 2.82 PHI1 |
| `drawn` | fs_cold | 1.769 | 25.20 | 7.02 | 2.88 | 0.095 | 0.97 PHI1 | 0.63 PHI1 |
| `drawn` | sf_cold | 2.119 | 28.97 | 7.31 | 2.51 | 0.000 | 2.70 PHI1 | 4.93 PHI1 |
| `drawn` | tt_room | 2.233 | 28.71 | 7.78 | 2.91 | 0.028 | | |
| `drawn` | ff_hot | 2.305 | 14.07 | 16.38 | 3.38 | 3.694 | | |
| `drawn` | sf_hot | 2.078 | 12.78 | 16.26 | 2.88 | 0.031 | | |
| `drawn` | fs_hot | 2.181 | 13.38 | 16.31 | 3.26 | 8.031 | | |
| `pfet_stack_s260` | ss_cold | 1.804 | 24.04 | 7.50 | 3.48 | 0.000 | 2.35 PHI1 | 7.34 PHI1 |
| `pfet_stack_s260` | fs_cold | 1.755 | 21.14 | 8.30 | 4.24 | 0.060 | 6.84 phi1_3 | 18.19 phi1_3 |
| `pfet_stack_s260` | sf_cold | 2.042 | 25.24 | 8.09 | 3.43 | 0.000 | 4.62 PHI1 | 6.66 PHI1 |
| `pfet_stack_s260` | tt_room | 2.234 | 24.13 | 9.26 | 4.42 | 0.018 | | |
| `pfet_stack_s260` | ff_hot | 2.305 | 13.13 | 17.55 | 5.77 | 2.535 | | |
| `pfet_stack_s260` | sf_hot | 2.066 | 11.70 | 17.65 | 4.29 | 0.023 | | |
| `pfet_stack_s260` | fs_hot | 2.184 | 13.19 | 16.56 | 5.77 | 5.829 | | |
| `pfet_l050_s600` | ss_cold | 1.768 | 21.12 | 8.37 | 4.36 | 0.000 | not run | not run |
| `pfet_l050_s600` | fs_cold | 1.738 | 19.86 | 8.75 | 4.70 | 0.050 | not run | not run |
| `pfet_l050_s600` | sf_cold | 1.914 | 21.99 | 8.71 | 4.13 | 0.000 | 7.44 phi1_3 | 15.88 phi2_3 |
| `pfet_l050_s600` | tt_room | 2.237 | 22.01 | 10.17 | 5.34 | 0.016 | | |
| `pfet_l050_s600` | ff_hot | 2.314 | 12.37 | 18.70 | 6.98 | 2.500 | | |
| `pfet_l050_s600` | sf_hot | 2.108 | 11.42 | 18.45 | 5.17 | 0.023 | | |
| `pfet_l050_s600` | fs_hot | 2.184 | 11.90 | 18.35 | 7.12 | 6.293 | | |

### Summary

The sum is the start-up bench's input power over the seven corners.

| trial | chip | sum of input (uW) | worst efficiency | least VOUT | swing rule |
|---|---|---|---|---|---|
| `drawn` | tag_2ua | 147.62 | 13.29 % at sf_hot | 1.695 V at fs_cold | fails at fs_cold and sf_cold |
| `pfet_stack_s260` | tag_2ua | 163.20 | 12.18 % at sf_hot | 1.668 V at fs_cold | fails at every cold corner |
| `pfet_l050_s600` | tag_2ua | 176.70 | 11.87 % at sf_hot | 1.658 V at ss_cold | fails at sf_cold, others not run |
| `drawn` | tag_1ua | 77.60 | 12.78 % at sf_hot | 1.769 V at fs_cold | fails at ss_cold and sf_cold |
| `pfet_stack_s260` | tag_1ua | 84.91 | 11.70 % at sf_hot | 1.755 V at fs_cold | fails at every cold corner |
| `pfet_l050_s600` | tag_1ua | 91.50 | 11.42 % at sf_hot | 1.738 V at fs_cold | fails at sf_cold, others not run |

Power split at fs 85 C and sf 85 C, in uW:

| trial | chip | corner | input | chain | switching | leakage |
|---|---|---|---|---|---|---|
| `drawn` | tag_2ua | fs_hot | 30.03 | 9.66 | 6.00 | 14.19 |
| `drawn` | tag_2ua | sf_hot | 31.24 | 25.68 | 5.53 | 0.05 |
| `pfet_stack_s260` | tag_2ua | fs_hot | 31.01 | 9.63 | 10.94 | 10.36 |
| `pfet_stack_s260` | tag_2ua | sf_hot | 34.06 | 25.76 | 8.28 | 0.04 |
| `pfet_l050_s600` | tag_2ua | fs_hot | 34.55 | 9.62 | 13.52 | 11.33 |
| `pfet_l050_s600` | tag_2ua | sf_hot | 35.75 | 25.52 | 10.21 | 0.04 |
| `drawn` | tag_1ua | fs_hot | 16.31 | 4.91 | 3.26 | 8.03 |
| `drawn` | tag_1ua | sf_hot | 16.26 | 13.33 | 2.88 | 0.03 |
| `pfet_stack_s260` | tag_1ua | fs_hot | 16.56 | 4.89 | 5.77 | 5.83 |
| `pfet_stack_s260` | tag_1ua | sf_hot | 17.65 | 13.33 | 4.29 | 0.02 |
| `pfet_l050_s600` | tag_1ua | fs_hot | 18.35 | 4.87 | 7.12 | 6.29 |
| `pfet_l050_s600` | tag_1ua | sf_hot | 18.45 | 13.25 | 5.17 | 0.02 |

The stack takes 3.8 uW (tag_2ua) and 2.2 uW (tag_1ua) off the leakage at fs_hot, and 2.0 and 1.2 uW at ff_hot. Its larger gates add 0.9 to 4.9 uW of switching at every corner, so its sum rises by 15.6 uW (tag_2ua) and 7.3 uW (tag_1ua). L 0.5 saves less leakage and adds more switching. Both bring the efficiency at sf_hot below the specification's 12 % in tag_1ua, and L 0.5 does so in tag_2ua as well.

## Pick

No trial of this attempt is picked for either chip. None holds the swing rule, and the two that start at every corner take more input power than the drawn drivers, whose swing fails too. The probe suggests that no other width would help either. At the on-resistance that the sf_cold swing needs, every lower-leakage pfet has several times the gate charge of the drawn lvt pfet, so the switching grows faster than the leakage falls. The pre-driver that the final pfet loads then becomes the worst stage, at fs_cold with the stack and at sf_cold with L 0.5 (tag_1ua `phi1_3`). Any gain from these pfets would need a stronger pre-driver, which the `taper` and `front` keys of the `[drivers]` table control.

## What was not run

- The full seven-corner trial with the 2000-period driver bench was run for `pfet_stack_s260` only. `pfet_l050_s600` has the power at seven corners but the swing at sf_cold only, from the 600-period screen.
- `pfet_l080_s1450`, `pfet_std_s1000` and `pfet_hvt_s1000` were run at sf_cold only, and their start-up runs partly stopped, as described above.
- The intermediate widths `pfet_l050_s300` and `pfet_stack_s190`, and `pfet_l080_s125`, `pfet_std_s125` and `pfet_hvt_s125`, were not run. Each is weaker at sf_cold than a trial that already fails there (`pfet_l050_s600`, `pfet_stack_s260`, `pfet_l050_s125` and the two s1000 trials), so they were left out. That is a judgement from the runs above, not a run, and a width between the two that were run for L 0.5 or the stack was not tried.
- No lvt pfet at L 0.35 with another width was run, since that is not a lower-leakage pfet.
- Everything ran on the schematic, without mismatch and at VIN 0.6 V.

## What the harness lacks

- A pump that does not start stops the whole `run.py` command. Its start-up run ends with `signoff sim` exit 1 for the ripple row that can't be measured, and `run.py` then cancels every run still queued, so such a candidate can't be tabulated beside the others.
- A screen can't run the driver bench alone. Every `--corner` screen also runs the power bench, which took most of the time of the sf_cold screens.
- The printed table and the results file give the worst stage of each duty, but not the rail it misses.
- Screens write no file, so their figures exist only in the printed output and the run logs.
