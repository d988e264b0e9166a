# Four-stage native pumps

With no load a native chain climbs toward VIN plus one swing a stage, so a chain of N stages tends to about (N + 1)·0.6 V: 3.6 V for the committed five-stage pumps, past the 3.3 V rating of `nfet_03v3_nvt` over its grounded body, and 3.0 V for four stages. This trial sizes both chips with the stage count held at four and measures the picks on the schematic, at the load at all 15 corners of the locked table and with no load at four cold and room corners.

The search is the project's own, `latvolt size` on model version 4, on a copy of each spec file whose `[search]` table reads `stages = [4, 4]` and which is otherwise unchanged. The spec names efficiency unmet, so the search takes the best worst-corner efficiency that meets every other row with the 10 % margin.

## The picks

Both searches pick four stages with every diode native, five `nfet_03v3_nvt` at L 0.9 um with the body on VSS. No lvt diode is drawn, so the lvt width in the sizing file is unused. For tag_1ua one other candidate (one lvt diode under four natives, 38,949 um2) also met every row in the check with the cycle model and ranked second.

| design | tag_2ua, four stages | tag_2ua, five stages (committed) | tag_1ua, four stages | tag_1ua, five stages (committed) |
|---|---|---|---|---|
| diodes | five natives, 51.12/0.9 um | six natives, 24.25/0.9 um | five natives, 26.84/0.9 um | six natives, 12.70/0.9 um |
| stage capacitor | 6.077 pF | 2.474 pF | 3.175 pF | 1.269 pF |
| final driver stage, nfet/pfet | 318.7/116.2 um (pfet drawn 145.3 um) | 192.5/71.7 um | 164.0/61.1 um (pfet drawn 76.3 um) | 100.2/37.3 um |
| modelled area | 26,619 um2 | 17,178 um2 | 17,413 um2 | 12,492 um2 |
| model's worst efficiency | 6.34 % at sf_hot/low | 10.58 % | 6.09 % at sf_hot/low | 10.20 % |

A four-stage chain must reach 1.76 V (the VOUT target with the margin) at fs -20 C from a ceiling of 5·VIN = 3.0 V, where five stages have 3.6 V. The search therefore takes stage capacitors 2.5 times larger, native diodes twice as wide and drivers 1.65 times wider than the five-stage picks. The wider natives pass more charge back at the hot corners, and the drivers swing more capacitance, so the efficiency falls.

## At the load, on the schematic

The start-up bench ran through `signoff sim` on each pick's netlist at all 15 corners. Every row but efficiency is met, and efficiency misses 12 % at the three 85 C corners of sf, ff and fs on both chips. The worst figure of each row (the five-stage figures are those of `doc/sizing.md`, section "The picks on the schematic"):

| row | limit | tag_2ua, four stages | tag_2ua, five stages | tag_1ua, four stages | tag_1ua, five stages |
|---|---|---|---|---|---|
| vout | 1.6 V min | 1.742 V at fs_cold | 1.695 V at fs_cold | 1.744 V at fs_cold | 1.769 V at fs_cold |
| efficiency | 12 % min | 7.49 % at sf_hot, missed | 13.29 % at sf_hot | 7.18 % at sf_hot, missed | 12.78 % at sf_hot |
| startup (t90) | 100 us max | 4.39 us at fs_cold | 11.04 us at fs_cold | 6.90 us at fs_cold | 13.05 us at fs_cold |
| ripple | 40 mV max | 18.14 mV at sf_hot | 12.62 mV at sf_hot | 9.33 mV at sf_hot | 6.05 mV at sf_hot |
| area (model) | 60,000 um2 max | 26,619 um2 | 17,178 um2 | 17,413 um2 | 12,492 um2 |

At sf 85 C the four-stage pumps draw 52.52 uW (tag_2ua) and 27.42 uW (tag_1ua) from VIN and CLK, against 31.24 and 16.26 uW for the five-stage picks, for the same load. As with the five-stage picks, the model reads efficiency low at sf 85 C, by 12.0 % of the schematic's figure on both chips, but the schematic is still far under the row.

The schematic's figures at every corner (`tag_<x>.csv` sets the model's beside them):

| corner | tag_2ua VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) | tag_1ua VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_room | 2.115 | 21.36 | 2.47 | 11.05 | 2.122 | 20.77 | 3.67 | 5.49 |
| tt_cold | 1.986 | 24.17 | 2.58 | 10.75 | 1.993 | 23.54 | 3.88 | 5.38 |
| tt_hot | 2.173 | 13.79 | 2.40 | 11.62 | 2.180 | 13.29 | 3.60 | 5.80 |
| ss_room | 2.029 | 23.21 | 2.68 | 10.81 | 2.038 | 22.65 | 3.99 | 5.32 |
| ss_cold | 1.839 | 23.72 | 4.02 | 10.43 | 1.845 | 23.18 | 6.13 | 5.09 |
| ss_hot | 2.145 | 17.83 | 2.48 | 11.17 | 2.150 | 17.32 | 3.71 | 5.56 |
| ff_room | 2.172 | 17.64 | 2.37 | 11.21 | 2.181 | 16.98 | 3.56 | 5.63 |
| ff_cold | 2.081 | 23.18 | 2.38 | 11.12 | 2.089 | 22.51 | 3.58 | 5.55 |
| ff_hot | 2.153 | 8.63 | 2.38 | 12.75 | 2.159 | 8.16 | 3.58 | 6.38 |
| sf_room | 2.145 | 15.24 | 2.49 | 11.78 | 2.152 | 14.75 | 3.70 | 6.01 |
| sf_cold | 2.045 | 22.43 | 3.81 | 12.11 | 2.042 | 21.84 | 6.12 | 6.62 |
| sf_hot | 1.966 | 7.49 | 2.48 | 18.14 | 1.970 | 7.18 | 3.77 | 9.33 |
| fs_room | 1.931 | 18.76 | 2.68 | 10.22 | 1.935 | 18.00 | 3.99 | 5.08 |
| fs_cold | 1.742 | 21.15 | 4.39 | 9.35 | 1.744 | 20.60 | 6.90 | 4.27 |
| fs_hot | 2.077 | 9.43 | 2.49 | 10.79 | 2.083 | 8.85 | 3.77 | 5.36 |

The model's figures are at typical capacitance. The worst corners with signoff's own verdict line for each row are in `tag_2ua_worst.csv` and `tag_1ua_worst.csv`.

## With no load

`studies/noload_settle/run.py` bisects the start level of VOUT (the pumped nodes started on the no-load profile) until a run that rises and a run that falls lie within 50 mV, each run 3000 clock periods (300 us). The settled output lies inside the bracket. The top pumped node (n4) is the highest node a native diode touches.

The four-stage tag_1ua was bracketed at four corners (`noload_tag_1ua.csv`). The bisection of tag_2ua was stopped before it ended; it closed at ss -20 C (2.65 to 2.70 V, top node 2.810 to 2.816 V) and fs -20 C (2.50 to 2.55 V, top node 2.661 to 2.671 V) in `build/fewer_stages/noload/tag_2ua/`, which is not kept.

| corner | tag_1ua rose from (V) | fell from (V) | top node peak (V) |
|---|---|---|---|
| ss -20 C | 2.65 | 2.70 | 2.802 to 2.809 |
| fs -20 C | 2.50 | 2.55 | 2.638 to 2.650 |
| ff -20 C | 2.55 | 2.60 | 2.707 to 2.709 |
| tt 27 C | 2.50 | 2.55 | 2.664 to 2.665 |

The highest node with no load stays 0.49 V or more under the 3.3 V rating at these corners. The model's settled no-load peak (`native_peak_open_v`, typical capacitance) reads 2.60 to 2.63 V at the same corners, under the schematic's top node. Only the four corners above were run, so the hot corners and the low capacitance corner are not covered here.

## Running it

From the project folder, each step one chip at a time, two processes at most:

```
PYTHONPATH=. build/venv/bin/python studies/fewer_stages/run.py size tag_2ua
PYTHONPATH=. build/venv/bin/python studies/fewer_stages/run.py schematic tag_2ua
PYTHONPATH=. build/venv/bin/python studies/noload_settle/run.py --netlist build/fewer_stages/tag_2ua/dickson_tag_2ua.spice --chip tag_2ua --corners ss_cold,fs_cold,tt_room,ff_cold --out build/fewer_stages/noload/tag_2ua --jobs 2
```

and the same with `tag_1ua`. The `size` step writes `build/fewer_stages/specs/<chip>.toml` and runs

```
/usr/bin/time -v build/venv/bin/latvolt size build/fewer_stages/specs/<chip>.toml --out build/fewer_stages/design --jobs 2
```

It refuses to start where `build/fewer_stages/design/<chip>/sizing.toml` already exists, since the search weighs a design already in its output folder. The tag_2ua search was started by that command from the shell, and the tag_1ua search by the `size` step.

The `schematic` step draws the pick with `latvolt.pump` and xschem (`pump_cell` of `studies/pump_decks.py`) in `build/fewer_stages/<chip>/`, checks the netlist device by device against the sizing, and writes `build/fewer_stages/<chip>/pump_<x>_fewer_stages.toml`, a copy of `signoff/pump_<x>.toml` with its own name and the trial netlist as the pump's schematic. It then runs

```
signoff sim build/fewer_stages/<chip>/pump_<x>_fewer_stages.toml startup --schematic --corner <the 15 corners> --samples 0 -j 2 --out build/fewer_stages/<chip>/startup
```

with the committed bench decks, and writes `<chip>.csv`, `<chip>_worst.csv` and `<chip>_sizing.toml` here. `--reuse` reads the last run again, and `--jobs 1` runs one corner at a time. The step refuses, and writes nothing here, where signoff exits with anything but figures and verdicts, a run log lacks a figure or disagrees with signoff's `values.csv`, or a run's copy of the netlist is not the drawn one.

The tests are run with

```
build/venv/bin/python -m pytest -q tests/test_fewer_stages.py
```

## Cost

Measured with `/usr/bin/time -v` on this machine while other work ran on it. CPU is user and system time, the children's included.

| run | tag_2ua CPU | tag_2ua wall | tag_1ua CPU | tag_1ua wall |
|---|---|---|---|---|
| `latvolt size`, 11 candidates, check with the cycle model | 1,580 s | 26 min 20 s | 3,495 s | 38 min 11 s |
| `run.py schematic`, 15 corners | 474 s | 4 min 39 s | 458 s | 4 min 2 s |
| `noload_settle/run.py`, 4 corners | stopped before every bracket closed | - | 5,431 s | 54 min 57 s |

The search spent most of its time in the check with the cycle model and start-up, one candidate (tag_2ua) or two (tag_1ua) at once.

## Files

| file | what it holds |
|---|---|
| `run.py` | the trial's script, tested by `tests/test_fewer_stages.py` |
| `tag_2ua_sizing.toml`, `tag_1ua_sizing.toml` | each pick's sizing, as `latvolt size` wrote it |
| `tag_2ua.csv`, `tag_1ua.csv` | VOUT, efficiency, t90 and ripple at every corner, schematic and model (generated) |
| `tag_2ua_worst.csv`, `tag_1ua_worst.csv` | the worst corner of each row and signoff's verdict (generated) |
| `noload_tag_1ua.csv` | the no-load brackets of tag_1ua, as `studies/noload_settle/run.py` wrote them (generated) |
