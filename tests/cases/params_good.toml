# Sizes of the drawn pump cells
# The layout generators and the schematic writer both read this file.

[pump_diode]
w = 10.0       # um
l = 0.5        # um

[pump_cap]
c_pf = 1.0

[dickson_ref]
stages = 8
c_stage_pf = 1.0
c_out_pf = 10.0
diode_w = 10.0  # um
diode_l = 0.5   # um
