stage-1 gain at every trim code: residue slope between -0.1 and +0.1 V, codes 0 to 15 in turn

.include $ROOT/benches/trim_stage1.inc

* SCHEDULE
* Ten warm-up periods at code 0, then one block of two periods a code, -0.1 V then +0.1 V.
* Blocks start 5 ns after a clock edge, after stage 2 has taken the last residue and while
* stage 1 samples, so every code and level has a whole sampling phase to settle.
.param first = 1.005u block = 200n level = 0.1
.csparam first = {first}
.csparam block = {block}
.csparam level = {level}
.csparam supply = {vdd}

* INPUT
vinp_src vinp_b 0 pulse({0.9 - level / 2} {0.9 + level / 2} {first + block / 2} 1n 1n {block / 2 - 1n} {block})
vinn_src vinn_b 0 pulse({0.9 + level / 2} {0.9 - level / 2} {first + block / 2} 1n 1n {block / 2 - 1n} {block})
rinp vinp_b vinp 50
rinn vinn_b vinn 50

* TRIM CODE
* a binary counter, t0 toggling every block
vt0_src t0_b 0 pulse(0 {vdd} {first + block} 1n 1n {block - 1n} {2 * block})
vt1_src t1_b 0 pulse(0 {vdd} {first + 2 * block} 1n 1n {2 * block - 1n} {4 * block})
vt2_src t2_b 0 pulse(0 {vdd} {first + 4 * block} 1n 1n {4 * block - 1n} {8 * block})
vt3_src t3_b 0 pulse(0 {vdd} {first + 8 * block} 1n 1n {8 * block - 1n} {16 * block})
rt3 t3_b t3 1k
rt2 t2_b t2 1k
rt1 t1_b t1 1k
rt0 t0_b t0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set norefvalue
option klu
save v(r1p) v(r1n) v(p2e)
tran 0.1n 4.21u 0 1n

* RECORD
let residue = v(r1p) - v(r1n)
let p2e = v(p2e)
linearize residue p2e
wrdata trim_steps.txt p2e residue
echo "first $&first" > trim_steps_schedule.txt
echo "block $&block" >> trim_steps_schedule.txt
echo "level $&level" >> trim_steps_schedule.txt
echo "vdd $&supply" >> trim_steps_schedule.txt
rusage totalcputime
.endc
.end
