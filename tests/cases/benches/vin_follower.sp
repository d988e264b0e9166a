* Output of 10 (VIN - 0.35 V) through a 40 us lag, so it falls through 1 V at VIN = 0.45 V
.subckt vin_follower VIN CLK VOUT VSS
Bdrive drive VSS v = 10*(v(VIN) - 0.35)
Rlag drive VOUT 10k
Clag VOUT VSS 4n
.ends
