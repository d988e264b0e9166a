# Clock phase timing at the cold corners

This study checks the plan's clock path, one gate delay of non-overlap with dead time and edges held to 3 ns at fs and sf, -20 C, against simulation. Every run is at schematic level with the sky130A models, one thread per ngspice run and at most four runs at once.

You can repeat the runs from the project's root, with `PDK_ROOT` set:

```
python3 studies/clock_phases/run.py          # inverter decks, then chain decks (about 5.5 CPU minutes)
```

`run.py` copies the kit's ngspice start-up file into `build/studies/clock_phases/`, writes each corner's deck there from `inverter.sp` or `dickson.sp`, and leaves the logs and `results.json` beside them. It stops if `PDK_ROOT` is not set. Both committed decks run as they are at tt and 27 C, because ngspice fills in the `$PDK_ROOT` of their `.lib` lines from the environment.

## Inverter driving its twin

Deck `inverter.sp`: a shaping inverter, the inverter under test, its twin as the load and the twin's own load, all at VIN = 0.6 V. Delays are taken between 50 % crossings of the input and output of the inverter under test, edges between 10 % and 90 %. Drain and source areas assume 0.29 um of diffusion beyond the gate.

The kit's `pfet_01v8_lvt` has no model below L = 0.35 um, so the suggested pfet at L = 0.15 um can't be simulated. Two sizes were run, each with the pfet at 2/0.35 um: `w1` with the nfet at 1/0.15 um, and `w5` with the nfet at 5/0.15 um, whose two delays are close at tt and 27 C.

| size | corner | tplh (ns) | tphl (ns) | mean (ns) | rise 10-90 (ns) | fall 90-10 (ns) |
|---|---|---|---|---|---|---|
| w1 | tt 27 C | 0.88 | 1.71 | 1.30 | 1.00 | 2.96 |
| w1 | ss -20 C | 9.74 | 14.68 | 12.21 | 7.58 | 26.86 |
| w1 | fs -20 C | -11.53 | 28.67 | 8.57 | 9.12 | 72.80 |
| w1 | sf -20 C | 1.51 | 2.02 | 1.77 | 1.86 | 1.33 |
| w5 | tt 27 C | 0.75 | 1.08 | 0.91 | 0.76 | 0.98 |
| w5 | ss -20 C | 4.16 | 5.04 | 4.60 | 3.06 | 5.15 |
| w5 | fs -20 C | 1.12 | 4.32 | 2.72 | 2.41 | 8.05 |
| w5 | sf -20 C | 2.76 | 3.25 | 3.01 | 5.50 | 1.77 |

The `w1` means come within 0.5 ns of the figures in the plan (1.2, 11.8 and 8.3 ns). At fs and -20 C the mean hides a 72.8 ns falling edge, longer than the 50 ns half period at 10 MHz. The negative tplh is real: the input falls so slowly that the strong pfet has switched the output before the input reaches 0.3 V.

Neither size keeps both edges under 3 ns at both fs and sf, -20 C. `w1` misses at fs (72.8 ns fall), and `w5` misses at fs (8.05 ns fall) and at sf (5.50 ns rise). The NAND gate of a non-overlap generator was not simulated.

## Dickson chain with ideal phases

Deck `dickson.sp`: eight stages of ideal capacitors, a 10 pF output capacitor, nine `nfet_01v8_lvt` diodes at W/L = 10/0.5 with the body on the node that feeds each one, VIN = 0.6 V, 10 MHz, a 2 uA load that fades to zero below 0.1 V, and 100 us runs from 0 V. Dead time is the gap between the 50 % crossings of the falling and the rising phase, and a negative gap is an overlap. The pulse sources' ramps are the 10-90 % edges over 0.8.

Stage capacitors of 1 pF were run as suggested, and of 3 pF to match the plan's test chain, because the 1 pF chain stays below VIN at fs and -20 C.

| run | stage C | corner | dead (ns) | rise, fall ramps (ns) | VOUT (V) | efficiency (%) |
|---|---|---|---|---|---|---|
| (i) complementary | 1 pF | tt 27 C | 0 | 1, 1 | 0.695 | 13.4 |
| (i) complementary | 1 pF | fs -20 C | 0 | 1, 1 | 0.162 | 3.1 |
| overlap | 1 pF | fs -20 C | -2 | 1, 1 | 0.153 | 3.0 |
| (ii) 3 ns | 1 pF | fs -20 C | 3 | 3, 3 | 0.138 | 2.8 |
| (iii) w5 inverter | 1 pF | fs -20 C | 2.72 | 3.01, 10.07 | 0.116 | 2.4 |
| w5 edges, no dead time | 1 pF | fs -20 C | 0 | 3.01, 10.07 | 0.118 | 2.5 |
| (i) complementary | 3 pF | tt 27 C | 0 | 1, 1 | 1.510 | 28.0 |
| (i) complementary | 3 pF | fs -20 C | 0 | 1, 1 | 1.020 | 18.9 |
| overlap | 3 pF | fs -20 C | -2 | 1, 1 | 1.011 | 18.9 |
| (ii) 3 ns | 3 pF | fs -20 C | 3 | 3, 3 | 0.995 | 18.6 |
| (iii) w5 inverter | 3 pF | fs -20 C | 2.72 | 3.01, 10.07 | 0.971 | 18.2 |
| w5 edges, no dead time | 3 pF | fs -20 C | 0 | 3.01, 10.07 | 0.973 | 18.3 |

VOUT is the mean of the last 10 us. Every run is settled: the means over 80 to 90 us and 90 to 100 us differ by at most 0.01 %. Efficiency is the load power over the power from VIN and both phase sources, so it leaves out the drivers. The `w1` timing was not run, because its 91 ns falling ramp does not fit in the half period. Each chain run took 20 to 29 CPU seconds, depending on the load on the machine.

In (i) no diode conducts backwards measurably. The channel current, taken from each diode's drain current signed by the voltage across it, carries at most 0.003 aC backwards per period at fs and -20 C (0.35 aC at tt and 27 C) against 202 fC forwards. The current at the diode's terminal swings back by up to 4.0 fC per period in every run, with or without dead time. Since the channel carries almost none of it, that charge moves through the diode's own junction and gate capacitance.

Verdict: the plan's limit can't be met and is not needed. A 3 ns limit on edges at fs and sf and -20 C is not met even by an inverter driving its twin, and the dead time buys nothing, because the diodes block without it. Complementary phases with 1 ns edges gave the highest VOUT, and the edges cost more than the dead time (2 mV for the 2.72 ns dead time against 47 mV for the `w5` edges, 3 pF at fs and -20 C).
