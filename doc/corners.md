# Crossed corners

The locked corners pair slow transistors with a low supply and high passives, and fast transistors with a high supply and low passives. We ran each block's shortest bench once at the crossings that the specified ranges (1.71 to 1.89 V, -20 to 85 C) also allow, to find a block that works only where process, supply, temperature and passives move together. Every figure below is from the schematic, through `signoff sim` on a scratch configuration that holds these corners and the project's benches. These runs are not part of CI.

| corner | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ff_hot_hi | ff | 1.89 | 85 | low |
| ss_cold_hi | ss | 1.89 | -20 | high |
| sf_cold | sf | 1.71 | -20 | typical |
| sf_hot | sf | 1.71 | 85 | typical |
| fs_cold | fs | 1.71 | -20 | typical |
| fs_hot | fs | 1.71 | 85 | typical |
| ss_hot_rclow | ss | 1.71 | 85 | low |
| ff_cold_rchigh | ff | 1.89 | -20 | high |

## Clock generator

| corner | p1 to p1e (ns) | p2 to p2e (ns) | gaps (ns) | early (ns) | clk_dig after p2, before p2e (ns) | boosted level (V) |
|---|---|---|---|---|---|---|
| ff_hot_hi | 47.6 | 47.6 | 1.28 to 1.75 | 0.64 | 18.1, 29.5 | 3.43 |
| ss_cold_hi | 46.9 | 46.8 | 1.68 to 2.07 | 1.09 | 26.3, 20.5 | 3.46 |
| sf_cold | 46.6 | 46.2 | 2.00 to 2.40 | 1.17 | 18.6, 27.6 | 3.11 |
| sf_hot | 46.8 | 46.7 | 1.79 to 2.27 | 0.99 | 21.1, 25.6 | 3.07 |
| fs_cold | 47.1 | 47.0 | 1.61 to 2.08 | 0.88 | 25.1, 21.9 | 3.10 |
| fs_hot | 47.1 | 47.0 | 1.58 to 2.14 | 0.83 | 28.0, 19.0 | 3.06 |
| ss_hot_rclow | 46.7 | 46.6 | 1.94 to 2.47 | 0.92 | 17.5, 29.1 | 3.05 |
| ff_cold_rchigh | 47.5 | 47.3 | 1.31 to 1.67 | 0.97 | 28.3, 19.0 | 3.48 |

Every clocking row holds at every crossing.

## Stage amplifiers

stage1_loop, stage2_loop, stage3_loop, cmfb and stage1_settle at each crossing and at the locked corners, on the amplifier with lvt NMOS cascodes over a short regular-Vt diode, wider PMOS cascodes, a 4.5 um tail resistor and the input pair's bulk on vdd. The margins are stage 1's, with the lowest common-mode margin of stages 2 and 3 beside them, and the headroom is stage 1's smallest Vds - Vdsat with its device.

| corner | stage 1 margin, DM / CM (deg) | stage 2, 3 CM margin (deg) | DC gain (dB) | smallest Vds - Vdsat (mV) | cmfb (mV) | settling error (mV) | class-AB ratio |
|---|---|---|---|---|---|---|---|
| tt | 89.5 / 75.2 | 75.3, 80.7 | 86.2 | 130, MNSN | 2.5 | 0.0003 | 3.02 |
| ss_hot | 90.1 / 73.8 | 75.2, 81.4 | 85.1 | 119, MIN | 2.9 | 0.0015 | 2.94 |
| ss_cold | 92.5 / 75.7 | 77.0, 82.8 | 86.1 | 111, MIN | 3.1 | 0.0009 | 3.83 |
| ff_cold | 88.5 / 74.3 | 73.7, 79.2 | 86.7 | 138, MB0 | 4.9 | 0.0001 | 2.92 |
| ff_hot_hi | 85.9 / 70.0 | 70.2, 76.7 | 84.4 | 121, MNCP | 4.1 | 0.0003 | 2.12 |
| ss_cold_hi | 93.1 / 79.9 | 79.7, 84.3 | 87.2 | 116, MIN | 4.9 | 0.0004 | 3.72 |
| sf_cold | 91.7 / 78.2 | 77.6, 82.3 | 86.0 | 125, MRCM | 6.5 | 0.0002 | 3.07 |
| sf_hot | 88.8 / 74.5 | 74.7, 80.3 | 84.7 | 123, MB0 | 6.3 | 0.0006 | 2.43 |
| fs_cold | 90.0 / 66.9 | 70.1, 78.1 | 86.0 | 134, MNSN | 8.0 | 0.0001 | 3.06 |
| fs_hot | 87.3 / 66.8 | 69.2, 76.9 | 81.6 | 118, MRPC | 6.5 | 0.0008 | 2.32 |
| ss_hot_rclow | 85.5 / 59.6 | 62.7, 72.1 | 82.2 | 128, MNSP | 3.6 | 0.0009 | 2.12 |
| ff_cold_rchigh | 92.3 / 82.5 | 81.7, 85.6 | 86.4 | 129, MIN | 5.2 | 0.0011 | 4.21 |

Every row and the 100 mV headroom rule now hold at every crossing, and the common-mode loop crosses over below the differential one everywhere (the closest is stage 3 at fs_hot, 46.4 against 46.9 MHz). Stages 2 and 3 keep at least 121 mV of headroom. The largest static common-mode offset the benches' own check saw was 6.8 mV. The replica loop overshoots 1.33 to 1.61 % at the locked corners and the full-scale gain stays within 0.016 %. The converter at tt draws 7.27 mW against 7.23 before.

The amplifier before this change missed at five crossings, and the history is in the design notes:
- At fs_cold the common-mode loop first kept only 34.9 deg, from a pole between the CMFB sense set and the control node where the thin control taps barely conducted. lvt taps brought it to 71.4 deg.
- At fs_hot the PMOS cascodes sat 84 mV inside triode and the DC gain was 70.9 dB, because their gate and the input bias both hung from the tail replica node.
- At ff_hot_hi the NMOS cascodes kept 24 mV and at ss_hot_rclow they sat 35 mV inside triode, because the drop of the long NMOS cascode diode grew with temperature. The class-AB ratio there was 1.97 to 1.99. At sf_hot and ff_cold_rchigh the smallest margins were 62 and 98 mV.

These crossings cannot be rows, because the lock fixes the corners and sf and fs are no locked process. They were run on the schematic of stage 1, before its CMFB and taps were changed for the drawn cell, and have not been rerun on the extraction.

## References, switches and bias

| corner | Vref error (%) | ladder (uA) | signal switch, worst (ohm) | vrefp switch (ohm) | bias start (us) | bias current (uA) |
|---|---|---|---|---|---|---|
| ff_hot_hi | -0.069 | 8.29 | 388 | 320 | 0.95 | 15.0 |
| ss_cold_hi | -0.055 | 6.66 | 309 | 835 | 1.04 | 7.53 |
| sf_cold | -0.063 | 7.52 | 336 | 879 | 1.13 | 8.27 |
| sf_hot | -0.059 | 7.13 | 494 | 444 | 1.09 | 11.1 |
| fs_cold | -0.063 | 7.52 | 437 | 411 | 1.09 | 9.03 |
| fs_hot | -0.059 | 7.13 | 651 | 320 | 1.03 | 11.9 |
| ss_hot_rclow | -0.070 | 8.42 | 633 | 446 | 1.08 | 15.3 |
| ff_cold_rchigh | -0.055 | 6.56 | 263 | 450 | 1.00 | 7.28 |

The vrefp switch is a thin PMOS, so it is weakest with slow PMOS at a low temperature (879 ohm at sf_cold), still inside the project's 1 kohm row. Every row of these blocks holds at every crossing.

## Comparator

The comparator_offset bench, without mismatch, reads the stage-1 comparators' threshold error in 3 mV steps of its ramp.

| corner | at -Vref/4 (mV) | at +Vref/4 (mV) |
|---|---|---|
| ff_hot_hi | 6.0 | -6.0 |
| ss_cold_hi | 3.0 | -3.0 |
| sf_cold | 3.0 | -3.0 |
| sf_hot | 3.0 | -3.0 |
| fs_cold | 6.0 | -6.0 |
| fs_hot | 3.0 | -3.0 |
| ss_hot_rclow | 6.0 | -6.0 |
| ff_cold_rchigh | 3.0 | -3.0 |

Each reading is one or two ramp steps from the nominal threshold, far inside the ±60 mV that the redundancy leaves for offset and threshold error together.
