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

stage1_loop, stage2_loop, stage3_loop, cmfb and stage1_settle at each crossing, on the amplifier of this landing with the comparator clocks behind the early phases and lvt CMFB control taps. The margins are stage 1's, with the lowest common-mode margin of stages 2 and 3 beside them.

| corner | stage 1 margin, DM / CM (deg) | stage 2, 3 CM margin (deg) | DC gain (dB) | smallest Vds - Vdsat (mV) | cmfb (mV) | settling error (mV) | class-AB ratio |
|---|---|---|---|---|---|---|---|
| ff_hot_hi | 87.8 / 72.2 | 73.0, 79.3 | 79.5 | **24** | 4.2 | 0.0004 | **1.97** |
| ss_cold_hi | 95.5 / 84.5 | 83.8, 87.6 | 88.9 | 115 | 5.1 | 0.0010 | 3.81 |
| sf_cold | 94.3 / 83.0 | 82.0, 86.0 | 87.3 | 109 | 6.7 | 0.0002 | 3.21 |
| sf_hot | 91.3 / 78.6 | 78.7, 83.7 | 84.0 | **62** | 6.0 | 0.0008 | 2.40 |
| fs_cold | 92.3 / 71.4 | 74.2, 81.4 | 85.8 | 120 | 8.2 | 0.0013 | 2.86 |
| fs_hot | 89.6 / 72.9 | 74.1, 80.4 | **70.9** | **-84** | 6.4 | 0.0008 | 2.09 |
| ss_hot_rclow | 87.5 / 62.2 | 65.6, 74.6 | 73.1 | **-35** | 3.7 | 0.0009 | **1.97** |
| ff_cold_rchigh | 94.5 / 86.6 | 85.3, 88.6 | 87.2 | **98** | 5.7 | 0.0033 | 4.12 |

Figures in bold miss a row or the 100 mV headroom rule. Every locked-corner row holds in the same runs at tt, ss_hot, ss_cold and ff_cold. At the crossings:
- At fs_cold the common-mode loop first kept only 34.9 deg, from a pole between the CMFB sense set and the control node where the thin control taps barely conducted. lvt taps brought it to 71.4 deg (design notes).
- At fs_hot the PMOS cascodes leave saturation and the DC gain falls below 72 dB, because their gate and the input bias both hang from the tail replica node. One attempt cured fs_hot but cost settling and CMFB recovery at fs_cold and was taken back.
- At ff_hot_hi the NMOS cascodes keep 24 mV and at ss_hot_rclow they sit 35 mV inside triode, because the first-stage output sits at the lvt output NMOS's Vgs while the long NMOS diode's Vgs rises when hot. At sf_hot and ff_cold_rchigh the smallest margin is 62 and 98 mV. The class-AB ratio at ff_hot_hi and ss_hot_rclow is 1.97.

These stay listed as open items until the amplifier is redesigned for them. They cannot be rows, because the lock fixes the corners and sf and fs are no locked process.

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
