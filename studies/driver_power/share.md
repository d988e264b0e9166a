# Charge sharing between the phases

## Design

The trial `share_tg4` (`studies/driver_power/trials_share.py`) redraws the two phase chains so
that each final device has its own gate drive, holds all four final devices off for a dead time
at every clock edge, and closes an lvt transmission gate between PHI1 and PHI2 inside that dead
time. Everything runs from VIN and is clocked from CLK. The final devices, the diode chain and the
capacitors are the drawn ones.

The circuit has four parts:

- A clkb inverter and a tap line of 15 inverters behind it. Taps 14 and 15 are the late taps.
- Four split paths, one for each final device (`p1`, `n1`, `p2`, `n2`). Each path is headed by a
  two-input gate that takes the early clock (CLK or clkb) and a late tap. A pfet path has a NAND
  head and an nfet path a NOR head, so a final device turns off at the clock edge and turns on
  only once the late tap has followed. Behind the head are the drawn pre-driver stages at half
  width, because each path drives one final device. The pfet of a stage whose output rises as its
  device turns off holds 60 % of the stage's input area, and the nfet of every other stage holds
  60 %, so that the final devices turn off fast and on slowly. A chip with an odd count of
  pre-drivers (tag_1ua) uses its first pre-driver as the head.
- A window generator: two NANDs, each of a tap pair (taps 10 and 13, taps 11 and 14), give one
  window after each clkb edge, a third NAND merges them, and two skewed inverters drive the switch
  gates (`share_p`, `share_n`).
- The switch between PHI1 and PHI2: an nfet_01v8_lvt of W 4 um, L 0.15 um and a pfet_01v8_lvt of
  W 4 um, L 0.35 um.

Widths on tag_2ua, in um (lengths 0.15 um for nfets and 0.35 um for pfets):

| part | nfet W | pfet W |
|---|---|---|
| clkb inverter | 2 | 0.745 |
| taps 1 to 15 | 1 | 2 |
| pfet path head (NAND, each device) | 0.42 | 0.42 |
| nfet path head (NOR, each device) | 0.42 | 0.42 |
| pfet path stages 1 to 4 | 1.333, 2.665, 11.993, 23.986 | 0.42, 1.713, 3.426, 15.419 |
| nfet path stages 1 to 4 | 0.888, 3.998, 7.995, 35.978 | 0.571, 1.142, 5.14, 10.28 |
| final devices (drawn) | 192.532 | 89.597 |
| window NANDs (each device) | 2 | 2 |
| switch gate inverters | 0.747, 1.121 | 0.481, 0.42 |
| switch | 4 | 4 |

On tag_1ua the taps 14 and 15 are 1.856 um nfet and 3.712 um pfet wide, the heads 1.856 um nfet,
the pfet path stages 6.242 and 12.485 um nfet (1.784 and 8.026 um pfet), the nfet path stages
4.162 and 18.727 um nfet (2.675 and 5.351 um pfet), and the final devices 100.215 um nfet and
46.636 um pfet. The netlists in `build/driver_power/share/share_tg4/<chip>/` hold every device.

## Hand estimate

The power bench counts the charge that the phases push into the stage capacitors as the chain's,
so sharing can save in the drivers' switching only the charge of the phase nodes' own
capacitance. That capacitance was taken from a small-signal probe
(`build/driver_power/share_probe/cap_tt.sp`, tt 27 C). The final nfet and pfet of one tag_2ua
phase, gates off and drain at 0.3 V, give 134 fF. One pumped node with its two native diodes gives
33 fF, and it is seen through a 2.47 pF stage capacitor, so nearly all of it loads the phase. PHI1
carries n1, n3 and n5 and PHI2 carries n2 and n4, so the phases carry about 234 fF and 199 fF.

Swinging both phases from rail to rail once a period takes (0.234 + 0.199) pF x (0.6 V)^2 x
10 MHz = 1.56 uW from VIN, of which 0.97 uW (the drains) is in the drivers' switching and the rest
in the chain. A lossless share to the midpoint saves half, 0.78 uW, which is 2.5 % of the 31.2 uW
that tag_2ua draws at sf 85 C and would lift its efficiency from 13.29 % to about 13.6 %. On
tag_1ua, whose final devices and diodes are half as wide, the same estimate gives 0.40 uW of
16.3 uW.

The switch can't reach the midpoint in a few ns at 0.6 V, because near mid-rail each of its
devices has only 0.3 V of gate drive. In a probe of two such nodes through the 4 um gate
(`build/driver_power/share_probe/tg_<corner>.sp`), the low node rose to 0.22 V of the 0.32 V
midpoint in 6 ns at tt 27 C, to 0.11 V at ss -20 C and to 0.28 V at ff 85 C. So about 70 % of
the ideal saving, about 0.55 uW on tag_2ua, is in reach at the warm corners.

Against that stand the generator's own costs. The switch gates (about 20 fF with their inverters)
are charged twice a period, which costs about 0.15 uW. Each of the 15 taps carries about 14 fF,
which adds about 0.75 uW. The window gates add about 0.2 uW. The estimate thus puts the
generator's cost at about 1.1 uW, twice the saving within reach on tag_2ua and four times that on
tag_1ua. At 0.6 V the logic that times a window costs more than the charge it recycles, unless
the window's timing can be taken almost free from the chains' own nodes.

## Timing check

`studies/driver_power/share_timing.py` reads a waveform table with the columns `time`, `vin`,
`share_n`, `share_p`, `gate_p1`, `gate_n1`, `gate_p2` and `gate_n2`. A device counts as on once its
gate is 0.2 V past its source rail, which for the switch, whose sources sit between the rails,
overstates its drive. The checker returns the longest stretch in which the switch is on while a
final device is on, taking every column as linear between rows. A missing column, a garbled or
short line, a time that does not rise and a table with fewer than two rows raise an error. You
run it on tables as `PYTHONPATH=. build/venv/bin/python studies/driver_power/share_timing.py
TABLE...`.

The harness's benches print figures only, so the tables were taken from short probe runs of the
trial's netlist (`build/driver_power/share_probe/probe.py share_tg4 CHIP CORNER TEMP 20`, 20
clock periods with the load, 50 % duty, then `table.py`). These runs start the pump from zero and
do not reach its settled state, so they check the order of the edges and not the settled figures.

With the trial's settings (late taps 14 and 15, window taps 10 to 13), the tables of tag_2ua at
sf 85 C and fs 85 C show no overlap. The switch turns on 2.6 ns and 1.5 ns (sf) and 4.4 ns and
1.8 ns (fs) after the last final device turns off, and turns off well before the first turns on.
Earlier settings failed this check. With the window taps at 6 to 9, the switch was on for 4.3 ns
while PHI2's nfet drove at fs 85 C (tag_2ua) and for 0.6 ns at sf 85 C, because the nfets turn
off late in the fs section. A tap line cannot keep the window inside the dead time over the
seven corners without a wide margin, since the head paths and the window gates scale differently
with the corner. The tables at tt, ff, the cold corners and on tag_1ua were not made with the
final settings.

The test fixture `tests/cases/share_timing/tg4_tag_2ua_ff_hot.txt` is cut from an ff 85 C table
of the earlier settings (late taps 10 and 11), which passes with 0.36 ns to spare.

## Runs

The trial was run on both chips with
`PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial share_tg4 --tag share --jobs 2`.
The driver bench at the three cold corners and the power bench at all seven corners finished on
both chips. The run then stopped at the start-up bench of tag_2ua at fs -20 C, where the pump gave
0.055 V, because `signoff sim` reported the ripple row as not measured and the harness takes that
as a failed run. So no table was written to `studies/driver_power/results/`. The start-up bench at
the four warm corners was then run with
`PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial share_tg4 --tag share --jobs 2 --reuse --no-swing --corner tt_room --corner ff_hot --corner sf_hot --corner fs_hot`.

The `drawn` results (`studies/driver_power/results/drawn_<chip>.csv`) did not exist when this was
written, so the drawn figures below come from the committed netlists in
`studies/native_picks/<chip>.csv`, made with the same start-up and power benches. The generator's
draw and the switch's charge come from this trial's own power bench, which adds two figures to the
standard one. `generator_uw` is VIN times the mean current from VIN through the pfets of the taps,
the window gates, the switch gate inverters and the clkb inverter. `share_uw` is VIN times the
mean magnitude of the current through the switch, which bounds the charge that the switch hands
from one phase to the other. Runs are in `build/driver_power/share/share_tg4/<chip>/`.

tag_2ua (drawn: `studies/native_picks/tag_2ua.csv`):

| corner | efficiency (%) | drawn | input (uW) | drawn | VOUT (V) | drawn | switching (uW) | drawn | leakage (uW) | drawn | generator (uW) | switch (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 9.40 | 28.78 | - | | 0.093 | 1.827 | - | | - | | 0.393 | 0.000 |
| fs_cold | 4.34 | 25.37 | - | | 0.055 | 1.695 | - | | - | | 0.546 | 0.001 |
| sf_cold | not run | | | | | | | | | | | |
| tt_room | 27.90 | 29.42 | 14.12 | 15.14 | 1.970 | 2.226 | 5.11 | 5.54 | 0.079 | 0.043 | 0.755 | 0.248 |
| ff_hot | 13.86 | 14.78 | 32.70 | 31.12 | 2.265 | 2.299 | 5.66 | 6.55 | 9.319 | 6.403 | 2.724 | 0.545 |
| sf_hot | 13.05 | 13.29 | 30.45 | 31.24 | 1.988 | 2.075 | 5.31 | 5.53 | 0.074 | 0.049 | 0.735 | 0.392 |
| fs_hot | 6.22 | 14.46 | 25.74 | 30.03 | 0.800 | 2.171 | -0.63 | 6.00 | 17.279 | 14.185 | 3.267 | 0.063 |

tag_1ua (drawn: `studies/native_picks/tag_1ua.csv`):

| corner | efficiency (%) | drawn | input (uW) | drawn | VOUT (V) | drawn | switching (uW) | drawn | leakage (uW) | drawn | generator (uW) | switch (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_room | 25.75 | 28.71 | 7.54 | 7.78 | 1.942 | 2.233 | 3.01 | 2.91 | 0.055 | 0.028 | 0.824 | 0.162 |
| ff_hot | 12.33 | 14.07 | 18.31 | 16.38 | 2.258 | 2.305 | 3.21 | 3.38 | 6.026 | 3.694 | 2.885 | 0.430 |
| sf_hot | 12.21 | 12.78 | 15.70 | 16.26 | 1.918 | 2.078 | 3.07 | 2.88 | 0.049 | 0.031 | 0.807 | 0.266 |
| fs_hot | 12.12 | 13.38 | 15.72 | 16.31 | 1.906 | 2.181 | -1.03 | 3.26 | 12.093 | 8.031 | 3.574 | 0.253 |

The start-up bench was not run at the cold corners of tag_1ua or at sf -20 C of tag_2ua. The
power bench's switching figure goes negative at fs 85 C, because the standard split takes every
charge pushed into the stage capacitors as drawn from VIN, and with the switch part of it comes
from the other phase. The input power is lower than drawn at tt and sf 85 C only because VOUT is
lower (the pump delivers less), not because of a saving: the efficiency is lower at every corner.

Swing at the cold corners (driver bench, 2000 periods), worst rail gap of any driver stage in % of
VIN:

| chip | ss_cold 50 % | ss_cold 40 % | fs_cold 50 % | fs_cold 40 % | sf_cold 50 % | sf_cold 40 % |
|---|---|---|---|---|---|---|
| tag_2ua | 100.0 | 100.1 | 100.0 | 100.0 | 100.0 | 100.0 |
| tag_1ua | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |

At -20 C the tap line does not finish its edges within a half period, so the heads never enable a
final device and the drivers stop. Every stage misses the 2 % limit by far.

## Verdict

Charge sharing does not pay for itself here. At the corner of least efficiency (sf 85 C on both
chips as drawn), the switch hands at most 0.39 uW (tag_2ua) and 0.27 uW (tag_1ua) from one phase
to the other, while the generator alone draws 0.74 uW and 0.81 uW. The efficiency falls from
13.29 % to 13.05 % (tag_2ua) and from 12.78 % to 12.21 % (tag_1ua), and at fs 85 C tag_2ua falls
to 6.22 % because its VOUT collapses to 0.80 V. The hand estimate gave the same answer before the
runs: at 0.6 V the phase nodes' own capacitance holds at most 0.78 uW (tag_2ua) and 0.40 uW
(tag_1ua) to recycle, and the logic that times a safe window costs about as much or more. The
design also fails the swing rule at all three cold corners, where its tap line is too slow.

## What failed or was not run

- No results table: the full run stopped at the start-up bench of tag_2ua at fs -20 C (see Runs),
  and the start-up bench was not run at the cold corners of tag_1ua or at sf -20 C of tag_2ua.
- The swing rule fails at ss, fs and sf -20 C, at both duties, on both chips.
- The timing rule was checked with the final settings only at sf and fs 85 C on tag_2ua, from
  short probe runs; the harness's benches dump no waveforms.
- A self-timed version, in which latched heads wait for the four final gates to be sensed off,
  was tried in probes (`build/driver_power/share_probe/trials_share_handshake.py.txt`). Its
  handshake took longer than a half period at tt 27 C, so it was not run through the harness.
- The harness lacks a waveform dump of chosen nodes for a timing check, a way to finish the
  remaining runs after one run fails, and a split that tells charge from the other phase apart
  from charge from VIN. Its swing bench checks only `pump.stages`, so the tap line and the switch
  gates are not checked for swing.
