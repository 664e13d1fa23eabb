clock generator phases, boost and timing

* CLOCK SOURCE
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 50
vsupply vdd 0 {vdd}

xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen

* ESTIMATED LOADS
Cw_p1 p1 0 1p
Cw_p1b p1b 0 1p
Cw_p1e p1e 0 1p
Cw_p1eb p1eb 0 1p
Cw_p2 p2 0 1p
Cw_p2b p2b 0 1p
Cw_p2e p2e 0 1p
Cw_p2eb p2eb 0 1p
Cw_p1x p1x 0 1.5p
Cw_p2x p2x 0 1.5p
Cw_clk_dig clk_dig 0 0.1p

.ic v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
save vdd p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig i(vsupply)
tran 0.5n 2.02u

* LAST FULL PERIOD
let t0 = 1.9u
let half = 0.5 * vecmax(v(vdd))
let p1_rise = -1
let p1_fall = -1
let p1e_fall = -1
let p1x_fall = -1
let p2_rise = -1
let p2_fall = -1
let p2e_fall = -1
let p2x_rise = -1
let p2x_fall = -1
let p1x_rise_next = -1
let p1_rise_next = -1
let dig_rise = -1
meas tran p1_rise when v(p1)=half rise=1 td=t0
meas tran p1_fall when v(p1)=half fall=1 td=t0
meas tran p1e_fall when v(p1e)=half fall=1 td=t0
meas tran p1x_fall when v(p1x)=half fall=1 td=t0
meas tran p2_rise when v(p2)=half rise=1 td=t0
meas tran p2x_rise when v(p2x)=half rise=1 td=t0
let later = p2_rise + 1n
meas tran p2_fall when v(p2)=half fall=1 td=later
meas tran p2e_fall when v(p2e)=half fall=1 td=later
meas tran p2x_fall when v(p2x)=half fall=1 td=later
meas tran dig_rise when v(clk_dig)=half rise=1 td=t0
let next = p2_fall - 1n
meas tran p1_rise_next when v(p1)=half rise=1 td=next
meas tran p1x_rise_next when v(p1x)=half rise=1 td=next

let p1x_from = p1_rise + 5n
let p1x_to = p1_fall - 1n
let p2x_from = p2_rise + 5n
let p2x_to = p2_fall - 1n
let p1x_low = -1
let p2x_low = -1
meas tran p1x_low min v(p1x) from=p1x_from to=p1x_to
meas tran p2x_low min v(p2x) from=p2x_from to=p2x_to
let t1 = t0 + 100n
let supply_avg = 1
meas tran supply_avg avg i(vsupply) from=t0 to=t1

let first = min(min(min(p1_rise, p1_fall), min(p1e_fall, p1x_fall)), min(min(p2_rise, p2_fall), min(p2e_fall, p2x_rise)))
let first = min(first, min(min(p2x_fall, dig_rise), min(p1_rise_next, p1x_rise_next)))
let first = min(first, min(min(p1x_low, p2x_low), -supply_avg))
if first < 0
  echo "error: a clock edge or level is missing"
else
  let p1_to_p1e_ns = (p1e_fall - p1_rise) * 1e9
  let p2_to_p2e_ns = (p2e_fall - p2_rise) * 1e9
  let gap12 = (p2_rise - p1_fall) * 1e9
  let gap21 = (p1_rise_next - p2_fall) * 1e9
  let gap12x = (p2x_rise - p1x_fall) * 1e9
  let gap21x = (p1x_rise_next - p2x_fall) * 1e9
  let gap12m = (p2_rise - p1x_fall) * 1e9
  let gap21m = (p1_rise_next - p2x_fall) * 1e9
  let gap_min_ns = min(min(min(gap12, gap21), min(gap12x, gap21x)), min(gap12m, gap21m))
  let gap_max_ns = max(gap12, gap21)
  let early_ns = min(p1_fall - p1e_fall, p2_fall - p2e_fall) * 1e9
  let boost_v = min(p1x_low, p2x_low)
  let clkdig_after_p2_ns = (dig_rise - p2_rise) * 1e9
  let clkdig_before_p2e_ns = (p2e_fall - dig_rise) * 1e9
  let power_mw = -supply_avg * vecmax(v(vdd)) * 1e3
  echo "p1_to_p1e_ns = $&p1_to_p1e_ns"
  echo "p2_to_p2e_ns = $&p2_to_p2e_ns"
  echo "gap_p1_p2_ns = $&gap12"
  echo "gap_p2_p1_ns = $&gap21"
  echo "gap_p1x_p2x_ns = $&gap12x"
  echo "gap_p2x_p1x_ns = $&gap21x"
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "early_ns = $&early_ns"
  echo "boost_v = $&boost_v"
  echo "clkdig_after_p2_ns = $&clkdig_after_p2_ns"
  echo "clkdig_before_p2e_ns = $&clkdig_before_p2e_ns"
  echo "power_mw = $&power_mw"
end
rusage totalcputime
.endc
.end
