# CI runs

We keep here the whole CI runs (`bash .ci/run` in a clean clone with an empty HOME, 8 cores) whose results were recorded, oldest first. The README holds the figures of the latest run only.

| commit | what was built | tests | hompipe | mdac1 | time |
|---|---|---|---|---|---|
| first converter | half of the specification, stage 1 on its schematic | | | | 98 min (design review R6) |
| 3b5ee6b | converter on schematics, lvt CMFB control taps | 300 passed, 0 failed | SIGNOFF OPEN | | |
| e1e476b | stage 1 drawn and extracted into every bench that holds it | 326 passed, 0 failed | SIGNOFF OPEN | SIGNOFF PASS | 1,290 s |
| 9fccefa (landing of the drawn stage 1) | the same, documents only changed | 326 passed, 0 failed | not recorded | not recorded | 1,652 s on the landing's CI |

- An earlier run on the drawn stage 1, with the fractional Cf unit at 1.45 um, failed trimmed_gain (three of ten samples up to 0.115 %). The unit went to 1.55 um and the next run (e1e476b) passed.
- SIGNOFF OPEN in these runs means that every failure stood on signoff/pending: the model, the logic and their rows were not built yet.
