* Dickson pump no-load rating bench body

* Drive VIN from the operating point and CLK as in the start-up bench, with no load
Vvin VIN 0 {vdd}
Vclk CLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk - 1n} {1/fclk})

* Tighten reltol to 1e-4. The output moves by microvolts per 100 periods in the
* cold, and at the default of 1e-3 its drift changed sign from solver noise alone.
.options num_threads=1 reltol=1e-4
.csparam fclk_bench={fclk}
.save v(vout) v(top)

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
let period = 1/fclk_bench
let window = 100*period
let stop = 5500*period
let late = stop - window
let early = stop - 2*window
tran 50n $&stop

* Average the output over the last two windows, and take the top node's peaks
meas tran vout_early_v avg v(vout) from=$&early to=$&late
meas tran vout_end_v avg v(vout) from=$&late to=$&stop
meas tran top_start_peak_v max v(top) from=0 to=$&window
meas tran top_end_peak_v max v(top) from=$&late to=$&stop

* Average again about the first window's mean, since meas keeps only seven
* digits, a microvolt at the output, and the fall in the cold is a few of them
let vout_offset = v(vout) - vout_early_v
meas tran offset_early_v avg vout_offset from=$&early to=$&late
meas tran offset_end_v avg vout_offset from=$&late to=$&stop

* Take the fall over the last window, or from the start where that is larger.
* An output settled well under its start reads only solver noise, tens of
* microvolts either way, over the last window.
let vout_start_v = v(vout)[0]
let late_fall_mv = 1000*(offset_early_v - offset_end_v)
let start_fall_mv = 1000*(vout_start_v - vout_early_v - offset_end_v)
let fall_mv = larger(late_fall_mv, start_fall_mv)
print vout_start_v late_fall_mv start_fall_mv
print fall_mv
.endc
