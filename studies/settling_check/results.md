# Start-up settling check on a first-order output

The startup bench compares the means of VOUT over 130 to 140 us and 140 to 150 us and fails a run whose two means differ by more than 0.2 %. This study asks which pumps that check accepts. `settling.py` takes a first-order output, 1 - exp(-t/tau), and compares the means of its last two 10 us windows as the bench will. It is a calculation and runs no simulator.

You can repeat it from the project's root:

```
python3 studies/settling_check/settling.py
```

| figure | value |
|---|---|
| true t90 at tau = 35 us | 80.6 us |
| step between 130-140 us and 140-150 us at tau = 35 us | 0.535 % |
| largest tau passing 0.2 % in a 150 us run | 26.7 us (t90 61.4 us) |
| largest tau passing 0.2 % in a 200 us run | 39.1 us (t90 89.9 us) |
| largest tau passing 0.2 % in a 250 us run | 52.5 us (t90 121.0 us) |
| step at the t90 limit (tau = 43.43 us), 150 us run | 0.955 % |
| slowest pump passing both the check and the t90 row, 250 us run | tau = 44.1 us (true t90 101.5 us) |
| t90 read at tau = 45 us, 150, 200 and 250 us runs | 89.8, 98.6 and 101.9 us (true 103.6 us) |
| CPU time of 250 us against 150 us | 1.67 times |

Verdict: the check as written rejects good pumps. With the 0.2 % check, a 150 us run rejects every pump slower than tau = 26.7 us, so the t90 row is in effect 61 us and not 100 us. The plan's reading of 98.6 us for a 45 us pump is that of a 200 us run. A 150 us run reads 89.8 us.
