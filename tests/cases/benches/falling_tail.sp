* Output rising to 2.5 V in 10 us, then falling to 2 V with a 40 us time constant
.subckt falling_tail VIN CLK VOUT VSS
Bfall VOUT VSS v = time < 10u ? 0.25*time/1u : 2 + 0.5*exp(-(time - 10u)/40u)
Rsupply VIN VSS 1k
.ends
