lvt inverter driving its twin at 0.6 V

* ngspice reads PDK_ROOT from the environment and stops if it is unset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

.param vin=0.6
.param wnmos=1 lnmos=0.15 wpmos=2 lpmos=0.35

* diffusion extends 0.29 um beyond the gate
.subckt inv in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wnmos} l={lnmos} ad={0.29*wnmos} as={0.29*wnmos} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpmos} l={lpmos} ad={0.29*wpmos} as={0.29*wpmos} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}
.ends

* shaper, device under test, its twin as load, and the twin's own load
Vdd vdd 0 {vin}
Vstep in 0 pulse(0 {vin} 20n 1n 1n 999n 2u)
X0 in a vdd 0 inv
X1 a b vdd 0 inv
X2 b c vdd 0 inv
X3 c d vdd 0 inv

.meas tran tplh trig v(a) val={vin/2} fall=1 targ v(b) val={vin/2} rise=1
.meas tran tphl trig v(a) val={vin/2} rise=1 targ v(b) val={vin/2} fall=1
.meas tran rise trig v(b) val={0.1*vin} rise=1 targ v(b) val={0.9*vin} rise=1
.meas tran fall trig v(b) val={0.9*vin} fall=1 targ v(b) val={0.1*vin} fall=1

.control
set num_threads=1
tran 0.01n 2u
.endc

.end
