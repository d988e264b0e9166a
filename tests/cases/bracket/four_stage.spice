* four-stage pump with an output clamp
.subckt dickson_tag_four VIN CLK VOUT VSS
XNB clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XPB clkb CLK VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XN1 PHI1 clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
XP1 PHI1 clkb VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2
XN2 PHI2 CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4
XP2 PHI2 CLK VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2
XD0 VIN VIN n1 VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=20 nf=1
XD1 n1 n1 n2 VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=20 nf=1
XD2 n2 n2 n3 VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=20 nf=1
XD3 n3 n3 n4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1
XD4 n4 n4 VOUT VSS sky130_fd_pr__nfet_01v8_lvt
+ L=0.5 W=20 nf=1
XC1 n1 PHI1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2 n2 PHI2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC3 n3 PHI1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC4 n4 PHI2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XK1 VOUT VOUT k1 VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=5 nf=1
XK2 k1 k1 VSS VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=5 nf=1
.ends
.end
