* cap_mim_m3_1_w1_l30, written by sadel.primitives (python -m sadel layout)
.subckt cap_mim_m3_1_w1_l30 top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=1 l=30
.ends cap_mim_m3_1_w1_l30
