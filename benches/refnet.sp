reference ladder accuracy under its comparator load

.include $ROOT/spice/flash.spice

* REFERENCE PINS
vrefpsource refpsource 0 1.2
rrefp refpsource refpwire 25
lrefp refpwire vrefp 1n
vrefnsource refnsource 0 0.6
rrefn refnsource refnwire 25
lrefn refnwire vrefn 1n
vcmsource cmsource 0 0.9
rcm cmsource cmwire 25
lcm cmwire vcm 1n
vsupply vdd 0 {vdd}

xref vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd 0 refnet

* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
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

* COMPARATOR LOAD
* Every stage comparator and the flash, deciding on an input between the thresholds.
vinpsource inpsource 0 1.0
rinp inpsource inp 50
vinnsource innsource 0 0.8
rinn innsource inn 50
xflash inp inn vr2 vr4 vr6 p1eb fb1 fb0 vdd 0 flash
xhi1 inp inn vr5 vr3 p1eb hi1 hib1 vdd 0 comparator
xlo1 inp inn vr3 vr5 p1eb lo1 lob1 vdd 0 comparator
xhi2 inp inn vr5 vr3 p2eb hi2 hib2 vdd 0 comparator
xlo2 inp inn vr3 vr5 p2eb lo2 lob2 vdd 0 comparator
xhi3 inp inn vr5 vr3 p1eb hi3 hib3 vdd 0 comparator
xlo3 inp inn vr3 vr5 p1eb lo3 lob3 vdd 0 comparator
xhi4 inp inn vr5 vr3 p2eb hi4 hib4 vdd 0 comparator
xlo4 inp inn vr3 vr5 p2eb lo4 lob4 vdd 0 comparator
xhi5 inp inn vr5 vr3 p1eb hi5 hib5 vdd 0 comparator
xlo5 inp inn vr3 vr5 p1eb lo5 lob5 vdd 0 comparator
xhi6 inp inn vr5 vr3 p2eb hi6 hib6 vdd 0 comparator
xlo6 inp inn vr3 vr5 p2eb lo6 lob6 vdd 0 comparator
xhi7 inp inn vr5 vr3 p1eb hi7 hib7 vdd 0 comparator
xlo7 inp inn vr3 vr5 p1eb lo7 lob7 vdd 0 comparator
xhi8 inp inn vr5 vr3 p2eb hi8 hib8 vdd 0 comparator
xlo8 inp inn vr3 vr5 p2eb lo8 lob8 vdd 0 comparator

.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vr2)=0.75 v(vr3)=0.825 v(vr4)=0.9 v(vr5)=0.975 v(vr6)=1.05
.ic v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
save vrefp vrefn vr2 vr3 vr4 vr5 vr6 i(vrefpsource) i(vrefnsource) fb1 fb0 hi1 lo1
tran 0.5n 0.62u

* LAST TWO PERIODS
let from = 0.42u
let to = 0.62u
let top = -1
let bottom = -1
let tap2 = -1
let tap3 = -1
let tap4 = -1
let tap5 = -1
let tap6 = -1
let feed = 1
meas tran top avg v(vrefp) from=from to=to
meas tran bottom avg v(vrefn) from=from to=to
meas tran tap2 avg v(vr2) from=from to=to
meas tran tap3 avg v(vr3) from=from to=to
meas tran tap4 avg v(vr4) from=from to=to
meas tran tap5 avg v(vr5) from=from to=to
meas tran tap6 avg v(vr6) from=from to=to
meas tran feed avg i(vrefpsource) from=from to=to
let first = min(min(min(top, bottom), min(tap2, tap3)), min(min(tap4, tap5), tap6))
if (first < 0) | (feed > 0)
  echo "error: a reference measure is missing"
else
  let vref_error_pct = ((top - bottom) - 0.6) / 0.6 * 100
  let ladder_ua = -feed * 1e6
  let error2 = abs(tap2 - 0.75)
  let error3 = abs(tap3 - 0.825)
  let error4 = abs(tap4 - 0.9)
  let error5 = abs(tap5 - 0.975)
  let error6 = abs(tap6 - 1.05)
  let tap_error_mv = max(max(max(error2, error3), max(error4, error5)), error6) * 1000
  echo "vref_error_pct = $&vref_error_pct"
  echo "ladder_ua = $&ladder_ua"
  echo "tap_error_mv = $&tap_error_mv"
end
rusage totalcputime
.endc
.end
