# hompipe

hompipe is a 10-bit, 10 MS/s pipelined ADC hard macro on SKY130 for the pixel readout of a line-scan image sensor. The differential input (1.2 Vpp) is sampled directly by stage 1 with bottom-plate switching. Eight fully differential 1.5-bit stages and a 2-bit flash give eighteen raw bits, which the SystemVerilog correction logic aligns and adds into a 10-bit code. Stage 1 carries the accuracy: its amplifier is a PMOS-input telescopic cascode followed by a pseudo-class-AB output stage with cascode compensation, and its feedback capacitor has a 4-bit bridge trim.

```
vinp/vinn ──▶ stage 1 ──▶ stage 2 ──▶ stage 3 ··· stage 8 ──▶ flash
              mdac1       mdac2       mdac3 (one cell, six uses)   2 bit
              1x, trim    1/2 x       1/4 x
                │           │           │              │
                └─────── 2 bits a stage, 2 from the flash ─┘
                                   ▼
                 hompipe_correct (SystemVerilog) ──▶ code[9:0], valid
clk ──▶ clkgen ──▶ phases and boosted phases to every stage, clk_dig
bias ──▶ 10 uA to every stage        refnet ──▶ ladder taps, decoupling
```

Supply is 1.71 to 1.89 V and temperature -20 to 85 C. vrefp, vrefn and vcm (1.2 V, 0.6 V, 0.9 V) and the clock come from the bench through real source impedances. The cells, their ports and the clocking are in doc/cells.md.

## Results

Every figure below comes from the schematic (no extracted layout is simulated yet), simulated with the PDK's models in ngspice through `signoff run` in the CI run of this landing (`bash .ci/run` in a clean clone with an empty HOME). It ended SIGNOFF OPEN: every locked row that is built is met, and what is not built stands in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| inl_typical, inl_corners: sixteen levels against the endpoint fit, both codes of each, trim code 8 | at most 1 LSB at tt, 1.5 LSB at every corner | 0.0005 | 0.0005 | 0.0005 | 0.0005 |
| power: supply and reference pins over the converter run | at most 16 mW at tt | 7.25 | | | |
| stage1_pm: stage-1 loop phase margin, lower of differential and common mode | at least 55 deg | 80.2 | 78.7 | 80.3 | 78.8 |
| stage1_dc_gain (stretch) | at least 72 dB | 86.8 | 84.1 | 87.8 | 87.3 |
| stage1_settling: residue error 45 ns into amplify | at most 1.2 mV | 0.0004 | 0.0030 | 0.0018 | 0.0001 |
| stage1_class_ab: level-shifted PMOS and NMOS peak over quiescent current, slewing sides | at least 2 | 3.04 | 2.93 | 3.97 | 2.89 |
| stage2_pm | at least 55 deg | 79.7 | 79.6 | 81.2 | 77.8 |
| stage3_pm | at least 55 deg | 84.4 | 85.0 | 86.2 | 82.6 |
| cmfb_reset: CMFB from either rail, worst cell | at most 10 mV | 2.6 | 2.5 | 1.9 | 5.7 |
| bias_start: worse of ramp and zero state | at most 5 us | 1.04 | 1.09 | 1.13 | 0.99 |
| bias_started: master current 10 us after the ramp | at least 1 uA | 10.1 | 9.56 | 7.26 | 11.2 |
| trimmed_gain: stage-1 gain error after trim, ten mismatch samples at tt (%) | within ±0.1% | -0.051 to +0.061, codes 7 and 8 | | | |
| trim_range: size of the gain error at code 8, three sigma (%) | at most 0.4% | 0.141 (signed values -0.122 to -0.028) | | | |

The project's own rows (signoff/hompipe.toml) hold at every locked corner as well: p1 to p1e and p2 to p2e at least 45.86 ns, non-overlap gaps 1.25 to 2.63 ns, early phases at least 0.68 ns ahead, clk_dig at least 16.3 ns inside p2, on-chip Vref within 0.073% of the bench's, ladder current at most 8.75 uA, signal switches at most 632 ohm, each cell's gain at a full-scale residue within 0.009% of its gain near zero, replica bias loop overshoot at most 1.6%, and comparator offset with threshold error within -36 to +27 mV at three sigma over eight mismatch samples. The planted CMFB fault (tests/cases/faults) is caught by cmfb_reset.

The typical trim code is 8. The converter holds it at every corner, and all sixteen levels read their ideal codes there. The sixteen-level figure resolves one code at each level, so errors below half a code are for the model to show. Crossed corners that the locked ones do not hold are in doc/corners.md. The stage amplifier misses some of them, which signoff/pending lists.

## CPU

The whole CI run took 11 minutes on eight cores (680 s, with the converter at four corners, ten trim samples, eight comparator samples and the fault's reruns). ngspice's time for each run of the same CI run, in seconds:

| bench | tt | ss_hot | ss_cold | ff_cold | mismatch samples at tt |
|---|---|---|---|---|---|
| converter | 207 | 200 | 197 | 241 | |
| trim | | | | | 10, 121 to 363 each |
| comparator_offset | | | | | 8, 69 to 71 each |
| fullscale_gain | 171 | 164 | 193 | 171 | |
| stage1_loop | 68 | 69 | 69 | 68 | |
| stage2_loop | 60 | 62 | 61 | 62 | |
| stage3_loop | 60 | 63 | 61 | 62 | |
| stage1_settle | 29 | 30 | 32 | 31 | |
| replica_step | 23 | 25 | 25 | 23 | |
| cmfb | 14 | 16 | 16 | 17 | |
| refnet | 8 | 8 | 9 | 11 | |
| switches | 7 | 7 | 7 | 9 | |
| clkgen | 4 | 4 | 4 | 6 | |
| bias_startup | under 1 | under 1 | under 1 | under 1 | |

## Use

```
make typ     # the whole converter on transistors at tt, with the correction logic in d_cosim
make test    # every build, the project's tests, then signoff run on each configuration
```

`make corners` runs the converter bench at the other locked corners, `make tests` runs the project's own tests alone, and `make layout` draws the stage-1 MDAC (ota and mdac1) in Magic into build/layout. The layout is drawn but not yet signed off, so every figure above still comes from the schematic.

## Tools

The project needs the machine's ngspice (with XSPICE and d_cosim), xschem, Icarus Verilog, Yosys, tclsh with tcllib, python3 with numpy, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command that judges every locked row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, which CI prints. .ci/run installs the Debian packages it uses and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (mdac1, mdac2, mdac3 with the shared ota and mdacnet, comparator, stagelogic, clkgen, bias, refnet) |
| spice/ | stage1, stage2, stage3, flash and the top hompipe |
| rtl/ | hompipe_correct |
| model/ | real-number SystemVerilog back end |
| benches/ | ngspice testbenches and the d_cosim wrapper |
| tools/ | measurements and the trim search in Tcl |
| tests/ | tests of the measurements and the search |
| signoff/ | sign-off configuration, the locked limits and the open items |
| layout/ | Magic Tcl scripts of mdac1 and its ota |
| doc/ | cells and ports, design review, design notes, crossed corners, layout picture |

The leaf schematics were first drafted from device lists by scripts that are not part of the repository. They are kept and edited as xschem schematics from here on.
