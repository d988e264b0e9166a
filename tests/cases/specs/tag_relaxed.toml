# Test case: a 2 uA spec against the relaxed table, with narrow search ranges
chip = "tag_relaxed"
limits = "tests/cases/specs/pump_relaxed.limits.toml"

# Shortfall each modelled figure keeps from its limit
margin = "10 %"

[operating]
vin = "0.6 V"
fclk = "10 MHz"
load = "2 uA"
c_out = "10 pF"

# Every row of the locked table, in its own unit
[limit]
vout = {min = "1.6 V"}
efficiency = {min = "5 %"}
startup = {max = "100 us"}
ripple = {max = "40 mV"}
vout_mc = {min = "1.6 V"}
efficiency_mc = {min = "5 %"}
startup_mc = {max = "100 us"}
ripple_mc = {max = "40 mV"}
area = {max = "100000 um2"}
vin_min = {max = "0.45 V", stretch = true}
leakage = {max = "1 nA", stretch = true}

# Diode devices the search may take, with their widths and tabulated lengths
[devices.nfet_01v8_lvt]
w = ["10 um", "60 um"]
l = ["0.5 um"]

[search]
stages = [12, 13]
c_stage = ["1 pF", "6 pF"]
driver_nfet_w = ["10 um", "1500 um"]
driver_pfet_w = ["10 um", "1000 um"]
