amplifier noise of stage 1 in the amplify phase, schematic ota with k=1 and mdac1's capacitors

.param scale = 1
.include $ROOT/benches/blocks/noise.inc

* CAPACITORS IN AMPLIFY
* DAC level 0: half a of Cs to vrefp on the p side and vrefn on the n side, half b the reverse.
* Cf and the set trim group (code 8) on the outputs, the clear groups at the input bias.
xcsap xp vrefp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcsbp xp vrefn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcfp xp op sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=53 mult=53
xcffp xp op sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2 m=1 mult=1
xcbp xp tp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xct3p tp op sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xctlp tp vbin sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=7 mult=7
xcsan xn vrefn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcsbn xn vrefp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcfn xn on sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=53 mult=53
xcffn xn on sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2 m=1 mult=1
xcbn xn tn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xct3n tn on sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xctln tn vbin sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=7 mult=7
vtp tp_hold 0 {t_xp}
vtn tn_hold 0 {t_xn}
ltp tp_hold tp 1e9
ltn tn_hold tn 1e9

* LOAD
* the sensing set of the CMFB on each output, and stage 2's Cs halves and Cf, sampling
xcmp op ctrl sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=24 mult=24
xcmn on ctrl sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=24 mult=24
xnextp op next sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=56 mult=56
xnextn on next sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=56 mult=56

.include $ROOT/benches/blocks/noise_control.inc
.end
