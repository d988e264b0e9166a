# Two corners of a sizing, written by hand for tests/test_pick_schematic.py

[corner."tt_room/typical"]
vout_v = 3.4
efficiency_pct = 13.0
ripple_mv = 11.0
t90_us = 60.0

[corner."tt_room/low"]
vout_v = 3.2
efficiency_pct = 12.5
ripple_mv = 12.0
t90_us = 61.0

[corner."fs_cold/typical"]
vout_v = 1.8
efficiency_pct = 7.0
ripple_mv = 14.0
t90_us = 70.0
