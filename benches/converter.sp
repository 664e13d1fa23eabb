hompipe converter: sixteen levels at code centres, two conversions each, typical trim code

.param period=100n
.param vref=0.6
.param lsb={2*vref/1024}
* Ten periods of warm-up let the CMFB reservoirs and the bias settle before the first level.
.param first=8 spacing=67 warmup=10
.csparam vref=vref first=first spacing=spacing warmup=warmup
.func level(k) {(first + spacing*k + 0.5 - 512)*lsb}
.func start(k) {(warmup + 2*k)*period}

.include $ROOT/benches/converter.inc
.include $ROOT/benches/converter_levels.inc

* BOOST SUPPLY
* The boost supply starts charged, because its pump needs about 1.5 us from vdd and the first
* levels would be converted with weak signal switches at the slow corners.
.ic v(xdut.xclk.vddh)={1.8*vdd} v(xdut.xclk.ta)={vdd} v(xdut.xclk.tb)={vdd}

.end
