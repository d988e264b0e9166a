* Output held at fixed_v, with nothing drawn from VIN or CLK
.subckt fixed_output VIN CLK VOUT VSS
Vfixed VOUT VSS {fixed_v}
.ends
