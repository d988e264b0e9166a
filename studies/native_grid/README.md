# Chains with native diodes at the top

These runs cover the chain of issue 14: `nfet_01v8_lvt` diodes from VIN up, with the p-well on the anode, and
the top k diodes (the output diode counted) `nfet_03v3_nvt` native diodes with the body on VSS. Every deck is
written by `latvolt.chain.deck(..., natives=k, native_w=W, native_l=L)` and run by `latvolt.chain.run`, so the
decks carry the MIM capacitor units, their bottom plates and the diodes' junction areas of the product deck,
and run beside the kit's `spinit`. Eight all-native stages, the `native_chain` fixture of `tests/test_model.py`,
are run as well because the cycle model misses them.

## Running

Run these from the repository root, with `PDK_ROOT` set:

```
PYTHONPATH=. build/venv/bin/python studies/native_grid/run.py --jobs 3
PYTHONPATH=. build/venv/bin/python studies/native_grid/report.py
PYTHONPATH=. build/venv/bin/python studies/native_grid/spinit_check.py
```

`run.py` writes the 28 decks to `build/native_grid/<case>/`, runs them three at a time and writes
`results.csv` and `native8_charges.csv`. It stops without writing when a run fails or a figure is missing.
Each run takes about 10 CPU s. `report.py` sets the sizing model beside each row and writes
`comparison.csv` and `native8_charge_comparison.csv`. `spinit_check.py` runs the shared
`../shared/studies/hybrid_chain.py` decks with and without the kit's start-up file and writes
`spinit_check.csv`.

## Settings

Every run has VIN 0.6 V, a 10 MHz clock, ideal complementary phases with no series resistance, no wiring, no
p-well junctions, a 10 pF output capacitor and 150 us. Figures are taken over the last 10 us.

| Cases | Stages | Lower diodes | Native diodes | Stage capacitor | Edges | Corners and load |
|---|---|---|---|---|---|---|
| `native8_*` | 8 | none | all 9 at 10/0.5 um | 3 pF | 1 ns | tt_room, fs_cold, sf_hot at 2 uA |
| `n10_<k>x<W>um_*` | 10 | lvt 30/0.5 um | k = 2, 3, 4 at W = 5, 20 um, L 0.6 um | 4 pF | 3 ns | fs_cold, sf_hot at 2 uA, sf_hot with no load |
| `n6_3x5um_*`, `n7_3x5um_*` | 6, 7 | lvt 30/0.5 um | 3 at 5/0.6 um | 4 pF | 3 ns | as above |

The corners are tt 27 C (tt_room), fs -20 C (fs_cold) and sf 85 C (sf_hot). The efficiency is the load
power over VIN's power plus the charge that each phase source delivers, none given back, times VIN, as
`hybrid_chain.py` counts it. Note that the delivered charge includes each stage capacitor's bottom plate (1.8 %
of the stage capacitance, on the phase node), which `hybrid_chain.py` does not draw. The efficiency is left
empty with no load.

## Results

From `results.csv` (`run.py --jobs 3`). The top-node peak is the maximum of the highest stage node, which is
the highest node a native diode sees in every run here.

| Case | fs_cold VOUT (V) | fs_cold eff. (%) | sf_hot VOUT (V) | sf_hot eff. (%) | sf_hot top peak (V) | no-load top peak (V) |
|---|---|---|---|---|---|---|
| n10_2x5um | 1.804 | 19.1 | 3.073 | 33.7 | 3.394 | 4.684 |
| n10_2x20um | 1.895 | 20.0 | 3.178 | 34.5 | 3.446 | 4.718 |
| n10_3x5um | 1.906 | 20.6 | 3.134 | 34.8 | 3.460 | 4.685 |
| n10_3x20um | 2.035 | 21.7 | 3.282 | 35.5 | 3.558 | 4.750 |
| n10_4x5um | 2.009 | 22.1 | 3.206 | 35.8 | 3.538 | 4.711 |
| n10_4x20um | 2.173 | 23.5 | 3.391 | 36.1 | 3.675 | 4.801 |
| n6_3x5um | 1.478 | 26.3 | 2.257 | 34.3 | 2.514 | 3.316 |
| n7_3x5um | 1.584 | 24.3 | 2.487 | 36.2 | 2.761 | 3.696 |

The fs_cold top-node peaks at 2 uA run from 1.83 V (n6_3x5um) to 2.54 V (n10_4x20um). Every loaded run has
settled (drift under 0.001 % between the last two 10 us windows). The no-load runs have not: VOUT still rises
by 0.40 % to 0.60 % per 10 us at 150 us, so their peaks are lower bounds. ngspice printed no warnings.

Every ten-stage chain puts its top native node over the kit's 3.3 V rating at sf_hot, at 2 uA as well as
with no load. Six stages with three natives at 5 um stays under it at 2 uA (2.514 V) and misses it by 16 mV
with no load (3.316 V on n6). Seven stages miss it with no load (3.696 V).

The eight native stages give these figures:

| Corner | VOUT (V) | Efficiency (%) | n8 peak (V) |
|---|---|---|---|
| tt_room | 0.831 | 1.9 | 1.242 |
| fs_cold | 3.663 | 19.6 | 3.874 |
| sf_hot | 0.647 | 1.4 | 1.036 |

## Diode charges of the eight native stages

`run.py` also runs `native8_tt_room` with a 0 V probe between each diode's source pin and its cathode node
(the case `native8_tt_room_probes`, built in the study only). The probes leave VOUT at 0.831 V.
`native8_charges.csv` holds the charge each diode passes per period, forward and back, and each node's mean
and peak-to-peak swing. Every diode passes 1.05 pC to 1.53 pC forward and 0.85 pC to 1.33 pC back per
period, so the net charge is 198 fC to 200 fC (2 uA over 10 MHz is 200 fC). The returned charge is 4.3 to 6.7
times the net. The inner nodes swing 0.71 V to 0.83 V peak to peak, more than the 0.6 V phases, and VOUT
swings 0.103 V.

`native8_charge_comparison.csv` (from `report.py`) sets these beside the cycle model's `forward_a` and
`reverse_a`. The cycle model of version 3 steps the even diodes and then the odd ones, and its node means
rise along the chain as ngspice's do (0.634 to 0.804 V against 0.617 to 0.816 V). Per diode its charges
alternate: the even diodes pass about 1.75 pC forward and the odd ones about 0.97 pC, with the same 200 fC
net, where ngspice gives every diode about 1.5 pC.

## Against the model

`report.py` evaluates `model.load_model().evaluate(design, model.Load(current_a=...), corner)` for every row,
with `wiring=False`, `pwell_junction=False`, `driver_ohm=0` and the row's edge (1 ns for the eight native
stages, 3 ns otherwise). The lower chains are given as `natives`, `native_w` and `native_l`, and the eight
native stages as `device=nfet_03v3_nvt`, as the fixture gives them. The peak compared is the highest peak of
a node that a native diode touches in ngspice against the model's `native_peak_v`. The figures below are from
`report.py` run on model version 3 as committed with this study (the split cycle stepping, the native tables
to 3.3 V, the forward tables to a 2.0 V drop, the returned charge in the efficiency and the
reverse current read on its logarithm between source levels).

From `comparison.csv` (`report.py`):

- The 15 loaded chains with lvt diodes under the natives that the model evaluates agree in VOUT within
  1.6 % (fs_cold -0.5 % to +0.3 %, sf_hot -1.5 % to -0.9 %). The model reads the efficiency -0.1 % to
  +6.6 % off and the native peak within 1.4 %.
- `native8_tt_room` reads 0.831 V against 0.831 V, and `native8_sf_hot` 0.616 V against 0.647 V
  (-4.8 %). Their efficiencies (under 2 %) read 23 % and 19 % low, and the sf_hot peak 21 % high.
- The model refuses 11 rows: every no-load run, `n10_4x20um_sf_hot` and `native8_fs_cold`. In each a native
  diode's source passes the native tables' 3.3 V, and ngspice puts a native node over 3.3 V in every one of
  them (3.32 V to 4.80 V).

## Against hybrid_chain.py

The figures of `../shared/studies/hybrid_chain.py` (as its last run printed them) are higher than these at the same settings: 2.378 V against 2.009 V for `n10_4x5um_fs_cold`, for example. Its decks run
in a folder without `.spiceinit`, so ngspice runs the kit without `set ngbehavior=hsa`. `spinit_check.py`
runs three of its decks both ways:

| Case | hybrid_chain.py, no .spiceinit (V) | Same deck, kit spinit (V) | This grid (V) |
|---|---|---|---|
| n10_4x5um_fs_cold | 2.378 | 2.034 | 2.009 |
| n10_4x5um_sf_hot | 3.558 | 3.217 | 3.206 |
| n6_3x5um_fs_cold | 1.725 | 1.492 | 1.478 |

With the kit's start-up file, the shared decks land within 1.3 % of this grid. The rest comes from what the
two decks draw differently (MIM units with their bottom plates, the diodes' junction areas and the time
step), which no run here separates. The figures that issue 14 quotes from `hybrid_chain.py` are therefore
high. For six stages at fs -20 C it gives 1.73 V and 36.8 %, where this grid gives 1.478 V and 26.3 %.

## Files

| File | Contents |
|---|---|
| `run.py` | Cases, decks and runs; writes `results.csv` and `native8_charges.csv` |
| `report.py` | Model against the runs; writes `comparison.csv` and `native8_charge_comparison.csv` |
| `spinit_check.py` | `hybrid_chain.py` decks with and without the kit's spinit; writes `spinit_check.csv` |
| `results.csv` | One row a run: settings, VOUT, drift, efficiency, powers, every node's peak and mean |
| `native8_charges.csv` | Forward and reverse charge per diode, node mean and swing, `native8_tt_room` |
| `comparison.csv` | ngspice and model VOUT, efficiency and native peak, with the errors or the refusal |
| `native8_charge_comparison.csv` | Probed charges and node means beside the cycle model's |
| `spinit_check.csv` | The table above |
