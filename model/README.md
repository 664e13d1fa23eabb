# Converter model

hompipe_model is a real-number SystemVerilog model of the whole converter with the stage structure of the transistors. Stage 1's input network feeds eight instances of one stage module (mdac1 parameters for stage 1, mdac2 for stage 2, mdac3 for stages 3 to 8), and the flash reads stage 8's residue. Every conversion is evaluated at once, so `digits` holds all nine digits of the sample taken at a rising edge of clk.

## Stage

Each stage takes its input v and decides on it with its two comparators, which give the digit d = (v > threshold_high) + (v > threshold_low) and the DAC level D = d - 1. The residue target r solves

r = G (v + n_s) - D J + offset - k r^3

by six Newton steps from the linear value, where n_s is the kT/C noise of the sampled input. The output starts every amplify phase from zero, so the next stage samples

| case | output at amplify_time |
|---|---|
| abs(r) <= slew tau | r - r exp(-amplify_time / tau) |
| slewing ends at t_s = abs(r)/slew - tau < amplify_time | r - sign(r) slew tau exp(-(amplify_time - t_s) / tau) |
| t_s >= amplify_time | sign(r) slew amplify_time |

plus the amplifier noise on the residue. The flash counts how many of its three thresholds stage 8's residue exceeds.

The DAC jump J is the measured one, while the comparator and flash thresholds are used as given. The on-chip Vref is read and printed, and the model bench scales its full scale to it.

## Input network

With +tracking=1 stage 1 samples input_gain v + input_a2 v^2 + input_a3 v^3, where v is the source's differential value. The model sees one value a sample, so it cannot delay a waveform. The model bench therefore writes its record at the instants n T - input_delay, and vin is always the source's value at the instant the sample takes it. Without +tracking=1 the network is transparent and the input_* names are not needed.

## Noise

With +noise=1 every stage adds a Gaussian kT/C term to its sampled input and a Gaussian amplifier term to its residue, both redrawn at each rising edge. Each stage has its own xorshift64* generator seeded from +seed=N and the stage index, so a seed always gives the same codes. The amplifier terms are estimates from .noise of each cell and the kT/C terms come from the sampled capacitance.

## Ports and plusargs

| port | direction | meaning |
|---|---|---|
| clk | in | one conversion on each rising edge |
| vin | in | differential source value for the sample, V, set before the edge |
| digits[17:0] | out | the sample's digits, stage 1 on [17:16] down to the flash on [1:0] |
| raw[17:0] | out | the digits with the skew of the transistor pipeline |

At a conversion raw holds stage 1 of sample n, stages 2 and 3 of n-1, stages 4 and 5 of n-2, stages 6 and 7 of n-3, and stage 8 and the flash of n-4. Both outputs change by non-blocking assignment on the rising edge.

| plusarg | meaning |
|---|---|
| +model_parameters=PATH | parameter file, required before the first edge |
| +tracking=1 | apply stage 1's input network |
| +noise=1 | add the noise terms, needs +seed=N |
| +seed=N | noise seed |

The parameter file holds one `NAME VALUE` pair a line in SI units, with `#` comments. A missing needed name, a repeated, unknown or non-numeric one stops the run with $fatal. The stage-1 trim code that the block runs held (trim_code) is printed with the parameters.

## Driver and bench

model_driver converts a file of samples (one differential value in volts a line) and writes one line a sample with the nine digits and the corrected code, flash + sum of d_k 2^(9-k) clamped to 0 and 1023. Compile it with `-s model_driver`, because every file in model/ also holds the back-end driver that the trim bench uses.

```
iverilog -g2012 -s model_driver -o model.vvp model/*.sv
vvp -n model.vvp +samples=in.txt +codes=codes.txt +model_parameters=model_parameters.txt
```

The model bench (tools/model_bench.tcl) runs the block runs of the corner, prints the parameters, converts a coherent 4096-point record at -0.5 dBFS and the prime bin nearest FIN (4.9 MHz by default) at 10 MS/s with noise and tracking on, and prints sndr_db, sfdr_db and cpu_s. tools/spectrum.tcl measures the record with a rectangular window, leaving DC out. SNDR is the signal bin over every other bin, and SFDR is the signal bin over the largest other bin.
