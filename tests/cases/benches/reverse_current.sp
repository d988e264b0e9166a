* Current of 0.5 nA pushed out of VOUT into the hold source
.subckt reverse_current VIN CLK VOUT VSS
Ipush VSS VOUT 0.5n
Rsupply VIN VSS 1k
.ends
