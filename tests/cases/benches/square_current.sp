* Square-wave current of square_i into a capacitor, biased to VIN through a resistor
.subckt square_current VIN CLK VOUT VSS
Bsquare VSS VOUT i = {square_i}*(2*v(CLK)/{vdd} - 1)
Cstore VOUT VSS 100p
Rbias VIN VOUT 100k
.ends
