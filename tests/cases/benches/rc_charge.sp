* First-order charge from VIN, time constant rc_r times rc_c
.subckt rc_charge VIN CLK VOUT VSS
Rcharge VIN VOUT {rc_r}
Ccharge VOUT VSS {rc_c}
.ends
