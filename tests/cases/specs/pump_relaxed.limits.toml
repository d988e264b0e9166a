# Test case: the 2 uA pump's table with the efficiency row at 5 % and the area row at
# 100,000 um2, so that the sizing tests have a spec that sizes can meet
# Every row holds after extraction at every corner, at VIN 0.6 V (the corner's vdd),
# a 10 MHz clock, a 2 uA load and the 10 pF output capacitor drawn in the block.
# Rows named *_mc hold in each of 40 mismatch samples at tt_room.

kind = "analog"
kit = "sky130"

# Corners
# tt_room comes first because rows with samples run at the first typical corner.
[[corner]]
name = "tt_room"
process = "tt"
vdd = 0.6
temp = 27
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 0.6
temp = -20
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 0.6
temp = 85
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "ss_room"
process = "ss"
vdd = 0.6
temp = 27
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.6
temp = -20
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.6
temp = 85
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "ff_room"
process = "ff"
vdd = 0.6
temp = 27
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.6
temp = -20
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 0.6
temp = 85
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "sf_room"
process = "sf"
vdd = 0.6
temp = 27
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 0.6
temp = -20
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 0.6
temp = 85
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "fs_room"
process = "fs"
vdd = 0.6
temp = 27
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 0.6
temp = -20
params = {iload = 2e-6, fclk = 10e6}

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 0.6
temp = 85
params = {iload = 2e-6, fclk = 10e6}

# Rows
[[spec]]
name = "vout"
figure = "startup.vout_v"
min = 1.6
unit = "V"
about = "settled output voltage, mean over the last 10 us of the start-up run"

[[spec]]
name = "efficiency"
figure = "startup.efficiency_pct"
min = 5
unit = "%"
about = "load power over all power drawn from VIN and the clock input, drivers included"

[[spec]]
name = "startup"
figure = "startup.t90_us"
max = 100
unit = "us"
about = "from VIN and clock applied until the output first reaches 90 % of its settled value, or of 1.6 V where the settled value is lower"

[[spec]]
name = "ripple"
figure = "startup.ripple_mv"
max = 40
unit = "mV"
about = "output peak to peak over the last 2 us of the run"

[[spec]]
name = "vout_mc"
figure = "startup.vout_v"
min = 1.6
unit = "V"
about = "settled output voltage, mean over the last 10 us of the start-up run"
samples = 40

[[spec]]
name = "efficiency_mc"
figure = "startup.efficiency_pct"
min = 5
unit = "%"
about = "load power over all power drawn from VIN and the clock input, drivers included"
samples = 40

[[spec]]
name = "startup_mc"
figure = "startup.t90_us"
max = 100
unit = "us"
about = "from VIN and clock applied until the output first reaches 90 % of its settled value, or of 1.6 V where the settled value is lower"
samples = 40

[[spec]]
name = "ripple_mc"
figure = "startup.ripple_mv"
max = 40
unit = "mV"
about = "output peak to peak over the last 2 us of the run"
samples = 40

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 100000
unit = "um2"
about = "bounding box of the whole pump, output capacitor included"

[[spec]]
name = "vin_min"
figure = "vinmin.vin_min_v"
max = 0.45
unit = "V"
about = "least VIN at which the output holds 1.0 V at the load"
stretch = true

[[spec]]
name = "leakage"
figure = "leakage.ileak_na"
max = 1
unit = "nA"
about = "current back into the pump from a 1.6 V output, clock stopped and VIN at 0 V"
stretch = true
