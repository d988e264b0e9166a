# Taper and stage count of the phase chains

Each phase (PHI1, PHI2) is driven by a chain of lvt inverters that `latvolt/pump.py` tapers from
the sizing's final stage back toward CLK. The drawn chains taper by 3 and have as many inverters
as keep the first nfet at 2 um or wider (five on tag_2ua, four on tag_1ua). The pre-drivers' own
gate and drain charge is switched every cycle, so a steeper taper or fewer inverters would cut
the drivers' switching power. These trials change only the `taper` and `stages` keys of the
sizing's `[drivers]` table. The final stage, the final pfet's 1.25 scale and the clkb inverter
(four times the first stage) stay as drawn.

A trial is kept only if every driver stage comes within 2 % of VIN of each rail at ss, fs and
sf -20 C at 50 % and 40 % duty, and VOUT is 1.6 V or more at every corner. Among those, the
trial with the least input power summed over the seven corners is the pick.

## Running the trials

The trials are in `studies/driver_power/trials_taper.py`, and the runs go to
`build/driver_power/taper/`. To run a trial at the seven corners with the driver bench, use:

```
cd /work/main
PYTHONPATH=. build/venv/bin/python studies/driver_power/run.py --trial taper_t4 --trial taper_t25 --tag taper --jobs 2 --reuse
```

This writes `studies/driver_power/results/<trial>_<chip>.csv`. The drawn drivers are the
baseline in `studies/driver_power/results/drawn_<chip>.csv`, which were not run again.

These runs were made, in this order. Runs 1, 2 and 4 were stopped by hand once their answer was
clear, so part of their queue was never run.

| run | command (after `studies/driver_power/run.py`, all with `--tag taper --jobs 2`) | what finished |
|---|---|---|
| 1 | `--trial taper_t10_s3 --trial taper_t6 --corner ss_cold --corner fs_cold --corner sf_cold --swing-periods 600` | driver bench of taper_t10_s3 at the three cold corners on both chips; taper_t6 on tag_2ua at ss and fs -20 C, and the 50 % half of sf -20 C |
| 2 | `--trial taper_t4 --trial taper_t3_s6 --chip tag_2ua --corner ss_cold --corner fs_cold --corner sf_cold` | driver bench of taper_t4 on tag_2ua at ss and fs -20 C |
| 3 | `--trial taper_t4 --trial taper_t25 --reuse` | the rest of both trials' driver benches at the cold corners |
| 4 | `--trial taper_t4 --trial taper_t25 --trial taper_t2 --reuse` | driver bench of taper_t2 on tag_2ua at the cold corners and on tag_1ua at ss -20 C |
| 5 | `--trial taper_t4 --trial taper_t25 --reuse` | power and start-up benches of both trials, and the results files |

## Stage widths

Widths are nfet/pfet in um, first inverter first, as `pump.build` draws them from each trial's
sizing. The total counts both chains and the clkb inverter.

| trial | chip | inverters a chain | chain widths | clkb | total |
|---|---|---|---|---|---|
| drawn | tag_2ua | 5 | 2.377/0.885, 7.131/2.655, 21.392/7.964, 64.177/23.893, 192.532/89.597 | 9.508/3.54 | 838.3 |
| taper_t2 | tag_2ua | 7 | 3.008/1.12, 6.017/2.24, 12.033/4.48, 24.067/8.96, 48.133/17.919, 96.266/35.839, 192.532/89.597 | 12.032/4.48 | 1100.9 |
| taper_t25 | tag_2ua | 5 | 4.929/1.835, 12.322/4.587, 30.805/11.468, 77.013/28.671, 192.532/89.597 | 19.716/7.34 | 934.6 |
| taper_t4 | tag_2ua | 4 | 3.008/1.12, 12.033/4.48, 48.133/17.919, 192.532/89.597 | 12.032/4.48 | 754.2 |
| taper_t6 | tag_2ua | 3 | 5.348/1.991, 32.089/11.946, 192.532/89.597 | 21.392/7.964 | 696.4 |
| taper_t10_s3 | tag_2ua | 3 | 1.925/0.717, 19.253/7.168, 192.532/89.597 | 7.7/2.868 | 633.0 |
| drawn | tag_1ua | 4 | 3.712/1.382, 11.135/4.145, 33.405/12.436, 100.215/46.636 | 14.848/5.528 | 446.5 |
| taper_t2 | tag_1ua | 6 | 3.132/1.166, 6.263/2.332, 12.527/4.664, 25.054/9.327, 50.108/18.654, 100.215/46.636 | 12.528/4.664 | 577.3 |
| taper_t25 | tag_1ua | 5 | 2.566/0.955, 6.414/2.388, 16.034/5.969, 40.086/14.924, 100.215/46.636 | 10.264/3.82 | 486.5 |
| taper_t4 | tag_1ua | 3 | 6.263/2.332, 25.054/9.327, 100.215/46.636 | 25.052/9.328 | 414.0 |
| taper_t6 | tag_1ua | 3 | 2.784/1.036, 16.703/6.218, 100.215/46.636 | 11.136/4.144 | 362.5 |
| taper_t10_s3 | tag_1ua | 3 | 1.002/0.42, 10.021/3.731, 100.215/46.636 | 4.008/1.68 | 329.7 |

## Swing at the cold corners

Each cell gives the worst rail gap in % of VIN and its stage, then the worst gap among the
pre-drivers (every stage but PHI1 and PHI2). A pre-driver gap of 0.00 means no pre-driver left
its rails at all. The drawn figures are from the runs behind
`studies/driver_power/results/drawn_<chip>.csv` (`studies/driver_power/run.py --trial drawn
--tag check --jobs 2 --reuse`, as its first line records). The taper_t6 and taper_t10_s3 rows come from
run 1 at 600 periods, and the others from 2000 periods (runs 2 to 4).

| trial | chip | corner | 50 %, worst | 50 %, pre-drivers | 40 %, worst | 40 %, pre-drivers |
|---|---|---|---|---|---|---|
| drawn | tag_2ua | ss -20 C | 1.18 phi1 | 0.00 | 1.47 phi2 | 0.00 |
| drawn | tag_2ua | fs -20 C | 1.98 phi1 | 0.00 | 6.06 phi2_1 | 6.06 phi2_1 |
| drawn | tag_2ua | sf -20 C | 4.68 phi1 | 0.00 | 11.27 phi1 | 0.00 |
| taper_t2 | tag_2ua | ss -20 C | 0.46 phi1 | 0.00 | 0.38 phi2 | 0.00 |
| taper_t2 | tag_2ua | fs -20 C | 0.69 phi1 | 0.00 | 0.42 phi2 | 0.00 |
| taper_t2 | tag_2ua | sf -20 C | 2.99 phi1 | 0.00 | 6.38 phi1 | 0.00 |
| taper_t25 | tag_2ua | ss -20 C | 0.64 phi1 | 0.00 | 0.62 phi2 | 0.00 |
| taper_t25 | tag_2ua | fs -20 C | 0.97 phi1 | 0.00 | 0.74 phi2 | 0.00 |
| taper_t25 | tag_2ua | sf -20 C | 2.88 phi1 | 0.00 | 5.54 phi1 | 0.00 |
| taper_t4 | tag_2ua | ss -20 C | 3.46 phi1 | 0.11 phi1_2 | 91.83 phi1 | 17.77 phi1_3 |
| taper_t4 | tag_2ua | fs -20 C | 2.93 phi1_1 | 2.93 phi1_1 | 21.24 phi1_3 | 21.24 phi1_3 |
| taper_t4 | tag_2ua | sf -20 C | 3.89 phi1 | 0.00 | 7.55 phi1 | 3.12 phi2_3 |
| taper_t6 | tag_2ua | ss -20 C | 32.95 phi1 | 2.77 phi2_2 | 95.82 phi2 | 11.23 phi2_2 |
| taper_t6 | tag_2ua | fs -20 C | 16.82 phi1 | 15.29 phi2_1 | 57.70 phi2 | 27.03 phi2_1 |
| taper_t6 | tag_2ua | sf -20 C | 8.78 phi1 | 0.00 | not run | not run |
| taper_t10_s3 | tag_2ua | ss -20 C | 99.82 phi2 | 79.76 phi2_2 | 99.72 phi2 | 95.27 phi2_2 |
| taper_t10_s3 | tag_2ua | fs -20 C | 99.63 phi2 | 46.10 phi2_1 | 98.99 phi2 | 71.55 phi2_2 |
| taper_t10_s3 | tag_2ua | sf -20 C | 97.54 phi2 | 13.53 phi2_2 | 99.34 phi1 | 43.57 phi1_2 |
| drawn | tag_1ua | ss -20 C | 1.44 phi1 | 0.00 | 2.82 phi1 | 0.00 |
| drawn | tag_1ua | fs -20 C | 0.97 phi1 | 0.00 | 0.63 phi1 | 0.00 |
| drawn | tag_1ua | sf -20 C | 2.70 phi1 | 0.00 | 4.93 phi1 | 0.00 |
| taper_t2 | tag_1ua | ss -20 C | 0.87 phi1 | 0.00 | 1.69 phi1 | 0.00 |
| taper_t25 | tag_1ua | ss -20 C | 0.77 phi1 | 0.00 | 0.83 phi2 | 0.00 |
| taper_t25 | tag_1ua | fs -20 C | 1.34 phi1 | 0.00 | 1.40 phi2 | 0.07 phi2_1 |
| taper_t25 | tag_1ua | sf -20 C | 2.74 phi1 | 0.00 | 5.47 phi1 | 0.00 |
| taper_t4 | tag_1ua | ss -20 C | 2.14 phi1 | 0.00 | 5.13 phi2 | 0.00 |
| taper_t4 | tag_1ua | fs -20 C | 2.27 phi1 | 0.00 | 4.28 phi2_1 | 4.28 phi2_1 |
| taper_t4 | tag_1ua | sf -20 C | 3.77 phi1 | 0.00 | 8.63 phi1 | 0.00 |
| taper_t10_s3 | tag_1ua | ss -20 C | 99.99 phi2 | 98.90 phi2_2 | 99.98 phi2 | 99.79 phi2_2 |
| taper_t10_s3 | tag_1ua | fs -20 C | 99.97 phi2 | 88.51 phi2_2 | 99.98 phi2 | 94.79 phi2_2 |
| taper_t10_s3 | tag_1ua | sf -20 C | 93.51 phi2 | 8.79 phi2_1 | 99.36 phi1 | 33.19 phi1_2 |

Steeper tapers fail badly. At a taper of 6 the tag_2ua PHI1 stays 33 % of VIN from a rail at ss
-20 C even at 50 % duty, and at 10 both chips' chains stop switching at every cold corner. These
are 600-period screens, which overstate the settled gaps, but by far too much to pass at 2000
periods. A taper of 4 still stalls the tag_2ua PHI1 chain at ss -20 C and 40 % duty (92 %), as
the note in `latvolt/pump.py` recorded for the old 20-stage chain. At fs -20 C and 40 % duty
its pre-drivers miss a rail by 4.28 % (tag_1ua) and 21.24 % (tag_2ua).

Going the other way helps. A taper of 2.5 clears every pre-driver at every cold corner on both
chips, and it removes the drawn tag_2ua's worst pre-driver gap (6.06 % on phi2_1 at fs -20 C
and 40 % duty). The gap left at sf -20 C sits on PHI1 itself. At a taper of 2.5 the tag_2ua
PHI1 rise takes 26 ns there against 12 ns for the fall, so the gap is the final pfet (slow in the
sf section) pulling up the three stage capacitors of PHI1 in the 40 ns that PHI1 is high. It
stays between 5.5 and 6.4 % at tapers of 2 and 2.5 on tag_2ua, and at 5.47 % against the drawn
4.93 % on tag_1ua. No taper or stage count reaches it, because PHI1 follows CLK whatever the
count, so PHI1 always gets the short high time at 40 % duty.

## Power and efficiency of the full trials

The figures below are from run 5 and from the drawn baseline, each read from its results file
in `studies/driver_power/results/`. Input is the start-up bench's `input_uw` (VIN and CLK
together), and switching and leakage are the drivers' share from the power bench.

| trial | chip | input, sum of seven corners (uW) | against drawn | worst efficiency | least VOUT (V) | switching at tt 27 C (uW) | switching at fs 85 C (uW) |
|---|---|---|---|---|---|---|---|
| drawn | tag_2ua | 147.62 | +0.00 | 13.29 % at sf 85 C | 1.695 | 5.54 | 6.00 |
| taper_t25 | tag_2ua | 154.65 | +7.03 | 13.02 % at sf 85 C | 1.750 | 6.17 | 6.74 |
| taper_t4 | tag_2ua | 141.00 | -6.62 | 13.60 % at sf 85 C | 1.710 | 4.90 | 5.68 |
| drawn | tag_1ua | 77.60 | +0.00 | 12.78 % at sf 85 C | 1.769 | 2.91 | 3.26 |
| taper_t25 | tag_1ua | 80.52 | +2.92 | 12.49 % at sf 85 C | 1.732 | 3.24 | 3.49 |
| taper_t4 | tag_1ua | 73.82 | -3.79 | 12.94 % at sf 85 C | 1.676 | 2.57 | 2.85 |

VOUT stays at 1.676 V or more and the efficiency at 12.49 % or more at every corner of every full
trial, so the swing rule alone decides. Note that a steeper taper also cuts the drivers' leakage
at the hot corners, because the pre-drivers' pfets leak in proportion to their width. At fs
85 C the taper of 4 saves 1.80 uW on tag_2ua, of which 1.45 uW is leakage and 0.32 uW switching.

Against the taper of 4 the drawn taper of 3 switches 1.13 times as much at tt 27 C on both chips
(5.54 against 4.90 uW, 2.91 against 2.57 uW), and leaks 1.11 times as much at fs 85 C (14.19
against 12.73 uW, 8.03 against 7.25 uW).

### tag_2ua

| trial | corner | VOUT (V) | efficiency (%) | input (uW) | switching (uW) | leakage (uW) |
|---|---|---|---|---|---|---|
| drawn | ss -20 C | 1.827 | 28.78 | 12.70 | 4.77 | 0.000 |
| drawn | fs -20 C | 1.695 | 25.37 | 13.37 | 5.31 | 0.148 |
| drawn | sf -20 C | 2.045 | 29.13 | 14.04 | 4.73 | 0.000 |
| drawn | tt 27 C | 2.226 | 29.42 | 15.14 | 5.54 | 0.043 |
| drawn | ff 85 C | 2.299 | 14.78 | 31.12 | 6.55 | 6.403 |
| drawn | sf 85 C | 2.075 | 13.29 | 31.24 | 5.53 | 0.049 |
| drawn | fs 85 C | 2.171 | 14.46 | 30.03 | 6.00 | 14.185 |
| taper_t25 | ss -20 C | 1.865 | 27.91 | 13.36 | 5.34 | 0.000 |
| taper_t25 | fs -20 C | 1.750 | 24.68 | 14.19 | 6.08 | 0.162 |
| taper_t25 | sf -20 C | 2.110 | 28.63 | 14.74 | 5.26 | 0.000 |
| taper_t25 | tt 27 C | 2.225 | 28.15 | 15.81 | 6.17 | 0.048 |
| taper_t25 | ff 85 C | 2.301 | 14.19 | 32.42 | 7.20 | 7.078 |
| taper_t25 | sf 85 C | 2.079 | 13.02 | 31.93 | 6.19 | 0.055 |
| taper_t25 | fs 85 C | 2.174 | 13.50 | 32.20 | 6.74 | 15.656 |
| taper_t4 | ss -20 C | 1.769 | 29.41 | 12.03 | 4.12 | 0.000 |
| taper_t4 | fs -20 C | 1.710 | 26.77 | 12.78 | 4.74 | 0.126 |
| taper_t4 | sf -20 C | 2.060 | 30.54 | 13.49 | 4.14 | 0.000 |
| taper_t4 | tt 27 C | 2.219 | 30.63 | 14.49 | 4.90 | 0.037 |
| taper_t4 | ff 85 C | 2.296 | 15.57 | 29.48 | 5.79 | 5.718 |
| taper_t4 | sf 85 C | 2.075 | 13.60 | 30.51 | 4.82 | 0.043 |
| taper_t4 | fs 85 C | 2.171 | 15.38 | 28.23 | 5.68 | 12.734 |

### tag_1ua

| trial | corner | VOUT (V) | efficiency (%) | input (uW) | switching (uW) | leakage (uW) |
|---|---|---|---|---|---|---|
| drawn | ss -20 C | 1.863 | 28.50 | 6.54 | 2.52 | 0.000 |
| drawn | fs -20 C | 1.769 | 25.20 | 7.02 | 2.88 | 0.095 |
| drawn | sf -20 C | 2.119 | 28.97 | 7.31 | 2.51 | 0.000 |
| drawn | tt 27 C | 2.233 | 28.71 | 7.78 | 2.91 | 0.028 |
| drawn | ff 85 C | 2.305 | 14.07 | 16.38 | 3.38 | 3.694 |
| drawn | sf 85 C | 2.078 | 12.78 | 16.26 | 2.88 | 0.031 |
| drawn | fs 85 C | 2.181 | 13.38 | 16.31 | 3.26 | 8.031 |
| taper_t25 | ss -20 C | 1.869 | 27.42 | 6.82 | 2.79 | 0.000 |
| taper_t25 | fs -20 C | 1.732 | 24.09 | 7.19 | 3.12 | 0.107 |
| taper_t25 | sf -20 C | 2.120 | 28.01 | 7.57 | 2.76 | 0.000 |
| taper_t25 | tt 27 C | 2.236 | 27.59 | 8.11 | 3.24 | 0.031 |
| taper_t25 | ff 85 C | 2.307 | 13.50 | 17.09 | 3.79 | 4.009 |
| taper_t25 | sf 85 C | 2.075 | 12.49 | 16.61 | 3.25 | 0.034 |
| taper_t25 | fs 85 C | 2.182 | 12.73 | 17.14 | 3.49 | 8.702 |
| taper_t4 | ss -20 C | 1.790 | 29.02 | 6.17 | 2.18 | 0.000 |
| taper_t4 | fs -20 C | 1.676 | 25.59 | 6.55 | 2.48 | 0.079 |
| taper_t4 | sf -20 C | 2.072 | 29.91 | 6.93 | 2.15 | 0.000 |
| taper_t4 | tt 27 C | 2.233 | 29.94 | 7.46 | 2.57 | 0.023 |
| taper_t4 | ff 85 C | 2.305 | 14.66 | 15.72 | 3.10 | 3.300 |
| taper_t4 | sf 85 C | 2.066 | 12.94 | 15.96 | 2.57 | 0.026 |
| taper_t4 | fs 85 C | 2.178 | 14.49 | 15.03 | 2.85 | 7.249 |

## The pick

No trial meets the swing rule, and neither do the drawn drivers. Every run at sf -20 C and
40 % duty, the drawn drivers' included, leaves PHI1 itself 4.93 % of VIN or more from a rail.
Only the final stage can fix that, so under the rule as written this attempt has no pick for
either chip.

Taken apart from that final-stage gap, the choice per chip is as follows.

| chip | choice | input, seven corners (uW) | why |
|---|---|---|---|
| tag_2ua | taper_t25 | 154.65 (+7.03, +4.8 %) | the least power run with every pre-driver within 2 % at every cold corner and duty (the drawn phi2_1 misses a rail by 6.06 % at fs -20 C and 40 % duty), and every final-stage gap falls below the drawn's |
| tag_1ua | drawn (taper 3, four inverters) | 77.60 | every pre-driver already stays within 2 %; a taper of 2.5 costs 2.92 uW and leaves the sf -20 C gap at 5.47 % (4.93 % drawn) |

The taper of 4 saves 6.62 uW (4.5 %) on tag_2ua and 3.79 uW (4.9 %) on tag_1ua, but it can't
be kept. The tag_2ua PHI1 chain stalls at ss -20 C and 40 % duty, and on both chips the first
inverter of a chain misses a rail by 4.28 % (tag_1ua) to 12.93 % (tag_2ua) at fs -20 C and 40 %
duty. Once the final stage clears sf -20 C (attempt 1), you should run taper_t25 and the drawn
taper again with it, because the pre-driver margin at a taper of 2.5 may then let tag_2ua meet
the whole rule.

## What was not run

- taper_t6 on tag_1ua and at sf -20 C 40 % duty on tag_2ua, stopped once tag_2ua failed.
- taper_t2 on tag_1ua at fs and sf -20 C, and its power and start-up benches on both chips,
  stopped once tag_2ua showed the sf -20 C gap no smaller than at a taper of 2.5.
- Stage counts away from the 2 um rule at a taper of 3. taper_t3_s6 (six inverters, a 0.79 um
  first nfet on tag_2ua) was started in run 2 and stopped before any of its runs finished. Such
  counts change only the first inverter and clkb, a few um of a total near 840 um (tag_2ua) and
  450 um (tag_1ua), so the time went to the tapers of 2 and 2.5 instead.
- Trials with a taper between 3 and 4, which the taper of 4's gaps leave no room for.

## What the harness lacks

- It writes the results files only when every run of the invocation has finished, so a run
  stopped part way leaves finished runs behind with no table. A `--reuse` run picks them up.
- It can't run the driver bench alone, so every screen also runs the power and start-up
  benches at its corners.
- A trial's `stages` applies to both chips, and `--chip` applies to every trial of a run, so a
  count that suits one chip only can't be run beside a trial for the other.
