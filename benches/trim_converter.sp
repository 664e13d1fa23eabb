hompipe production trim: the whole converter, levels, test pin and trim code set by the search

.param period=100n
.include $ROOT/benches/converter.inc

* BOOST SUPPLY
* charged, as after the wake-up that the converter bench also skips
.ic v(xdut.xclk.vddh)={1.8*vdd} v(xdut.xclk.ta)={vdd} v(xdut.xclk.tb)={vdd}

* PINS SET BY THE SEARCH
* The search rewrites these PWL tables while the transient is paused. Trim code 8 to start,
* test low, reset released after two periods.
vinp_src vinp_b 0 pwl(0 0.9 1 0.9)
vinn_src vinn_b 0 pwl(0 0.9 1 0.9)
vt3_src t3_b 0 pwl(0 {vdd} 1 {vdd})
vt2_src t2_b 0 pwl(0 0 1 0)
vt1_src t1_b 0 pwl(0 0 1 0)
vt0_src t0_b 0 pwl(0 0 1 0)
vtest_src test_b 0 pwl(0 0 1 0)
rt3 t3_b t3 1k
rt2 t2_b t2 1k
rt1 t1_b t1 1k
rt0 t0_b t0 1k
rtest test_b test 1k
vrst rst_b 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_b rst_n 1k

.option klu xtrtol=7
.end
