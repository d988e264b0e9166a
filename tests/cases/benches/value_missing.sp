* Stand-in with a resistor that has no value
.subckt value_missing VIN CLK VOUT VSS
Rbroken VIN VOUT
Cstore VOUT VSS 1n
.ends
