.subckt hompipe vinp vinn clk vrefp vrefn vcm t3 t2 t1 t0 test rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd vss

* CLOCK, BIAS AND REFERENCES
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd vss clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
xref vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd vss refnet

* PIPELINE
* odd stages sample in p1 and amplify in p2, even stages the reverse
xs1 vinp vinn r1p r1n vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib1 t3 t2 t1 t0 d1h d1l vdd vss stage1
xs2 r1p r1n r2p r2n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib2 d2h d2l vdd vss stage2
xs3 r2p r2n r3p r3n vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib3 d3h d3l vdd vss stage3
xs4 r3p r3n r4p r4n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib4 d4h d4l vdd vss stage3
xs5 r4p r4n r5p r5n vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib5 d5h d5l vdd vss stage3
xs6 r5p r5n r6p r6n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib6 d6h d6l vdd vss stage3
xs7 r6p r6n r7p r7n vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib7 d7h d7l vdd vss stage3
xs8 r7p r7n r8p r8n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib8 d8h d8l vdd vss stage3
xflash r8p r8n vr2 vr4 vr6 p1eb fh fl vdd vss flash

* CORRECTION LOGIC
* The logic runs in d_cosim. The deck that uses this netlist defines the models hompipe_logic_in
* (adc_bridge), hompipe_correct_cosim (d_cosim on the compiled wrapper) and hompipe_logic_out
* (dac_bridge), so the logic build and the output levels stay with the bench.
alogic_in [clk_dig rst_n test d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l d7h d7l d8h d8l fh fl]
+ [dclk drst dtest dr17 dr16 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] hompipe_logic_in
acorrect [dclk drst dtest dr17 dr16 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] null hompipe_correct_cosim
alogic_out [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] hompipe_logic_out
.ends hompipe
