# Design notes

Each entry is a design failure met while building the converter: what failed, the cause and the fix. Every figure here comes from the schematic, through `signoff sim` runs of the benches or scratch ngspice runs of the same netlists. Nothing is extracted yet.

## Converter bench

- The first converter run at tt spent over 28 CPU-minutes without finishing. `tran 0.1n 4.05u` made 0.1 ns the largest time step, so about 40,000 steps were forced on 1,700 MOSFETs. The step is now left to ngspice's truncation control with a 1 ns ceiling.
- With the step ceiling at 1 ns the run still needed about 12 CPU-minutes a simulated microsecond. ngspice lowers trtol to 1 whenever XSPICE devices are present, and the d_cosim logic and its bridges are such devices. Setting xtrtol back to the standard 7, with KLU set before the circuit is read, brought it to about 6 CPU-minutes a microsecond.

## Bias

- The first generator gave 0.46 uA at ss_cold. A standard pfet_01v8 needs about 1.1 V of gate drive at ss and -20 C, which leaves no headroom at 1.71 V. The mirror and its outputs now use pfet_01v8_lvt (about 0.65 V).

## Clock generator

- clkgen aborted at ss and ff. The kit's delay cell sky130_fd_sc_hd__dlygate4sd3_1 fails ngspice's BSIM4 parameter check (negative Dsub and Pclm) at those corners. The early-phase delay is now an RC of res_high_po and MIM followed by two inverters.
- p1 and p2 came out 0.7 ns unequal because the 60 um pump drivers loaded one phase net. The pumps now have their own buffers.
- The boosted high level was only 3.11 V at tt, because 20 pF pump and reservoir capacitors drooped under 3 pF of boosted load. They are now 40 pF each, built from thin PMOS capacitors that never see more than vdd.
- The p1x sense node kicked 0.21 V above vdd through the sense inverter's gate. A MIM capacitor on the node and a wider sense PMOS cured it, and the 0.65 ns this cost was recovered with a shorter early-phase RC.
- clk_dig had only 4 ns of margin at ff_cold. Its RC delay was raised from 30 to 35 ns.
- clkgen was 452 MOSFETs, 360 of them the fingers of the kit's inv_4, inv_8 and inv_16 drivers, which the kit's netlist expands one transistor a finger. Every driver is now one nfet_01v8 and one pfet_01v8_hvt with the cell's total width as nf fingers, which brought clkgen to 130 MOSFETs and its bench from about 96 to about 16 CPU-seconds a corner with every clocking figure within 0.3 ns of before.
- p2 was 0.70 ns shorter than p1 at ss_cold, which left p2_to_p2e_ns only 0.57 ns above 45. One phase path took the clock straight from the pin while the other waited on the slow, heavily loaded clkn edge. Both paths now start from the same node, and the difference fell to 0.25 ns.
- The first clkgen bench ran for over 10 CPU-minutes because a 0.02 ns `tran` step also sets the largest time step. The bench uses 0.5 ns.

## Comparator

- The comparator seemed to show ±6 mV of hysteresis. This came from ngspice's default reltol, and with reltol 1e-5 the threshold sits at 150 mV exactly. Threshold measurements need reltol of 1e-5 or tighter.

## Benches

- A missing-measure check in clkgen.sp did nothing, because `let x = a or b` in ngspice makes no vector and raises no error. The check now uses `|` inside `if` and `min()` over sentinel values.

## Correction logic in d_cosim

- The first converter run at tt gave wrong second codes at two levels (746 for 678, 809 for 745), while the stage bits in the waveforms, aligned by the clocking table at each clk_dig edge, gave the right codes. The adc_bridge in front of the logic had its unknown band between 0.3 and 0.7 vdd. Whenever a time step landed inside that band during a clk_dig edge, Icarus saw 0 to x to 1, which is two rising edges, and the alignment registers shifted twice. A six-edge test deck with 5 ns clock edges showed the same. Both bridge thresholds are now at half the supply.

- At ss_cold the converter read 127 or 128 for inputs that should give 9 to 344, and at ss_hot it missed 1.5 LSB, while the levels converted after about 1.5 us were right. clkgen's boost pump takes about 1.5 us to charge its reservoir from vdd, and the first seven levels were converted with weak signal switches. The bench now starts the boost supply charged with .ic, which gave 0.73 LSB at ss_cold and 0.87 LSB at ss_hot.
- With trim code 5 the lowest level read 10 against 8 at tt, which tilted the endpoint line and gave 1.6 LSB, while the other levels sat within a code of their centres. That level was converted 0.3 us after the start, before the CMFB reservoirs and the bias had settled. Ten periods of warm-up now come before the first level, and tt gave 0.73 LSB.

## Trim bench

- The trim bench needs 50 to 54 CPU-minutes a sample against a budget of 15. The bench is about 950 MOSFETs, 444 of them in clkgen, whose drivers are kit inverters that the kit's netlist expands into one transistor a finger. Each period costs 10 to 20 CPU-seconds at tt and the search needs about 300 periods. KLU saved 35%, and one ngspice process a sample, paused and resumed between batches, keeps the model load and the mismatch draw. The clkgen drivers were then rebuilt as single multi-finger devices (below).
- The stage-1 transition moves by up to 0.5 mV with the trim code, so the first search found both sides of a threshold on one side of the jump. The fine windows now keep half an LSB from the bisected bracket, and each conversion is averaged with the side that its own stage-1 bits give.
- p2e falls 1.8 ns after the clock edge, in the next period. The bench measures this delay in its warm-up and times each pause and level change from it.
- `meas avg` rejects `v(a,b)`, so the bench reads each node separately. `rusage cputime` prints nothing in pipe mode, so the CPU time is read from /proc.

## Stage-1 trim centring

- On two mismatch samples at tt the gain error at the middle code 8 was -0.67% and -0.78%, the search chose code 2 for both, and one code moved the gain by about 0.12% rather than 0.1%. Cf's fixed part is too large for code 8 to be the typical code once the amplifier's finite gain and the summing-node parasitics are counted.
- After the clock drivers were rebuilt the gain at code 8 moved to between -0.08% and -0.42% and the search chose codes 4 to 7, so the boosted phases' edges and charge injection move stage 1's gain by several trim steps. The converter bench now holds code 5, and the trim is still centred below code 8.
- On one mismatch sample the search stopped with too few conversions below the -Vref/4 transition at code 4, because the transition moved out of the fine window when the code changed. The search must bisect the transition again whenever the code changes.

## Stage amplifiers and CMFB

- With a diode-made CMFB bias the output common mode sat 11 to 19 mV off vcm at tt and ss_cold. The tail, sink and CMFB mirror ratios drift with Vds and finger width across corners, and the switched-capacitor CMFB passes any error in the needed control voltage straight to the output. The control bias now comes from a Miller-compensated half-circuit replica loop with finger-matched devices and cascoded references, which gave about ±2 mV in early runs.
- The summing-node bias drifted up by about 0.1 V. The summing-node switch opens before the boosted input switches, and the charge injected into the bottom plates landed on a 10 uA bias node. The input bias now comes from a 40 uA input-pair replica with 1.7 pF of decoupling.
- The tail device of the first stage sat only 0.24 V from triode at ss_cold, because an NMOS-diode input bias moves the wrong way with temperature. The input bias is now vdd less an IR drop and the Vsg of an input replica, so it runs from 0.45 to 0.85 V over the corners rather than about 0.5 V.
- The replica loop oscillated because its output decoupling put the output pole below the crossover. It now has a Miller capacitor alone (0.62 pF).
- From a rail, the CMFB left 112 mV. The railed output pulled the control node below ground, the gap reset then dragged the weak replica output down by 0.37 V, and the control node was reset to a wrong value, with reset-switch injection adding a steady offset. Reset and recharge now come from an RC-filtered reservoir (50 kohm, 3.4 pF), the reset switches are 2 um wide with half-size dummies, the sense switches 0.42 um, and the sense capacitors are larger. This gave 6.5 mV at tt.
- Halving the CMFB current for common-mode phase margin raised the error from the high rail to 241 mV, because the first-stage output then slews back on the small fixed tail and sink imbalance alone. The current stays at 60 uA and the CMFB device runs at 4 uA/um to lower its gm instead.
- The loop bench started 38 mV off vcm, because one reset phase from .ic left a sense set charged at t = 0 with an unsettled bias. One normal clock period now runs first, and the probe tones start at 155 ns.
- The loop bench took 9.5 minutes. Runs of 0.65 us with tones up to 300 MHz and a 0.25 ns step brought it to 4 to 5 minutes.
- The output common mode stays 10 to 13 mV off vcm at ss_cold and ff_cold, which the amplifier benches reject. At ff_cold the control node sits 12.2 mV above its filtered bias with both mirror nodes within 0.3 mV of the replica's, so the narrow 1.25 um fingers of the CMFB device at 4 uA/um mismatch against the replica. Wider fingers (1 or 2 uA/um) brought the offset to 5 mV or less at every corner, but the common-mode loop, which crosses over at 175 to 220 MHz, lost phase margin (53.4 and 45.9 degrees at tt, 36.4 at ff_cold), so the change was taken back. At ss_cold a second 10 mV comes from charge injected into the sense set, and the filtered bias sags by up to 9 mV under the reset and recharge charge. The next attempt lowers the common-mode crossover toward 80 MHz (a lower mirror ratio, or a capacitor from the control node to its filtered bias) with the wide device, and feeds the reset and recharge from the unfiltered bias.
- `rusage cputime` prints nothing in this ngspice build. The benches print `rusage totalcputime`, whose elapsed seconds stand for the CPU time of a one-thread run.
