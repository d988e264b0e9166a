# Sizing

`latvolt size` picks a chip's pump from its spec file: the stage count N, the lvt diodes' width and length, the number of native diodes on top with their width and length, the stage capacitance and the final widths of the two phase drivers. It takes the least modelled area that meets every binding row at every corner of the locked table, at the typical and the low capacitance corner, with the spec file's margin taken off each limit. Where the spec names a row unmet, it takes the best worst-corner figure of that row instead. The clock is a variable too where the spec file gives it as a range. The result goes to `design/<chip>/sizing.toml`, which is the only input of the generators that follow.

```
build/venv/bin/latvolt size specs/tag_2ua.toml --jobs 4
```

## The search

The chain runs `nfet_01v8_lvt` diodes from VIN up and k native `nfet_03v3_nvt` diodes at the top, k from 0 to N+1 with the output diode counted (the plan's per-stage choice). The lower device and its length, N, k and the native length are discrete, so the search loops over every combination that the spec file allows (459 a chip: the lvt length 0.5 um, N from 4 to 20, and for each N every k from 1 to N+1 at the native lengths 0.5 and 0.9 um, besides k = 0). For each, `scipy.optimize.minimize` with SLSQP moves the logarithms of the lvt width, the stage capacitance, the two driver widths and, where k > 0, the native width inside their ranges. The constraints are the slack of each row against its target at a set of corner pairs (corner and capacitance corner). The set starts with the worst pair of each row and of the unmet row at the starting point and grows by the worst pair of each at the result, in up to four rounds, until no pair outside the set is worse. Besides the rows, every pair must keep each diode within its voltage rating (1.8 V for `nfet_01v8_lvt` across its terminals) and a drive share of 0.7 or more (`doc/model_accuracy.md`).

A chain with native diodes is also held at every pair with no load (the pair's name ends in `/open`): every native diode's nodes must peak at 3.3 V or less over VSS, the body, both at the load and with no load. With no load the model takes its equation, whose steady state is where each diode passes back what it passes forward; the cycle model creeps to that over tens of thousands of periods. The native tables stop at a source level of 3.3 V, so a chain whose native sources climb past it has no result there and misses.

Three fixed starts are tried: the middle of the box, its strong corner (largest stage capacitance and drivers, the lvt width two thirds of the way up, the native width a third of the way up), and strong drivers with small stages, because the area jumps where a stage capacitor takes another row of units. No start is random. A count bounds every loop: 60 SLSQP iterations, four rounds, and at most 120 candidates checked at the end.

Before SLSQP runs, two screens drop candidates that can't meet the rows. The first evaluates strong points at every pair, the cold slow-nfet and hot pairs first: the largest stages and drivers with the lvt diode at its widest and at two thirds of its range, and the native diode at a third and at the top of its range. A candidate whose output misses its target at every one of them is dropped, since a smaller chain reaches less. Where VOUT is the unmet row, no candidate is dropped this way. The second, for chains with native diodes, steps in six steps from the weakest point (the least stage capacitor and drivers, both diodes at their widest) to the strongest, and drops the candidate where no step meets both VOUT at its target at every pair and the native rating with no load at every pair, the -20 C pairs first. VOUT and the no-load peak both grow along the line, so a chain that can't meet the two together there is taken to meet them nowhere; this is a screen, not a proof (`tests/test_native_chain.py::test_screen_drops_a_long_native_chain`).

The search evaluates the model's equation without its cycle model. The candidates that meet every row on the equation are then ranked, and the best are evaluated again with the full model (the cycle model for every leaky or native chain) and its start-up at every pair, as many at once as the search runs processes. The best-ranked candidate that still meets every row is the pick.

A spec that no candidate meets is refused with the closest candidate, the row and the pair that bind, and the shortfall, and nothing is written.

## Spec files

`specs/tag_2ua.toml` and `specs/tag_1ua.toml` hold the operating point of the locked tables (VIN 0.6 V, 10 MHz, 2 or 1 uA, 10 pF), every row of the locked table in its own unit, a margin of 10 %, the lvt diode at L 0.5 um and the native diode at L 0.5 and 0.9 um, and N from 4 to 20, stage capacitors from 0.5 to 10 pF and final driver widths from 10 to 2000 um. The margin is taken off every modelled limit: VOUT must reach 1.76 V, ripple stay under 36 mV, t90 under 90 us and the area under 54,000 um2. The mismatch rows are held by their corner rows at tt_room, because the model has no mismatch. The stretch rows are not modelled. The lvt length is held at 0.5 um, the length that both all-lvt searches over all seven tabulated lengths picked (model version 2), so that the search over the native diodes stays within its time. The native length leaves out 0.6 um, the edge of two of the kit's model bins (`doc/design_review.rst`, P1).

## The model under the search

The optimiser uses the model of `doc/model_accuracy.md` at version 3. Version 2 differed from version 1 as follows, each covered by a test in `tests/test_model.py`.

| change | reason |
|---|---|
| the loop resistance is the drivers' resistance at 10 mV | with real inverters the model is within 3.7 % of ngspice where the phases reach their rails, against 3 to 48 % low before (`studies/driver_loop/comparison.csv`) |
| a drive share of 0.7 or more, its load at the high capacitance corner | inverters that can't swing N/2 conducting stage pairs stall the chain at the cold corners, which the equation does not show |
| the drivers' switching and leakage power per corner from `tables/driver_charge.csv`, with a taper of 4 | efficiency must count every driver stage; the lvt pfet leaks 34 to 225 nA per um at the fs and ff hot corners |
| the device voltage rating | a native chain can put 4 V between its gate and body (model review M3) |
| the dense floorplan's area, 1.5 times the MIM arrays | the plan's floorplan places the diodes and drivers under the arrays at about 0.8 um2 per fF; the single-row factor of dickson_ref would charge 2.1 times every cell |

Version 3 differs from version 2 as follows, each covered by a test in `tests/test_native_chain.py` or `tests/test_model.py`.

| change | reason |
|---|---|
| a device, width and length per diode: native diodes on top of the lvt chain, each node's stray capacitance from the diodes on either side | the plan's per-stage chain (T1) |
| the native tables stop at a source level of 3.3 V, and the forward tables reach a 2.0 V drop | the native's rating (T2); a native chain's first periods put more than 1.4 V across some diodes |
| the cycle model steps the even diodes and then the odd ones, and takes each node's mean and peak over its last period | stepping neighbours from the same voltages made the nodes overshoot, and eight native stages read 45 % high (T4); now 0.6 % low |
| with no load the equation gives the steady state | the cycle model creeps there over tens of thousands of periods (review P2, P7) |
| the phases resupply what each diode passes back | the efficiency of native chains read 10 points high at sf 85 C (review P4) |
| reverse current read on its logarithm between source levels | linear reading was 1.2 to 2.3 times high (review P6) |

## The two chips

Both chips were sized by `latvolt size specs/<chip>.toml --jobs 4`, the command written at the top of each `sizing.toml`. Each search took about an hour and a half on four processes of this machine. Both pick the lvt diode at L 0.5 um.

| design | tag_2ua | tag_1ua |
|---|---|---|
| stages | 20 | 18 |
| diode W/L | 21.77/0.5 um | 13.69/0.5 um |
| stage capacitor | 2.676 pF | 1.513 pF |
| output capacitor | 10 pF | 10 pF |
| final driver stage, nfet/pfet | 693.2/258.1 um | 356.5/132.7 um |
| modelled area | 48,407 um2 | 28,001 um2 |

The model's figures at the worst corner of each row, at the capacitance corner given after the slash:

| row | limit | target | tag_2ua | tag_1ua |
|---|---|---|---|---|
| vout | 1.6 V min | 1.76 V | 1.769 V at fs_cold/low | 1.760 V at fs_cold/low |
| efficiency | 12 % min | 13.2 % | 6.62 % at fs_cold/low | 6.20 % at fs_hot/low |
| startup (t90) | 100 us max | 90 us | 71.4 us at ss_cold/typical | 75.3 us at ss_cold/typical |
| ripple | 40 mV max | 36 mV | 13.2 mV at fs_hot/low | 6.8 mV at fs_hot/low |
| area | 60,000 um2 max | 54,000 um2 | 48,407 um2 | 28,001 um2 |

The drive share sits at its floor of 0.7 at fs_cold/low on both chips, so the drivers are as small as the cold edge allows. The highest VOUT is 4.82 V (tag_2ua) and 4.54 V (tag_1ua) at sf_hot with typical capacitance, far above what the 1.8 V devices of a load tolerate, and the datasheet must say so. No diode sees more than 0.81 V across it. At fs_hot the drivers' pfets leak 46.5 uW (tag_2ua) and 23.9 uW (tag_1ua), more than they switch. The tag_2ua pick sits at the top of the spec's stage range.

## Efficiency out of reach

No size in the spec's ranges meets the 12 % efficiency row at every corner, so both spec files name it `unmet`. The search then makes the worst-corner efficiency as high as it can while every other row keeps its margin, and `latvolt size` prints an `UNMET` line with the figure. The row stays open in `signoff/pending` (`latvolt:sizing:efficiency`), and no release can be cut while it is there.

The power that the model charges at each chip's worst corner shows why:

| power (uW) | tag_2ua, fs_cold/low | tag_1ua, fs_hot/low |
|---|---|---|
| delivered to the load | 3.54 | 3.22 |
| VIN times the chain's (N + 1)·I | 25.20 | 11.40 |
| bottom plates | 3.47 | 1.76 |
| pumped nodes' stray capacitance | 7.87 | 5.28 |
| drivers switching | 16.30 | 9.58 |
| drivers leaking | 0.64 | 23.90 |
| efficiency | 6.62 % | 6.20 % |

The chain alone caps the efficiency at VOUT/((N + 1)·VIN), 14 % for tag_2ua at fs -20 C, and the drivers that swing its phases at that corner take as much again. At the hot corners the lvt pfets of the drivers leak more than they switch. The figures sum to the model's efficiency to the digit, which checks the sum by hand.

The row was attempted as follows. None came near 12 %.

| attempt | run | best worst-corner efficiency |
|---|---|---|
| every candidate of the spec's ranges, for the best efficiency with every other row held at a 10 % margin | `latvolt size` of both chips | 6.62 % (tag_2ua), 6.20 % (tag_1ua) |
| the picks' candidates with a 1 % margin on every other row | `studies/efficiency_reach/run.py` | 6.62 %, 6.30 % |
| 24 and 28 stages, past the spec's range | `studies/efficiency_reach/run.py` | 6.33 % and 5.35 % (tag_2ua), 6.24 % (tag_1ua, 24 stages) |
| ngspice, twelve stages with one inverter per phase driven by ideal pulses, whose gate charge the pulses give back | `studies/driver_loop/` | 8.6 to 10.6 % at fs, ss and sf -20 C |

The next steps of the design are outside this sizing: sharing charge between the two phases before each edge, which the plan names, a longer pfet in the drivers against the hot leakage, and a clock below 10 MHz, which the locked table fixes.

## Check against a brute-force sweep

`make sizing-sweep` (`studies/sizing_sweep/run.py`, then `report.py`) sweeps each chip's ranges on a coarse grid: every length, every second stage count, six lvt widths (two native ones), nine stage capacitors (three native) and five driver widths each (three native), 86,508 points a chip. It evaluates the model and tests each row in its own code, sharing only the model with the optimiser. Points that meet every row but the unmet one on the equation are ranked, and the best are checked with the cycle model and start-up, four at once. `report.py` writes `studies/sizing_sweep/comparison.csv`.

| chip | optimiser | sweep's best | gap |
|---|---|---|---|
| tag_2ua | 6.62 % (lvt, N 20) | 7.29 % (native L 0.6 um, N 6, 20 um, 3 pF, drivers 250/250 um) | 9.2 %, a listed miss |
| tag_1ua | 6.20 % (lvt, N 18) | 4.42 % (lvt L 0.5 um, N 20, 20 um, 2 pF, drivers 1000/250 um) | -40.5 %, within 5 % |

On tag_2ua the optimiser is more than 5 % under the sweep, because it sizes native chains on the equation, whose optimum then fails the check (`latvolt:sizing:sweep_tag_2ua`, `latvolt:sizing:native_equation`). The native chain the sweep found relies on the cycle model, which read an eight-stage native chain 45 % high against ngspice (`latvolt:model:native_chain`). The test `test_sweep_comparison` holds the 5 % bound and is a strict expected failure on tag_2ua. The sweep's tag_2ua file was written before the sweep took the best checked figure of its batch, so its `yes` row is the first passing point of the batch (7.29 %), and an `also` row reads 7.37 % (native L 0.9 um). Either is more than 5 % over the optimiser. The sweep of tag_2ua with that rule was started and stopped unfinished.

## Limits of the search

- SLSQP finds a local optimum of each candidate from three fixed starts. Neighbouring stage counts of one length can read quite different figures (at L 0.5 um on tag_2ua, N 11 to 13 ended over the area target while N 14 met every row at 46,346 um2), which is the mark of a start that did not find the region. The brute-force sweep above is the check of this.
- The search runs on the model's equation, so native chains are sized on figures far better than the cycle model's and are then refused at the check (`latvolt:sizing:native_equation`).
- The model has no mismatch, so the `_mc` rows are held only by their tt_room corner rows.
- The area is the dense floorplan's budget, not a drawn cell (`latvolt:model:area_dense`), and the driver area per um is an estimate.
- The drive share rule rests on one chain's runs (`latvolt:model:drive_share`), and the drivers' power on one inverter's run (`latvolt:model:driver_power`).
- The stretch rows (vin_min, leakage) are not modelled and do not enter the search.
