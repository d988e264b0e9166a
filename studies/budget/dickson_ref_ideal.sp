* dickson_ref start-up with ideal phases, extracted netlist

* ngspice reads PDK_ROOT from the environment and stops if it is unset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/dickson_ref.spice
.temp 27

* Ideal phases: 0.6 V, 10 MHz, 1 ns edges, 1 ns gap between phases
vin vin 0 0.6
vphi1 phi1 0 pulse(0 0.6 0 1n 1n 48n 100n)
vphi2 phi2 0 pulse(0 0.6 50n 1n 1n 48n 100n)

* 2 uA load that falls linearly to zero below 0.1 V
bload vout 0 i = 2u * min(1, max(0, v(vout) / 0.1))

xdut vin vout phi1 phi2 0 dickson_ref

.control
set num_threads=1
tran 50n 150u
meas tran vout_v avg v(vout) from=140u to=150u
meas tran ripple_v pp v(vout) from=148u to=150u
meas tran iin_avg avg i(vin) from=140u to=150u
rusage cputime
.endc
.end
