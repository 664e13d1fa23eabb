amplifier noise of mdac2 or mdac3 in the amplify phase, with the cell's capacitors and its next stage

* the cell's scale and the next stage's come from op.inc
.include $ROOT/benches/blocks/noise.inc

* CAPACITORS IN AMPLIFY
* DAC level 0: half a of Cs to vrefp on the p side and vrefn on the n side, half b the reverse
xcsap xp vrefp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*scale} mult={28*scale}
xcsbp xp vrefn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*scale} mult={28*scale}
xcfp xp op sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={56*scale} mult={56*scale}
xcsan xn vrefn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*scale} mult={28*scale}
xcsbn xn vrefp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*scale} mult={28*scale}
xcfn xn on sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={56*scale} mult={56*scale}
cw_xp xp 0 {20e-15*scale}
cw_xn xn 0 {20e-15*scale}
cw_op op 0 {40e-15*scale}
cw_on on 0 {40e-15*scale}

* LOAD
* the sensing set of the CMFB on each output, and the next stage's Cs halves and Cf, sampling
xcmp op ctrl sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={max(10,28*scale)} mult={max(10,28*scale)}
xcmn on ctrl sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={max(10,28*scale)} mult={max(10,28*scale)}
xnextp op next sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={112*scale_next} mult={112*scale_next}
xnextn on next sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={112*scale_next} mult={112*scale_next}

.include $ROOT/benches/blocks/noise_control.inc
.end
