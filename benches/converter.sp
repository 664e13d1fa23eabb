hompipe converter: sixteen levels at code centres, two conversions each, typical trim code

.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stage3.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/hompipe.spice

.param period=100n
.param vref=0.6
.param lsb={2*vref/1024}
.param first=8 spacing=67 warmup=10
.csparam vref=vref first=first spacing=spacing warmup=warmup
.func level(k) {(first + spacing*k + 0.5 - 512)*lsb}
.func start(k) {(warmup + 2*k)*period}

* CORRECTION LOGIC IN ICARUS
* One threshold at half the supply, because an input between in_low and in_high reaches Icarus as x,
* and 0 to x to 1 is two rising edges of clk_dig.
.model hompipe_logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model hompipe_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model hompipe_correct_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hompipe_correct_cosim.vvp"]

xdut vinp vinn clk vrefp vrefn vcm t3 t2 t1 t0 test rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 hompipe

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp_src vrefp_b 0 1.2
vrefn_src vrefn_b 0 0.6
vcm_src vcm_b 0 0.9
rrefp vrefp_b vrefp_l 25
lrefp vrefp_l vrefp 1n
rrefn vrefn_b vrefn_l 25
lrefn vrefn_l vrefn 1n
rcm vcm_b vcm_l 25
lcm vcm_l vcm 1n

* CLOCK
* The boost supply starts charged, because its pump needs about 1.5 us from vdd and the first
* levels would be converted with weak signal switches at the slow corners.
vclk clk_b 0 pulse(0 {vdd} 0 1n 1n 49n {period})
rclk clk_b clk 50
.ic v(xdut.xclk.vddh)={1.8*vdd} v(xdut.xclk.ta)={vdd} v(xdut.xclk.tb)={vdd}

* STATIC PINS
* Typical trim code 8, which the trim search chose on nine of ten mismatch samples at tt.
* Test low, reset released after two periods.
vhigh high 0 {vdd}
rt3 t3 high 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rtest test 0 1k
vrst rst_b 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_b rst_n 1k

* INPUT
* Ten periods of warm-up let the CMFB reservoirs and the bias settle before the first level.
* Each level changes one nanosecond into p1 and is held for two samples.
vinp_src vinp_b 0 pwl(0 {0.9 + level(0)/2}
+ {start(1)} {0.9 + level(0)/2} {start(1)+1n} {0.9 + level(1)/2}
+ {start(2)} {0.9 + level(1)/2} {start(2)+1n} {0.9 + level(2)/2}
+ {start(3)} {0.9 + level(2)/2} {start(3)+1n} {0.9 + level(3)/2}
+ {start(4)} {0.9 + level(3)/2} {start(4)+1n} {0.9 + level(4)/2}
+ {start(5)} {0.9 + level(4)/2} {start(5)+1n} {0.9 + level(5)/2}
+ {start(6)} {0.9 + level(5)/2} {start(6)+1n} {0.9 + level(6)/2}
+ {start(7)} {0.9 + level(6)/2} {start(7)+1n} {0.9 + level(7)/2}
+ {start(8)} {0.9 + level(7)/2} {start(8)+1n} {0.9 + level(8)/2}
+ {start(9)} {0.9 + level(8)/2} {start(9)+1n} {0.9 + level(9)/2}
+ {start(10)} {0.9 + level(9)/2} {start(10)+1n} {0.9 + level(10)/2}
+ {start(11)} {0.9 + level(10)/2} {start(11)+1n} {0.9 + level(11)/2}
+ {start(12)} {0.9 + level(11)/2} {start(12)+1n} {0.9 + level(12)/2}
+ {start(13)} {0.9 + level(12)/2} {start(13)+1n} {0.9 + level(13)/2}
+ {start(14)} {0.9 + level(13)/2} {start(14)+1n} {0.9 + level(14)/2}
+ {start(15)} {0.9 + level(14)/2} {start(15)+1n} {0.9 + level(15)/2})
vinn_src vinn_b 0 pwl(0 {0.9 - level(0)/2}
+ {start(1)} {0.9 - level(0)/2} {start(1)+1n} {0.9 - level(1)/2}
+ {start(2)} {0.9 - level(1)/2} {start(2)+1n} {0.9 - level(2)/2}
+ {start(3)} {0.9 - level(2)/2} {start(3)+1n} {0.9 - level(3)/2}
+ {start(4)} {0.9 - level(3)/2} {start(4)+1n} {0.9 - level(4)/2}
+ {start(5)} {0.9 - level(4)/2} {start(5)+1n} {0.9 - level(5)/2}
+ {start(6)} {0.9 - level(5)/2} {start(6)+1n} {0.9 - level(6)/2}
+ {start(7)} {0.9 - level(6)/2} {start(7)+1n} {0.9 - level(7)/2}
+ {start(8)} {0.9 - level(7)/2} {start(8)+1n} {0.9 - level(8)/2}
+ {start(9)} {0.9 - level(8)/2} {start(9)+1n} {0.9 - level(9)/2}
+ {start(10)} {0.9 - level(9)/2} {start(10)+1n} {0.9 - level(10)/2}
+ {start(11)} {0.9 - level(10)/2} {start(11)+1n} {0.9 - level(11)/2}
+ {start(12)} {0.9 - level(11)/2} {start(12)+1n} {0.9 - level(12)/2}
+ {start(13)} {0.9 - level(12)/2} {start(13)+1n} {0.9 - level(13)/2}
+ {start(14)} {0.9 - level(13)/2} {start(14)+1n} {0.9 - level(14)/2}
+ {start(15)} {0.9 - level(14)/2} {start(15)+1n} {0.9 - level(15)/2})
rinp vinp_b vinp 50
rinn vinn_b vinn 50

* ngspice drops trtol to 1 for every XSPICE device, which made this run about twice as slow. The
* logic's edges are breakpoints anyway, so the analog steps keep the standard truncation control.
.option klu xtrtol=7

.control
set num_threads=1
save v(vdd) v(vrefp_b) v(vrefn_b) v(vcm_b) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(valid) i(vdd) i(vrefp_src) i(vrefn_src) i(vcm_src)
tran 1n 4.75u

* CODES
* sample s is converted at the end of its p1 and its code is on the pins from the sixth
* clk_dig edge after it, so each code is read 25 ns into period s + 6
let code = (v(c9) gt 0.9)*512 + (v(c8) gt 0.9)*256 + (v(c7) gt 0.9)*128 + (v(c6) gt 0.9)*64 + (v(c5) gt 0.9)*32 + (v(c4) gt 0.9)*16 + (v(c3) gt 0.9)*8 + (v(c2) gt 0.9)*4 + (v(c1) gt 0.9)*2 + (v(c0) gt 0.9)
echo "# level vin_v code" > codes.txt
let missing = 0
let k = 0
while k < 16
  let vin = (first + spacing*k + 0.5 - 512)*2*vref/1024
  let repeat = 0
  while repeat < 2
    let sample = warmup + 2*k + repeat
    let tread = (sample + 6)*100e-9 + 25e-9
    let cread = -1
    let vread = -1
    meas tran cread find code at=$&tread
    meas tran vread find v(valid) at=$&tread
    if cread lt 0
      let missing = missing + 1
    end
    if vread lt 0.9
      let missing = missing + 1
    end
    echo "$&k $&vin $&cread" >> codes.txt
    let repeat = repeat + 1
  end
  let k = k + 1
end

* POWER
* supply and reference pins, averaged over the converting periods
let drawn = -v(vdd)*i(vdd) - v(vrefp_b)*i(vrefp_src) - v(vrefn_b)*i(vrefn_src) - v(vcm_b)*i(vcm_src)
let power_w = -1
meas tran power_w avg drawn from=1u to=4.7u
if power_w lt 0
  let missing = missing + 1
end
if missing eq 0
  let power_mw = power_w*1e3
  print power_mw
else
  echo "error: $&missing figures could not be read"
end
rusage totalcputime
.endc
.end
