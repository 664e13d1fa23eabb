# CI runs

We keep here the whole CI runs (`bash .ci/run` in a clean clone with an empty HOME, 8 cores) whose results were recorded, oldest first. The README holds the figures of the latest run only.

| commit | what was built | tests | hompipe | mdac1 | time |
|---|---|---|---|---|---|
| first converter | half of the specification, stage 1 on its schematic | | | | 98 min (design review R6) |
| 3b5ee6b | converter on schematics, lvt CMFB control taps | 300 passed, 0 failed | SIGNOFF OPEN | | |
| e1e476b | stage 1 drawn and extracted into every bench that holds it | 326 passed, 0 failed | SIGNOFF OPEN | SIGNOFF PASS | 1,290 s |
| 9fccefa (landing of the drawn stage 1) | the same, documents only changed | 326 passed, 0 failed | not recorded | not recorded | 1,652 s on the landing's CI |
| 96e02eb | model, block runs, logic benches and flow, converter bench with model agreement, two new faults | 571 passed, 0 failed | SIGNOFF FAIL: the converter bench read no codes (faults 3 of 3 caught) | SIGNOFF PASS | |
| b7eb087 | the co-simulation image named in the run folder, trim sessions keeping only saved vectors | 578 passed, 0 failed | spec failed: three trim samples past their 20-minute limit; stopped during the faults | not reached | |
| f53890b | block runs one at a time | 578 passed, 0 failed | spec failed: one trim sample past its 20-minute limit; stopped during the faults | not reached | |
| 663f9d4 | the trim samples' limit on the clock raised to 40 minutes | 578 passed, 0 failed | SIGNOFF PASS (faults 3 of 3 caught) | SIGNOFF PASS | 2,468 s, with a whole-converter trim beside it |
| 498f4cb (landing) | documents only | 578 passed, 0 failed | not recorded | not recorded | 1,933 s on the landing's CI |
| 38d8e91, bench minutes raised (not kept) | binary stage-1 trim, trim steps bench | 602 passed, 0 failed | spec failed in 8,093 s (41 of 46 items): the model and fullscale_gain benches past their 30 minutes at every corner | not reached | |
| 888a37c | time-outs tripled (patience = 3) | 602 passed, 0 failed | not finished | not finished | over the landing CI's 7,200 s |
| d84c6d9 | stage 1 simulated with merged fingers and MIM units, KLU, threshold run at reltol 1e-4 | 634 passed, 0 failed | spec passed (46 of 46 items in 5,124 s); faults cmfb_sense_units and stage1_alignment_short caught; stopped during trim_group_plate's model benches | not reached | stopped at 99 minutes |
| 4e24f54 | stage 1's configuration beside the converter's, block runs three at a time | 634 passed, 0 failed | SIGNOFF PASS (spec 46 of 46 in 4,831 s, faults 3 of 3 caught in 1,051 s) | SIGNOFF PASS | 6,080 s |

- An earlier run on the drawn stage 1, with the fractional Cf unit at 1.45 um, failed trimmed_gain (three of ten samples up to 0.115 %). The unit went to 1.55 um and the next run (e1e476b) passed.
- The run on 96e02eb read no codes from the converter bench: ngspice lowercased the absolute path of the correction logic's compiled image, and the clone's folder name held capitals. Run decks now name the image in the run folder.
- The runs on b7eb087 and f53890b had a whole-converter trim (make trim) running beside them. In the first, the block runs of the model and converter benches also ran three simulations at a time, so up to fifteen simulations shared eight cores, and three trim samples had not finished after 20 minutes on the clock. With block runs one at a time, one sample still passed the limit. Trim samples now get 40 minutes. Both runs were stopped once their failure was known.
- From 38d8e91 on, the runs were made on a 2 GHz host on which ngspice runs about four times slower than on the host of the earlier ones (clkgen 18.5 s at tt against 5 s). The landing CI of 888a37c did not finish within its 7,200 s either.
- SIGNOFF OPEN in these runs means that every failure stood on signoff/pending: the model, the logic and their rows were not built yet.
