* Output rising to level1 at 120 us, then level2 and level3 over the settling windows
.subckt window_levels VIN CLK VOUT VSS
Vlevels VOUT VSS pwl(0 0 120u {level1} 130u {level1} 130.000001u {level2}
+ 140u {level2} 140.000001u {level3} 150u {level3})
Rsupply VIN VSS 1k
.ends
