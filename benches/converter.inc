.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stage3.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/hompipe.spice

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
vclk clk_b 0 pulse(0 {vdd} 0 1n 1n 49n {period})
rclk clk_b clk 50

* INPUT SOURCE IMPEDANCE
rinp vinp_b vinp 50
rinn vinn_b vinn 50
