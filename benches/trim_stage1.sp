stage-1 trim bench: stage 1 on transistors loaded by stage 2's sampling network and comparators, levels and trim code set by the search

.include $ROOT/benches/trim_stage1.inc

* INPUT
* The search rewrites both PWL tables while the transient is paused.
vinp_src vinp_b 0 pwl(0 0.9 1 0.9)
vinn_src vinn_b 0 pwl(0 0.9 1 0.9)
rinp vinp_b vinp 50
rinn vinn_b vinn 50

* TRIM CODE
* code 8 to start, rewritten by the search like the input
vt3_src t3_b 0 pwl(0 {vdd} 1 {vdd})
vt2_src t2_b 0 pwl(0 0 1 0)
vt1_src t1_b 0 pwl(0 0 1 0)
vt0_src t0_b 0 pwl(0 0 1 0)
rt3 t3_b t3 1k
rt2 t2_b t2 1k
rt1 t1_b t1 1k
rt0 t0_b t0 1k
.end
