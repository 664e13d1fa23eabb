# Design notes

Each entry is a design failure met while building the converter: what failed, the cause and the fix.

## Converter bench

- The first converter run at tt spent over 28 CPU-minutes without finishing. `tran 0.1n 4.05u` made 0.1 ns the largest time step, so about 40,000 steps were forced on 1,700 MOSFETs. The step is now left to ngspice's truncation control with a 1 ns ceiling.
