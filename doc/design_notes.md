# Design notes

Each entry is a design failure met while building the converter: what failed, the cause and the fix.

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
- The first clkgen bench ran for over 10 CPU-minutes because a 0.02 ns `tran` step also sets the largest time step. The bench uses 0.5 ns.

## Comparator

- The comparator seemed to show ±6 mV of hysteresis. This came from ngspice's default reltol, and with reltol 1e-5 the threshold sits at 150 mV exactly. Threshold measurements need reltol of 1e-5 or tighter.

## Benches

- A missing-measure check in clkgen.sp did nothing, because `let x = a or b` in ngspice makes no vector and raises no error. The check now uses `|` inside `if` and `min()` over sentinel values.

## Correction logic in d_cosim

- The first converter run at tt gave wrong second codes at two levels (746 for 678, 809 for 745), while the stage bits in the waveforms, aligned by the clocking table at each clk_dig edge, gave the right codes. The adc_bridge in front of the logic had its unknown band between 0.3 and 0.7 vdd. Whenever a time step landed inside that band during a clk_dig edge, Icarus saw 0 to x to 1, which is two rising edges, and the alignment registers shifted twice. A six-edge test deck with 5 ns clock edges showed the same. Both bridge thresholds are now at half the supply.

## Trim bench

- The trim bench needs 50 to 54 CPU-minutes a sample against a budget of 15. The bench is about 950 MOSFETs, 444 of them in clkgen, whose drivers are kit inverters that the kit's netlist expands into one transistor a finger. Each period costs 10 to 20 CPU-seconds at tt and the search needs about 300 periods. KLU saved 35%, and one ngspice process a sample, paused and resumed between batches, keeps the model load and the mismatch draw. The clkgen drivers are being rebuilt as single multi-finger devices.
- The stage-1 transition moves by up to 0.5 mV with the trim code, so the first search found both sides of a threshold on one side of the jump. The fine windows now keep half an LSB from the bisected bracket, and each conversion is averaged with the side that its own stage-1 bits give.
- p2e falls 1.8 ns after the clock edge, in the next period. The bench measures this delay in its warm-up and times each pause and level change from it.
- `meas avg` rejects `v(a,b)`, so the bench reads each node separately. `rusage cputime` prints nothing in pipe mode, so the CPU time is read from /proc.

## Stage-1 trim centring

- On two mismatch samples at tt the gain error at the middle code 8 was -0.67% and -0.78%, the search chose code 2 for both, and one code moved the gain by about 0.12% rather than 0.1%. Cf's fixed part is too large for code 8 to be the typical code once the amplifier's finite gain and the summing-node parasitics are counted.
