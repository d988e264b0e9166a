* Stand-in with the pump's ports: VOUT is 10 pF charged by first_na until
* 530 us (period 5300 at 10 MHz) and by last_na after, and n1 to n5 are
* 1 pF with 1 GOhm to VSS, so .ic can set them and n5 decays with 1 ms
.subckt dickson_tag_2ua VIN CLK VOUT VSS
Cout VOUT VSS 10p
Iout VSS VOUT pwl(0 {first_na*1n} 530u {first_na*1n} 530.000001u {last_na*1n} 1 {last_na*1n})
R1 n1 VSS 1g
C1 n1 VSS 1p
R2 n2 VSS 1g
C2 n2 VSS 1p
R3 n3 VSS 1g
C3 n3 VSS 1p
R4 n4 VSS 1g
C4 n4 VSS 1p
R5 n5 VSS 1g
C5 n5 VSS 1p
.ends
