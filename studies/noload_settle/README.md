# Settled no-load output of the pumps

With no load on VOUT, a Dickson chain settles where no diode passes net charge over a period. Near that state the diodes carry only pA to nA, so the schematic creeps towards it over milliseconds and a single run of a few hundred microseconds gives no settled value. This study therefore brackets the settled output instead: each run starts the chain at a chosen output level and reports whether VOUT rose or fell, and the start levels are bisected until a start that rose and a start that fell lie within 50 mV. The top pumped node's peak in those two runs gives the highest voltage that a native diode sees over VSS.

## How a run is built

`run.py` takes any netlist that holds a subcircuit `dickson_<chip> VIN CLK VOUT VSS`, either as xschem writes it (the `**.subckt` and `**.ends` lines are uncommented) or as a plain subcircuit. Everything else is read from the netlist:

- The pumped nodes are the nodes of the one chain of diode-connected transistors from VIN to VOUT, so the stage count N is their number. An output clamp hung on VOUT or a chain with lvt diodes at the top is read the same way.
- The phase of each pumped node is the driven net on the other side of its capacitors.
- The polarity of each phase is the number of inverters (an nfet to VSS and a pfet to VIN on one gate and drain) between CLK and the phase.

Each deck holds the pump with nothing on VOUT, VIN as a DC source at the corner's vdd, and the clock source line of the start-up bench (`benches/pump_startup.sp`). The corner's model section, temperature, vdd and fclk come from the chip's locked table (`signoff/pump_<2ua|1ua>.limits.toml`), and the models from `$PDK_ROOT`.

The chain starts on a no-load profile with no diode drops. For a start level V0, the stage step is s = (V0 - VIN)/N, and node k sits at VIN + (k - 1)s while its phase is low and at VIN + ks while it is high, with VOUT at V0. CLK starts low, so a phase after an even number of inverters starts low. In both committed pumps PHI1 (odd nodes) starts low and PHI2 (even nodes) starts high: tag_2ua has six inverters before PHI1 and five before PHI2, tag_1ua four and five. The levels are set with `.ic` on every pumped node and VOUT, without `uic`, so the drivers' own nodes come from the operating point.

A run lasts 3000 clock periods (300 us at 10 MHz) with `tran 50n`, and ngspice keeps the waveform from 150 us on. The deck prints VOUT's mean over three windows of 500 periods (150 to 200, 200 to 250 and 250 to 300 us) and the peaks of the top pumped node and of VOUT over the last window. The means are measured less the start level, because `meas` keeps only seven digits. `latvolt/bracket.py` reads the printed figures and refuses a missing or garbled one. A run rose when its last window's mean lies above the middle one, and it is steady when it moved the same way between the first two windows.

Every deck runs on one thread with `reltol=1e-5` (see Solver tolerance below).

## Bisection

The first pair of starts is VIN + 0.45 V a stage and (N + 1)VIN + 0.2 V, which is 2.85 and 3.80 V for five stages at 0.6 V. When both move the same way, the pair is widened by its span on that side, at most twice. The bracket is then halved until its width is at most 50 mV, with at most 10 runs a corner. A corner that runs out of runs keeps an open bracket and no settled value. A run that is not steady is repeated once over 6000 periods and the longer run is used, and a corner whose longer run is not steady either fails. The bracket reader also fails a set of runs that all move one way, and a start that rose above a start that fell, since no single settled state lies between them.

## Results

The committed tag_2ua pump before its output clamp (the netlist of commit 2aa979a) was bracketed at the five -20 C corners and tt 27 C with `reltol=1e-5`, one run about 250 CPU seconds on a loaded machine:

```
PYTHONPATH=. build/venv/bin/python studies/noload_settle/run.py --netlist design/tag_2ua/dickson_tag_2ua.spice --chip tag_2ua --corners ss_cold,ff_cold,tt_cold,sf_cold,tt_room,fs_cold --out build/noload_settle/tag_2ua --jobs 3
```

| corner | rose from (V) | fell from (V) | top node peak (V) |
|---|---|---|---|
| ss -20 C | 3.2953 | 3.3250 | 3.465 to 3.489 |
| tt -20 C | 3.2656 | 3.2953 | 3.444 to 3.468 |
| ff -20 C | 3.0875 | 3.1171 | 3.257 to 3.273 |
| sf -20 C | 2.9688 | 2.9985 | 3.087 to 3.089 |
| fs -20 C | 2.9985 | 3.0282 | 3.150 to 3.174 |
| tt 27 C | 3.0282 | 3.0579 | 3.198 to 3.201 |

Every bracket closed in seven runs. The top node passes 3.3 V at ss and tt -20 C. The other room corners, the hot corners and tag_1ua were not bracketed before the committed netlists took the clamp, so their settled states come from the balance runs of `studies/noload_model/` only. An earlier pass read the drivers' polarity wrong and started every node in the other half, and its brackets, 20 to 60 mV lower in the cold, are not kept.

At the default `reltol` of 1e-3 the cold runs moved by microvolts a window and their direction changed from one tolerance to another, so every deck takes 1e-5. Near the settled level the direction still rests on the solver: at ss -20 C the start at 3.2656 V rose under four of five tolerance settings and fell under one (`build/noload_settle/tol_*`), so an edge of a cold bracket within a few mV of the settled level is not certain.

## Running the study

Decks, logs and the cell go to the run folder (`--out`), one folder per corner and start, and every run is listed in `<out>/runs.csv`. A run whose deck is unchanged and whose log is complete is read again rather than rerun, so a repeated command costs only the new runs.

| option | meaning |
|---|---|
| `--netlist PATH` | pump netlist with the subcircuit `dickson_<chip> VIN CLK VOUT VSS` |
| `--chip NAME` | `tag_2ua` or `tag_1ua`, which names the subcircuit and the locked table |
| `--corners LIST` | comma-separated corners of the locked table, run in this order |
| `--out FOLDER` | run folder, for example `build/noload_settle/<label>` |
| `--limits PATH` | locked table, by default `signoff/pump_<2ua|1ua>.limits.toml` |
| `--jobs N` | corners bisected at once, one ngspice each, 1 to 3 (default 3) |
| `--periods N` | clock periods a run (default 3000) |
| `--runs N` | most runs a corner (default 10) |
| `--table PATH` | bracket table (default `<out>/brackets.csv`) |
| `--starts LIST` | run these start levels at each corner and bisect nothing |
| `--spice-options TEXT` | ngspice options besides the thread count (default `reltol=1e-5`) |

For example, another pump is bracketed at two corners with:

```
PYTHONPATH=. build/venv/bin/python studies/noload_settle/run.py --netlist PATH --chip tag_2ua --corners ss_cold,fs_cold --out build/noload_settle/<label> --jobs 3
```

The tests are in `tests/test_bracket.py`, with their cases in `tests/cases/bracket/`.
