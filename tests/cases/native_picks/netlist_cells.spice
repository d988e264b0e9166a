* The cells of bench startup
* dickson_fixture4
.subckt dickson_fixture4 VIN CLK VOUT VSS
XD0 VIN VIN n1 VIN sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XD3 n3 n3 n4 VSS sky130_fd_pr__nfet_03v3_nvt l=0.6 w=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1_1 n1 PHI1 sky130_fd_pr__cap_mim_m3_1 w=25.72 l=25.72 mf=1 m=1
.ends
