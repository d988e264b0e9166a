# Latvolt

Latvolt sizes, draws and signs off a Dickson charge pump for sensor-tag chips that run from an RF or light harvester, together with the 8 x 8 NOR mask ROM read path that sits beside it on the harvested supply. Everything is drawn in SKY130 (sky130A) with open tools.

The project is being built in steps. What exists now is the pump's central cells, each drawn by a generator and checked for DRC, LVS and extraction, the sizing model with the device tables it reads, the chip spec files and the least-area optimiser:

| cell | what it is |
|---|---|
| `pump_diode` | diode-connected `nfet_01v8_lvt` in a p-well isolated by deep n-well, with the p-well on the anode, an n-well ring with its N+ tap on met1 (port `NW`, tied to VOUT in the pump) and a P+ substrate ring (port `VSS`) |
| `pump_cap` | array of `cap_mim_m3_1` units for a requested capacitance, top plate `TOP` on met4 and bottom plate `BOT` on met3 |
| `dickson_ref` | the worked case: eight stages of 1 pF and a 10 pF output capacitor, ports `VIN`, `VOUT`, `PHI1`, `PHI2` and `VSS` (the clock drivers come later) |

Each chip's pump (`dickson_tag_2ua`, `dickson_tag_1ua`) is drawn as a schematic with its clock drivers, five stages of native `nfet_03v3_nvt` diodes and an output clamp of three diode-connected `pfet_01v8_hvt` devices that holds the native diodes under their 3.3 V rating with no load, and it is measured by signoff's benches on that schematic. The pump cells' layouts and the ROM are not drawn yet. Every row, cell and fault that waits for them is listed in `signoff/pending`.

## Getting started

You need a machine with the sky130A kit under `$PDK_ROOT` and Magic, Netgen, ngspice, KLayout, xschem and `signoff` on the PATH. Two commands do all the set-up:

```
make         # sizes the default chip (tag_2ua) into design/, writes its pump schematic, builds the cells into build/gds
make test    # unit tests, short ngspice checks of the tables and the model, and the guard-ring check
```

Both create a Python virtual environment in `build/venv` with the packages the project imports (klayout, numpy, scipy, pytest) on first use. The sizing in `make` evaluates the model some hundred thousand times and takes about an hour and a half with four processes (`make JOBS=8` uses more, `make CHIP=tag_1ua` sizes the other chip).

## Sign-off

`signoff` is the sign-off tool the project needs. Run it from the project's root on each configuration:

```
signoff run signoff/pump_2ua.toml
signoff run signoff/pump_1ua.toml
signoff run signoff/rom8x8.toml
```

Only SIGNOFF PASS, the last line of a run, means signed off. While items remain in `signoff/pending`, a run that fails only on those items ends SIGNOFF OPEN. `make signoff` runs all three configurations, and `.ci/run` does the whole CI job (set-up, `make test`, every configuration, and the pending list).

The specification tables are copied from the locked set into `signoff/*.limits.toml` by `make lock`. They are never edited here.

## Cell sizes

The generators and the schematic writer read `cells/params.toml`:

| key | meaning |
|---|---|
| `pump_diode.w`, `pump_diode.l` | diode width and length in um |
| `pump_cap.c_pf` | capacitance of the `pump_cap` array in pF |
| `dickson_ref.stages` | number of stages |
| `dickson_ref.c_stage_pf`, `dickson_ref.c_out_pf` | stage and output capacitance in pF |
| `dickson_ref.diode_w`, `dickson_ref.diode_l` | diode size in um |

A missing, unknown or out-of-range key stops both tools with a message that names it, and nothing is written. After a change, run `make schematics` to rewrite the LVS netlists in `cells/`, then `make` to redraw the layouts.

## How the cells are drawn

The devices come from the kit's Magic device generators (`latvolt/layout/devices.tcl`): the transistor with its p-tap guard ring, the deep n-well with its n-well ring and N+ tap, the P+ substrate ring and the MIM units. KLayout's Python API (`latvolt/layout/*.py`) places them and draws the wiring, contacts and port labels. A capacitor array is made of square units of at most 30 um, spaced 1.2 um apart as the kit's generator spaces them, and sized with the kit model's nominal 2 fF/um2 over the drawn side plus 0.15 um.

## Device tables

`make tables` runs batch ngspice DC, AC and transient decks at all 15 corners of the locked tables, four at a time with one thread each, and writes the CSV tables in `tables/`. It takes about a minute. Each table's first line says that it is generated. The decks take the kit from `$PDK_ROOT`.

| table | contents |
|---|---|
| `lvt_forward.csv`, `nvt_forward.csv` | forward current per um of width against drop, 2 mV to 2.0 V, at each length the model bins allow (the native device also at source levels from 0 to 3.3 V, its rating) |
| `lvt_reverse.csv`, `nvt_reverse.csv` | reverse current per um at Vgs = 0 against reverse voltage, 0 to 1.6 V |
| `diode_cap.csv` | small-signal capacitance of one pumped node per um of diode width |
| `pwell_junction.csv` | p-well to deep n-well junction capacitance per um2 and per um against reverse bias |
| `driver_ron.csv` | on-resistance times width of the lvt nfet (5/0.15 um) and pfet (4/0.35 um) at VIN from 0.40 to 0.70 V, over the swing and at 10 mV |
| `driver_charge.csv` | gate and drain charge per volt and off current, per um of the same two driver devices at the same supplies |
| `inverter_delay.csv` | delays and edges of an lvt inverter driving its twin at VIN from 0.40 to 0.70 V |
| `mim.csv` | MIM capacitance per um2 and edge growth at the capacitance low, typical and high corners |
| `clamp_forward.csv` | current per um of one diode-connected `pfet_01v8_hvt` (L 3 um, one 4 um finger, n-well on its source) against its drop, 0 to 1.3 V, for the output clamp; made alone by `python -m latvolt.tablegen --out tables --only clamp_forward` |

A missing corner or column, a forward curve that does not rise, an unparsable value or a failed ngspice run stops the generator with a message that names it, and `tables/` is left as it was. At the fs corners the inverter can't pull its output low at 0.40 and 0.45 V (and at 0.50 V at 85 C), and those seven points are left out of `inverter_delay.csv` with a line printed for each.

## Sizing model

`latvolt/model.py` predicts a chain's output voltage, ripple, efficiency, start-up and area at any corner from the tables. A query outside a table's range is refused with a message that names the table, the corner and the value. For example:

```
from latvolt import model
pump = model.load_model()
design = model.Design(stages=12, diode_w=30.0, diode_l=0.5, c_stage_pf=4.0)
result = pump.evaluate(design, model.Load(vin=0.6, fclk=10e6, current_a=2e-6), "fs_cold", "low")
print(result.vout_v, result.ripple_mv, result.efficiency_pct)
```

With no load the model solves every diode's charge balance over the period (model version 5), and with an output clamp it finds the output at which the chain gives the clamp the current that the clamp takes there. Its no-load peak reads up to 0.36 V under the bracketed schematic in the cold without a clamp and up to 0.196 V under it with the clamp, because the drawn drivers' phases overshoot both rails, so the sizing holds the native rating with no load 0.37 V and 0.2 V under 3.3 V (`doc/model_accuracy.md`). A driver is given either by the widths of its final stage (`driver_nfet_w_um`, `driver_pfet_w_um`), which take each corner's on-resistance from the tables, or by a stand-in resistance (`driver_ohm`). The worst corner of a row comes from `model.worst()` over `model.corner_results()`, which evaluates every corner at the typical and the low capacitance corner. How each term is taken, and how the model compares with ngspice on the acceptance grid, is in `doc/model_accuracy.md`. `make model-grid` runs that grid again and `make reference-case` the extracted worked case of `doc/reference_case.md`. Each takes some minutes. `studies/model_grid/wide.py` runs the checks off the grid.

## Chip spec files and sizing

A chip is described by its spec file, `specs/<chip>.toml`, and sized with

```
build/venv/bin/latvolt size specs/tag_2ua.toml --jobs 4
```

which writes `design/tag_2ua/sizing.toml`: the pick, the model's figures at every corner and capacitance corner, the worst corner of each row and the model's version. With `--drawn-only` no search runs: the design already in that file is checked at every pair as a pick is, with the spec's clamp, and the file is written again. Where that file already holds a design of the spec's ranges, the pick weighs it beside the search's candidates and keeps it where it ranks and checks best (`doc/sizing.md`). A spec file holds:

| key | meaning |
|---|---|
| `chip`, `limits` | the chip's name (the file's name) and its locked table in `signoff/` |
| `margin` | share that every modelled figure keeps from its limit, for example `"10 %"` |
| `unmet` | optional: a binding row that no size meets, whose worst-corner figure the search then makes as good as it can (see `doc/sizing.md`) |
| `clamp` | optional: the output clamp, a stack of diode-connected devices of the clamp table from VOUT to VSS, with its `device`, `stack` count, width `w` (drawn in fingers of 3 to 5 um, the table's bin) and tabulated length `l` |
| `operating` | `vin`, `fclk` (a value, or a `[low, high]` range where the clock is free), `load`, `c_out` |
| `limit` | every row of the locked table, each as `{min = "1.6 V"}` or `{max = "40 mV"}`, stretch rows with `stretch = true` |
| `devices.<device>` | an allowed diode device with its width range `w` and its tabulated lengths `l` |
| `search` | ranges of `stages`, `c_stage`, `driver_nfet_w` and `driver_pfet_w` |

Every quantity carries its unit, as in `"0.6 V"` or `"60000 um2"`. A missing or unknown key, a wrong unit or type, a quantity that is zero or negative, a limit that differs from the locked table, or a VIN, load or clock that differs from the locked corners stops the reader with a message that names the key and the file, and nothing is written. A spec that no size meets is refused with the row and corner that bind, and nothing is written. How the search works, and the two chips' predicted figures, are in `doc/sizing.md`. `make sizing-sweep` runs the brute-force check of the optimiser.

`make pump CHIP=tag_2ua` (or `make pumps` for both chips) writes the pump's xschem schematic and symbol from its sizing and netlists it with xschem and the kit's xschemrc, into `design/<chip>/dickson_<chip>.sch`, `.sym` and `.spice`. The schematic holds the drivers, the diode chain and every capacitor (`doc/pump.rst`). An optional `[drivers]` table in a sizing file sets the drivers' taper, stage count and final pfets, and `doc/drivers.md` gives its keys and the attempts at the drivers' power.

`latvolt report build/signoff/pump_2ua/spec/values.csv` prints each row of a signoff run's `spec/values.csv` with its worst corner and its margin to the locked limit, and `--csv FILE` also writes the table to a file. A row that the limits name and the file holds no value for, such as `area` while the pump has no layout, is printed with `-` for the worst value and margin, a count of 0 and the status `no value`. The exit code tells you the outcome:

| exit | meaning |
|---|---|
| 0 | every binding row passes |
| 1 | a binding row fails or has no value, and the `failing:` line names it |
| 2 | no report, because a file is missing or garbled, or the file holds a row that the limits don't name, a unit other than the limit's or the wrong number of samples for a row |

A stretch row that fails or has no value is shown and leaves the exit code alone. Only SIGNOFF PASS, the last line of `signoff run`, signs a design off, and the report is a reading aid.

## Checks of the project's own

`rules/dnw_guard.py` checks every deep n-well in a GDS: a closed n-well ring, a continuous N+ tap on it, a labelled net on that tap's met1 (`--tie VOUT` names it), a P+ tie in the enclosed p-well, and a closed P+ substrate ring outside. The N+ tap and the substrate ring must each have licon and mcon with met1 on all four sides. A cut counts for a side only where it lies wholly on that ring's own tap, along the side's inner edge and within the ring's width. Cuts in a corner, beside the ring or on tap drawn out past it are not counted. One substrate ring can enclose several deep n-wells and serves each of them, and where several rings enclose a deep n-well, one ring contacted on every side is enough. The check prints a line for each deep n-well and for each missing part, and exits non-zero on any missing part or an unreadable file:

```
build/venv/bin/python rules/dnw_guard.py build/gds/dickson_ref.gds --tie VOUT --expect 9
```

The faults of `signoff/pump_2ua.toml` plant deliberate bugs from `tests/faults/` in a copy of the project and check that the matching check fails: a deep n-well drawn without its ring (the guard-ring check), MIM units spaced under the kit rule (DRC), and a stage capacitor with its plates shorted (LVS).

## Documents

| document | contents |
|---|---|
| `doc/budget.md` | measured simulation cost, the first figure for the CI budget (`make budget` repeats it) |
| `doc/model_accuracy.md` | the sizing model's terms and its figures against ngspice on the acceptance grid and with real inverters |
| `doc/sizing.md` | the spec files, the optimiser, and the two chips' picks with their worst corners |
| `doc/drivers.md` | the clock drivers, the three attempts at their power and the design kept |
| `doc/reference_case.md` | the extracted worked case with ideal phases, beside the model |
| `doc/design_review.rst` | the design review findings and the test or run that covers each |
| `doc/pump.rst`, `doc/rom8x8.rst` | descriptions of the pump and the ROM read path |

## Packages

The plan names no package that is not served. The Python packages come from PyPI (klayout, numpy, scipy, pytest), and the EDA tools are those of the machine image.
