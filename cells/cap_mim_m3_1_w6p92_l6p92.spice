* cap_mim_m3_1_w6p92_l6p92, written by sadel.primitives (python -m sadel layout)
.subckt cap_mim_m3_1_w6p92_l6p92 top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends cap_mim_m3_1_w6p92_l6p92
