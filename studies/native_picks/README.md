# The new picks on the schematic

Each chip's pick in `design/<chip>/sizing.toml` carries lvt diodes from VIN up and native `nfet_03v3_nvt` diodes with the body on VSS for the top stages. `latvolt.pump` draws it as a schematic, and xschem writes the netlist `design/<chip>/dickson_<chip>.spice`, drivers included. This study runs that netlist at seven corners (ss, fs and sf at -20 C, tt at 27 C, ff, sf and fs at 85 C) and sets the figures beside the sizing model's figures at the same corner with typical capacitors, since the schematic holds no wiring. Three benches are run through `signoff sim`, so signoff supplies the models, corners and cells.

| bench | deck | corners | gives |
|---|---|---|---|
| start-up | `benches/<chip>/startup.sp` (signoff's) | all seven | VOUT, efficiency, t90 and the input power |
| power | `power_<chip>.sp`, from `studies/drivers/power.py` | all seven | the power split and the loaded peaks |
| no load | `noload_<chip>.sp` | sf_hot | every pumped node's peak with no load |

## Running it

```
PYTHONPATH=. build/venv/bin/python studies/native_picks/run.py
```

runs both chips, three ngspice runs at once with one thread each, in `build/native_picks/picks/<chip>/`. It writes the two decks from the sizing and `studies/native_picks/<chip>.csv`, one line per corner and figure with the schematic's value, the model's value and the model's error (model less schematic over schematic). `--chip` takes one chip. `--corner` and `--design DIR` (a folder holding another `sizing.toml` and `dickson_<chip>.spice`) are for checks and write no table. `--reuse` takes a run's earlier log where its netlist, configuration and deck are unchanged, and `--open-periods` sets the length of the no-load run.

The start-up runs are exactly

```
signoff sim signoff/pump_<x>.toml startup --schematic --corner <corner> --samples 0 -j 1 --out build/native_picks/picks/<chip>/startup/<corner>
```

and the other two benches run the same way from a copy of the configuration in the run folder that adds them as benches.

The script refuses, and writes no table, when:

- `signoff sim` exits 2, or exits 1 for anything but a missed row (it exits 1 both for a missed row and for a run that ngspice voided),
- a run log holds an ngspice error, or lacks, repeats or garbles a figure,
- the start-up log and signoff's `values.csv` disagree on VOUT, efficiency or t90,
- the sizing lacks a model figure at `<corner>/typical`, or the native peaks of a pick with native diodes,
- the netlist is not the pump writer's drawing of the sizing, device by device,
- the sizing or netlist changed during the run, or a run's own copy of the netlist (`cells.spice`) differs from it.

## Power split

The efficiency is load power over the input power, which is VIN's and CLK's power together. The input power is split into the chain's part and the drivers' switching and leakage, measured as in `studies/drivers/power.py`.

| part | bench | measured as |
|---|---|---|
| input power | start-up | `input_w`, the mean of VIN's and CLK's power from 140 to 150 us, the bench's own efficiency denominator |
| chain | power | VIN times the first diode's mean current, signed as below, plus VIN times the positive part of the current from the phase nodes into their stage capacitors (the charge the phases push into the chain) |
| drivers switching | power | VIN's draw less the first diode's current (the drivers' draw), less the pushed charge's power, less the leakage |
| drivers leaking | power | mean of VIN's draw less the first diode's current at two operating points, CLK held low and held high |
| clock input | power | the CLK source's mean power, which drives the first inverters' gates |

The power bench runs for 1500 clock periods and averages over the last four, so it ends at 150 us as the start-up bench does. The chain, switching, leakage and clock parts add up to VIN's and CLK's power in the power bench, which differs from the start-up bench's input power only in that the power bench starts from an operating point with VIN already on and averages over four periods, not a hundred. The model's input power is its load power (2 uA or 1 uA times its VOUT) over its efficiency, and its chain power is that less its `driver_switching_uw` and `driver_leakage_uw`.

At tt_room of tag_2ua, for example, the chain takes 9.498 uW (1.200 uW through the first diode and 8.298 uW pushed into the stage capacitors), the drivers switch 5.541 uW and leak 0.043 uW, and the clock input gives 0.015 uW. That is 15.098 uW against the start-up bench's 15.135 uW, 0.25 % short. Over both chips and all seven corners the parts come within -0.55 to +0.21 % of the start-up bench's input power (`split_gap_pct` in the tables).

Note that the first diode's current is not the `[id]` that ngspice reports. For a BSIM4 device conducting in reverse, ngspice gives `[id]` with the sign of forward conduction, so the study multiplies it by the sign of the diode's drain-source voltage (VIN less n1). Native diodes conduct backwards for part of every period. An exploratory deck (`build/native_picks/probe/probe_diodes.sp`, not part of the study's scripts) took the mean of every diode's current in tag_2ua at sf_hot. As reported, the first diode carried 12.94 uA, but with the sign taken from its terminals it carried 2.003 uA, and every other diode 2.000 to 2.002 uA, which is the load current, as charge conservation requires. A lone native device at sf_hot, drain at 0.6 V and source at 1.0 V, showed the same: 10.59 uA flowed out of its drain and `[id]` read +10.59 uA (`build/native_picks/probe/idcheck.sp`). Before the sign was taken, the drivers' switching power came out at -1.03 uW at sf_hot. `studies/drivers/power.py` uses the unsigned `[id]`, which matters little for the all-lvt chains it was run on. On the committed all-lvt netlists the unsigned mean of the first diode's current was 1.96 to 2.05 uA (tag_2ua) and 0.985 to 1.034 uA (tag_1ua) at the seven corners (the check run below), so it stayed within 0.03 uW of the load current's share.

## Rated nodes and the no-load run

The rated nodes are those at the native diodes' terminals. With k native diodes in N stages these are n(N+1-k) to VOUT, or n1 to VOUT where every diode is native, as the model takes them (`native_peak` in `latvolt/model.py`). Each must peak at 3.3 V or less above the grounded body, the kit's rating of the device. With no native diode, the study reports the top node and VOUT. The power bench takes the highest of them over its last 100 periods at the load. The no-load run clocks the pump from VIN's step for 4000 periods (400 us) with no load, and takes each pumped node's peak and VOUT's mean over the last 100 periods and over the 100 before. The drift is the last window less the one before.

## Results

The figures come from the runs

```
PYTHONPATH=. build/venv/bin/python studies/native_picks/run.py
PYTHONPATH=. build/venv/bin/python studies/native_picks/run.py --reuse
```

on the netlists of the new picks (sizing and netlist digests dd3d4e54d172 for tag_2ua and 1725ca0e75fb for tag_1ua, as printed by the script). The first run made every run, and the second ran the power bench again with the first diode's current signed and took the start-up and no-load runs from the first. After both chips were sized again on model version 4, which kept both designs and their netlists device for device, `run.py --reuse` took every run from its earlier log and wrote the tables again with the model's new figures (digests c90d80a30d75 and 6e2ad23cc603, which differ from the first only in the sizing files). Both picks have five stages and six native diodes, so every diode is native, with the lvt device kept only in the drivers. The tables are `tag_2ua.csv` and `tag_1ua.csv`, and each error is the model less the schematic over the schematic.

### tag_2ua

| corner | VOUT (V) | model (V) | error (%) | efficiency (%) | model (%) | error (%) | t90 (us) | model (us) | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.827 | 1.890 | +3.4 | 28.78 | 26.97 | -6.3 | 9.2 | 6.3 | -31.5 |
| fs_cold | 1.695 | 1.799 | +6.1 | 25.37 | 24.39 | -3.9 | 11.0 | 5.9 | -46.6 |
| sf_cold | 2.045 | 2.157 | +5.5 | 29.13 | 27.29 | -6.3 | 8.9 | 7.0 | -21.1 |
| tt_room | 2.226 | 2.220 | -0.3 | 29.42 | 27.80 | -5.5 | 5.2 | 5.6 | +7.3 |
| ff_hot | 2.299 | 2.307 | +0.3 | 14.78 | 13.72 | -7.2 | 5.4 | 6.1 | +12.6 |
| sf_hot | 2.075 | 2.057 | -0.9 | 13.29 | 11.51 | -13.3 | 6.0 | 7.4 | +22.8 |
| fs_hot | 2.171 | 2.190 | +0.9 | 14.46 | 12.77 | -11.7 | 5.2 | 5.6 | +7.2 |

| corner | input (uW) | model (uW) | chain (uW) | model (uW) | switching (uW) | model (uW) | leakage (uW) | model (uW) | clock (uW) | parts less input (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 12.70 | 14.02 | 7.87 | 9.20 | 4.77 | 4.82 | 4.26e-05 | 0.000101 | 0.015 | -0.26 |
| fs_cold | 13.37 | 14.75 | 7.90 | 9.11 | 5.31 | 5.41 | 0.148 | 0.234 | 0.015 | +0.04 |
| sf_cold | 14.04 | 15.81 | 9.28 | 11.20 | 4.73 | 4.61 | 3.77e-05 | 7.47e-05 | 0.016 | -0.09 |
| tt_room | 15.14 | 15.97 | 9.50 | 10.69 | 5.54 | 5.21 | 0.043 | 0.064 | 0.015 | -0.25 |
| ff_hot | 31.12 | 33.63 | 18.04 | 19.93 | 6.55 | 5.85 | 6.403 | 7.852 | 0.014 | -0.34 |
| sf_hot | 31.24 | 35.74 | 25.68 | 30.52 | 5.53 | 5.15 | 0.049 | 0.063 | 0.015 | +0.13 |
| fs_hot | 30.03 | 34.30 | 9.66 | 10.95 | 6.00 | 6.23 | 14.185 | 17.122 | 0.014 | -0.55 |

### tag_1ua

| corner | VOUT (V) | model (V) | error (%) | efficiency (%) | model (%) | error (%) | t90 (us) | model (us) | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.863 | 1.895 | +1.7 | 28.50 | 25.78 | -9.5 | 12.9 | 10.0 | -22.2 |
| fs_cold | 1.769 | 1.803 | +1.9 | 25.20 | 23.30 | -7.6 | 13.0 | 9.5 | -27.2 |
| sf_cold | 2.119 | 2.163 | +2.1 | 28.97 | 26.13 | -9.8 | 12.3 | 11.1 | -9.4 |
| tt_room | 2.233 | 2.223 | -0.4 | 28.71 | 26.56 | -7.5 | 8.5 | 8.9 | +4.3 |
| ff_hot | 2.305 | 2.311 | +0.3 | 14.07 | 13.07 | -7.1 | 8.9 | 9.8 | +9.9 |
| sf_hot | 2.078 | 2.066 | -0.6 | 12.78 | 11.05 | -13.5 | 10.2 | 11.8 | +16.2 |
| fs_hot | 2.181 | 2.194 | +0.6 | 13.38 | 12.11 | -9.4 | 8.6 | 8.9 | +3.3 |

| corner | input (uW) | model (uW) | chain (uW) | model (uW) | switching (uW) | model (uW) | leakage (uW) | model (uW) | clock (uW) | parts less input (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 6.54 | 7.35 | 4.01 | 4.78 | 2.52 | 2.57 | 3.24e-05 | 5.35e-05 | 0.024 | +0.21 |
| fs_cold | 7.02 | 7.74 | 4.00 | 4.74 | 2.88 | 2.88 | 0.095 | 0.124 | 0.023 | -0.35 |
| sf_cold | 7.31 | 8.28 | 4.74 | 5.82 | 2.51 | 2.46 | 2.34e-05 | 3.98e-05 | 0.025 | -0.49 |
| tt_room | 7.78 | 8.37 | 4.81 | 5.56 | 2.91 | 2.78 | 0.028 | 0.034 | 0.024 | -0.12 |
| ff_hot | 16.38 | 17.68 | 9.26 | 10.39 | 3.38 | 3.11 | 3.694 | 4.172 | 0.021 | -0.18 |
| sf_hot | 16.26 | 18.69 | 13.33 | 15.91 | 2.88 | 2.74 | 0.031 | 0.034 | 0.024 | +0.04 |
| fs_hot | 16.31 | 18.11 | 4.91 | 5.70 | 3.26 | 3.32 | 8.031 | 9.099 | 0.022 | -0.50 |

### Findings

Both picks hold the efficiency row (at least 12 %) at all seven corners on the schematic. The least is 13.29 % for tag_2ua and 12.78 % for tag_1ua, both at sf 85 C, where the model gives 11.51 % and 11.05 %. The model's VOUT is within -0.9 to +6.1 % of the schematic's and is high in the cold, most at fs -20 C. Its efficiency is low at every corner, by 3.9 to 13.3 % (tag_2ua) and 7.1 to 13.5 % (tag_1ua), most at sf_hot. There the model's chain takes 19 % more than the schematic's in both chips. At that corner the native diodes' reverse current sends charge back down the chain, and the phases of tag_2ua push 24.5 uW into the stage capacitors against 8.3 uW at tt_room. The model's chain power is 10 to 23 % above the schematic's at every corner.

With the drivers taken as drawn (model version 4), the model's switching is within -10.8 to +3.8 % of the drivers' measured switching on tag_2ua and -7.8 to +1.9 % on tag_1ua, and its leakage is 11 to 28 % high at the hot corners and higher, but below 0.25 uW, in the cold. Up to version 3 the model read the switching 14 to 26 % low.

The model's t90 is short in the cold by 21 to 47 % (tag_2ua) and 9 to 27 % (tag_1ua), and long by 3 to 23 % at the warm corners. Every t90 is under 14 us against the 100 us row.

## Native peaks

The highest rated node is n5, the last native diode's anode, at every corner of both chips.

| chip | corner | peak at the load (V) | model (V) | error (%) |
|---|---|---|---|---|
| tag_2ua | ss_cold | 2.155 | 2.270 | +5.3 |
| tag_2ua | fs_cold | 2.044 | 2.190 | +7.2 |
| tag_2ua | sf_cold | 2.310 | 2.484 | +7.6 |
| tag_2ua | tt_room | 2.531 | 2.544 | +0.5 |
| tag_2ua | ff_hot | 2.524 | 2.571 | +1.8 |
| tag_2ua | sf_hot | 2.256 | 2.306 | +2.2 |
| tag_2ua | fs_hot | 2.467 | 2.520 | +2.2 |
| tag_1ua | ss_cold | 2.186 | 2.268 | +3.8 |
| tag_1ua | fs_cold | 2.121 | 2.188 | +3.2 |
| tag_1ua | sf_cold | 2.413 | 2.484 | +2.9 |
| tag_1ua | tt_room | 2.532 | 2.542 | +0.4 |
| tag_1ua | ff_hot | 2.535 | 2.569 | +1.3 |
| tag_1ua | sf_hot | 2.277 | 2.307 | +1.3 |
| tag_1ua | fs_hot | 2.479 | 2.518 | +1.6 |

With no load at sf 85 C, after 400 us:

| node | tag_2ua peak (V) | tag_1ua peak (V) |
|---|---|---|
| n1 | 0.981 | 1.267 |
| n2 | 1.438 | 1.495 |
| n3 | 1.753 | 1.827 |
| n4 | 2.196 | 2.204 |
| n5 | 2.665 | 2.678 |
| VOUT | 2.569 | 2.555 |
| highest (n5), model | 2.872 | 2.856 |
| VOUT mean, schematic | 2.568 | 2.555 |
| VOUT mean, model | 2.790 | 2.775 |

The peak of n5 moved by 0.001 mV (tag_2ua) and 0.007 mV (tag_1ua) between the last two 10 us windows, and VOUT's mean by less than 0.001 mV, so both pumps had settled. The model's no-load peak is 7.8 % (tag_2ua) and 6.7 % (tag_1ua) above the schematic's, and its loaded peaks 0.4 to 7.6 % above, so it is cautious on the rating. Every peak is at least 0.6 V under the 3.3 V rating at the corners run.

## Check run on the all-lvt netlists

Before the new picks, the study was run on the committed all-lvt netlists (20 stages for tag_2ua, 18 for tag_1ua) with

```
PYTHONPATH=. build/venv/bin/python studies/native_picks/run.py --tag lvt --tables build/native_picks/lvt --reuse
```

Its start-up figures equal those of `studies/pick_schematic/` at the same corners (3.735 V, 14.82 % and 52.1 us for tag_2ua at tt_room, for example), and its parts came within -0.77 to +0.49 % of the start-up bench's input power. Those all-lvt figures were not kept in this folder. A trial with an 8-stage copy of the tag_2ua sizing whose top three diodes were native (`--design build/native_picks/natives_trial --chip tag_2ua --corner sf_hot`) ran all three benches and was refused at the comparison, as it should be, because its sizing had no native peaks.

## What was not run

Only the seven corners of issue 14 were run, not the other eight of the limits table, and only at VIN 0.6 V. No mismatch samples were run and no extracted netlist exists yet, so the figures hold for the schematic only. The model is compared at typical capacitors, not at its low-capacitance corner. The no-load run was made at sf_hot only, although the sizing puts the model's highest no-load peak at ss_cold (3.117 V for tag_2ua and 3.100 V for tag_1ua, closer to the rating than any peak run here). The ripple row of the start-up bench is in its logs but is not compared. The power split uses the unchanged drivers and a 1 ns clock edge, and the split between the pushed charge and the drivers' switching rests on the positive part of the current into the stage capacitors, as in `studies/drivers/power.py`, which was not checked against a second method.
