* Resistor divider from VIN and a resistor that loads the clock
.subckt resistor_network VIN CLK VOUT VSS
Rseries VIN VOUT 10k
Rshunt VOUT VSS 40k
Rclock CLK VSS 25k
.ends
