# Simulation budget

The CI budget rests on the cost of one extracted start-up run, since the two pump chips and the faults of pump_2ua need about 200 such transients over their corners and samples. The first figure is measured on `dickson_ref`, the worked-case chain, because the pump cells with their drivers are not drawn yet.

## Extracted worked case with ideal phases

The deck `studies/budget/dickson_ref_ideal.sp` runs 150 us of `dickson_ref` at tt and 27 C with ideal 0.6 V, 10 MHz phases (1 ns edges, 1 ns between phases), VIN at 0.6 V and a 2 uA load that falls to zero below 0.1 V. It uses the RC netlist that `signoff extract signoff/pump_2ua.toml dickson_ref` writes, the same netlist that `signoff run` simulates. ngspice runs in batch mode with one thread and its own step control: the print step is 50 ns, so nothing forces a small time step and the step follows the phase edges.

Run it with:

```
make budget
```

which extracts the cell and runs `/usr/bin/time -f "cpu_user_s=%U cpu_sys_s=%S" ngspice -b dickson_ref_ideal.sp` in `studies/budget`.

| run | netlist | print step | CPU time (user + system) | VOUT, mean of 140 to 150 us | ripple, 148 to 150 us |
|---|---|---|---|---|---|
| `make budget` | extracted, RC | 50 ns | 17.3 + 0.4 s | 0.681 V | 15.1 mV |
| same deck, `tran 10n 150u` | extracted, RC | 10 ns | 18.3 + 0.5 s | 0.679 V | 15.1 mV |
| same deck, `tran 1n 150u` | extracted, RC | 1 ns | 37.3 + 0.8 s | 0.672 V | 15.1 mV |
| `dickson_ref_ideal_schematic.sp` | schematic | 50 ns | 6.2 + 0.4 s | 0.751 V | 12.9 mV |

The runs were made one at a time or two together on an 8-core AMD EPYC machine. A 1 ns print step caps the time step at 1 ns and doubles the cost for a 1.3 % change in VOUT, so the benches should leave the step to ngspice.

The extracted run costs 18 CPU seconds, within the plan's 30 CPU seconds for one extracted start-up run. The pump cells of the two chips add the clock generator and drivers, whose edges and transistors will slow the run, so their cost must be measured again when the first pump is extracted. At 18 seconds a run, the 200 or so transients would take about 60 CPU minutes of the 100 that the budget allows, which leaves room for drivers that make each run about 1.6 times slower. That judgement stays open in `signoff/pending` until the benches run.

## Schematic pump with its drivers

One 150 us start-up run of the tag_2ua schematic (`design/tag_2ua/dickson_tag_2ua.spice`, 20 stages with both driver chains) at tt and 27 C took 60.6 + 0.7 CPU seconds in one thread, with ngspice's own step control and a 50 ns print step. The deck was an exploratory start-up deck with the same sources and load as the committed start-up bench, run by hand outside signoff; it gave 3.72 V. An earlier run with a 1 ns print step took 81 CPU seconds. The drivers make the run about ten times as costly as the schematic worked case, so the 200 or so transients of CI would take over three CPU hours on the schematic alone, well over the 100 CPU minutes of the budget. The row `latvolt:budget:ci` stays open.

## Whole CI with the benches wired in

With the start-up, lowest-VIN and leakage benches in both pump configurations, `.ci/run` on a clean clone of commit be0e45a took 2075 s of wall time, on the 8-core machine while other simulations shared it. Its `time` lines gave the user CPU time of each `signoff run`:

| configuration | user CPU | system CPU |
|---|---|---|
| pump_2ua | 4426 s | 56 s |
| pump_1ua | 3206 s | 38 s |
| rom8x8 | 0.9 s | 0.05 s |

The two pump runs took 127 CPU minutes, against the 100 minutes of the budget, before any spec fault is entered. Each pump chip runs 55 start-up transients (15 corners and 40 samples), 15 lowest-VIN ramps and 15 leakage points. On 2 cores the signoff runs alone would take over an hour. The row `latvolt:budget:ci` stayed open with these figures until the per-stage picks (below).

## Whole CI with the five-stage native picks

With both chips sized again to five stages of native diodes (`doc/sizing.md`), `.ci/run` on a clean clone of commit 4409841 took 1127 s of wall time on the same machine, shared with other runs. Its `time` lines gave:

| configuration | user CPU | system CPU |
|---|---|---|
| pump_2ua | 1996 s | 33 s |
| pump_1ua | 1590 s | 24 s |
| rom8x8 | 1.6 s | 0.1 s |

The two pump runs took 59.8 CPU minutes, within the budget of 100, since each pump now has five stages and drivers a quarter the width of the all-lvt picks'. The spec faults and the extracted runs are not in CI yet (`signoff/pending`), so the budget must be measured again when they are.

## Cross-check of the figures

The schematic run is the second simulation for the extracted one. The extracted chain gives 70 mV less, because the extracted diodes carry their source and drain junction areas, which the schematic leaves out, and the wiring adds capacitance on every pumped node. The chain of `studies/clock_phases/dickson.sp`, with junction areas but no wiring, gave 0.695 V at tt and 27 C, between the two. The low VOUT itself is expected for this worked case in SKY130. With 1 pF stages, 2 uA and 10 MHz, each stage loses I/(f·C) = 0.2 V to the load, and a diode drop of about 0.3 V leaves under 0.1 V of gain per stage out of the 0.6 V swing, so 0.6 V + 8 × 0.1 V - 0.3 V gives about 1.1 V at most. The 1 pF stages come from the 28 nm FDSOI worked case of *Characterisation and evolution of RF energy harvesting structures on Si and SOI substrates, applied to the power management of microwatt systems* (section 4.3.2), and the pump cells will be sized by the optimiser instead.
