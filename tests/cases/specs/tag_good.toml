# Test case: the 2 uA chip's spec under another name
chip = "tag_good"
limits = "signoff/pump_2ua.limits.toml"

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
efficiency = {min = "12 %"}
startup = {max = "100 us"}
ripple = {max = "40 mV"}
vout_mc = {min = "1.6 V"}
efficiency_mc = {min = "12 %"}
startup_mc = {max = "100 us"}
ripple_mc = {max = "40 mV"}
area = {max = "60000 um2"}
vin_min = {max = "0.45 V", stretch = true}
leakage = {max = "1 nA", stretch = true}

# Diode devices the search may take, with their widths and tabulated lengths
[devices.nfet_01v8_lvt]
w = ["7 um", "100 um"]
l = ["0.15 um", "0.18 um", "0.25 um", "0.5 um", "1 um", "2 um", "4 um"]

[devices.nfet_03v3_nvt]
w = ["4 um", "100 um"]
l = ["0.5 um", "0.6 um", "0.9 um"]

[search]
stages = [4, 20]
c_stage = ["0.5 pF", "10 pF"]
driver_nfet_w = ["10 um", "2000 um"]
driver_pfet_w = ["10 um", "2000 um"]
