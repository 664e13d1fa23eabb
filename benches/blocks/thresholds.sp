comparator thresholds of every stage and the flash on slow ramps, and the on-chip Vref under the comparator load

.include $ROOT/benches/blocks/pins.inc
.include $ROOT/benches/blocks/inputs.inc
.include $ROOT/spice/flash.spice

* CLOCK AND BIAS
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RAMPS
* 4 mV a period over 28 mV either side of each threshold, after 0.2 us. Every comparator here
* latches on p1e, which even stages do on p2e in the converter; the cell is the same.
.param reach = 0.028 step = 0.004
.param start = 0.2u stop = {start + 2 * reach / step * 100n}
.csparam reach = {reach}
.csparam step = {step}
vup_p up_p_src 0 pwl(0 {0.9 + (0.15 - reach) / 2} {start} {0.9 + (0.15 - reach) / 2} {stop} {0.9 + (0.15 + reach) / 2})
vup_n up_n_src 0 pwl(0 {0.9 - (0.15 - reach) / 2} {start} {0.9 - (0.15 - reach) / 2} {stop} {0.9 - (0.15 + reach) / 2})
vdown_p down_p_src 0 pwl(0 {0.9 + (-0.15 - reach) / 2} {start} {0.9 + (-0.15 - reach) / 2} {stop} {0.9 + (-0.15 + reach) / 2})
vdown_n down_n_src 0 pwl(0 {0.9 - (-0.15 - reach) / 2} {start} {0.9 - (-0.15 - reach) / 2} {stop} {0.9 - (-0.15 + reach) / 2})
vtop_p top_p_src 0 pwl(0 {0.9 + (0.3 - reach) / 2} {start} {0.9 + (0.3 - reach) / 2} {stop} {0.9 + (0.3 + reach) / 2})
vtop_n top_n_src 0 pwl(0 {0.9 - (0.3 - reach) / 2} {start} {0.9 - (0.3 - reach) / 2} {stop} {0.9 - (0.3 + reach) / 2})
vmid_p mid_p_src 0 pwl(0 {0.9 - reach / 2} {start} {0.9 - reach / 2} {stop} {0.9 + reach / 2})
vmid_n mid_n_src 0 pwl(0 {0.9 + reach / 2} {start} {0.9 + reach / 2} {stop} {0.9 - reach / 2})
vbot_p bot_p_src 0 pwl(0 {0.9 + (-0.3 - reach) / 2} {start} {0.9 + (-0.3 - reach) / 2} {stop} {0.9 + (-0.3 + reach) / 2})
vbot_n bot_n_src 0 pwl(0 {0.9 - (-0.3 - reach) / 2} {start} {0.9 - (-0.3 - reach) / 2} {stop} {0.9 - (-0.3 + reach) / 2})

* STAGE COMPARATORS
* Each stage's pair sits on two copies of its input, one ramped across +Vref/4 (the hi
* comparator crosses) and one across -Vref/4 (lo crosses). Each copy has its own 50 ohm a side.
r1up_p up_p_src s1up_p 50
r1up_n up_n_src s1up_n 50
r1down_p down_p_src s1down_p 50
r1down_n down_n_src s1down_n 50
xin1up s1up_p s1up_n p1e p1x ib1 vdd 0 stage1_input
xhi1up s1up_p s1up_n vr5 vr3 p1eb hi1up hib1up vdd 0 comparator
xlo1up s1up_p s1up_n vr3 vr5 p1eb lo1up lob1up vdd 0 comparator
xin1down s1down_p s1down_n p1e p1x ib2 vdd 0 stage1_input
xhi1down s1down_p s1down_n vr5 vr3 p1eb hi1down hib1down vdd 0 comparator
xlo1down s1down_p s1down_n vr3 vr5 p1eb lo1down lob1down vdd 0 comparator

r2up_p up_p_src s2up_p 50
r2up_n up_n_src s2up_n 50
r2down_p down_p_src s2down_p 50
r2down_n down_n_src s2down_n 50
xin2up s2up_p s2up_n p1e p1x ib3 vdd 0 stage_input k=0.5
xhi2up s2up_p s2up_n vr5 vr3 p1eb hi2up hib2up vdd 0 comparator
xlo2up s2up_p s2up_n vr3 vr5 p1eb lo2up lob2up vdd 0 comparator
xin2down s2down_p s2down_n p1e p1x ib4 vdd 0 stage_input k=0.5
xhi2down s2down_p s2down_n vr5 vr3 p1eb hi2down hib2down vdd 0 comparator
xlo2down s2down_p s2down_n vr3 vr5 p1eb lo2down lob2down vdd 0 comparator

r3up_p up_p_src s3up_p 50
r3up_n up_n_src s3up_n 50
r3down_p down_p_src s3down_p 50
r3down_n down_n_src s3down_n 50
xin3up s3up_p s3up_n p1e p1x ib5 vdd 0 stage_input k=0.25
xhi3up s3up_p s3up_n vr5 vr3 p1eb hi3up hib3up vdd 0 comparator
xlo3up s3up_p s3up_n vr3 vr5 p1eb lo3up lob3up vdd 0 comparator
xin3down s3down_p s3down_n p1e p1x ib6 vdd 0 stage_input k=0.25
xhi3down s3down_p s3down_n vr5 vr3 p1eb hi3down hib3down vdd 0 comparator
xlo3down s3down_p s3down_n vr3 vr5 p1eb lo3down lob3down vdd 0 comparator

* FLASH
* three copies, each ramped across one of its thresholds
rtop_p top_p_src ftop_p 50
rtop_n top_n_src ftop_n 50
xftop ftop_p ftop_n vr2 vr4 vr6 p1eb ftopb1 ftopb0 vdd 0 flash
rmid_p mid_p_src fmid_p 50
rmid_n mid_n_src fmid_n 50
xfmid fmid_p fmid_n vr2 vr4 vr6 p1eb fmidb1 fmidb0 vdd 0 flash
rbot_p bot_p_src fbot_p 50
rbot_n bot_n_src fbot_n 50
xfbot fbot_p fbot_n vr2 vr4 vr6 p1eb fbotb1 fbotb0 vdd 0 flash

* ESTIMATED LOADS
* the stage logic on the comparator outputs, the rest of the converter on the clock
cw_hi1up hi1up 0 12f
cw_lo1up lo1up 0 12f
cw_hi1down hi1down 0 12f
cw_lo1down lo1down 0 12f
cw_hi2up hi2up 0 12f
cw_lo2up lo2up 0 12f
cw_hi2down hi2down 0 12f
cw_lo2down lo2down 0 12f
cw_hi3up hi3up 0 12f
cw_lo3up lo3up 0 12f
cw_hi3down hi3down 0 12f
cw_lo3down lo3down 0 12f
cw_p1 p1 0 1p
cw_p1b p1b 0 1p
cw_p1e p1e 0 0.5p
cw_p1eb p1eb 0 0.5p
cw_p1x p1x 0 1p
cw_p2 p2 0 1p
cw_p2b p2b 0 1p
cw_p2e p2e 0 0.5p
cw_p2eb p2eb 0 0.5p
cw_p2x p2x 0 1p
cw_clk_dig clk_dig 0 0.1p

.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vr2)=0.75 v(vr3)=0.825 v(vr4)=0.9 v(vr5)=0.975 v(vr6)=1.05
.ic v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Thresholds need a tight reltol: at the default the comparator shows several millivolts of
* false hysteresis. 1e-4 gave the same thresholds as 1e-5 at tt on the 4 mV ramp steps, in
* half the time.
option reltol=1e-4 klu
save p1e vrefp vrefn up_p_src up_n_src down_p_src down_n_src top_p_src top_n_src mid_p_src mid_n_src
+ bot_p_src bot_n_src hi1up lo1up hi1down lo1down hi2up lo2up hi2down lo2down hi3up lo3up hi3down lo3down
+ xftop.high xftop.middle xftop.low xfmid.high xfmid.middle xfmid.low xfbot.high xfbot.middle xfbot.low
tran 0.5n 1.65u 0 1n
let vref = v(vrefp) - v(vrefn)
let up = v(up_p_src) - v(up_n_src)
let down = v(down_p_src) - v(down_n_src)
let top = v(top_p_src) - v(top_n_src)
let mid = v(mid_p_src) - v(mid_n_src)
let bot = v(bot_p_src) - v(bot_n_src)
let top_high = v(xftop.high)
let top_middle = v(xftop.middle)
let top_low = v(xftop.low)
let mid_high = v(xfmid.high)
let mid_middle = v(xfmid.middle)
let mid_low = v(xfmid.low)
let bot_high = v(xfbot.high)
let bot_middle = v(xfbot.middle)
let bot_low = v(xfbot.low)
linearize p1e vref up down top mid bot hi1up lo1up hi1down lo1down hi2up lo2up hi2down lo2down hi3up lo3up hi3down lo3down top_high top_middle top_low mid_high mid_middle mid_low bot_high bot_middle bot_low
wrdata thresholds.txt p1e vref up down top mid bot hi1up lo1up hi1down lo1down hi2up lo2up hi2down lo2down hi3up lo3up hi3down lo3down top_high top_middle top_low mid_high mid_middle mid_low bot_high bot_middle bot_low
echo "$&reach $&step" > ramp.txt
rusage totalcputime
.endc
.end
