Dickson chain with ideal phases, 8 stages at 0.6 V

* ngspice reads PDK_ROOT from the environment and stops if it is unset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

.param vin=0.6 fclk=10e6 iload=2e-6 cstage=1p cout=10p
.param edge_rise=1n edge_fall=1n dead=0
.param tstop=100u

* phase high time between 50 % crossings, less the dead time
.param period={1/fclk}
.param width={period/2 - dead - (edge_rise + edge_fall)/2}

* diode with its isolated p-well on the node that feeds it, current through vsense
.subckt diode feed next
Vsense feed anode 0
Xdiode anode anode next feed sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Bforward forward 0 v={max(0, i(Vsense))}
Breverse reverse 0 v={max(0, -i(Vsense))}
.ends

.subckt stage feed next phase
Xd feed next diode
Cstage next phase {cstage}
.ends

Vin vin 0 {vin}
Vphi1 phi1 0 pulse(0 {vin} 0 {edge_rise} {edge_fall} {width} {period})
Vphi2 phi2 0 pulse(0 {vin} {period/2} {edge_rise} {edge_fall} {width} {period})

* chain, odd nodes on phi1 and even nodes on phi2
X1 vin n1 phi1 stage
X2 n1 n2 phi2 stage
X3 n2 n3 phi1 stage
X4 n3 n4 phi2 stage
X5 n4 n5 phi1 stage
X6 n5 n6 phi2 stage
X7 n6 n7 phi1 stage
X8 n7 n8 phi2 stage
X9 n8 vout diode
Cout vout 0 {cout}

* load fades to zero below 0.1 V so a weak chain is not dragged under ground
Bload vout 0 i={iload*min(1, max(0, v(vout)/0.1))}

.meas tran vout_early avg v(vout) from={tstop-20u} to={tstop-10u}
.meas tran vout avg v(vout) from={tstop-10u} to={tstop}
.meas tran ripple pp v(vout) from={tstop-2u} to={tstop}
.meas tran ivin avg i(vin) from={tstop-10u} to={tstop}
.meas tran pphi1 avg par('-v(phi1)*i(vphi1)') from={tstop-10u} to={tstop}
.meas tran pphi2 avg par('-v(phi2)*i(vphi2)') from={tstop-10u} to={tstop}

* charge per diode over the last ten periods, forward and backward
.meas tran qfwd1 integ v(x1.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev1 integ v(x1.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd2 integ v(x2.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev2 integ v(x2.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd3 integ v(x3.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev3 integ v(x3.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd4 integ v(x4.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev4 integ v(x4.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd5 integ v(x5.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev5 integ v(x5.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd6 integ v(x6.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev6 integ v(x6.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd7 integ v(x7.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev7 integ v(x7.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd8 integ v(x8.xd.forward) from={tstop-10*period} to={tstop}
.meas tran qrev8 integ v(x8.xd.reverse) from={tstop-10*period} to={tstop}
.meas tran qfwd9 integ v(x9.forward) from={tstop-10*period} to={tstop}
.meas tran qrev9 integ v(x9.reverse) from={tstop-10*period} to={tstop}

.tran 1n {tstop}

.control
set num_threads=1
save @m.x1.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x2.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x3.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x4.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x5.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x6.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x7.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x8.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x9.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
save all
run

* signed channel current, since [id] is reported as a magnitude
let tend = time[length(time) - 1]
let tbeg = tend - 1u
let back1 = @m.x1.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(vin) lt v(n1))
meas tran qback1 integ back1 from=$&tbeg to=$&tend
let back2 = @m.x2.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n1) lt v(n2))
meas tran qback2 integ back2 from=$&tbeg to=$&tend
let back3 = @m.x3.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n2) lt v(n3))
meas tran qback3 integ back3 from=$&tbeg to=$&tend
let back4 = @m.x4.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n3) lt v(n4))
meas tran qback4 integ back4 from=$&tbeg to=$&tend
let back5 = @m.x5.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n4) lt v(n5))
meas tran qback5 integ back5 from=$&tbeg to=$&tend
let back6 = @m.x6.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n5) lt v(n6))
meas tran qback6 integ back6 from=$&tbeg to=$&tend
let back7 = @m.x7.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n6) lt v(n7))
meas tran qback7 integ back7 from=$&tbeg to=$&tend
let back8 = @m.x8.xd.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n7) lt v(n8))
meas tran qback8 integ back8 from=$&tbeg to=$&tend
let back9 = @m.x9.xdiode.msky130_fd_pr__nfet_01v8_lvt[id] * (v(n8) lt v(vout))
meas tran qback9 integ back9 from=$&tbeg to=$&tend
.endc

.end
