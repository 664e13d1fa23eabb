hompipe wake-up: the converter's sixteen levels from a discharged boost supply

.param period=100n
.param vref=0.6
.param lsb={2*vref/1024}
* The first level is sampled as the correction logic leaves reset, two periods after the clock starts.
.param first=8 spacing=67 warmup=2
.csparam vref=vref first=first spacing=spacing warmup=warmup
.func level(k) {(first + spacing*k + 0.5 - 512)*lsb}
.func start(k) {(warmup + 2*k)*period}

.include $ROOT/benches/converter.inc
.include $ROOT/benches/converter_levels.inc

* BOOST SUPPLY
* no initial condition: the pump starts from its operating point with the clock stopped

.end
