* Leakage from VOUT to VSS, VIN and CLK of 1, 0.5 and 0.25 nA at 1.6 V with VIN and CLK at 0 V
.subckt leakage_paths VIN CLK VOUT VSS
Rground VOUT VSS 1.6G
Rsupply VOUT VIN 3.2G
Rclock VOUT CLK 6.4G
.ends
