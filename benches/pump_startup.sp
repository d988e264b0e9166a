* Dickson pump start-up bench body

* VIN steps to vdd at t = 0 with the clock already running
Vvin VIN 0 pwl(0 0 1n {vdd})
Vclk CLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk - 1n} {1/fclk})

* Load fades to zero below 0.1 V, so a weak pump is not dragged under ground
Vload VOUT load 0
Bload load 0 i = {iload}*min(1, max(0, v(load)/0.1))

.options num_threads=1

.control
set num_threads=1
tran 50n 150u

* Window means, ripple and powers
meas tran m1_v avg v(vout) from=120u to=130u
meas tran m2_v avg v(vout) from=130u to=140u
meas tran m3_v avg v(vout) from=140u to=150u
meas tran ripple_v pp v(vout) from=148u to=150u
let load_power = v(vout)*i(vload)
let input_power = -v(vin)*i(vvin) - v(clk)*i(vclk)
meas tran load_w avg load_power from=140u to=150u
meas tran input_w avg input_power from=140u to=150u

* Settled value from the three windows
let settled = 0
let step1 = m2_v - m1_v
let step2 = m3_v - m2_v
if abs(m3_v - m1_v) lt 0.001*abs(m3_v)
  let settled = m3_v
  echo "settling: the windows agree within 0.1 %"
else
  if (step1 eq 0) or (step1*step2 lt 0)
    echo "settling: refused, the steps change sign or the first is zero"
  else
    let ratio = step2/step1
    if ratio ge 0.9
      echo "settling: refused, the step ratio is not under 0.9"
    else
      let limit = m3_v + step2*ratio/(1 - ratio)
      if abs(limit - m3_v) gt 0.05*abs(m3_v)
        echo "settling: refused, the limit lies more than 5 % beyond m3"
      else
        let settled = limit
        echo "settling: geometric limit of the window steps"
      end
    end
  end
end

* First time VOUT reaches 90 % of the settled value, or of 1.6 V where that is higher
let t90 = 150u
let t90_settled = 150u
if settled gt 0
  foreach floor 1.6 0
    let target = 0.9*settled
    if settled lt $floor
      let target = 0.9*$floor
    end
    let crossing = 150u
    let reached = v(vout) ge target
    if vecmax(reached) gt 0
      let index = vecmin(vector(length(time)) + (1 - reached)*1e12)
      let crossing = time[0]
      if index gt 0
        let before = index - 1
        let share = (target - v(vout)[before])/(v(vout)[index] - v(vout)[before])
        let crossing = time[before] + share*(time[index] - time[before])
      end
    end
    if $floor gt 0
      let t90 = crossing
    else
      let t90_settled = crossing
    end
  end
end

* Efficiency over the power that VIN and CLK deliver
let efficiency = 0
if input_w gt 0
  let efficiency = 100*load_w/input_w
end

* Figures
let vout_v = m3_v
let ripple_mv = 1000*ripple_v
let settled_v = settled
let t90_us = 1e6*t90
let t90_settled_us = 1e6*t90_settled
let efficiency_pct = efficiency
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"
echo "settled_v = $&settled_v"
echo "t90_us = $&t90_us"
echo "t90_settled_us = $&t90_settled_us"
echo "efficiency_pct = $&efficiency_pct"
.endc
