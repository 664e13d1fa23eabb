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

RESULTS_TABLE

## Use

```
make typ     # the whole converter on transistors at tt, with the correction logic in d_cosim
make test    # every build, the project's tests, then signoff run on each configuration
```

`make corners` runs the converter bench at the other locked corners, and `make tests` runs the project's own tests alone.

## Tools

The project needs the machine's ngspice (with XSPICE and d_cosim), xschem, Icarus Verilog, Yosys, tclsh with tcllib, python3 with numpy, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command that judges every locked row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, which CI prints. .ci/run installs the Debian packages it uses and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (mdac1, mdac2, mdac3 with ota1, ota2, ota3, comparator, stagelogic, clkgen, bias, refnet) |
| spice/ | stage1, stage2, stage3, flash and the top hompipe |
| rtl/ | hompipe_correct |
| model/ | real-number SystemVerilog back end |
| benches/ | ngspice testbenches and the d_cosim wrapper |
| tools/ | measurements and the trim search in Tcl |
| tests/ | tests of the measurements and the search |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | cells and ports, design review, design notes |
