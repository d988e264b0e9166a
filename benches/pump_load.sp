* Dickson pump load-line bench body

* VIN steps to vdd at t = 0 with the clock already running
Vvin VIN 0 pwl(0 0 1n {vdd})
Vclk CLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk - 1n} {1/fclk})

* Load of load_share times iload, fading to zero below 0.1 V
.param load_share=1
Vload VOUT load 0
Bload load 0 i = {iload*load_share}*min(1, max(0, v(load)/0.1))

.options num_threads=1

.control
set num_threads=1
set labels = ( "0x" "0p25x" "0p5x" "1x" "2x" "4x" )
set shares = ( 0 0.25 0.5 1 2 4 )

* One start-up run for each load
foreach point 1 2 3 4 5 6
  set label = "$labels[$point]"
  alterparam load_share = $shares[$point]
  reset
  tran 50n 150u

  * Window means of the last 30 us
  meas tran m1_v avg v(vout) from=120u to=130u
  meas tran m2_v avg v(vout) from=130u to=140u
  meas tran m3_v avg v(vout) from=140u to=150u

  * Settled value from the three windows, 0 where the tail does not converge
  let settled = 0
  let step1 = m2_v - m1_v
  let step2 = m3_v - m2_v
  if abs(m3_v - m1_v) lt 0.001*abs(m3_v)
    let settled = m3_v
  else
    if (step1 ne 0) and (step1*step2 ge 0)
      let ratio = step2/step1
      if ratio lt 0.9
        let limit = m3_v + step2*ratio/(1 - ratio)
        if abs(limit - m3_v) le 0.05*abs(m3_v)
          let settled = limit
        end
      end
    end
  end

  echo "vout_at_{$label}_v = $&m3_v"
  echo "settled_at_{$label}_v = $&settled"
  destroy all
end
.endc
