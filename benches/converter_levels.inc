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

* ngspice drops trtol to 1 for every XSPICE device, which made this run about twice as slow. The
* logic's edges are breakpoints anyway, so the analog steps keep the standard truncation control.
.option klu xtrtol=7

.control
set num_threads=1
save v(vdd) v(vrefp_b) v(vrefn_b) v(vcm_b) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(valid) i(vdd) i(vrefp_src) i(vrefn_src) i(vcm_src)
* the last code is read six periods after the last sample
let tstop = (warmup + 38)*100e-9 - 50e-9
tran 1n $&tstop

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
let tpower = warmup*100e-9
let tend = tstop - 50e-9
meas tran power_w avg drawn from=$&tpower to=$&tend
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
