# Cells and ports

Every cell is a `.subckt` whose ports come in the order of the tables below. Leaf cells are xschem schematics in xschem/ and are netlisted into build/xschem/CELL.spice. The stage netlists, the flash and the top in spice/ are written by hand.

## Levels

| quantity | value |
|---|---|
| vdd | 1.71 to 1.89 V, 1.8 V typical |
| vcm, vrefp, vrefn | 0.9 V, 1.2 V, 0.6 V from the bench, so Vref = 0.6 V differential |
| input and residue range | ±0.6 V differential, each side 0.6 to 1.2 V |
| stage thresholds | ±Vref/4 = ±150 mV differential |
| flash thresholds | -Vref/2, 0, +Vref/2 |
| amplifier input bias | about 0.5 V, made inside each mdac |
| stage bias current | 10 uA from bias into each mdac's ibias pin |

## Clocking

The period T is 100 ns. The bench clock is high for the first half of the period. p1 follows it (high while clk is high, less the non-overlap gaps) and p2 follows its complement.

| signal | meaning |
|---|---|
| p1, p2 | non-overlapping phases, 0 to vdd, gaps of at most 4.5 ns at every corner |
| p1b, p2b | complements of p1 and p2 |
| p1e, p2e | early copies: rise with p1 and p2, fall at least 0.5 ns before them |
| p1eb, p2eb | complements of p1e and p2e |
| p1x, p2x | boosted copies of p1 and p2, 0 to about 2 vdd, for the thick-oxide signal switches |
| clk_dig | rises inside p2, at least 10 ns after p2 rises and at least 10 ns before p2e falls |

At least 45 ns pass from p2 rising to p2e falling, and from p1 rising to p1e falling, at every corner.

Odd stages and the flash sample in p1 and amplify in p2. Even stages sample in p2 and amplify in p1. A stage's comparators latch at the fall of its own early sampling phase (p1e for odd stages and the flash, p2e for even stages), so the comparator clock is p1eb or p2eb. They decide before the amplify phase begins, and the decision stays on the SR latch until the next latch.

At a rising edge of clk_dig the bits on the pins belong to these samples, counting sample n as the one whose stage-1 comparators latched last:

| stage | 1 | 2, 3 | 4, 5 | 6, 7 | 8, flash |
|---|---|---|---|---|---|
| sample | n | n-1 | n-2 | n-3 | n-4 |

## Leaf cells (xschem)

### clkgen

`clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd vss`

clk is the bench clock after its 50 ohm source. The outputs drive every stage and the flash.

### bias

`ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss`

A constant-gm generator with start-up. Each ibN sources 10 uA into the NMOS diode at an mdac's ibias pin (ib1 to mdac1, ib2 to mdac2, ib3 to ib8 to the six mdac3). A bias left in its zero state cannot reach 1 uA.

### refnet

`vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd vss`

A res_high_po ladder of at least 60 kohm from vrefp to vrefn in eight equal parts, so vrK = vrefn + K (vrefp - vrefn)/8 (vr2 0.75 V, vr3 0.825 V, vr4 0.9 V, vr5 0.975 V, vr6 1.05 V). Each tap is decoupled. vrefp, vrefn and vcm each have at least 20 pF to vss.

### comparator

`inp inn refp refn clk q qb vdd vss`

A latched (StrongARM type) comparator with a signal pair and a threshold pair, followed by an SR latch. It resets while clk is low and decides on the rising edge of clk. q is high when (inp - inn) > (refp - refn). q and qb keep the last decision while the comparator resets.

### stagelogic

`hi lo pa dap dapb dan danb dbp dbpb dbn dbnb b1 b0 vdd vss`

hi is the comparator at +Vref/4 and lo the one at -Vref/4. pa is the stage's amplify phase. Built from sky130_fd_sc_hd cells.

| output | function | drives |
|---|---|---|
| dap, dapb | pa & lo, and its complement | Cs half a: p side to vrefp, n side to vrefn |
| dan, danb | pa & !lo, and its complement | Cs half a: p side to vrefn, n side to vrefp |
| dbp, dbpb | pa & hi, and its complement | Cs half b: p side to vrefp, n side to vrefn |
| dbn, dbnb | pa & !hi, and its complement | Cs half b: p side to vrefn, n side to vrefp |
| b1 | hi & lo | correction logic |
| b0 | hi ^ lo | correction logic |

The DAC level is D = hi + lo - 1, and the two bits carry D + 1 in binary, so they agree with the DAC even when the comparators cross.

### mdac1, mdac2, mdac3

`inp inn op on rp rn vrefp vrefn vcm ps psb pse pseb psx pa pab pax dap dapb dan danb dbp dbpb dbn dbnb ibias vdd vss`

mdac1 has four trim pins after ibias: `... ibias t3 t2 t1 t0 vdd vss`.

| pin | meaning |
|---|---|
| inp, inn | stage input |
| op, on | amplifier outputs |
| rp, rn | residue side of Cf, joined to op and on in the stage netlist |
| ps, psb, pse, pseb, psx | sampling phase, complement, early, early complement, boosted |
| pa, pab, pax | amplify phase, complement, boosted |
| dap to dbnb | DAC selects from stagelogic |
| ibias | 10 uA from bias |
| t3 to t0 | static trim code, t3 the most significant |

In the sampling phase Cs and Cf track the input and the summing node is held at the amplifier input bias. In the amplify phase the residue at op - on is 2 (inp - inn) - D Vref. The CMFB taps sit on rp and rn, so a probe between op/on and rp/rn breaks the CMFB loop together with the Cf loop.

The trim groups of mdac1 are switched by static bits, for which no boosted level exists. A set group reaches Cf's switched plate through a static thin-oxide transmission gate, and a clear group is held at the amplifier input bias by a thin NMOS.

mdac2 and mdac3 share one schematic, mdacnet, which holds the switches, Cs, Cf, the CMFB and the wire loads sized from a parameter k. Each of the two cells places an ota and an mdacnet at the same k (0.5 in mdac2, 0.25 in mdac3). The ota stays beside mdacnet rather than inside it, so the nodes that the benches set and probe (ctrl, pgp, pgn, vbcm, xp, xn and the ota's own) keep their paths, because ngspice ignores an .ic on a missing node with only a warning. Sizes that do not halve from stage 2 to stage 3 are floors in k: the DAC and summing-node switches are at least 3 and 6 um wide and the sense capacitors at least 10 units.

mdacnet: `inp inn op on rp rn xp xn vrefp vrefn vcm ps psb pse psx pa pab pax dap dapb dan danb dbp dbpb dbn dbnb ctrl vbin vbcm vdd vss`, parameter k

### ota

`inp inn outp outn ctrl pgp pgn vbin vbcm ps pa ibias vdd vss`, parameter k

The amplifier of every mdac, kept as its own subcircuit so that .noise can run on it alone. One schematic serves all stages through its size parameter k, which scales every width and capacitor: k = 1 in mdac1, 0.5 in mdac2 and 0.25 in mdac3. Each mdac netlist carries the same `.subckt ota`, and ngspice keeps the first copy that a deck reads.

| pin | meaning |
|---|---|
| inp, inn, outp, outn | summing nodes and outputs |
| ctrl | CMFB control node |
| pgp, pgn | gates of the output PMOS, driven through the level-shift capacitors |
| vbin | amplifier input bias, held on the summing nodes in sampling |
| vbcm | CMFB control bias from the half-circuit replica |
| ps, pa | sampling and amplify phases |
| ibias | 10 uA from bias |

The level-shift capacitors, their switches, the bias generator and the replica are inside the ota. The cascode gates come from diodes biased from the devices' own operating points, so they follow the saturation voltage of the devices they protect: a wide PMOS diode from the tail replica node, and a short regular-Vt NMOS diode over lvt NMOS cascodes, whose threshold step holds the current sinks about 0.12 V above their Vdsat hot or cold. The input pair and its replicas have their bulk on vdd, so the input bias vbin stays low while the tail node rises. The CMFB device is a degenerated lvt NMOS, whose control level sits at 0.55 to 0.66 V where the thin control-side switches conduct at every corner.

## Levels above (SPICE)

| netlist | ports |
|---|---|
| stage1 | `inp inn rp rn vrefp vrefn vcm vthp vthn ps psb pse pseb psx pa pab pax ibias t3 t2 t1 t0 b1 b0 vdd vss` |
| stage2, stage3 | `inp inn rp rn vrefp vrefn vcm vthp vthn ps psb pse pseb psx pa pab pax ibias b1 b0 vdd vss` |
| flash | `inp inn vr2 vr4 vr6 clk b1 b0 vdd vss` |
| hompipe | `vinp vinn clk vrefp vrefn vcm t3 t2 t1 t0 test rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd vss` |

A stage holds its mdac, two comparators and its stagelogic. vthp is vr5 and vthn is vr3: the comparator hi takes refp = vthp and refn = vthn, and lo takes them crossed. The comparator clock is pseb. Odd stages take ps = p1 and pa = p2, even stages the reverse.

The flash has three comparators on stage 8's residue, clocked by p1eb, at +Vref/2 (refp vr6, refn vr2), 0 (vr4, vr4) and -Vref/2 (vr2, vr6). The count f of comparators that are high is its output, b1 b0 = f in binary.

## Correction logic

hompipe_correct takes the eighteen raw bits (stage 1 on raw[17:16] to the flash on raw[1:0]) on each rising edge of clk_dig, delays each stage to line up with the flash by the table in Clocking, and forms

code = sum over stages k = 1..8 of d_k 2^(9-k) + f

where d_k is stage k's two bits (0, 1 or 2). The sum is clamped to 0 and 1023. An input of 0 V differential gives 512, and one LSB is 2 Vref / 1024 = 1.17 mV. With test high, code[1:0] carries stage 1's two bits of the same sample.
