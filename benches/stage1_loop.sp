stage-1 loop gain in a held amplify phase, Tian probe between the amplifier outputs and Cf

.param amplify_in_p1 = 0

* trim code 8
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* STAGE UNDER TEST
xdut inp inn op on rp rn vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x p2 p2b dan danb dbp dbpb p2 p2b ib1 t3 t2 t1 t0 vdd 0 mdac1

* NEXT STAGE AS LOAD
* It samples while this stage amplifies, its DAC idle.
xload op on lop lon lop lon vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x lz lzb lz lzb lz lzb lz lzb ib2 vdd 0 mdac2

.include $ROOT/benches/loop_tones.inc
.include $ROOT/benches/stage_loop.inc
.end
