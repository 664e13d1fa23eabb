# Design notes

Each entry is a design failure met while building the converter: what failed, the cause and the fix. Figures come from the schematic, through `signoff sim` runs of the benches or scratch ngspice runs of the same netlists, unless an entry says they come from the extracted stage 1 (signoff's C-only extraction of the drawn mdac1).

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
- The converter read 9 for 8 and 1012 for 1013 at the end levels (1.33 LSB at tt, the compression of design review R10). Each stage's comparators are clocked by the early-phase complement, whose driver took its gate from the node ahead of the early-phase driver, so p1eb and p2eb rose about 0.1 ns before p1e and p2e fell. The comparators then kicked the previous residue by about 2% of its value toward zero while the next stage's summing-node switch still conducted, and every stage after the first sampled a gain loss of 0.07 to 0.4% (0.1 ns step, up to 1% with the converter bench's 1 ns ceiling). Near the ends of the range stages 1 to 4 all carry near-full-scale residues, so the losses added up to a code. Stage 1 itself was within 0.05 LSB of its source, and the references, the input network, the settling and the correction logic were each cleared in scratch runs. The complement drivers now take their gates from p1e and p2e, and scratch converter runs put all sixteen levels on their ideal codes at all four locked corners. The trim bench read stage 1 before the kick and the full-scale gain bench reads a cell's own output, so neither could see it.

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
- A sample of the trim bench with the whole of stage 2 as load measured 9.0 CPU-minutes on the netlist of this landing's start, not the 45 recorded earlier. Stage 2's input network, comparators and estimated clock loads in its place, with a search that predicts the code from a linear fit and walks to the sign change, brought the same sample to 3.7 CPU-minutes with the same code and a gain error 0.024% away, one step of the search's resolution.
- Without stage 2's amplifier input-gate capacitance the jump read 0.03% low. An estimate of 100 fF a side brought the jump within 0.003% of the bench with the whole of stage 2.
- The bench read the residue where p2e crossed half the supply. By then stage 2's comparators had kicked the residue jump down by about 1.9 mV (0.3% of gain), which stage 2 never samples because its summing-node switch opens near 1.3 V. The residue is now read where p2e falls through 0.8 vdd, and most of the spread between samples went with the kick.
- A stray conversion on the wrong side of a transition, from comparator memory, triggered needless bisections under the first rule for a moved transition (420 conversions on one sample against 170). The search now bisects again only when both conversions beside the transition land on the wrong side or a side holds less than half a window.
- The systematic -0.27% at code 8 was the late read of the trim bench, not the capacitors. Read at 0.8 vdd, ten samples at tt chose code 8 nine times and code 7 once, with the error at code 8 at -0.013% mean and 0.026% sigma, so Cf's fixed part keeps its 1 x 2 um fractional unit and the converter holds code 8.

## Capacitor mismatch

- Each MIM array was one instance with m set to its unit count and mult left at 1, so the kit drew one unit's mismatch for the whole array. One 27-unit Cs half over 12 seeds gave 0.184% sigma with m alone, 0.029% with mult = 27, 0.035% as 27 separate units and 0.184% for a single unit (the kit's formula gives 0.219% and 0.042%). Every matched array now passes mult equal to m through the instance's format.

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
- One parameterized ota listed as a cell of its own put three copies of `.subckt ota` into every bench deck, because signoff copies a child subcircuit into each parent cell, and the `.param k` inside the copies then failed ("1 formal but 0 actual params"). The symbol now passes k on the instance, every mdac netlist carries the same `.subckt ota ... k=1`, and ngspice keeps the first copy. stage1_loop at tt gave the same margin, DC gain and headroom to four digits before and after the change.
- cmfb_reset read 59 mV at ss_cold. The control level sat near 0.8 V, where the 0.42 um thin NMOS taps and the recharge and reset switches barely conduct at ss, -20 C and 1.71 V, and a sense plate kept 58 mV of the rail event. An lvt CMFB device and its replica put the control level at 0.55 to 0.66 V.
- The first lvt device (L = 0.5 um at 1 uA/um), with reset and recharge from the unfiltered bias as proposed above, brought the static offsets to about 1 mV but left 118 mV after a rail. Its gate capacitance matched the sense capacitors, so the gap reset could not clear it, and the replica output was kicked by up to 50 mV in the rail event and recharged a set with it. The device is now 0.25 um long and the filter stays, at 10 kohm, because the old 50 kohm left the filtered bias 10 mV off from switch charge.
- The lvt device kept only 42 deg of common-mode margin at ff_cold, where its gm is high. Source degeneration followed. One resistor scaled in length with k gave 88 mV of output offset at every corner, because the poly head resistance does not scale, so the degeneration is now parallel units of one length with one unit in the replica.
- After degeneration cmfb read 12.8 mV at tt. About 6 pF of tail gates on the 10 uA master (some 90 ns) were kicked through the tail's gate-drain capacitance in the rail event and still sat 5 mV off at the end of the next reset. A 40 uA master brought the error to 2.6 mV.
- 8 um reset switches, tried for the larger gate, left a -12 mV static offset in mdac3 at ff_cold from their charge. They are back at 2 um (3.7 mV).
- Decoupling on the NMOS cascode gate cut the common-mode margin at ss_cold from 65 to 53 deg and was removed. Decoupling on the PMOS cascode and master gates slowed the recovery after a rail and gave way to 20 uA diode branches.
- The cascode gates were an IR drop on res_high_po below the input bias, which put the cascodes in triode at ff, 1.89 V, 85 C. The PMOS cascode gate is now a high-density diode hung from the tail replica node and the NMOS one a long diode, each at 20 uA, and the input pair runs at 1.3 rather than 2 uA/um.
- At ss_hot a 1.5 to 2.5 um cascode diode left the input pair 48 mV from saturation, and a larger diode current without resizing the tail resistor dropped the tail node by 0.12 V and the PMOS cascode to 13 mV. The resistor was resized for 60 uA. About 50 mV of summing-node common-mode drop in amplify also squeezed the input pair, which the lower pair density cured.
- The class-AB ratio of the level-shifted PMOS was 1.26 with the output stage idling at 4 uA/um, 1.66 at 2 uA/um with four times the level shift, 2.42 at 1 uA/um, and 2.6 to 3.0 with the NMOS at 1.7 uA/um. The PMOS peak follows the load's demand, so the ratio rises as the quiescent current falls. Each side now idles at about 90 uA against 360, and the converter at tt draws 7.2 mW against 9.6.
- At ff, 1.89 V, 85 C the NMOS cascodes keep only 25 mV of Vds - Vdsat (first attempt). The first-stage output sits at the lvt output NMOS's Vgs, about 0.42 V there, while the long NMOS diode's Vgs rises when hot, which leaves a window of about 40 mV for the cascode source. The next attempt takes the NMOS cascode gate from the first-stage output replica, or moves the NMOS side to lvt devices.
- Every cell's gain near a full-scale residue is 0.016 to 0.069% above its gain near zero, an expansion that finite amplifier gain cannot give. A scratch run at ff_cold with linear capacitors in place of the MIM arrays removed about 0.02% of it, so most of it comes from the sampling network.

- mdac2 and mdac3 were two schematics that differed only in unit counts, switch widths, wire loads and the ota's k, so every CMFB change was made twice. A shared cell holding the ota too would have moved every node the benches probe one level down, where ngspice drops an .ic with only a warning. The shared part, mdacnet, holds the switches, capacitors, CMFB and wire loads, and mdac2 and mdac3 each place it beside the ota at one k. The 609 device values of the old and new netlists are identical.
- The common-mode margin at fast NMOS, slow PMOS, 1.71 V and -20 C was 34.9 deg. A shorter CMFB mirror (L = 0.3 um in the mirror and its replica) left it at 34 deg and raised the cmfb error there from 10.5 to 13.4 mV, and a 1 um mirror gave 29.9 deg, so the pole was not the mirror's. A tone run that saved the nodes of the CMFB path showed the control node lagging the sense set by 15 deg at 7.5 MHz and 53 deg at 38.5 MHz, against 1 and 5 deg at tt. The control level sits at 0.73 V there, where the 0.42 um thin NMOS control taps, with body effect at -20 C, barely conduct. Wider thin taps (0.84 and 1.68 um) gave 69 and 79 deg but more clock feedthrough (up to 10 mV of reset-end offset). lvt taps of the same 0.42 um gave 71.4 deg and 8.2 mV, and every locked corner gained common-mode margin (ss_cold from 61.4 to 80.3 deg).
- At fast NMOS, slow PMOS and 85 C the PMOS cascodes sit about 70 mV inside triode while the pair keeps 176 mV and the tail 352 mV, because the cascode gate and the input bias both hang from the tail replica node. A shorter tail resistor (L = 4.0 rather than 5.4 um) with a 9.6 um cascode diode put every device 103 mV or more from triode there and raised the DC gain to 80.3 dB, but the cmfb error at fs_cold rose to 13.8 mV, its settling error to 0.70 mV and the class-AB ratio at fs_hot fell to 1.96, so the change was taken back. The next attempt takes the cascode gate from the tail node itself.

- The crossings (fs_hot, ss_hot_rclow, ff_hot_hi, sf_hot, ff_cold_rchigh) took four more attempts after the one above. Wider regular-Vt NMOS cascodes (80 um) over the old long diode lowered their Vdsat by 32 mV at ff_hot_hi, but the diode's drop scales with Vdsat and raised the cascode source by 43 mV, leaving 16 mV. lvt NMOS cascodes at 1.5 uA/um over a short regular-Vt diode (L = 0.5, W = 1.7 um) hold the sink at its Vdsat plus about 0.12 V at every temperature, because the threshold step between the two types does not grow when hot (121 mV at ff_hot_hi). On the PMOS side, a 4.5 um tail resistor lifts the tail node by about 55 mV, cascodes twice as wide lower their Vdsat, and a 14 um cascode diode splits the headroom between pair and cascode (10 um left the cascode 54 mV at fs_hot, 20 um left the pair 67 mV). With the pair's bulk still on its source, the lifted tail also lifted vbin by 54 mV, and in the cmfb bench's high-rail event the kicked summing nodes nearly cut the lvt pair off: fs_cold read 13.0 mV, which was very probably also the cause of the earlier 4.0 um attempt's 13.8 mV. The pair and its three replicas now have their bulk on vdd, whose body effect brings vbin back to within 5 to 35 mV of its old level while the tail keeps its lift, and fs_cold reads 8.0 mV. The margins cost 3 to 6 deg of common-mode and 2 to 3 deg of differential margin everywhere, and 0.5 % of power.
- Taking the PMOS cascode gate from the tail node itself was judged from node voltages rather than run: the tail sits within 20 mV of the replica node and above it at ss_cold, so it would have taken about 7 mV from the tightest pair to give 19 mV at fs_hot, and it would draw the diode current out of the tail.

## Amplifier benches

- classab_ratio read the largest peak of the four output devices, which was always the NMOS driven straight from the first stage. The level-shifted PMOS, read on its own slewing side, gave 1.21, 1.27 and 1.40 at tt, ss_hot and ss_cold. The figure is now the smaller of the slewing PMOS and NMOS ratios in both long phases.
- The loop benches' arithmetic tone grid left the common-mode crossover in a 200 to 300 MHz gap, and the margin was interpolated across it (56.8 deg, 58.3 with dense tones). The tones now sit on odd multiples of 0.5 MHz, at most 15% apart from 7.5 to 650.5 MHz, so no sum or difference of two tones lands on a tone. Halving the spacing moved the margin at tt by 0.05 deg. The 2 us window that this spacing needs costs about 80 CPU-seconds a run against 22 before.
- The first dense grid began at 20.5 MHz, and the stage-3 cell at ss_cold later crossed over at 29.5 MHz. The grid now starts at 7.5 MHz and the post-processing fails when the lowest crossover lies below the grid.
- Reading a residue at the edge where the next stage's early phase falls caught a 10 to 12 mV kick and gave a gain of 1.96. The full-scale gain bench reads 2 ns before that edge.

## Layout

- The first capacitor array came out twice its intended size, with Magic's DRC clean. `box values` counts in the current snap units, which were lambda (0.01 um) in the new top cell, while the kit's generator draws its unit in 0.005 um internal units. The script now sets `snap internal` and reads the units per micron from a 1 um box before it draws anything, and a GDS read back in KLayout gave the intended 5.1 x 3.7 um pitch.
- The generator refuses a MIM narrower than 2 um, so the 1 x 2 um fractional unit of Cf is drawn in place with the same plate, strip and contact positions as the generated units.
- The first switch bank had 1256 via.5a errors, because 0.23 um m1 wires are narrower than Magic's 0.26 um via1 contact. Every wire that ends in a via1 is now 0.26 um wide.
- Shared tracks such as t0b to t3b and pse extracted as several nodes, because tracks were keyed by net and side and each side drew its own piece. A track is now keyed by its net alone.
- XMCC (L = 0.25 um, 12 fingers) extracted with drain and source shorted. Below L = 0.5 um the kit's generator puts every other gate contact above the channel, in the path of the drain wires, whatever topc says. Such devices are drawn as single fingers, and the script stops on any gate contact above the channel.
- MCM, MCD, MRCM and MCC came out 20% narrow, because Tcl divided the integer W by nf. The division is now in floating point.
- The ota's capacitor rows gave 65 capm.11 errors, with track pads 1.2 um from the MIM rows. MIM rows now keep 2.0 um to their tracks.
- Extraction showed outp coupled 10.6 fF to pa and pgp 10.6 fF each to ps and pa, with nothing like it on the n half, because the two halves' risers shared one field and shared tracks ran only to one side. The halves now take mirrored places with a vss riser closing each field, and at mdac1 level xp and xn, outp and outn, and pgp and pgn match within 1 fF.
- Extracting in the same Magic session that drew the cell and wrote the GDS found no nfet_g5v0d10v5 at all, while the saved cells extracted correctly in a fresh session. The cause was not found. Reading the GDS back loses the port labels, so extraction must start from mdac1.mag.
- A scratch LVS with netgen against the schematic netlist matched only once the reference left out the estimated wire loads, held the 116 shorted ring dummies as one vss-vss capacitor, and named the 0.35 um poly resistor res_high_po_0p35 as Magic extracts it. signoff's LVS drops shorted dummies itself, so the schematic needed only the resistor model and the loss of its wire loads, and then matched.
- Extracted capacitance, against the schematic's estimates: the summing nodes carry about 68 fF at mdac1 level plus 14 to 17 fF inside the ota against 20 fF (about 52 fF of it is MIM fringe to the array's own bottom plates), the outputs about 31 fF plus 48 fF against 40 fF, psx and pax 64 to 70 fF against 50 fF, and pse 30 fF as estimated.


## Drawn stage 1

- The extraction is flat and renumbers devices, and a net n inside the ota becomes xota_n, so every probe of the benches inside mdac1 (the .ic on the first-stage outputs, the replica step source, the class-AB currents, the Vds - Vdsat margins) missed or, for an .ic, was dropped with only a warning. The benches now name such nets and devices by schematic path in marks that tools/deck_bench.tcl resolves against the netlist of the run, finding an extracted device by model, length and terminal nets. Each multi-finger device comes back as its drawn fingers, so the ota's 37 devices become about 300 BSIM4 instances, and with about 1,100 wiring capacitors the stage-1 benches slow down on the extraction at tt: stage1_loop from 68 to 114 s, stage1_settle from 29 to 47 s, cmfb from 14 to 22 s, replica_step from 23 to 35 s, and a trim sample from 121 to 363 s to 393 to 475 s.
- drawn_settling first failed although its error was 0.004 mV, because its bench held stage 2, the comparators, the clock generator, the bias and the references, which are not drawn, and signoff counts a row as met only when every cell of its bench is. The drawn row now has its own bench with mdac1 alone: ideal phases with the clock generator's edges at tt, ideal DAC selects, stage 2's sampling network as kit devices and the lowest bias current of the locked corners (7.26 uA at ss_cold). It reads 0.0035 to 0.064 mV at the four corners. The first version ran into "timestep too small" 60 ns into the second long phase, because a pwl function in a B source extrapolates its last segment, so the phase tables climbed to hundreds of volts; every table now ends on a flat segment.
- The planted CMFB fault stopped being caught once stage 1 came from its layout, for two reasons: the patch shrank only the schematic's sense set, and the cmfb bench refused to measure when the first reset already ended 38 mV off, which signoff does not count against the row. The patch now shrinks the drawn set too, and the end of the first reset counts in the figure.
- With the extracted stage 1 the common-mode recovery from a rail misses (cmfb at tt: 11.9 mV after the high rail, with 0.42 um refresh switches 38 mV at ss_cold after the low rail). At ss_cold the sense node recharged to the filtered bias with a 35 ns time constant through the 0.42 um refresh switch, because the drawn sense node carries about 120 fF of wiring; 2 um switches cured ss_cold (5.1 mV) but left tt and ff_cold at 11.9 and 13.3 mV. After the forced-high phase the charge stored on the active sense set ends about 12 mV short at the end of reset, while the control node itself returns to its level. Scaling every extracted capacitor by 0.25 to 0.75 moved the tt error linearly (1.6 to 7.6 mV) but not the ff_cold one, and neither 36 or 48 sense units, the sense node on the MIM top plate, wider control taps and output taps, nor wider gap-reset switches cured it. Moving the bias filter's resistor beside the amplifier, so that the long riser carries vbf rather than vbcm, took away the shield that vbcm gave ctrl against the phase lines: the static error rose to 9 mV, and the change was taken back.
- The summing nodes carry about 170 fF of wiring and MIM fringe against the 20 fF estimate, much of it to the array's own bottom plates, which acts as extra sampling capacitance: two trim samples on the extraction left +0.40 and +0.45 % of gain error at code 8 and chose code 12. A fractional Cf unit of 1.45 rather than 1 um brings the extracted cell back to code 8 (+0.04 and +0.05 % left), but moves the schematic the other way, so it came with the converter's move to the extracted cell.
- The extracted converter read levels 6 to 8 one code low at tt and ff_cold (INL 1.0003 LSB). In fixed track slots the bottom-plate track of Cs half a coupled 27.75 fF to its summing node and that of half b 26.65 fF, and in the middle DAC level the halves go to opposite references, so the difference is a residue offset there. A 1.1 fF balance capacitor in the extracted netlist restored the three levels. The halves now swap tracks every row (27.26 against 27.14 fF), and the extracted converter reads every level on its code at tt and ss_cold.
- The replica bias loop overshot 14.8 % at ff_cold on the extraction (13 % allowed) against 1.3 % on the schematic. Removing the amplifier's inner wiring capacitance from the extracted netlist alone restored 1.3 %, so the couplings inside the ota (vbcm to the replica tail and bias nodes, the phase lines to o1r) are the cause. Four Miller units gave 8.0 % and five 4.9 %; with five the drawn cell reads 5.7 % at ff_cold and the schematic 1.9 to 2.0 %.
- With the amplifier of the crossed corners, the extracted stage 1 keeps only 51.3 and 54.4 deg of common-mode margin at ss_hot and ss_cold. Control taps of 1.68 um and output taps of 4 um give 67.8 deg at ss_hot, but 4.5 to 7.7 mV of static common-mode error from their charge injection, and do not mend the rail recovery (18.4 and 28.2 mV).
- The rail recovery of the extracted cell got worse with that amplifier (19.4 mV at tt and 27.7 mV at ff_cold after the high rail). Shielding ctrl with vss from vbcm and vbin, to which it coupled 25 and 7 fF, gave 15.0 and 21.6 mV, and was not kept. Three causes were then found. The plates of the A and B sense rows faced each other with 17 fF of fringe between ka and kb, none of which the schematic has: after the forced-high phase kb ends 0.22 V below vbf, and its refresh step lands on the freshly formed ka-ctrl node (7.4 of the 11.9 mV at tt with the earlier amplifier). While the outputs sit on the low rail, vbcm dips about 20 mV and vbf, 200 ns behind it, sags 4 to 5 mV by the time set A is captured. And after 1.5 us of normal periods at ss_cold the 2 um gap-reset switches left ctrl 0.17 V above vbf. A grounded m3 and m4 strip now lies between facing A and B rows (ka-kb 3.6 fF), static tracks separate the output, ua, ka, kb, ub and ctrl tracks of the CMFB bank, the bias filter has two sections (RCB1 of 6 um into MCF, then 17 kohm into a new 13 pF MCS on vbf), and the gap reset is lvt. A three times longer single filter resistor had cured the rail errors too, but the replica loop then overshot 40 %, since the filter is the load its compensation counts on; the two sections without the lvt gap reset failed the long-run check at ss_cold (28.4 mV). The extracted cell now reads 3.4, 3.5, 2.9 and 5.6 mV at the four corners, the schematic 1.8 and 5.1 mV at tt and ss_cold.
- The common-mode margin of the extracted stage 1 was 50.5 deg at ss_hot with the present amplifier and CMFB. In an edited extraction, 0.84 um control taps and 4 um output taps gave 63.9 deg with cmfb 3.6 and 6.6 mV at tt and ff_cold, and 1.68 um taps 67.7 deg but 9.6 mV at ff_cold, from the larger taps' charge injection. The drawn 0.84 and 4 um taps give 65.1, 63.9, 66.2 and 65.0 deg and cmfb 3.8, 2.6, 2.9 and 6.7 mV at tt, ss_hot, ss_cold and ff_cold, and the converter now simulates the extracted stage 1.
- The first CI run with the extracted stage 1 trimmed three of ten mismatch samples to more than 0.1 % (up to +0.115 %). At code 8 they read +0.016 to +0.133 % and at code 9 -0.108 to -0.189 %, a step of about 0.23 % where the schematic steps about 0.12 % a code, so the drawn t0 group weighs about twice its unit, very probably through the wiring of its bottom-plate node to the bridge node. The fractional unit went from 1.45 to 1.55 um to centre code 8, and all ten samples of the next CI run chose code 8 (-0.065 to +0.037 %). In two of them code 7 read below code 8 (-0.107 against -0.036 %, and -0.075 against -0.038 %), so the drawn trim was not monotonic between 7 and 8 either.
- The trim steps bench (every code at tt without mismatch, extracted) read the residue slope rising at steps 3 to 4, 7 to 8 and 11 to 12 by about 0.043 %, a worst step of -1.75 mean steps, and t0 and t1 at 1.94 and 1.18 of their binary shares. In the extraction the g0 track ran the whole trim row 0.2 um beside the trim node's track and coupled 8.1 fF to it, against about 1 fF of plate fringe a unit in every group. g0 and g1 also coupled 0.27 and 0.34 fF straight to the summing node through the summing-node gap track above their row, and a femtofarad there counts about seventeen times one on a group's plate, so each was worth about half a step. The bridge unit now takes the place nearest the axis, the trim rows' tracks stop at their last via, and the gap above the trim rows carries the summing node to the bridge unit alone. With t0 placed beside the bridge unit, its plate still coupled 0.10 fF to the bridge unit's top plate and t0 weighed 1.16 of its share (capacitance from the extraction), so a dummy now stands between them. The bench reads no rising step, a worst step of -0.08 mean steps, and t0 to t3 at 1.024, 1.007, 1.001 and 0.995 of their shares. The shorter gap track took 1.0 fF off Cs and 0.8 fF off Cf at code 8, which moved the residue slope at code 8 from -0.032 to -0.049 %, so the fractional Cf unit went from 1.55 to 1.5 um (-0.029 %) to keep code 8 the typical code.

## Common mode under mismatch

With mismatch drawn, the stage-1 output common mode at the end of reset lands well outside the 10 mV that the amplifier benches accept, although every nominal corner is fine. On the schematic at tt, eight samples of stage1_settle with the default seed read +11.8, +4.8, -16.1, +3.0, +12.5, -18.4, -26.8 and +2.5 mV (mean -3.3 mV, sigma 14.9 mV). The extracted cell behaves the same way (-24.0 mV in its first sample).

We looked for the contributors in a nominal 450 ns run of the same bench at tt, moving the gate of one ota device at a time by its own one-sigma threshold mismatch (the kit's coefficient over the square root of W L) and reading the common mode at 448 ns. The control node of the amplifier hardly moves for a replica device, and vbcm does not move for an amplifier device, so the error is simply vbcm against the control voltage that the amplifier needs.

| device | role | sigma Vt (mV) | output common mode (mV) |
|---|---|---|---|
| MRCC | replica CMFB device | 6.9 | -7.6 |
| MRCD | replica mirror input | 5.2 | -6.0 |
| MRCM | replica mirror output | 3.7 | +4.3 |
| MRNS | replica sink | 1.06 | +3.5 |
| MRT | replica tail | 0.93 | +1.2 |
| MCC | CMFB device | 2.0 | +2.2 |
| MCD | CMFB mirror input | 1.5 | +1.7 |
| MCM | CMFB mirror output | 1.07 | -1.3 |
| MNSP, MNSN | first-stage sinks | 0.43 | -0.7 each |
| MT | fixed tail | 0.27 | -0.4 |

- Every other device of the ota (bias network, the replica's input, cascodes and output pair, the amplifier's input pair, cascodes and output devices) moves the common mode by less than 0.1 mV. A 2% longer R0 moves it by less than 0.1 mV and a 2% longer RCSR by 1.3 mV, and 1 uA more or less bias current into stage 1 moves vbcm and the control node together by 10 mV.
- The replica's devices add up to 11.2 mV (root sum of squares) and the amplifier's own to 3.3 mV, 11.6 mV in all. For the worst sample of the first attempt below, the drawn thresholds read back from ngspice (delvto) and weighted with the sensitivities behind this table give +14.7 mV against +13.5 mV simulated, so the table holds sample by sample.
- MRCC's threshold passes into vbcm one to one. The mirror and sink errors are current errors, which the replica corrects with a 2.5 uA device against 30 uA in MCC, so its small devices weigh the most.
- Even with an ideal replica, the amplifier's own CMFB devices leave 3.3 mV, about 10 mV at three sigma. MCC and the MCD to MCM mirror are kept small and short for the common-mode loop (ctrl loading and the mirror pole), so we cannot grow them much.

### Attempt 1: replica six times larger in stage 1

The first stage of the replica (MRT, MRI, MRPC, MRNC, MRNS, MRCD, MRCC, MRCM and RCSR) was made six times wider in stage 1, with the same finger widths, lengths and current density. The factor was written as 1 + 5 floor(k), so mdac2 and mdac3 were left unchanged. Scaled alone, the replica loop oscillated (vbcm swung between 0.38 and 0.65 V), because the larger o1r node pulled the output pole down while gm over CRM stayed the same. With MRON, MROP and CRM also scaled by six, the loop became a scaled copy of the old one and it settled as before.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| stage1_pm, common mode being the lower (deg) | 79.3 | 80.3 | 82.0 | 77.4 |
| stage1_dc_gain (dB) | 86.2 | 85.0 | 86.1 | 86.7 |
| stage1_settling (mV) | 0.00033 | 0.0015 | 0.00093 | 0.00011 |
| stage1_class_ab | 3.15 | 3.08 | 4.06 | 3.00 |
| cmfb_reset, worst cell (mV) | 1.8 | 3.0 | 4.6 | 2.2 |
| replica_overshoot (%) | 1.9 | 1.9 | 2.0 | 1.9 |

- Eight samples read -1.0, +14.1, -2.2, -1.7, -1.4, -7.5, -0.4 and +4.4 mV (mean +0.5 mV, sigma 6.3 mV, three sigma -18.5 to +19.6 mV). The +14.1 mV sample has MRCC two sigma low and MCD 1.4 sigma high.
- Stage 1 draws 183 uA more (0.33 mW). CRM grows from 5 to 30 units.
- The replica step bench drives 0.5 uA into each o1r, which moves the scaled replica by less than 1 mV, and the bench refuses such a step. The overshoot above was taken with 3 uA into stage 1's o1r.
- Taken back. One sample in eight is still beyond 10 mV and the three-sigma spread is about 19 mV. A replica twice that size would cost about 0.7 mW and still leave the amplifier's own 3.3 mV.

### Attempt 2: wider CMFB devices as well

On top of attempt 1, MCC, MCD and MCM and their replica devices were made twice as wide at the same length and current, in every stage, to lower their threshold mismatch.

- Eight samples read -1.6, +11.6, -2.4, -2.8, -0.8, -7.4, -1.1 and +3.1 mV (mean -0.2 mV, sigma 5.5 mV, three sigma about ±17 mV).
- The common-mode margin fell by 4.5 to 5 deg at every corner (74.6, 75.3, 77.5 and 72.9 deg at tt, ss_hot, ss_cold and ff_cold on the schematic). The extracted cell reads 63.9 deg at its worst corner, so this would very probably leave it near 59 deg. Every other row held (cmfb_reset 2.3 to 3.8 mV, class-AB 2.94 to 4.02).
- Taken back. It does not bring the worst sample within 10 mV, and it costs margin that the drawn cell does not have.

### Where this leaves the CMFB

A replica that predicts the control voltage cannot reach a three-sigma spread of 10 mV within 0.5 mW, because the amplifier's own CMFB devices already use most of that budget. Closing the gap needs a CMFB whose static error does not rest on a replica, such as one in which the output common-mode error itself trims the control bias. Such a correction has to start from a defined state in every bench, which none of the present benches give it.

## Model and its block runs

- The first end-to-end model bench stopped in the threshold run with an unknown subckt sky130_fd_sc_hd__buf_2. signoff supplies a command bench only the kit cells that its listed cells use, and the flash (a level above them) adds a buffer and an xor3. The deck writer now copies the missing kit cells from the PDK's library into every run deck (tools/kitcells.tcl).
- The whole-converter trim deck first failed to load the correction logic: ngspice read `$ROOT` in the d_cosim arguments of an included file as an environment variable, and lowercased it. The deck writer now reads every `.include $ROOT/...` file in and puts the path in itself.
- Stage 1's amplifier noise comes from the schematic ota (k = 1), because the extracted mdac1 is flat. Held at the extracted cell's control voltage, that ota's first stage collapsed at ss_hot (o1n 280 mV off the transient), and the 10 mV operating-point check failed. The noise deck now moves ctrl, through a noiseless loop, until the first-stage common mode matches the transient, and the level-shift gates until the output common mode does. The shifts are printed, and ctrl moved by at most 3.6 mV at the locked corners.
- ngspice ignored `m` on the X line of the ota's CMFB degeneration resistor (m = 12 k) unless some line of the deck placed the kit's res_high_po directly with m, as refnet does in every transient. The noise deck holds no refnet, so the resistor was a single unit and the operating point moved. The noise deck now places a grounded dummy resistor. A deck that holds an ota but no refnet needs the same.
- Stage 1's amplifier noise on the residue reads 300 to 379 uV rms at the locked corners, about twice the plan's estimate, so the model's SNDR at tt is 59.4 dB and the 60 dB stretch row is missed. The 58 dB row is met at every corner.

## Correction logic flow

- The first routed layout had seven met3 spacing violations between the pins at the die edge and the via stacks of the power rails. A 5 um core margin removed them.
- The flow repairs hold with a 0.2 ns margin at both corners. The slack figures come from OpenSTA on the routed layout at each corner on its own, because the flow's own report gives only the worst over both.

## Whole-converter trim

- Stage 1's bits reach the pins only in test mode, where they replace code[1:0]. The tester therefore holds each level for two samples and reads the first with test high and the second with test low. The two samples of a level can decide differently within about a millivolt of a transition, because the comparator remembers the previous sample, and the search then counts that conversion on the side of its test-mode bits.

## Clean-clone CI runs of the model and logic

- The converter bench read no codes in a clean clone: ngspice lowercases a deck's lines, and the absolute path of the correction logic's compiled image in d_cosim's sim_args named a folder with capitals. The run-deck writer now copies each image into the run folder and names it there, as signoff does for plain decks, and an unopened input file fails the run.
- The whole-converter trim stopped at 61 us on ngspice's 8 GB data limit. The session's `delete all` before each stop also deleted the save list, so the paused transient kept every node. Sessions now delete only their last stop.
- Trim samples passed their 20-minute limit on the clock when the block runs of the model and converter benches ran three simulations at a time beside a whole-converter trim (up to fifteen simulations on eight cores). Block runs now go one at a time and trim samples get 40 minutes. A sample still needs 4 to 13 CPU-minutes.

## CI time on a slower host

- The CI run of the binary trim did not finish within its 7200 s. ngspice ran about four times slower on that host than on the one of the earlier runs (here clkgen took 18.5 s at tt against 5 s), and a run of the same commit here needed about 66,000 CPU-seconds for the converter's configuration alone: twelve block runs of stages 1 to 3 of about 1,750 s each (the converter and model benches at four corners, and the trim fault's model bench again), ten trim samples of 1,460 to 3,250 s and four converter runs of 1,120 to 1,520 s.
- Tripling the time-outs (patience = 3) only let that run go on longer.
- Cause: the extracted stage 1 holds 378 MOSFET fingers and 458 MIM units, which ngspice evaluates one by one, and most transient decks used the default sparse solver.
- Fix: the benches simulate the extraction with each set of parallel fingers and MIM units as one instance with m and mult (tools/merge_fingers.tcl, 880 instances become 171), with KLU in every transient deck and reltol 1e-4 in the threshold run. At tt the stage-1 block run went from 407 to 177 s with its residue within 1 uV, trim_steps from 313 to 149 s, and the converter run gave the same codes.
- The first clean-clone run with these passed every row of the converter's configuration in 5,124 s, but its faults then ran on their own: the trim fault's model bench at each corner made its block runs one after another (about 1,250 CPU-s) on four of eight cores, and stage 1's configuration waited behind them. Stage 1's configuration now runs beside the converter's on two cores, and the converter and model benches make up to three block runs at once. The next clean-clone run passed in 6,080 s (101 minutes) on the same host: within the 120-minute limit, still above the 60-minute aim.
