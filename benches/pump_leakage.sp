* Dickson pump output leakage bench body

* Clock stopped low, VIN at 0 V, VOUT held at 1.6 V
Vvin VIN 0 0
Vclk CLK 0 0
Vhold VOUT 0 1.6

.options num_threads=1

.control
set num_threads=1
op

* Current that the hold source drives into the pump's output
let ileak_na = -1e9*i(vhold)
echo "ileak_na = $&ileak_na"
.endc
