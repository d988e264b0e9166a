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

Where the output folder already holds the chip's `sizing.toml` and its design lies inside the spec's ranges, that design joins the candidates, evaluated on the equation like the rest, and the pick weighs it in the same ranking and check. A change of the model can move the search's points while the drawn design still meets every row. Under model version 4 the search's own best candidate for both chips, five stages with six natives, landed at a point that missed VOUT at sf_hot/low by 10.2 % (tag_2ua) and 10.7 % (tag_1ua) in the check with the cycle model, and the next passing candidate of the search alone reached a worst efficiency of only 6.34 % (four stages, tag_2ua) and 7.11 % (five stages with five natives, tag_1ua) (`latvolt size specs/<chip>.toml --jobs 2 --out build/resize_v4`, no earlier file in that folder). A file of another chip, or one that lacks a variable, is refused with its path.

## Spec files

`specs/tag_2ua.toml` and `specs/tag_1ua.toml` hold the operating point of the locked tables (VIN 0.6 V, 10 MHz, 2 or 1 uA, 10 pF), every row of the locked table in its own unit, a margin of 10 %, the lvt diode at L 0.5 um and the native diode at L 0.5 and 0.9 um, and N from 4 to 20, stage capacitors from 0.5 to 10 pF and final driver widths from 10 to 2000 um. The margin is taken off every modelled limit: VOUT must reach 1.76 V, ripple stay under 36 mV, t90 under 90 us and the area under 54,000 um2. The mismatch rows are held by their corner rows at tt_room, because the model has no mismatch. The stretch rows are not modelled. The lvt length is held at 0.5 um, the length that both all-lvt searches over all seven tabulated lengths picked (model version 2), so that the search over the native diodes stays within its time. The native length leaves out 0.6 um, the edge of two of the kit's model bins (`doc/design_review.rst`, P1).

## The model under the search

The optimiser uses the model of `doc/model_accuracy.md` at version 4. Version 2 differed from version 1 as follows, each covered by a test in `tests/test_model.py`.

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

Version 4 differs from version 3 in one term, covered by `tests/test_model.py::test_driver_widths_are_the_drawn_ones`.

| change | reason |
|---|---|
| the drivers' switching and leakage taken from the clock path as `latvolt.pump` draws it: the `clkb` inverter and both chains tapered by 3, the final pfets at 1.25 times the sizing's width (`drawn_driver_widths`) | the model took a taper of 4 and the sizing's pfet width, so its switching read 12.5 % low from the taper alone and its final pfets' leakage 25 % low (`doc/drivers.md`) |

## The two chips

Both chips were sized by `latvolt size specs/<chip>.toml --jobs 4`, on model version 3. Each search ran on four processes of this machine, shared with other runs: tag_2ua took 5,334 s of CPU (37 min 21 s of wall time) and tag_1ua 6,053 s (40 min 56 s), as `/usr/bin/time -v` gave them. Of the 459 candidates a chip, the two screens left 17 (tag_2ua) and 21 (tag_1ua) for SLSQP; the check with the cycle model and start-up ran on the best four of each.

Both searches pick five stages with every diode native, `nfet_03v3_nvt` at L 0.9 um: k = N + 1 = 6, so no lvt diode is drawn, and the lvt width and length in the file are the search's values for a diode that the chain does not use. The next three of each chip's ranked list (five stages with five natives, four stages with five, and twenty lvt stages) also met every row with the cycle model; for tag_1ua the twenty lvt stages missed the start-up target by 1.6 % at ss_cold/typical.

Both chips were then sized again on model version 4, whose drivers' power is the drawn one, with `latvolt size specs/<chip>.toml --jobs 2 --out build/resize_v4b`, the command written at the top of each `sizing.toml`, on a copy of the version 3 file in that folder. The search's best candidate, five stages with six natives at a new SLSQP point, missed VOUT at sf_hot/low by 10.2 % (tag_2ua) and 10.7 % (tag_1ua) in the check with the cycle model, and the second was the version 3 design, which met every row. So both designs, and their netlists device for device, are unchanged; only the model's figures in the sizing files are new. That run wrote the files before the `kept` key was added, so they do not name the design they kept (`latvolt:sizing:drawn_provenance`).

| design | tag_2ua | tag_1ua |
|---|---|---|
| stages | 5 | 5 |
| diodes | all six `nfet_03v3_nvt`, 24.25/0.9 um | all six `nfet_03v3_nvt`, 12.70/0.9 um |
| stage capacitor | 2.474 pF | 1.269 pF |
| output capacitor | 10 pF | 10 pF |
| final driver stage, nfet/pfet | 192.5/71.7 um (pfet drawn 89.6 um) | 100.2/37.3 um (pfet drawn 46.6 um) |
| modelled area | 17,178 um2 | 12,492 um2 |

The model's figures at the worst corner of each row, at the capacitance corner given after the slash (version 4):

| row | limit | target | tag_2ua | tag_1ua |
|---|---|---|---|---|
| vout | 1.6 V min | 1.76 V | 1.773 V at fs_cold/low | 1.778 V at fs_cold/low |
| efficiency | 12 % min | 13.2 % | 10.58 % at sf_hot/low | 10.20 % at sf_hot/low |
| startup (t90) | 100 us max | 90 us | 7.6 us at sf_hot/low | 12.1 us at sf_hot/low |
| ripple | 40 mV max | 36 mV | 13.0 mV at sf_hot/low | 6.6 mV at sf_hot/low |
| area | 60,000 um2 max | 54,000 um2 | 17,178 um2 | 12,492 um2 |
| native peak at the load | 3.3 V max | - | 2.607 V at ff_room/typical | 2.604 V at ff_room/typical |
| native peak with no load | 3.3 V max | - | 3.117 V at ss_cold/typical | 3.100 V at ss_cold/typical |

The stage capacitance the drivers swing falls from 53.5 pF (20 stages of 2.676 pF) to 12.4 pF for tag_2ua and from 27.2 to 6.3 pF for tag_1ua, and the final drivers are 3.6 times narrower.

## No load and the native rating

With no load no diode passes net charge in steady state, so the chain climbs toward VIN plus five swings and settles over milliseconds in the cold. The plan holds every native diode's nodes to 3.3 V over VSS there too. A run that is still creeping gives no settled value, so each settled state below is a bracket: one start whose output rose and one whose output fell over the last two 100 us windows of a 300 us run, 30 mV apart. Every start sets each pumped node and VOUT by `.ic` in the no-drop profile of its start level (`studies/noload_settle/README.md`).

```
PYTHONPATH=. build/venv/bin/python studies/noload_settle/run.py --netlist design/tag_2ua/dickson_tag_2ua.spice --chip tag_2ua --corners <corners> --out build/noload_settle/tag_2ua --jobs 3
```

### The pumps without a clamp

The committed tag_2ua schematic before the clamp settles as follows (start levels of the bracket, and the top node's peak in the two bracketing runs):

| corner | VOUT (V) | top node peak (V) |
|---|---|---|
| ss -20 C | 3.295 to 3.325 | 3.465 to 3.489 |
| tt -20 C | 3.266 to 3.295 | 3.444 to 3.468 |
| ff -20 C | 3.088 to 3.117 | 3.257 to 3.273 |
| sf -20 C | 2.969 to 2.999 | 3.087 to 3.089 |
| fs -20 C | 2.999 to 3.028 | 3.150 to 3.174 |
| tt 27 C | 3.028 to 3.058 | 3.198 to 3.201 |

The top node passes the 3.3 V rating at ss and tt -20 C. The other corners of both chips were settled by the balance runs of `studies/noload_model/run.py` (`doc/model_accuracy.md`, No load), which put tag_1ua's top node at 3.39 V at ss -20 C and 3.25 V at tt -20 C, and every hot corner of both chips at or under 3.11 V. Where both were run, the balance reads 50 to 100 mV under the brackets at -20 C. The runs at the other room and hot corners and the brackets of tag_1ua were not finished (`latvolt:case:native_peak_settled`).

### Three ways to hold the rating

Two of the plan's three ways were tried on both chips.

- Four stages. `latvolt size` on a copy of each spec file with `stages = [4, 4]` (model version 4) picked four stages with five natives at L 0.9 um over one lvt diode. With no load such a chain is bounded near (N + 1)·VIN, 3.0 V, and the four-stage tag_1ua settles with its top node at 2.80 to 2.81 V at ss -20 C and 2.64 to 2.71 V at fs and ff -20 C and tt 27 C (`studies/fewer_stages/noload_tag_1ua.csv`, 50 mV brackets). On the schematic it meets VOUT with more margin than the five-stage pick but misses the efficiency row by far, because its stages and drivers must be larger for the same output (`studies/fewer_stages/`).
- An output clamp. Three diode-connected `pfet_01v8_hvt` devices, L 3 um, each in its own n-well with the well on its source, from VOUT to VSS: 8.24 um wide for tag_2ua and 3.845 um for tag_1ua. They take at most 0.45 % of the load at the load's VOUT at any corner, and at least 12.2 nA and 6.2 nA at 3.1 V at the -20 C corners (`studies/output_clamp/`). Near its open-circuit voltage the cold native chain delivers well under 1 nA, so this is enough to hold it down.
- Lvt diodes at the top were not tried: the two lvt diodes at the top of a five-stage chain drop about 0.2 V more each than natives in the cold, which the VOUT row at fs -20 C can't spare, and the natives lower in the chain leak most where their source sits low.

The two trials on the schematic at all 15 corners, typical capacitance (`signoff sim ... startup`, figures in `studies/fewer_stages/<chip>_worst.csv` and `studies/output_clamp/trial_benches.csv`):

| design | modelled area | worst efficiency | worst VOUT |
|---|---|---|---|
| tag_2ua, four stages | 26,619 um2 | 7.49 % at sf 85 C | 1.742 V at fs -20 C |
| tag_2ua, five stages and the clamp | 17,178 um2 and the clamp's 74 um2 of gate | 13.29 % at sf 85 C | 1.695 V at fs -20 C |
| tag_1ua, four stages | 17,413 um2 | 7.18 % at sf 85 C | 1.744 V at fs -20 C |
| tag_1ua, five stages and the clamp | 12,492 um2 and the clamp's 35 um2 of gate | 12.78 % at sf 85 C | 1.769 V at fs -20 C |

Four stages miss the 12 % row, so both chips keep five stages and take the clamp. With the clamp the tag_2ua schematic settles with no load as follows (`studies/output_clamp/`):

| corner | VOUT (V) | top node peak (V) |
|---|---|---|
| ss -20 C | 2.909 to 2.939 | 3.181 to 3.187 |
| tt -20 C | 2.880 to 2.909 | 3.176 to 3.178 |
| ff -20 C | 2.880 to 2.909 | 3.145 to 3.146 |
| sf -20 C | 2.880 to 2.909 | 3.061 to 3.062 |
| fs -20 C | 2.672 to 2.702 | 2.934 to 2.940 |
| tt 27 C | 2.820 to 2.850 | 3.101 |

The top node now stays at least 0.11 V under the rating. The clamped tag_1ua, bracketed at two corners, settles between 2.909 and 2.939 V with its top node at 3.177 to 3.187 V at ss -20 C, and between 2.850 and 2.880 V with its top node at 3.111 to 3.117 V at tt -20 C. With a clamp the top node peaks 0.25 to 0.28 V above the output, against 0.12 to 0.18 V without, since the output diode now carries the clamp's current.

### Sizing with the clamp

The spec files name the clamp in a `[clamp]` table, and the model (version 5) charges the chain with the clamp's current at the load and solves the clamped no-load state (`doc/model_accuracy.md`). The model's no-load peak reads up to 0.36 V under the brackets without a clamp and up to 0.196 V under them with the clamp (tag_1ua at ss -20 C), so the sizing holds it 0.37 V and 0.2 V under 3.3 V. Both chips were sized again with `latvolt size specs/<chip>.toml --out build/resize_clamp --drawn-only` on a copy of the committed file, which checks the committed design with the clamp at every pair as the pick is checked, with the cycle model and start-up, and writes the file without a search (about 40 minutes of one process per chip on a loaded machine). The full search was not run with the clamp, because a search over the spec's ranges took 26 to 41 minutes for eleven candidates and 37 to 41 minutes for all of them on four processes before the clamp's no-load solve was added (`latvolt:sizing:clamp_search`). Both designs meet every modelled row but the named efficiency, and their highest clamped no-load peak is 3.065 V (tag_2ua) and 3.052 V (tag_1ua), at sf_cold/typical, under the 3.1 V they are held to.

| row | tag_2ua | tag_1ua |
|---|---|---|
| native peak with no load, clamped (model) | 3.065 V at sf_cold/typical | 3.052 V at sf_cold/typical |
| efficiency (model, named unmet) | 10.58 % at sf_hot/low | 10.20 % at sf_hot/low |
| clamp current at the load (model) | 9.53 nA at ff_hot/typical, 0.48 % | 4.58 nA at ff_hot/typical, 0.46 % |

The model's clamp current at the load agrees with the DC screen of the drawn stack (8.84 nA and 4.48 nA at ff_hot, 0.44 and 0.45 %), since the table holds the drawn finger's bin.

### The no-load bench

Both pump configurations carry the project's own row `native_noload` beside the locked table. Its bench (`benches/pump_noload.sp`, `doc/benches.md`) starts the pump with no load, its top pumped node peaking at 3.3 V, and the row asks that the output falls between two late windows, which shows that the settled state lies below the start. The unclamped pumps rise there at the cold corners and fail it (`tests/test_noload_bench.py`). The figures of the clamped pumps are in the signoff runs below.

## The shared study beside the project's decks

The plan's per-stage figures come from the shared study `hybrid_chain.py`. It was run once with `python3 ../shared/studies/hybrid_chain.py 8` (its output in `studies/native_grid/hybrid_chain_rerun.txt`), and the project's own decks of the same chains with `PYTHONPATH=. build/venv/bin/python studies/native_grid/run.py --jobs 3` (`studies/native_grid/results.csv`). Both use ideal phases with 3 ns edges, 4 pF stages, 30/0.5 um lvt diodes, natives at 5/0.6 um, 2 uA and 150 us; the project's decks add the MIM units' bottom plates and the diodes' drawn diffusion, and run beside the kit's spinit.

| chain | hybrid_chain.py, fs -20 C | project's decks, fs -20 C | hybrid_chain.py, sf 85 C | project's decks, sf 85 C | no load at sf 85 C, top node: hybrid_chain.py / project's |
|---|---|---|---|---|---|
| 10 stages, 2 natives | 2.032 V, 26.9 % | 1.804 V, 19.1 % | 3.305 V, 41.2 % | 3.073 V, 33.7 % | 4.81 / 4.68 V |
| 10 stages, 3 natives | 2.206 V, 29.6 % | 1.906 V, 20.6 % | 3.434 V, 39.7 % | 3.134 V, 34.8 % | 4.88 / 4.69 V |
| 10 stages, 4 natives | 2.378 V, 32.3 % | 2.009 V, 22.1 % | 3.558 V, 37.0 % | 3.206 V, 35.8 % | 4.95 / 4.71 V |
| 6 stages, 3 natives | 1.725 V, 36.8 % | 1.478 V, 26.3 % | 2.283 V, 19.8 % | 2.257 V, 34.3 % | 3.33 / 3.32 V |
| 7 stages, 3 natives | 1.845 V, 34.4 % | 1.584 V, 24.3 % | 2.601 V, 25.6 % | 2.487 V, 36.2 % | 3.75 / 3.70 V |

The shared study runs ngspice with no `.spiceinit`, and at L 0.6 um exactly the kit's native model then takes the leakier of two bins (`doc/design_review.rst`, P1). Run with the kit's spinit its decks land within 1.3 % of the project's (`studies/native_grid/spinit_check.csv`), so its figures, and the plan's table drawn from them, read 11 to 17 % high at fs -20 C (`latvolt:shared:hybrid_chain_spinit`). The project's efficiency counts the bottom plates as well. Neither no-load run had settled at 150 us.

## Efficiency

No size in the spec's ranges meets the 12 % efficiency row at every corner in the model, so both spec files still name it `unmet`. On the schematic both picks meet it at all 15 corners and in the 40 samples (below), so `latvolt:sizing:efficiency` is closed, and the model's shortfall stays listed as `latvolt:model:efficiency_low_cap`, and tag_1ua's schematic misses the row at sf_hot with the capacitance low. The per-stage chain lifts the best worst-corner figure from 6.62 % to 10.83 % (tag_2ua) and from 6.20 % to 10.47 % (tag_1ua) in model version 3, and version 4, which charges the drivers as drawn, reads the same designs at 10.58 % and 10.20 %. At the cold corners the model now reads 25 to 29 %; the worst corner has moved to sf 85 C, where the native diodes pass most charge back.

The power that the model (version 4) charges at each chip's worst corner (by hand from the model's own charges, `tests/test_native_chain.py::test_efficiency_counts_the_returned_charge` checking the same sum):

| power (uW) | tag_2ua, sf_hot/low | tag_1ua, sf_hot/low |
|---|---|---|
| delivered to the load | 3.84 | 1.94 |
| VIN times the load current and every diode's forward charge | 16.74 | 8.57 |
| VIN times the charge the diodes pass back, which the phases resupply | 12.37 | 6.45 |
| bottom plates | 0.80 | 0.41 |
| pumped nodes' stray capacitance | 1.22 | 0.78 |
| drivers switching | 5.15 | 2.74 |
| drivers leaking | 0.06 | 0.03 |
| efficiency | 10.58 % | 10.20 % |

The chain's ceiling VOUT/((N + 1)·VIN) is now 53 to 54 % at the worst corner, against 14 % for twenty lvt stages. What binds at sf 85 C is the native diodes' reverse charge, a third of the input. At fs 85 C the drivers' lvt pfets leak 17.1 uW (tag_2ua) and 9.1 uW (tag_1ua) in the model, which reads 12.8 % and 12.1 % there.

The row was attempted as follows.

| attempt | run | best worst-corner efficiency |
|---|---|---|
| every all-lvt candidate of the spec's ranges (model version 2), for the best efficiency with every other row held at a 10 % margin | `latvolt size` of both chips | 6.62 % (tag_2ua), 6.20 % (tag_1ua) |
| the picks' candidates with a 1 % margin on every other row (version 2) | `studies/efficiency_reach/run.py` | 6.62 %, 6.30 % |
| 24 and 28 stages, past the spec's range (version 2) | `studies/efficiency_reach/run.py` | 6.33 % and 5.35 % (tag_2ua), 6.24 % (tag_1ua, 24 stages) |
| ngspice, twelve stages with one inverter per phase driven by ideal pulses, whose gate charge the pulses give back | `studies/driver_loop/` | 8.6 to 10.6 % at fs, ss and sf -20 C |
| the diode chosen per stage, native diodes on top (model version 3) | `latvolt size` of both chips | 10.83 % (tag_2ua), 10.47 % (tag_1ua), both at sf_hot/low |
| the drivers' final pfets, their taper and stage count, and charge sharing between the phases, each on the schematic at seven corners (`doc/drivers.md`) | `studies/driver_power/run.py` | on the schematic, no trial's least efficiency over the seven corners is above the drawn drivers' 13.29 % (tag_2ua) and 12.78 % (tag_1ua) but the taper of 4's (13.60 % and 12.94 %), whose tag_2ua phase chain stalls at ss -20 C and 40 % duty |
| both chips sized again on model version 4, the drivers as drawn | `latvolt size` of both chips | 10.58 % (tag_2ua), 10.20 % (tag_1ua), both at sf_hot/low, the same designs |

On the schematic the row is met at every corner at typical capacitance, and at the worst corner, sf 85 C, the input divides as follows (`studies/driver_power/results/drawn_<chip>.csv`, power bench and start-up bench). The chain's ceiling VOUT/((N + 1)·VIN) there is 2.075 V over 3.6 V, 57.6 % (tag_2ua), and 2.078 V over 3.6 V, 57.7 % (tag_1ua).

| power at sf 85 C (uW) | tag_2ua | tag_1ua |
|---|---|---|
| delivered to the load | 4.15 | 2.08 |
| the chain: the first diode and the charge the phases push into the stage capacitors | 25.68 | 13.33 |
| drivers switching | 5.53 | 2.88 |
| drivers leaking | 0.05 | 0.03 |
| clock input | 0.02 | 0.02 |
| input power, start-up bench | 31.24 | 16.26 |
| efficiency | 13.29 % | 12.78 % |

The chain takes 6.2 times the delivered power on tag_2ua and 6.4 times on tag_1ua, most of it the charge that the native diodes pass back and the phases resupply. The drivers take 1.3 and 1.4 times the delivered power. At fs 85 C the drivers' leakage, 14.19 and 8.03 uW, is 3.3 and 3.7 times the delivered power, and efficiency is 14.46 and 13.38 %. The three attempts of `doc/drivers.md` show that the plan's swing rule at sf -20 C and 40 % duty can only be held with pfets that leak enough at fs 85 C to take efficiency there to 8.90 % (tag_2ua) and 10.81 % (tag_1ua), so the drivers stay as drawn, the efficiency row stays met on the schematic, and the swing rule stays open.

## The picks on the schematic

Both picks were run on their generated schematic with their drivers. `signoff run signoff/pump_<chip>.toml --only spec -j 2 --out build/runs/spec3_<chip>` ran the start-up, lowest-VIN and leakage benches at all 15 corners and the start-up bench in the 40 mismatch samples, at typical capacitance, since no corner of the locked table sets the capacitors. `studies/native_picks/run.py` ran the start-up bench through `signoff sim` at the seven corners of the issue, a power bench that splits the input power, and a no-load run at sf 85 C, and set the model's figures (`sizing.toml`, typical capacitance) beside them (`studies/native_picks/<chip>.csv`, README there). The designs and netlists are unchanged by the sizing on model version 4, so these runs stand, and `run.py --reuse` set the version 4 figures beside them. These runs are of the pumps before the output clamp.

With the clamp drawn, `signoff run signoff/pump_<chip>.toml --only spec -j 3 --out build/runs/spec5_<chip>` ran the start-up bench again at all 15 corners and in the 40 samples. Its worst figures read the same to the digits below: VOUT 1.6953 and 1.7689 V at fs_cold, efficiency 13.285 and 12.780 % at sf_hot, t90 11.04 and 13.05 us at fs_cold, ripple 12.60 and 6.05 mV at sf_hot, for tag_2ua and tag_1ua. Those runs were stopped before their lowest-VIN, leakage and no-load benches ended, so those rows' figures come from the clean-clone CI run.

Every binding row is met on the schematic at all 15 corners and in the 40 samples:

| row | limit | tag_2ua worst | tag_1ua worst |
|---|---|---|---|
| vout | 1.6 V min | 1.695 V at fs_cold | 1.769 V at fs_cold |
| efficiency | 12 % min | 13.29 % at sf_hot | 12.78 % at sf_hot |
| startup (t90) | 100 us max | 11.04 us at fs_cold | 13.05 us at fs_cold |
| ripple | 40 mV max | 12.62 mV at sf_hot | 6.05 mV at sf_hot |
| efficiency in the 40 samples at tt_room | 12 % min | 29.16 % | 28.44 % |

The schematic beside the model at the seven corners, typical capacitance (schematic / model):

| corner | tag_2ua VOUT (V) | tag_2ua efficiency (%) | tag_2ua t90 (us) | tag_1ua VOUT (V) | tag_1ua efficiency (%) | tag_1ua t90 (us) |
|---|---|---|---|---|---|---|
| ss -20 C | 1.827 / 1.890 | 28.78 / 26.97 | 9.2 / 6.3 | 1.863 / 1.895 | 28.50 / 25.78 | 12.9 / 10.0 |
| fs -20 C | 1.695 / 1.799 | 25.37 / 24.39 | 11.0 / 5.9 | 1.769 / 1.803 | 25.20 / 23.30 | 13.0 / 9.5 |
| sf -20 C | 2.045 / 2.157 | 29.13 / 27.29 | 8.9 / 7.0 | 2.119 / 2.163 | 28.97 / 26.13 | 12.3 / 11.1 |
| tt 27 C | 2.226 / 2.220 | 29.42 / 27.80 | 5.2 / 5.6 | 2.233 / 2.223 | 28.71 / 26.56 | 8.5 / 8.9 |
| ff 85 C | 2.299 / 2.307 | 14.78 / 13.72 | 5.4 / 6.1 | 2.305 / 2.311 | 14.07 / 13.07 | 8.9 / 9.8 |
| sf 85 C | 2.075 / 2.057 | 13.29 / 11.51 | 6.0 / 7.4 | 2.078 / 2.066 | 12.78 / 11.05 | 10.2 / 11.8 |
| fs 85 C | 2.171 / 2.190 | 14.46 / 12.77 | 5.2 / 5.6 | 2.181 / 2.194 | 13.38 / 12.11 | 8.6 / 8.9 |

The model (version 4) reads VOUT from -0.9 to +6.1 % off the schematic (highest at fs -20 C, where the drivers' phases are slowest), efficiency from -13.5 to -3.9 %, and t90 from -47 to +23 %. Its efficiency at sf 85 C is 13 % under the schematic, so the chips meet the row on the schematic where the model says they miss it (`latvolt:model:efficiency_low_cap`). The hot corners bind: at sf 85 C the native diodes pass charge back, and at fs 85 C the drivers' lvt pfets leak 14.2 uW (tag_2ua) and 8.0 uW (tag_1ua) against 4.3 and 2.2 uW delivered.

The power split of the power bench, in uW, measured beside the model's (`studies/native_picks/<chip>.csv`). The chain takes VIN times the first diode's current plus the charge the phases push into the stage capacitors; the drivers' switching is their draw less that pushed charge and their leakage; the leakage is their draw with the clock held low and held high. At tag_2ua tt 27 C the chain's 9.498 uW, 5.541 uW switching, 0.043 uW leaking and 0.015 uW at the clock input sum to 15.098 uW against the start-up bench's 15.135 uW (-0.25 %), and at every corner of both chips the parts sum within -0.55 to +0.21 % of it, the hand sum the issue asks for.

| corner | tag_2ua chain | model | switching | model | leaking | model | tag_1ua chain | model | switching | model | leaking | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss -20 C | 7.87 | 9.20 | 4.77 | 4.82 | 0.00004 | 0.00010 | 4.01 | 4.78 | 2.52 | 2.57 | 0.00003 | 0.00005 |
| fs -20 C | 7.90 | 9.11 | 5.31 | 5.41 | 0.148 | 0.234 | 4.00 | 4.74 | 2.88 | 2.88 | 0.095 | 0.124 |
| sf -20 C | 9.28 | 11.20 | 4.73 | 4.61 | 0.00004 | 0.00007 | 4.74 | 5.82 | 2.51 | 2.46 | 0.00002 | 0.00004 |
| tt 27 C | 9.50 | 10.69 | 5.54 | 5.21 | 0.043 | 0.064 | 4.81 | 5.56 | 2.91 | 2.78 | 0.028 | 0.034 |
| ff 85 C | 18.04 | 19.93 | 6.55 | 5.85 | 6.40 | 7.85 | 9.26 | 10.39 | 3.38 | 3.11 | 3.69 | 4.17 |
| sf 85 C | 25.68 | 30.52 | 5.53 | 5.15 | 0.049 | 0.063 | 13.33 | 15.91 | 2.88 | 2.74 | 0.031 | 0.034 |
| fs 85 C | 9.66 | 10.95 | 6.00 | 6.23 | 14.19 | 17.12 | 4.91 | 5.70 | 3.26 | 3.32 | 8.03 | 9.10 |

The model's chain power is 10 to 23 % over the schematic's. Its drivers' switching, taken as drawn since version 4, is within -10.8 to +3.8 % of the schematic's, where version 3 read it 14 to 26 % low, and its leakage 11 to 28 % high at the hot corners. The first diode's current in this split takes its sign from the diode's terminals: ngspice gives a device conducting backwards a positive drain current, so `studies/drivers/power.py`, which reads it as printed, would have put -1.03 uW of switching at sf 85 C on these native chains. On the all-lvt netlists it ran on, the error stays under 0.03 uW (`latvolt:case:power_first_diode_sign`).

With no load at sf 85 C the pump was clocked for 400 us: VOUT settled at 2.568 V (tag_2ua) and 2.555 V (tag_1ua), the native diodes' highest node (n5) peaking at 2.665 and 2.678 V and moving 0.001 and 0.007 mV in the last 10 us. The model's settled no-load peak at that corner is 2.872 and 2.856 V, 7.8 and 6.7 % over the schematic. The no-load run at the other corners, where the model's peak is highest (3.117 V at ss -20 C), was not run (`latvolt:case:native_peak_settled`).

## Check against a brute-force sweep

`make sizing-sweep` (`studies/sizing_sweep/run.py`, then `report.py`) sweeps each chip's ranges on a coarse grid. An lvt chain is swept at every second stage count with six diode widths, nine stage capacitors and five widths of each final driver stage. Native diodes are swept on top of it at every stage count, k from 1 to N + 1 (the all-native chain), at native widths of 5, 12, 30 and 80 um and each native length of the spec file, with a coarser lvt grid of two diode widths, four stage capacitors and six driver pairs. A screen first runs the native points with no load from the least stage count up and cuts the counts where no point holds the native rating, and every count above two cut in a row. The sweep evaluates the model and tests each row in its own code, sharing only the model with the optimiser. A chain with native diodes is also held to the native rating at every pair with no load. Points that meet every row but the unmet one on the equation are ranked, and the best are checked with the full model two at a time, the best passing one with its start-up. `studies/sizing_sweep/README.md` gives the grid's values, the rows, the stage counts the screen cut and the cost of a run. `report.py` writes `studies/sizing_sweep/comparison.csv` with the native diodes of both picks.

| chip | optimiser | sweep's best | gap |
|---|---|---|---|
| tag_2ua | 10.58 % (N 5, six natives 24.25/0.9 um) | 5.69 % (N 5, six natives 30/0.9 um, 4 pF, drivers 1000/250 um) | -86.0 %, within 5 % |
| tag_1ua | 10.20 % (N 5, six natives 12.70/0.9 um) | 4.41 % (lvt L 0.5 um, N 20, 20 um, 2 pF, drivers 1000/250 um) | -131.0 %, within 5 % |

Both sweeps ran on model version 3 with the spec files as committed, and were not run again on version 4; `report.py` was run again with the version 4 sizing files, so the optimiser's figures are version 4's and the sweep's version 3's (`latvolt:sizing:sweep_version`). Version 4 charges the drivers more, and the sweep's best points have wide drivers, so their figures are expected to read lower on version 4, not higher, but that was not run. `studies/sizing_sweep/README.md` gives the commands and their cost (47.2 CPU minutes for tag_2ua and 23.6 for tag_1ua on three processes). Neither grid point comes near the optimiser, because the grid's drivers (250 um and up) are far wider than five stages of 1 to 2.5 pF need; the sweep finds no point above the optimiser's, which is what it checks. `test_sweep_comparison` holds the 5 % bound on both chips.

## Limits of the search

- SLSQP finds a local optimum of each candidate from three fixed starts. Neighbouring stage counts of one length can read quite different figures (with model version 2 at L 0.5 um on tag_2ua, N 11 to 13 ended over the area target while N 14 met every row at 46,346 um2), which is the mark of a start that did not find the region. The brute-force sweep above is the check of this.
- The search runs on the model's equation and checks its best candidates with the cycle model and start-up at every pair; both picks passed that check.
- The line screen for native chains is a screen, not a proof, and the native rating gives SLSQP no slope past 3.3 V (`latvolt:sizing:native_slope`).
- The model has no mismatch, so the `_mc` rows are held only by their tt_room corner rows.
- The area is the dense floorplan's budget, not a drawn cell (`latvolt:model:area_dense`), and the driver area per um is an estimate.
- The drive share rule rests on one chain's runs (`latvolt:model:drive_share`), and the drivers' power on one inverter's run (`latvolt:model:driver_power`).
- The stretch rows (vin_min, leakage) are not modelled and do not enter the search.
