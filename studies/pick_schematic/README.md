# The optimiser's picks on the schematic

Each chip's pick (`design/<chip>/sizing.toml`) is drawn as a schematic by `latvolt.pump` and measured by signoff's start-up bench at the 15 corners. This study sets those figures beside the sizing model's figures of the same corner at typical capacitors, since the schematic holds no wiring capacitance.

The schematic figures in the tables come from the runs

```
signoff run signoff/pump_2ua.toml --only spec -j 3 --out build/runs/spec2_2ua
signoff run signoff/pump_1ua.toml --only spec -j 3 --out build/runs/spec2_1ua
```

on the committed netlists, whose final driver pfets are 1.25 times the sizing's width. You write the tables again from a run's `spec/values.csv` with

```
PYTHONPATH=. build/venv/bin/python studies/pick_schematic/run.py tag_2ua build/runs/spec2_2ua/spec/values.csv
```

which writes `studies/pick_schematic/<chip>.csv` with the model's error, model less schematic over schematic, for each row and corner. The script refuses a values file that lacks a row at a corner, gives a row twice, or holds a line measured on another netlist.

## Findings

| row | model error, the 12 warm corners | ss -20 C | sf -20 C | fs -20 C |
|---|---|---|---|---|
| vout, tag_2ua | -8.7 to -4.9 % | +7.5 % | +12.4 % | +7.9 % |
| vout, tag_1ua | -10.9 to -6.5 % | -2.6 % | +0.9 % | -0.5 % |
| efficiency, tag_2ua | -12.7 to -4.9 % | -1.4 % | +6.5 % | -2.6 % |
| efficiency, tag_1ua | -17.9 to -5.0 % | -11.2 % | -4.7 % | -12.2 % |
| t90, tag_2ua | +11.5 to +18.6 % | -3.2 % | -23.4 % | -10.4 % |
| t90, tag_1ua | +8.7 to +16.4 % | -7.3 % | -12.4 % | -11.4 % |
| ripple, tag_2ua | -8.1 to -2.4 % | -21.2 % | -13.9 % | -20.4 % |
| ripple, tag_1ua | -16.0 to -5.7 % | -20.5 % | -34.7 % | -10.8 % |

At the twelve corners above -20 C the model is cautious on the output, the efficiency and t90. In the cold it turns optimistic, most of all at sf -20 C, where the drawn drivers' phases are slow (`studies/drivers/`) and the model takes 1 ns edges, no overlap and the sizing's final pfet width. The model's ripple is low at every corner, by up to 35 %.

The first runs, on the netlists with the final pfets at the sizing's width (`signoff run ... --out build/runs/spec_2ua` and `spec_1ua`), read the model's t90 at sf -20 C 29.9 % (tag_2ua) and 28.9 % (tag_1ua) short and its output there 25.3 % and 10.7 % high. tag_1ua then started in 103.7 us at sf -20 C and failed the 100 us row, though the model gave 73.7 us. The final pfets, 1.25 times wider, brought that to 84.1 us (90.6 us for tag_2ua, from 98.9 us), and cost efficiency at fs 85 C, where the lvt pfets leak most: 7.75 to 7.16 % for tag_1ua and 8.03 to 7.40 % for tag_2ua (`studies/sfcold_startup/`).

The efficiency row (at least 12 %) fails at 5 corners of tag_2ua and 4 of tag_1ua, as the model foresaw, with schematic worsts of 7.40 % and 7.16 %, both at fs 85 C.

## tag_2ua

| corner | vout model (V) | vout schematic (V) | efficiency model (%) | efficiency schematic (%) | t90 model (us) | t90 schematic (us) | ripple model (mV) | ripple schematic (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_room | 3.446 | 3.735 | 13.4 | 14.82 | 59.3 | 52.11 | 11.42 | 12 |
| tt_cold | 2.774 | 3.014 | 11.09 | 12.46 | 60.5 | 52.8 | 11.3 | 12.29 |
| tt_hot | 4.213 | 4.518 | 14.99 | 16.45 | 59.4 | 51.81 | 11.62 | 12.06 |
| ss_room | 2.877 | 3.149 | 11.12 | 12.74 | 64.1 | 54.31 | 11.48 | 12.28 |
| ss_cold | 2.008 | 1.868 | 7.903 | 8.018 | 71.4 | 73.75 | 11.37 | 14.43 |
| ss_hot | 3.706 | 4.061 | 13.83 | 15.72 | 62.6 | 53.21 | 11.66 | 12.31 |
| ff_room | 3.949 | 4.183 | 14.83 | 16 | 56.9 | 51.01 | 11.36 | 11.72 |
| ff_cold | 3.316 | 3.542 | 13.33 | 14.34 | 56.9 | 50.81 | 11.22 | 11.56 |
| ff_hot | 4.697 | 4.954 | 12.69 | 13.34 | 57.3 | 51.38 | 11.56 | 11.96 |
| sf_room | 3.988 | 4.195 | 16.26 | 17.84 | 59.9 | 53.22 | 11.32 | 12.18 |
| sf_cold | 3.013 | 2.681 | 12.52 | 11.75 | 69.4 | 90.64 | 11.18 | 12.98 |
| sf_hot | 4.819 | 5.085 | 19.03 | 20.82 | 58.4 | 52.4 | 11.52 | 11.83 |
| fs_room | 2.741 | 2.969 | 8.958 | 10.26 | 63.2 | 53.8 | 11.52 | 12.35 |
| fs_cold | 1.943 | 1.8 | 7.27 | 7.467 | 68.1 | 76.03 | 11.41 | 14.34 |
| fs_hot | 3.553 | 3.787 | 6.957 | 7.403 | 62.4 | 52.59 | 11.7 | 12 |

## tag_1ua

| corner | vout model (V) | vout schematic (V) | efficiency model (%) | efficiency schematic (%) | t90 model (us) | t90 schematic (us) | ripple model (mV) | ripple schematic (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_room | 3.271 | 3.59 | 12.7 | 14.48 | 62.7 | 55.98 | 5.862 | 6.566 |
| tt_cold | 2.657 | 2.943 | 10.62 | 12.37 | 63.6 | 56.89 | 5.784 | 6.375 |
| tt_hot | 3.976 | 4.321 | 14.08 | 15.73 | 63.2 | 56.2 | 5.982 | 6.77 |
| ss_room | 2.758 | 3.096 | 10.62 | 12.79 | 67.9 | 59.3 | 5.897 | 6.614 |
| ss_cold | 1.984 | 2.037 | 7.784 | 8.764 | 75.3 | 81.23 | 5.826 | 7.326 |
| ss_hot | 3.515 | 3.896 | 13.04 | 15.24 | 66.7 | 57.3 | 6.011 | 6.83 |
| ff_room | 3.729 | 4.011 | 14.01 | 15.31 | 60.1 | 55.28 | 5.822 | 6.55 |
| ff_cold | 3.149 | 3.416 | 12.69 | 14.04 | 59.9 | 55.1 | 5.738 | 6.428 |
| ff_hot | 4.417 | 4.723 | 11.83 | 12.45 | 60.8 | 55.58 | 5.948 | 6.768 |
| sf_room | 3.78 | 4.066 | 15.47 | 17.43 | 63.6 | 58.2 | 5.798 | 6.901 |
| sf_cold | 2.919 | 2.892 | 12.18 | 12.79 | 73.7 | 84.13 | 5.709 | 8.748 |
| sf_hot | 4.536 | 4.862 | 17.94 | 19.96 | 62.1 | 56.7 | 5.925 | 6.989 |
| fs_room | 2.627 | 2.874 | 8.509 | 10.36 | 66.7 | 58.81 | 5.924 | 6.283 |
| fs_cold | 1.909 | 1.919 | 7.103 | 8.087 | 71.6 | 80.83 | 5.856 | 6.562 |
| fs_hot | 3.371 | 3.64 | 6.489 | 7.159 | 66.4 | 57.2 | 6.035 | 6.678 |
