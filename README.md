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

Supply is 1.71 to 1.89 V and temperature -20 to 85 C. vrefp, vrefn and vcm (1.2 V, 0.6 V, 0.9 V) and the clock come from the bench through real source impedances. The cells, their ports and the clocking are in doc/cells.md, and doc/datasheet.md is the integrator's view (pins, characteristics, timing, trim, wake-up).

## Results

Every figure below comes from the CI run of this landing (`bash .ci/run` in a clean clone with an empty HOME, commit 4e24f54), through `signoff run`. Stage 1 is simulated from signoff's C-only extraction of its drawn layout in every bench that holds it (extracted), with each set of parallel fingers and MIM units written as one instance (`make extracted`, tools/merge_fingers.tcl), every other cell from its schematic. Model figures come from the real-number model with parameters from block runs of the same corner and the same run. The converter's configuration ended SIGNOFF PASS and stage 1's own configuration ended SIGNOFF PASS. The one open item, the output common mode under mismatch, is not a row and stands on signoff/pending with its best figure.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|
| inl_typical, inl_corners | sixteen levels against the endpoint fit, both conversions of each, trim code 8 (LSB) | at most 1 at tt, 1.5 at every corner | 0.0005 | 0.0005 | 0.0005 | 0.0005 | extracted |
| power | supply and reference pins over the converter run (mW) | at most 16 at tt | 7.30 | | | | extracted |
| model_agreement | largest model code less transistor code at the sixteen levels (LSB) | at most 1 | 0 | 0 | 0 | 0 | model, extracted |
| sndr | model spectrum at 4.9 MHz, -0.5 dBFS, 4096 points (dB) | at least 58 | 59.3 | 59.0 | 59.6 | 59.1 | model |
| sfdr | same record (dB) | at least 68 | 83.8 | 78.1 | 77.9 | 77.7 | model |
| sndr_stretch (stretch) | same record (dB) | at least 60 | missed at every corner (best 59.6 dB) | | | | model |
| stage1_pm | stage-1 loop phase margin, lower of differential and common mode (deg) | at least 55 | 65.2 | 63.9 | 66.2 | 65.0 | extracted |
| stage1_dc_gain (stretch) | stage-1 amplifier DC gain (dB) | at least 72 | 82.8 | 81.6 | 82.4 | 83.4 | extracted |
| stage1_settling | residue error 45 ns into amplify after a full-scale input (mV) | at most 1.2 | 0.0015 | 0.0041 | 0.0024 | 0.0008 | extracted |
| stage1_class_ab | level-shifted PMOS and NMOS peak over quiescent current, slewing sides | at least 2 | 2.60 | 2.63 | 3.11 | 2.47 | extracted |
| stage2_pm | (deg) | at least 55 | 75.3 | 75.2 | 77.0 | 73.7 | schematic |
| stage3_pm | (deg) | at least 55 | 80.7 | 81.4 | 82.8 | 79.2 | schematic |
| cmfb_reset | output common mode after start-up and from either rail, worst cell (mV) | at most 10 | 3.7 | 2.6 | 2.9 | 6.7 | extracted |
| bias_start | worse of ramp and zero state (us) | at most 5 | 1.04 | 1.09 | 1.13 | 0.99 | schematic |
| bias_started | master current 10 us after the ramp (uA) | at least 1 | 10.11 | 9.56 | 7.26 | 11.21 | schematic |
| trimmed_gain | stage-1 gain error after trim, ten mismatch samples at tt (%) | within ±0.1 | -0.046 to +0.037, code 8 on eight samples, 7 and 9 on one each | | | | extracted, model back end |
| trim_range | size of the gain error at code 8, three sigma (%) | at most 0.4 | 0.095 (mean + 3 sigma; mean - 3 sigma -0.025) | | | | extracted, model back end |

| row | figure | limit | value |
|---|---|---|---|
| logic_bench | codes of hompipe_correct that differ from the bench's own sum | 0 | 0 |
| logic_bench_length | codes compared | at least 1000 | 2781 |
| logic_reset | unknown code and valid bits after reset in Icarus | 0 | 0 |
| logic_route | routing violations after the stock OpenROAD flow on sky130_fd_sc_hd | 0 | 0 |
| logic_setup_slow, logic_hold_slow | worst setup and hold slack, ss 1.60 V 100 C, 5% derate (ns) | at least 0 | 12.91, 1.06 |
| logic_setup_fast, logic_hold_fast | worst setup and hold slack, ff 1.95 V -40 C, 5% derate (ns) | at least 0 | 14.24, 0.19 |

The project's own rows (signoff/hompipe.toml) hold at every locked corner as well: p1 to p1e and p2 to p2e at least 45.86 ns, non-overlap gaps 1.25 to 2.63 ns, early phases at least 0.68 ns ahead, clk_dig at least 16.3 ns inside p2, on-chip Vref within 0.073% of the bench's, ladder current at most 8.75 uA, signal switches at most 632 ohm, each cell's gain at a full-scale residue within 0.014% of its gain near zero, replica bias loop overshoot at most 6.1%, every step of the stage-1 trim lowering the residue slope at tt without mismatch (trim_monotonic: no step rising) with no step further than 0.08 mean steps from the mean step of 0.053% (trim_step_size: within ±0.5), and comparator offset with threshold error within -36 to +27 mV at three sigma over eight mismatch samples.

Four planted faults are caught: a CMFB sense set entered twelve times too small (cmfb_reset), a stage-1 trim group tied to a Cs plate instead of Cf's (sndr falls to 48.1 to 48.9 dB), one stage-1 alignment register too few in the logic (logic_bench), and a via left out of the drawn stage 1 (its LVS).

The sixteen-level figure resolves one code at each level, so errors below half a code are the model's to show (model_agreement, then sndr and sfdr). Crossed corners that the locked ones do not hold are in doc/corners.md. Every block holds its rows there on the schematic; they have not been rerun on the extracted stage 1.

### Drawn stage 1

mdac1 and its ota are drawn by two short Magic Tcl scripts (layout/mdac1.tcl, layout/ota.tcl; picture in doc/mdac1_layout.png). signoff/mdac1.toml judges the drawn cell on signoff's own extraction (fingers not merged), and in the same CI run it ended SIGNOFF PASS: zero DRC errors in Magic and the kit's KLayout deck, LVS matched, 108,200 um2, the planted missing via caught, and the locked row drawn_settling met on the extracted netlist at every corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| drawn_settling: residue error 45 ns into amplify, mdac1 extracted (mV) | at most 1.2 mV | 0.0633 | 0.0313 | 0.0030 | 0.0280 |

Its bench holds mdac1 alone, with ideal phases at the clock generator's edges, ideal DAC selects, stage 2's sampling network as load and the lowest bias current of the locked corners (7.26 uA), because the other cells are not drawn. doc/design_notes.md (Drawn stage 1) records what the extraction moved and how the cell was mended for it.

### Make targets run once

- `make trim SEED=7` (production trim on the whole converter, extracted stage 1): started on commit 663f9d4, before the stage-1 trim was made binary, on the first mismatch draw of seed 7, but it had not finished when the session ended. It had evaluated codes 8, 15, 0 and 7 in about 68 us of transient (ngspice about 100 CPU-seconds a microsecond of the whole converter), so a whole search needs two to three CPU-hours. A first attempt stopped at 61 us on ngspice's 8 GB data limit, because the session deleted its save list with its stops; that is mended. The second draw of the seed was stopped to keep cores free for the CI run.
- `make wakeup` (ss_cold, boost supply discharged, commit 663f9d4): the codes are right from the fifth sample, 0.4 us after the clock starts.
- `make rtl` (commit 663f9d4): the same figures as the logic rows above.
- The model spectrum at tt of the CI run itself is drawn in doc/model_spectrum.png (`make plots`). `make sndr FIN=...` runs the same bench at tt at another input frequency (no run of it is recorded).

## CPU

The whole CI run took 101 minutes (6,080 s) on eight cores, with both configurations and their faults, on a 2 GHz host on which ngspice runs about four times slower than on the host of the runs before 38d8e91 (clkgen 18 s at tt against 5 s). That is above the 60-minute aim and within the 120-minute limit; the converter's spec part took 4,831 s and its faults 1,051 s. Seconds of CPU for each run of the same CI run (ngspice's elapsed time, or the bench's own CPU count where it runs several simulations):

| bench | tt | ss_hot | ss_cold | ff_cold | mismatch samples at tt |
|---|---|---|---|---|---|
| bias_startup | 2 | 2 | 1 | 1 |  |
| clkgen | 18 | 18 | 18 | 25 |  |
| cmfb | 72 | 72 | 79 | 86 |  |
| comparator_offset |  |  |  |  | 8, 276 to 378 each |
| converter | 2,037 | 1,968 | 2,150 | 2,499 |  |
| fullscale_gain | 632 | 620 | 660 | 651 |  |
| model | 1,096 | 1,087 | 1,146 | 1,145 |  |
| refnet | 57 | 57 | 60 | 82 |  |
| replica_step | 100 | 104 | 113 | 99 |  |
| rtl_bench | 3 |  |  |  |  |
| rtl_flow | 255 |  |  |  |  |
| rtl_reset | 0 |  |  |  |  |
| stage1_loop | 473 | 484 | 471 | 489 |  |
| stage1_settle | 254 | 257 | 275 | 270 |  |
| stage2_loop | 337 | 353 | 345 | 336 |  |
| stage3_loop | 323 | 316 | 308 | 317 |  |
| switches | 34 | 33 | 37 | 46 |  |
| trim |  |  |  |  | 10, 784 to 1,973 each |
| trim_steps | 194 |  |  |  |  |

The converter's figure holds the transistor run (ngspice's elapsed time, 1,070 to 1,630 s) and its block runs and model (870 to 910 s). The model bench's holds its block runs, which add the input network and the amplifier noise runs. rtl_bench, rtl_reset and rtl_flow run once, without corners. A trim sample's time follows the number of conversions its search needs (170 to 407). Stage 1's configuration ran beside the converter's: its benches took 155 to 181 s a corner, and its DRC, LVS and extraction 47, 14 and 13 s.

## Use

```
make typ      # the whole converter on transistors at tt, with the correction logic in d_cosim
make test     # every build, the project's tests, then signoff run on each configuration
make sndr FIN=4.9M   # model spectrum at tt, with its plot
make trim SEED=7     # production trim on the whole converter, mismatch draws of that seed
make rtl      # logic bench, reset test and OpenROAD flow of hompipe_correct
make wakeup   # converter at ss_cold from a discharged boost supply
```

`make corners` runs the converter bench at the other locked corners, `make tests` runs the project's own tests alone, `make layout` draws the stage-1 MDAC (ota and mdac1) in Magic into build/layout, `make pex` runs signoff's DRC, LVS and extraction of it and writes the extracted netlist to build/extracted, `make extracted` writes beside it the netlist that the converter's benches simulate (build/extracted/mdac1_merged.spice, the same extraction with each set of parallel fingers and MIM units as one instance, m and mult equal to their count), and `make plots RUN=folder` draws the datasheet's curves from a finished sign-off run. Earlier CI runs are listed in doc/ci_runs.md.

## Tools

The project needs the machine's ngspice (with XSPICE and d_cosim), xschem, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with the stock flow under $FLOW_HOME, tclsh with tcllib, python3 with numpy, gnuplot (Debian's gnuplot-nox, for the spectrum plot and its test), the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command that judges every locked row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, which CI prints. .ci/run installs the Debian packages it uses and runs `make test`. The schematic picture (`make doc/ota_schematic.png`) needs Debian's xvfb and xauth, which CI does not use.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (mdac1, mdac2, mdac3 with the shared ota and mdacnet, comparator, stagelogic, clkgen, bias, refnet) |
| spice/ | stage1, stage2, stage3, flash and the top hompipe |
| rtl/ | hompipe_correct |
| model/ | real-number SystemVerilog model of the whole converter, and the back end of the trim bench |
| benches/ | ngspice testbenches (block runs of the model in benches/blocks), the d_cosim wrapper and the logic's SystemVerilog benches |
| tools/ | measurements, the block runs, the model bench and spectrum, both trim searches, the logic benches, the runner that names probes in extracted cells and the merging of parallel extracted devices, in Tcl |
| tests/ | tests of the measurements and the search |
| signoff/ | sign-off configurations of the converter and the drawn stage 1, the locked limits and the open items |
| layout/ | Magic Tcl scripts of mdac1 and its ota |
| flow/ | the OpenROAD flow's configuration, constraints and script for hompipe_correct |
| doc/ | datasheet with its pictures, cells and ports, design review, design notes, crossed corners, CI runs |

The leaf schematics were first drafted from device lists by scripts that are not part of the repository. They are kept and edited as xschem schematics from here on.
