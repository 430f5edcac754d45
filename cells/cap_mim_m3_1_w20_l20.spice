* cap_mim_m3_1_w20_l20, written by sadel.primitives (python -m sadel layout)
.subckt cap_mim_m3_1_w20_l20 top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends cap_mim_m3_1_w20_l20
