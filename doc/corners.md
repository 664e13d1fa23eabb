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

stage1_loop, cmfb and stage1_settle at each crossing, run on the amplifier of this landing before the comparator clocks were moved behind the early phases (a change that touches only the comparator clocks, and these runs were not repeated after it).

| corner | margin, CM / DM (deg) | DC gain (dB) | smallest Vds - Vdsat (mV) | cmfb (mV) | settling error (mV) | class-AB ratio |
|---|---|---|---|---|---|---|
| ff_hot_hi | 71.3 / 87.8 | 79.5 | **24.5** | 3.9 | 0.0004 | **1.98** |
| ss_cold_hi | 81.7 / 95.5 | 88.9 | 115 | 4.9 | 0.0009 | 3.77 |
| sf_cold | 81.6 / 94.3 | 87.3 | 109 | 6.3 | 0.0002 | 3.19 |
| sf_hot | 77.8 / 91.3 | 84.0 | **62.3** | 5.8 | 0.0008 | 2.40 |
| fs_cold | **34.9** / 92.3 | 85.8 | 120 | **10.5** | 0.0027 | 3.05 |
| fs_hot | 60.0 / 89.6 | **70.9** | **-84.0** | 6.1 | 0.0008 | 2.17 |
| ss_hot_rclow | **51.0** / 87.5 | 73.1 | **-34.7** | 3.8 | 0.0009 | 2.02 |
| ff_cold_rchigh | 86.0 / 94.5 | 87.3 | 98.1 | 5.8 | 0.0032 | 4.09 |

Figures in bold miss a row or the 100 mV headroom rule. The amplifier holds every row at the four locked corners but not at these crossings:
- At fs_cold the common-mode loop already lags 107 deg at 7.5 MHz, so a second pole sits near 10 to 20 MHz and the margin falls to 35 deg. A shorter CMFB mirror did not move it (design notes).
- At fs_hot and ss_hot_rclow an amplifier device leaves saturation, and the DC gain at fs_hot falls below 72 dB. Both corners put slow PMOS against the poly resistors that set the bias, at 85 C.
- At ff_hot_hi the NMOS cascodes keep only 25 mV, because the first-stage output sits at the lvt output NMOS's Vgs while the long NMOS diode's Vgs rises when hot.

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
