# Start-up of tag_1ua at sf, -20 C

The tag_1ua pump (`design/tag_1ua/dickson_tag_1ua.spice`) drives its 18 stage capacitors from two tapered lvt inverter chains, each ending in a final stage of a 356.494 um nfet (L 0.15) and a 132.719 um pfet (L 0.35). On the schematic, the start-up bench meets t90 <= 100 us at every corner except sf_cold, where it reads 103.73 us against a settled value of 2.744 V. This study finds the cause and tries a mend. Every figure below comes from the start-up bench body `benches/pump_startup.sp`, run unchanged on edited copies of the cell, or from the small device runs of `devices.py`.

## Cause

The final pfet of each phase chain is too weak at sf, -20 C to hold its phase at VIN while the stage capacitors draw the diodes' charge. In this kit's `sf` section the lvt pfet is the slow device and the lvt nfet the fast one. At -20 C, the final pfet's on-resistance is 2.1 kOhm, against 0.39 kOhm at tt and 1.05 kOhm at ss. With the nine stage capacitors of a phase (about 13.6 pF) that is a time constant near 29 ns, over half of the 50 ns half period. A phase therefore rises quickly to about 0.5 V and then creeps towards VIN for the rest of its high time, as a copy of the baseline deck with a `wrdata` line added shows (`build/sfcold/wave_baseline/`, not kept in the study). Its mean high level is 0.535 V (PHI1) and 0.529 V (PHI2), where ideal phases sit at 0.597 V. At ss_cold, where the pfet has half that resistance and the diodes are slow, the drawn phases reach 0.586 and 0.563 V.

The evidence is in the variant table below:

- Ideal phase sources with 1 ns edges start up in 54.87 us and settle at 3.635 V.
- Ideal sources shaped like the drivers' sf_cold phases (17.6 to 20.4 ns rising edges, 8 ns falling edges, a 5.2 ns gap with both phases low) still start up in about 55 us. The edges and the timing alone cost 0.3 V of output and no start-up time, because an ideal source holds its level under load.
- Widening only the final pfets cuts t90 to 90.62 us (1.15x), 84.13 us (1.25x), 76.52 us (1.5x) and 68.02 us (2x), and raises the phases' high level with it.
- Stronger pre-drivers do not help. Doubling the pre-drivers' nfets shortens the chain's delay but opens a 15 ns gap with both phases low, so the output is still rising at 150 us and the settling estimate refuses it (t90 reads 150 us).

Note that the tag_1ua phases at sf_cold do not overlap. The 20 ns overlap given for tag_2ua at this corner (`studies/drivers/tag_2ua.csv`) belongs to that chip's six-stage chains, and the start-up bench here reads 15.9 ns with both tag_2ua phases high. The `shaped` rows show that edges and timing of this size cost tag_1ua no start-up time, and they were not tried on tag_2ua.

### Final stage devices

These come from `PYTHONPATH=. build/venv/bin/python studies/sfcold_startup/devices.py`. On-resistance is taken with 50 mV across the device and 0.6 V on the gate, and the off current with 0.6 V across the pfet and its gate on its source.

| corner | pfet on-resistance (Ohm) | nfet on-resistance (Ohm) | pfet off current (nA) |
|---|---|---|---|
| tt_room | 271 | 152 | 66.5 |
| tt_cold | 392 | 315 | 1.48 |
| ss_cold | 1049 | 871 | 0.051 |
| sf_cold | 2112 | 92 | 0.010 |
| fs_cold | 193 | 1259 | 224 |
| fs_hot | 156 | 206 | 23910 |

The same run compares a 10 um pfet at several lengths. Going from L 0.35 to 0.5 cuts the off current at fs_hot from 1838 to 268 nA but raises the on-resistance at sf_cold from 29.4 to 147 kOhm, so a longer pfet would have to be about five times wider. The mend therefore keeps L 0.35.

## Variants at sf_cold

Every row is tag_1ua at sf_cold, made by `PYTHONPATH=. build/venv/bin/python studies/sfcold_startup/run.py VARIANT --corners sf_cold`. Edges are 10-90 % times per period and the high level is a phase's mean while above VIN/2, both over 140 to 150 us. For the ideal rows the input power is that of VIN and CLK plus the net power of the two phase sources, so it holds no driver switching or leakage, and those efficiencies are the pump's own.

| variant | deck edit | t90 (us) | settled (V) | efficiency (%) | input (uW) | rise PHI1 / PHI2 (ns) | fall PHI1 / PHI2 (ns) | both high / both low (ns) | high level PHI1 / PHI2 (V) |
|---|---|---|---|---|---|---|---|---|---|
| `baseline` | none | 103.73 | 2.744 | 11.76 | 22.4 | 17.6 / 20.4 | 8.5 / 7.8 | 0.0 / 5.2 | 0.535 / 0.529 |
| `ideal` | drivers and clkb removed, ideal PHI1 and PHI2 with 1 ns ramps and no overlap | 54.87 | 3.635 | 31.48 | 11.5 | 0.9 / 0.9 | 0.9 / 0.9 | 0.0 / 0.0 | 0.597 / 0.597 |
| `shaped` | ideal phases with the baseline's edges and 50 % points | 55.19 | 3.327 | 29.69 | 11.2 | 18.3 / 19.9 | 7.9 / 7.5 | 0.0 / 4.5 | 0.547 / 0.550 |
| `shaped_edges` | as `shaped`, with PHI1's 50 % points moved onto PHI2's | 54.99 | 3.320 | 29.70 | 11.1 | 17.8 / 19.9 | 7.8 / 8.1 | 0.0 / 0.0 | 0.547 / 0.552 |
| `shaped_gaps` | ideal phases with 1 ns ramps at the baseline's 50 % points | 54.88 | 3.608 | 31.85 | 11.3 | 0.6 / 0.7 | 0.8 / 0.8 | 0.3 / 4.4 | 0.596 / 0.598 |
| `final_p1p15` | final pfets 1.15x wider (152.627 um, nf 31) | 90.62 | 2.876 | 12.44 | 22.6 | 13.8 / 13.8 | 8.7 / 11.4 | 0.0 / 4.9 | 0.546 / 0.544 |
| `final_p1p25` | final pfets 1.25x wider (165.899 um, nf 34) | 84.13 | 2.948 | 12.79 | 22.6 | 11.1 / 10.6 | 6.8 / 12.5 | 0.0 / 2.3 | 0.554 / 0.540 |
| `final_p1p5` | final pfets 1.5x wider | 76.52 | 3.051 | 13.19 | 22.8 | 8.7 / 6.7 | 3.7 / 8.5 | 2.3 / 3.3 | 0.555 / 0.552 |
| `final_p2` | final pfets 2x wider | 68.02 | 3.154 | 13.33 | 23.5 | 2.7 / 5.0 | 6.3 / 7.8 | 3.7 / 2.7 | 0.572 / 0.565 |
| `pre_n2` | nfets of the clkb inverter and of pre-driver stages 1 to 4 2x wider | 150.00 (refused) | 0 | 9.72 | 24.1 | 20.7 / 20.6 | 10.9 / 13.6 | 0.0 / 15.2 | 0.517 / 0.512 |
| `pre_2` | nfets and pfets of the clkb inverter and of stages 1 to 4 2x wider | 96.42 | 2.795 | 10.75 | 25.2 | 16.8 / 17.7 | 4.3 / 3.0 | 0.0 / 10.4 | 0.542 / 0.523 |

The `baseline` row matches the signoff run of this corner (`signoff run signoff/pump_1ua.toml --only spec -j 3 --out build/runs/spec_1ua`) in every printed digit, although the runner loads the models through the `.lib` section rather than signoff's list of includes.

## Mend

Widen the final pfet of each phase chain by 1.25x, from 132.719 um (nf 27) to 165.899 um (nf 34), and leave every other device as drawn. Three widths were tried at the corners, made by `run.py baseline final_p1p25 final_p1p15 --corners fs_cold,fs_hot,ss_cold,tt_room` and `run.py final_p1p5 --corners fs_cold,fs_hot`, with sf_cold from the table above.

| corner | t90 now (us) | t90 1.15x | t90 1.25x | t90 1.5x | efficiency now (%) | efficiency 1.15x | efficiency 1.25x | efficiency 1.5x |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 103.73 | 90.62 | 84.13 | 76.52 | 11.76 | 12.44 | 12.79 | 13.19 |
| fs_cold | 80.53 | 84.73 | 80.83 | 80.23 | 8.24 | 8.15 | 8.09 | 7.93 |
| fs_hot | 57.49 | 57.30 | 57.20 | 56.99 | 7.75 | 7.39 | 7.16 | 6.65 |
| ss_cold | 80.43 | 78.53 | 81.23 | not run | 8.59 | 8.68 | 8.76 | not run |
| tt_room | 56.49 | 56.18 | 55.98 | not run | 14.66 | 14.56 | 14.48 | not run |

The cost lands at fs_hot, where each final pfet leaks 23.9 uA while it is off. Off for half of every period at 0.6 V, the two of them account for about 14 uW of the 47.0 uW input, and that share grows with their width. The input at fs_hot rises by 2.3 uW at 1.15x, by 3.8 uW at 1.25x and by 7.5 uW at 1.5x. Elsewhere the wider pfets raise the output more than the input, so sf_cold and ss_cold gain efficiency.

The 1.25x step is the narrowest of the three that meets the sizing's start-up target of 90 us (the 100 us row less its 10 % margin), with 84.13 us. It costs 0.60 points at fs_hot (7.75 to 7.16 %) and 0.15 points at fs_cold (8.24 to 8.09 %). The 1.15x step costs only 0.37 and 0.09 points and still meets the 100 us row, but with 90.62 us it misses the 90 us target, and the wiring of the layout will add resistance in series with the pfets. You can take 1.15x where that margin is not wanted.

Note that the fs_cold t90 moves by up to 4 us between widths that barely change its waveform (84.73 us at 1.15x against 80.53 and 80.83 us either side). That corner is still rising at 150 us, and its three-window estimate of the settled value moves with it (1.975 V against 1.951 V).

The writer now draws the final pfets 1.25 times the sizing's width (`FINAL_PFET_SCALE` in `latvolt/pump.py`), and leaves every pre-driver as tapered from the sizing, since a larger `design.driver_pfet_w_um` would widen every pre-driver pfet too and add leakage at fs_hot. The sizing model still charges the final pfets at the sizing's width.

Note that `run.py` edits the committed netlist. Every figure in this document was made on the netlists drawn before that change, at the sizing's pfet width. On the netlists committed since, `baseline` is the 1.25x pump and each `final_p*` variant widens it again.

## tag_2ua

The same mechanism holds for tag_2ua, whose sf_cold t90 is 98.94 us with phase rises of 19.4 and 18.7 ns. Its final pfets widened by 1.25x (258.072 to 322.59 um) were run with `run.py baseline final_p1p25 --chip tag_2ua --corners sf_cold,fs_hot`.

| corner | t90 now (us) | t90 1.25x (us) | efficiency now (%) | efficiency 1.25x (%) |
|---|---|---|---|---|
| sf_cold | 98.94 | 90.64 | 10.68 | 11.75 |
| fs_hot | 52.69 | 52.59 | 8.03 | 7.40 |

tag_2ua's lowest efficiencies are at fs_cold (7.48 %) and ss_cold (7.60 %) in the signoff run (`signoff run signoff/pump_2ua.toml --only spec -j 3 --out build/runs/spec_2ua`). The change was not run there.

## Running the study

`run.py` writes each deck from the drawn netlist, the chosen edit and the committed bench body, with the `.lib` line built from `$PDK_ROOT` and the kit's `spinit` as `.spiceinit`. It runs at most two ngspice processes at once, each on one thread, and refuses a run with an ngspice error, a failed measure or a missing figure. A tag_1ua run takes about 46 s. Decks and logs go to `build/sfcold/<chip>/<variant>/<corner>/`, and every figure is merged into `results.csv`.

```
PYTHONPATH=. build/venv/bin/python studies/sfcold_startup/run.py baseline ideal shaped shaped_edges shaped_gaps final_p1p5 final_p2 pre_n2 pre_2 final_p1p25 final_p1p15 --corners sf_cold
PYTHONPATH=. build/venv/bin/python studies/sfcold_startup/run.py baseline final_p1p25 final_p1p15 --corners fs_cold,fs_hot,ss_cold,tt_room
PYTHONPATH=. build/venv/bin/python studies/sfcold_startup/run.py final_p1p5 --corners fs_cold,fs_hot
PYTHONPATH=. build/venv/bin/python studies/sfcold_startup/run.py baseline final_p1p25 --chip tag_2ua --corners sf_cold,fs_hot
PYTHONPATH=. build/venv/bin/python studies/sfcold_startup/devices.py
```

Every run is on the schematic, with no mismatch samples and no extraction. The load, leakage and lowest-VIN benches and the drivers bench were not run on any variant, and neither were the corners not named above.
