# The optimiser's picks on the schematic

Each chip's pick (`design/<chip>/sizing.toml`) is drawn as a schematic by `latvolt.pump` and measured by signoff's start-up bench at the 15 corners. This study sets those figures beside the sizing model's figures of the same corner at typical capacitors, since the schematic holds no wiring capacitance.

The schematic figures come from the runs

```
signoff run signoff/pump_2ua.toml --only spec -j 4 --out build/runs/spec_2ua
signoff run signoff/pump_1ua.toml --only spec -j 3 --out build/runs/spec_1ua
```

on the committed netlists `design/tag_2ua/dickson_tag_2ua.spice` and `design/tag_1ua/dickson_tag_1ua.spice`. You write the tables again from a run's `spec/values.csv` with

```
PYTHONPATH=. build/venv/bin/python studies/pick_schematic/run.py tag_2ua build/runs/spec_2ua/spec/values.csv
```

which writes `studies/pick_schematic/<chip>.csv` with the model's error, model less schematic over schematic, for each row and corner. The script refuses a values file that lacks a row at a corner, gives a row twice, or holds a line measured on another netlist.

## Findings

| row | model error, the 12 warm corners | ss -20 C | sf -20 C | fs -20 C |
|---|---|---|---|---|
| vout, tag_2ua | -8.2 to -4.2 % | +15.0 % | +25.3 % | +9.8 % |
| vout, tag_1ua | -10.1 to -6.1 % | +1.1 % | +10.7 % | -0.6 % |
| efficiency, tag_2ua | -15.6 to -8.1 % | +3.9 % | +17.2 % | -2.8 % |
| efficiency, tag_1ua | -20.3 to -10.5 % | -9.4 % | +3.6 % | -13.8 % |
| t90, tag_2ua | +8.7 to +18.4 % | -8.6 % | -29.9 % | -11.6 % |
| t90, tag_1ua | +6.9 to +15.5 % | -6.4 % | -28.9 % | -11.1 % |
| ripple, tag_2ua | -8.4 to -2.6 % | -21.6 % | -19.4 % | -20.9 % |
| ripple, tag_1ua | -17.7 to -7.0 % | -18.4 % | -45.4 % | -9.6 % |

At the twelve corners above -20 C the model is cautious on the output, the efficiency and t90. In the cold it turns optimistic, most of all at sf -20 C. There the drawn drivers' phases have rising edges of about 20 ns and are both high for about 20 ns per period (`studies/drivers/`), while the model takes 1 ns edges and no overlap. So tag_1ua's t90 at sf -20 C is 103.7 us, which fails the 100 us row although the model gave 73.7 us, and tag_2ua's 98.9 us there passes by only 1.1 %. The model's ripple is low at every corner, by up to 45 %.

The efficiency row (at least 12 %) fails at five corners of each chip, as the model foresaw, with schematic worsts of 7.48 % (tag_2ua, fs -20 C) and 7.75 % (tag_1ua, fs 85 C).

## tag_2ua

| corner | vout model (V) | vout schematic (V) | efficiency model (%) | efficiency schematic (%) | t90 model (us) | t90 schematic (us) | ripple model (mV) | ripple schematic (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_room | 3.446 | 3.722 | 13.4 | 14.98 | 59.3 | 52.11 | 11.42 | 11.94 |
| tt_cold | 2.774 | 2.99 | 11.09 | 12.54 | 60.5 | 53.31 | 11.3 | 12.34 |
| tt_hot | 4.213 | 4.513 | 14.99 | 16.8 | 59.4 | 52.21 | 11.62 | 12.12 |
| ss_room | 2.877 | 3.117 | 11.12 | 12.79 | 64.1 | 54.81 | 11.48 | 12.38 |
| ss_cold | 2.008 | 1.746 | 7.903 | 7.604 | 71.4 | 78.15 | 11.37 | 14.49 |
| ss_hot | 3.706 | 4.037 | 13.83 | 15.84 | 62.6 | 53.31 | 11.66 | 12.09 |
| ff_room | 3.949 | 4.178 | 14.83 | 16.3 | 56.9 | 51.21 | 11.36 | 11.68 |
| ff_cold | 3.316 | 3.534 | 13.33 | 14.51 | 56.9 | 51.21 | 11.22 | 11.69 |
| ff_hot | 4.697 | 4.956 | 12.69 | 14.11 | 57.3 | 51.7 | 11.56 | 11.99 |
| sf_room | 3.988 | 4.162 | 16.26 | 17.88 | 59.9 | 55.12 | 11.32 | 11.62 |
| sf_cold | 3.013 | 2.405 | 12.52 | 10.68 | 69.4 | 98.94 | 11.18 | 13.87 |
| sf_hot | 4.819 | 5.067 | 19.03 | 20.99 | 58.4 | 52.91 | 11.52 | 11.92 |
| fs_room | 2.741 | 2.964 | 8.958 | 10.62 | 63.2 | 53.91 | 11.52 | 12.28 |
| fs_cold | 1.943 | 1.77 | 7.27 | 7.482 | 68.1 | 77.02 | 11.41 | 14.44 |
| fs_hot | 3.553 | 3.801 | 6.957 | 8.029 | 62.4 | 52.69 | 11.7 | 12.17 |

## tag_1ua

| corner | vout model (V) | vout schematic (V) | efficiency model (%) | efficiency schematic (%) | t90 model (us) | t90 schematic (us) | ripple model (mV) | ripple schematic (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_room | 3.271 | 3.58 | 12.7 | 14.66 | 62.7 | 56.49 | 5.862 | 6.611 |
| tt_cold | 2.657 | 2.917 | 10.62 | 12.41 | 63.6 | 57.39 | 5.784 | 6.424 |
| tt_hot | 3.976 | 4.313 | 14.08 | 16.1 | 63.2 | 56.48 | 5.982 | 6.825 |
| ss_room | 2.758 | 3.068 | 10.62 | 12.86 | 67.9 | 59.61 | 5.897 | 6.687 |
| ss_cold | 1.984 | 1.963 | 7.784 | 8.589 | 75.3 | 80.43 | 5.826 | 7.138 |
| ss_hot | 3.515 | 3.884 | 13.04 | 15.45 | 66.7 | 57.79 | 6.011 | 6.859 |
| ff_room | 3.729 | 4.004 | 14.01 | 15.65 | 60.1 | 55.48 | 5.822 | 6.611 |
| ff_cold | 3.149 | 3.41 | 12.69 | 14.27 | 59.9 | 55.18 | 5.738 | 6.459 |
| ff_hot | 4.417 | 4.718 | 11.83 | 13.22 | 60.8 | 55.7 | 5.948 | 6.799 |
| sf_room | 3.78 | 4.026 | 15.47 | 17.51 | 63.6 | 59.5 | 5.798 | 7.045 |
| sf_cold | 2.919 | 2.637 | 12.18 | 11.76 | 73.7 | 103.7 | 5.709 | 10.46 |
| sf_hot | 4.536 | 4.84 | 17.94 | 20.27 | 62.1 | 57.19 | 5.925 | 7.049 |
| fs_room | 2.627 | 2.877 | 8.509 | 10.68 | 66.7 | 59.31 | 5.924 | 6.366 |
| fs_cold | 1.909 | 1.92 | 7.103 | 8.237 | 71.6 | 80.53 | 5.856 | 6.477 |
| fs_hot | 3.371 | 3.648 | 6.489 | 7.754 | 66.4 | 57.49 | 6.035 | 6.695 |
