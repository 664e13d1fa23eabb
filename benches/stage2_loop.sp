stage-2 loop gain in a held amplify phase, Tian probe between the amplifier outputs and Cf

.param amplify_in_p1 = 1

* STAGE UNDER TEST
xdut inp inn op on rp rn vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x p1 p1b dan danb dbp dbpb p1 p1b ib2 vdd 0 mdac2

* NEXT STAGE AS LOAD
* It samples while this stage amplifies, its DAC idle.
xload op on lop lon lop lon vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x lz lzb lz lzb lz lzb lz lzb ib3 vdd 0 mdac3

.include $ROOT/benches/loop_tones.inc
.include $ROOT/benches/stage_loop.inc
.end
