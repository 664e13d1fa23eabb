* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp_pin 25
lvrefp vrefp_pin vrefp 1n
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn_pin 25
lvrefn vrefn_pin vrefn 1n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm_pin 25
lvcm vcm_pin vcm 1n
xref vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd 0 refnet
