* Stand-in with a resistor value that is not a number
.subckt garbled VIN CLK VOUT VSS
Rbroken VIN VOUT ten
Cstore VOUT VSS 1n
.ends
