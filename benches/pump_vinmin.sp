* Dickson pump lowest-VIN bench body

* VIN holds at vdd for 100 us, then ramps down to 0.2 V at 900 us, 0.5 mV/us from 0.6 V
Vvin VIN 0 pwl(0 0 1n {vdd} 100u {vdd} 900u 0.2)

* Clock of VIN amplitude
Vunit unit 0 pulse(0 1 0 1n 1n {0.5/fclk - 1n} {1/fclk})
Bclk CLK 0 v = v(vin)*v(unit)

* Load fades to zero below 0.1 V, so a weak pump is not dragged under ground
Vload VOUT load 0
Bload load 0 i = {iload}*min(1, max(0, v(load)/0.1))

.options num_threads=1

.control
set num_threads=1

* End the run once VOUT is well under 1 V on the ramp
stop when time gt 100u when v(vout) lt 0.9
tran 50n 900u

* VOUT at the start of the ramp, and the first sample under 1 V after it
let ramp = time ge 100u
let start = vecmin(vector(length(time)) + (1 - ramp)*1e12)
let low = (v(vout) lt 1.0)*ramp
let vin_min = 0
if v(vout)[start] lt 1.0
  let vin_min = v(vin)[start]
  echo "vinmin: VOUT is under 1 V when the ramp starts, so VIN at the ramp start is printed"
else
  if vecmax(low) eq 0
    let vin_min = v(vin)[length(time) - 1]
    echo "vinmin: VOUT never falls under 1 V, so VIN at the end of the ramp is printed"
  else
    let index = vecmin(vector(length(time)) + (1 - low)*1e12)
    let before = index - 1
    let share = (1.0 - v(vout)[before])/(v(vout)[index] - v(vout)[before])
    let vin_min = v(vin)[before] + share*(v(vin)[index] - v(vin)[before])
    echo "vinmin: VOUT falls through 1 V on the ramp"
  end
end

let vin_min_v = vin_min
echo "vin_min_v = $&vin_min_v"
.endc
