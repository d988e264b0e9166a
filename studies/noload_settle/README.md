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

The tag_2ua pump before its output clamp (the netlist of commit 2aa979a) was bracketed at the five -20 C corners and at tt 27 C. The runs were made on the copy of that netlist that the study took when it started, and `tag_2ua.csv` was then written from them, every run read again, by:

```
git show 2aa979a:design/tag_2ua/dickson_tag_2ua.spice > build/noload_settle/unclamped_2aa979a/dickson_tag_2ua.spice
PYTHONPATH=. build/venv/bin/python studies/noload_settle/run.py --netlist build/noload_settle/unclamped_2aa979a/dickson_tag_2ua.spice --chip tag_2ua --corners ss_cold,tt_cold,ff_cold,sf_cold,fs_cold,tt_room --out build/noload_settle/tag_2ua --jobs 3 --table studies/noload_settle/tag_2ua.csv
```

| corner | rose from (V) | fell from (V) | VOUT late means (V) | top node peak (V) |
|---|---|---|---|---|
| ss -20 C | 3.2953 | 3.3250 | 3.2955 to 3.3252 | 3.465 to 3.489 |
| tt -20 C | 3.2656 | 3.2953 | 3.2659 to 3.2955 | 3.444 to 3.468 |
| ff -20 C | 3.0875 | 3.1171 | 3.0884 to 3.1175 | 3.257 to 3.273 |
| sf -20 C | 2.9688 | 2.9985 | 2.9757 to 2.9995 | 3.087 to 3.089 |
| fs -20 C | 2.9985 | 3.0282 | 2.9988 to 3.0285 | 3.150 to 3.174 |
| tt 27 C | 3.0282 | 3.0579 | 3.0320 to 3.0566 | 3.198 to 3.201 |

Every bracket closed in seven runs, 29.7 mV wide. The top pumped node passes 3.3 V at ss and tt -20 C, by up to 0.19 V, and stays under it at the other four corners. It peaks 0.09 to 0.18 V above VOUT, not a few thermal voltages, because the top diode's threshold is raised by its source sitting about 3 V above its body. The sizing model's figure at ss -20 C, 3.045 V with the top node at 3.117 V as the design review gives it (finding L6), lies 0.25 V under this bracket.

Not run: the other four 27 C corners, every 85 C corner, and tag_1ua, so there is no `tag_1ua.csv`. The committed netlists took the output clamp during the study, and the runs of those corners were stopped. Runs that started after the change read the clamped cell under a deck identical to the unclamped one, so they were moved out of the run folder (`build/noload_settle/mixed_netlists/`) and are not used. Since then the cell file is named by the hash of the netlist's text, so a changed netlist never reuses an old run. The runs above predate that name, and the command repeats them rather than read them again.

Above the settled level the cold runs fall only by leakage. From 3.8 V at ss, tt and fs -20 C, VOUT falls by only 20 to 23 uV a window, while below the settled level it rises by up to 13 mV a window. An output that is pushed above the settled level therefore stays there for many milliseconds.

### Run length

Every one of the 42 runs of the six corners, the twelve bracketing runs among them, moved the same way in both window pairs, so none needed the 6000-period repeat and 3000 periods are enough for these brackets. A 9000-period run from 3.44 V at ss -20 C (default tolerance, `build/noload_settle/probe_long`) kept falling to the end, by 40 and 54 uV between its 150 us windows.

### Solver tolerance

Near the settled level in the cold, VOUT moves by a few uV a window, which is less than the bias of ngspice's default tolerance. The start at 3.2656 V of tag_2ua at ss -20 C was run under several settings (`--starts 3.2656 --spice-options ...`, folders `build/noload_settle/tol_*` and `tight_tag_2ua`):

| options | early - prior (uV) | late - early (uV) | direction | CPU (s) |
|---|---|---|---|---|
| default (reltol 1e-3) | -5 | -4 | fell | 48 |
| abstol=1e-14 vntol=1e-7 chgtol=1e-16 | -23 | -23 | fell | 117 |
| reltol=1e-4 | +12 | +11 | rose | 139 |
| reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-16 | +12 | +11 | rose | 240 |
| reltol=1e-4 method=gear | +14 | +12 | rose | 171 |
| reltol=1e-5 | +13 | +12 | rose | 253 |
| reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-17 | +13 | +12 | rose | 758 |

Every setting with reltol at most 1e-4 agrees within 2 uV, and both settings at 1e-3 fall. At reltol 1e-4 the tag_2ua run from 3.8 V at ff -20 C turned (-67 then +84 uV) on a 160 uV bump in VOUT that is absent at 1e-5, so every deck takes 1e-5. The edges of the ss and tt -20 C brackets move by only 2 to 7 uV a window even so, a few times the 1 uV that separates 1e-5 from the tightest setting. An edge of a cold bracket is therefore not certain beyond that margin. At the default tolerance the same six corners gave brackets up to 0.24 V lower (tt -20 C), and those runs (`build/noload_settle/reltol3_tag_2ua`) are not used.

### CPU

The first run, tag_2ua at ss -20 C from 3.44 V with the default tolerance, took 50.5 CPU seconds. At reltol 1e-5 a run took 193 to 299 CPU seconds, and a corner of seven runs 1500 to 2000 (column `cpu_s` of `tag_2ua.csv`). On the shared machine a run took up to twice its CPU time in wall time.

## Running the study

Decks, logs and the cell go to the run folder (`--out`), one folder per corner and start, and every run is listed in `<out>/runs.csv`. The cell is named by the hash of its text, so several netlists can share a run folder. A run whose deck is unchanged and whose log is complete is read again rather than rerun, so a repeated command costs only the new runs.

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
