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

Every figure in the first table comes from ngspice with the PDK's models, through `signoff run` in the CI run of this landing (`bash .ci/run` in a clean clone with an empty HOME). Stage 1 is simulated from signoff's C-only extraction of its drawn layout, every other cell from its schematic. The converter's configuration ended SIGNOFF OPEN: every locked row that is built is met, and what is not built stands in signoff/pending. Stage 1's own configuration ended SIGNOFF PASS (below).

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| inl_typical, inl_corners: sixteen levels against the endpoint fit, both codes of each, trim code 8 | at most 1 LSB at tt, 1.5 LSB at every corner | 0.0005 | 0.0005 | 0.0005 | 0.0005 |
| power: supply and reference pins over the converter run | at most 16 mW at tt | 7.30 | | | |
| stage1_pm: stage-1 loop phase margin, lower of differential and common mode | at least 55 deg | 65.1 | 63.9 | 66.2 | 65.0 |
| stage1_dc_gain (stretch) | at least 72 dB | 82.8 | 81.6 | 82.4 | 83.4 |
| stage1_settling: residue error 45 ns into amplify | at most 1.2 mV | 0.0015 | 0.0041 | 0.0024 | 0.0008 |
| stage1_class_ab: level-shifted PMOS and NMOS peak over quiescent current, slewing sides | at least 2 | 2.59 | 2.62 | 3.10 | 2.47 |
| stage2_pm | at least 55 deg | 75.3 | 75.2 | 77.0 | 73.7 |
| stage3_pm | at least 55 deg | 80.7 | 81.4 | 82.8 | 79.2 |
| cmfb_reset: CMFB after start-up and from either rail, worst cell | at most 10 mV | 3.8 | 2.6 | 2.9 | 6.7 |
| bias_start: worse of ramp and zero state | at most 5 us | 1.04 | 1.09 | 1.13 | 0.99 |
| bias_started: master current 10 us after the ramp | at least 1 uA | 10.1 | 9.56 | 7.26 | 11.2 |
| trimmed_gain: stage-1 gain error after trim, ten mismatch samples at tt (%) | within ±0.1% | -0.065 to +0.037, code 8 | | | |
| trim_range: size of the gain error at code 8, three sigma (%) | at most 0.4% | 0.084 (signed values -0.065 to +0.037) | | | |

The project's own rows (signoff/hompipe.toml) hold at every locked corner as well: p1 to p1e and p2 to p2e at least 45.86 ns, non-overlap gaps 1.25 to 2.63 ns, early phases at least 0.68 ns ahead, clk_dig at least 16.3 ns inside p2, on-chip Vref within 0.073% of the bench's, ladder current at most 8.75 uA, signal switches at most 632 ohm, each cell's gain at a full-scale residue within 0.009% of its gain near zero, replica bias loop overshoot at most 6.1%, and comparator offset with threshold error within -36 to +27 mV at three sigma over eight mismatch samples. The planted CMFB fault (tests/cases/faults) is caught by cmfb_reset, and the planted missing via by the LVS of the drawn stage 1.

The typical trim code is 8. The converter holds it at every corner, and all sixteen levels read their ideal codes there. The sixteen-level figure resolves one code at each level, so errors below half a code are for the model to show. Crossed corners that the locked ones do not hold are in doc/corners.md. Every block, the stage amplifier included, holds its rows there on the schematic; they have not been rerun on the extracted stage 1.

### Drawn stage 1

mdac1 and its ota are drawn by two short Magic Tcl scripts (layout/mdac1.tcl, layout/ota.tcl; picture in doc/mdac1_layout.png). signoff/mdac1.toml judges the drawn cell, and in the CI run of this landing it ended SIGNOFF PASS: zero DRC errors in Magic and the kit's KLayout deck, LVS matched, 108,200 um2, the planted missing via caught, and the locked row drawn_settling met on the extracted netlist at every corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| drawn_settling: residue error 45 ns into amplify, mdac1 extracted (mV) | at most 1.2 mV | 0.063 | 0.031 | 0.0031 | 0.028 |

Its bench holds mdac1 alone, with ideal phases at the clock generator's edges, ideal DAC selects, stage 2's sampling network as load and the lowest bias current of the locked corners (7.26 uA), because the other cells are not drawn. doc/design_notes.md (Drawn stage 1) records what the extraction moved and how the cell was mended for it.

## CPU

The whole CI run took 22 minutes on eight cores (1,290 s, with the converter at four corners, ten trim samples, eight comparator samples, the drawn stage 1's checks and both faults' reruns). The benches that hold stage 1 run on its extraction, whose ota has about 300 drawn fingers and whose wiring adds about 1,100 capacitors, which roughly doubles their time. ngspice's elapsed time for each run of the same CI run, in seconds:

| bench | tt | ss_hot | ss_cold | ff_cold | mismatch samples at tt |
|---|---|---|---|---|---|
| converter | 310 | 298 | 308 | 369 | |
| trim | | | | | 10, 142 to 730 each |
| comparator_offset | | | | | 8, 70 to 71 each |
| fullscale_gain | 286 | 300 | 289 | 303 | |
| stage1_loop | 123 | 125 | 123 | 125 | |
| stage2_loop | 61 | 62 | 61 | 60 | |
| stage3_loop | 61 | 62 | 62 | 60 | |
| stage1_settle | 55 | 53 | 61 | 62 | |
| replica_step | 42 | 52 | 39 | 37 | |
| cmfb | 22 | 25 | 24 | 25 | |
| refnet | 8 | 9 | 9 | 14 | |
| switches | 7 | 7 | 7 | 9 | |
| clkgen | 4 | 4 | 4 | 6 | |
| bias_startup | under 1 | under 1 | under 1 | under 1 | |
| stage1_settle of the drawn cell alone (signoff/mdac1.toml) | 26 | 24 | 24 | 26 | |

## Use

```
make typ     # the whole converter on transistors at tt, with the correction logic in d_cosim
make test    # every build, the project's tests, then signoff run on each configuration
```

`make corners` runs the converter bench at the other locked corners, `make tests` runs the project's own tests alone, `make layout` draws the stage-1 MDAC (ota and mdac1) in Magic into build/layout, and `make pex` runs signoff's DRC, LVS and extraction of it and writes the extracted netlist to build/extracted.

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
| tools/ | measurements, the trim search and the runner that names probes in extracted cells, in Tcl |
| tests/ | tests of the measurements and the search |
| signoff/ | sign-off configurations of the converter and the drawn stage 1, the locked limits and the open items |
| layout/ | Magic Tcl scripts of mdac1 and its ota |
| doc/ | cells and ports, design review, design notes, crossed corners, layout picture |

The leaf schematics were first drafted from device lists by scripts that are not part of the repository. They are kept and edited as xschem schematics from here on.
