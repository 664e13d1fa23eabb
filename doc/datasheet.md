# hompipe datasheet

hompipe is a 10-bit, 10 MS/s pipelined ADC hard macro on SKY130 for the pixel readout of a line-scan image sensor. The differential input is sampled directly by stage 1 with bottom-plate switching, so the macro needs no sample-and-hold in front of it. Eight fully differential 1.5-bit stages and a 2-bit flash give eighteen raw bits, which the correction logic aligns and adds into a 10-bit code with a one-bit overlap a stage. Stage 1 has a 4-bit trim of its feedback capacitor, set once in production.

```
vinp/vinn ──▶ stage 1 ──▶ stage 2 ──▶ stage 3 ··· stage 8 ──▶ flash
              1x, trim    1/2 x       1/4 x (one cell, six uses)   2 bit
                │           │           │              │
                └─────── 2 bits a stage, 2 from the flash ─┘
                                   ▼
                 hompipe_correct ──▶ code[9:0], valid
clk ──▶ clock generator ──▶ phases, boosted phases, clk_dig
bias ──▶ 10 uA to every stage     reference ladder ──▶ thresholds, decoupling
```

Stage 1's amplifier is a PMOS-input telescopic cascode followed by a pseudo-class-AB output stage with cascode compensation. The output PMOS is driven from the first stage through a switched level-shift capacitor, so the amplifier slews with more than twice its quiescent current in both directions.

## Sources of the figures

Every figure below names the run that made it and what it was simulated on:

- **extracted**: ngspice on stage 1 extracted from its drawn layout (capacitance only, each set of parallel fingers and MIM units as one instance, make extracted) and every other cell from its schematic, through `signoff run` in the clean-clone CI run of commit 4e24f54 (this landing);
- **schematic**: the same run, on benches that hold no stage 1;
- **model**: the real-number SystemVerilog model of the converter with parameters from block runs of the same corner and the same CI run;
- **make trim**, **make wakeup**: the make targets of the same name, run once on commit 663f9d4, before the stage-1 trim was made binary.

The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -20 C) and ff_cold (1.89 V, -20 C), with resistors and MIM capacitors at their high corner for ss and low corner for ff. Min and max are over these four corners. Noise is an estimate from .noise of the amplifier with its operating point taken from a settled transient (ngspice has no periodic noise analysis), and kT/C noise comes from the sampled capacitance.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vinp, vinn | in | 0.6 to 1.2 V each, ±0.6 V differential | common mode 0.9 V, driven through 50 ohm a side in every bench |
| clk | in | 0 to vdd, 10 MHz, 50% duty | sampling ends as clk falls |
| vrefp, vrefn, vcm | in | 1.2 V, 0.6 V, 0.9 V | decoupled on chip (20 pF each), benches drive them through 25 ohm and 1 nH |
| t3, t2, t1, t0 | in | static CMOS levels | stage-1 trim code, t3 the most significant, typical code 8 |
| test | in | static CMOS level | high puts stage 1's two bits on code[1:0] |
| rst_n | in | CMOS level, active low | resets the correction logic |
| code[9:0] | out | 0 to vdd | offset binary, code 512 at zero differential input |
| valid | out | 0 to vdd | high once the pipeline holds a whole conversion after rst_n is released, whatever the state of the bias (Power-up and wake-up) |
| vdd, vss | supply | 1.71 to 1.89 V | -20 to 85 C |

## Electrical characteristics

Conditions: vdd 1.71 to 1.89 V, -20 to 85 C, fs = 10 MS/s, Vref = 0.6 V (1.2 Vpp differential full scale), trim code 8, unless a row says otherwise. Min, typ (tt) and max are over the four locked corners.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| resolution | | | 10 | | bit | |
| conversion rate | | | 10 | | MS/s | |
| latency | sample to code | | 6 | | clock periods | correction logic |
| SNDR | 4.9 MHz (bin 2011 of 4096), -0.5 dBFS | 59.0 | 59.3 | 59.6 | dB | model |
| SFDR | same | 77.7 | 83.8 | 83.8 | dB | model |
| input-referred noise | estimate from .noise and kT/C | 222 | 270 | 277 | uV rms | model parameters |
| INL at sixteen levels | endpoint fit, both conversions of each level | | 0.0005 | 0.0005 | LSB | extracted |
| model against transistors | sixteen levels | | 0 | 0 | LSB | model and extracted |
| power | supply and reference pins, tt only | | 7.30 | | mW | extracted |
| stage-1 loop phase margin | amplify phase, lower of differential and common mode | 63.9 | 65.2 | 66.2 | deg | extracted |
| stage-1 amplifier DC gain | | 81.6 | 82.8 | 83.4 | dB | extracted |
| stage-1 settling error | 45 ns after a full-scale step | | 0.0015 | 0.0041 | mV | extracted |
| stage-1 class-AB ratio | peak over quiescent current, slewing side | 2.47 | 2.60 | 3.11 | | extracted |
| output common mode after reset | from either rail, worst cell | | 3.7 | 6.7 | mV | extracted |
| stage-1 gain error after trim | ten mismatch samples at tt | -0.046 | | 0.037 | % | extracted, model back end |
| stage-1 gain error at code 8 | ten mismatch samples at tt, three sigma of the size | | | 0.095 | % | extracted, model back end |
| trim step | residue slope, a code of t3 to t0, tt | | 0.053 | | % | extracted |
| trim step error | largest step against the mean step, tt | | -0.08 | | mean steps | extracted |
| on-chip Vref | against 0.6 V at the pins | -0.073 | -0.061 | -0.053 | % | schematic |
| comparator offset and threshold error | stage 1, eight mismatch samples at tt, three sigma | -36.0 | | 27.1 | mV | schematic |
| bias start-up | zero state, 1 us supply ramp | | 1.04 | 1.13 | us | schematic |
| wake-up | boost supply discharged, ss_cold | | | 4 | conversions | make wakeup, extracted |

The noise is the sum of each stage's kT/C and amplifier terms referred to the input (stage k divided by 2 to the power k - 1), which the model draws at each conversion. Stage 1's amplifier dominates it (367 uV rms on its residue at tt). Noise in a clocked circuit is an estimate from .noise, because ngspice has no periodic noise analysis.

## Timing

A sample is taken at the end of the clock's high half, when stage 1's early sampling phase p1e falls, about 46 ns after clk rises. The correction logic runs on clk_dig, which rises inside the clock's low half, at least 10 ns after p2 rises and at least 10 ns before p2e falls. The code of sample n is registered on the sixth clk_dig edge after the sample, so it is on code[9:0] from about 5.3 clock periods after the sampling instant until the next clk_dig edge, and it can be read on the rising clk edge that follows (6 periods after the sample's clk rise). valid rises on the sixth clk_dig edge after rst_n is released and stays high.

| quantity | value | source |
|---|---|---|
| latency, sample to code | 6 clock periods | correction logic, converter bench |
| code and valid change | on clk_dig, inside the low half of clk | clock generator bench, schematic |
| setup and hold slack of the logic, slow corner (ss, 1.60 V, 100 C), 5% derate | 12.91 ns and 1.06 ns | rtl_flow (OpenROAD, sky130_fd_sc_hd) |
| setup and hold slack of the logic, fast corner (ff, 1.95 V, -40 C), 5% derate | 14.24 ns and 0.19 ns | rtl_flow |

## Trim

Stage 1's feedback capacitor carries a bridged 4-bit binary trim. One bridge unit in series feeds groups of 1, 2, 4 and 8 units, whose other plates go to Cf's switched plate when their bit is set and to the amplifier input bias when it is clear, so a code adds about a sixteenth of a unit to Cf. The trim code sits on t3 to t0 as static levels (1 kohm to vdd or vss in every bench). The production trim is done as a tester would do it, with the test pin high to read stage 1's bits:

1. At each stage-1 threshold, the input is bisected to the stage-1 transition.
2. Sixteen fine steps across one back-end LSB on either side of the transition are converted, and the mean codes on both sides give the jump, from which the stage-1 gain follows.
3. The gain error is measured at code 8 and at both ends of the range for the slope, and the search then walks from the predicted code to the code with the smallest error.

In CI the same search runs on each mismatch sample's stage-1 bench, with stage 2's sampling network and comparators as load and the model back end reading stage 1's residue. Over ten samples at tt it chose code 8 on eight, 7 on one and 9 on one, left -0.046 to 0.037 % of gain error, and read a three-sigma size of 0.095 % at code 8 before trim. The typical code is therefore 8, and the converter benches hold it at every corner.

The trim steps bench converts -0.1 V and +0.1 V at every code in turn, at tt without mismatch, and reads the slope of stage 1's residue (extracted). Every step lowers the gain, by 0.049 to 0.056 % of the residue slope (0.053 % on average, and no step further than 0.08 mean steps from it), and t0 to t3 weigh 1.023, 1.008, 1.000 and 0.995 of their binary shares. The jump that the trim search reads moves about twice as much, near 0.11 % a code.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| residue slope error (%) | +0.397 | +0.341 | +0.288 | +0.233 | +0.182 | +0.126 | +0.074 | +0.019 |

| code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| residue slope error (%) | -0.029 | -0.084 | -0.136 | -0.190 | -0.241 | -0.294 | -0.347 | -0.400 |

The whole-converter search (make trim, the same search reading code[9:0] and, with test high, stage 1's bits on code[1:0]) was started on the first mismatch draw of seed 7 with the extracted stage 1. It had not finished when this datasheet was written: it had evaluated codes 8, 15, 0 and 7 in about 68 us of transient. A search takes two to three CPU-hours of ngspice, so its result, CPU time and chosen code are not given here.

## Power-up and wake-up

The bias generator starts from a zero state within 1.13 us of a 1 us supply ramp (schematic, worst locked corner). The clock generator's boost supply is charged by a pump from the clock, so the first conversions after the clock starts use weak signal switches. The wake-up run (make wakeup, ss_cold, extracted stage 1, boost supply discharged) converted the sixteen levels from the third clock period on, two samples a level. The first two samples read 192 and 64 for an input whose code is 8, and every code from the fifth sample on was right, so the converter wakes up within 0.4 us of the clock's start at ss_cold. The converter bench itself starts with the boost supply charged to 1.8 vdd. The correction logic needs rst_n low for at least one clk_dig edge, and valid rises six edges after its release. valid counts those six clk_dig edges and does not wait for the bias or the boost supply, so after a supply ramp the codes must be used only once the bias start-up (1.13 us after a 1 us ramp) and the wake-up (0.4 us after the clock starts, at ss_cold) have passed. Codes taken earlier can be wrong while valid is high.

## What the sixteen-level INL resolves

The converter bench applies sixteen levels at the centres of codes 8 + 67 k and reads two conversions of each. Because the levels sit at code centres and the transistor run has no noise, an error smaller than half a code does not show. A figure of 0 LSB at a corner means that every level read its own code, and says nothing finer. Linearity below one code is shown by the model, which agrees with the transistor codes within model_agreement at the same levels, and by the model spectrum (SNDR and SFDR).

## Plots

- Sixteen levels, code less the ideal code, every corner (extracted): sixteen_levels.png
- Stage-1 residue error after a full-scale step, every corner (extracted): stage1_settling.png
- Stage-1 loop gain and phase, differential and common mode, every corner (extracted): stage1_loop.png
- Model spectrum at 4.9 MHz, tt (model): model_spectrum.png
- Drawn stage 1 (layout): mdac1_layout.png
- Stage-1 amplifier, input stage and class-AB output stage (schematic): ota_schematic.png

The curves are drawn by tools/plots.tcl and tools/model_plot.tcl from the run folders of the CI run named above, and the schematic by `make doc/ota_schematic.png`.
