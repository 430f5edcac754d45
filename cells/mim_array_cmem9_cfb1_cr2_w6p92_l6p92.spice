* mim_array_cmem9_cfb1_cr2_w6p92_l6p92, written by sadel.primitives (python -m sadel layout)
.subckt mim_array_cmem9_cfb1_cr2_w6p92_l6p92 vmem vout vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X1 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X2 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X3 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X4 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X5 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X6 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X7 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X8 vout vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X9 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X10 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X11 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X12 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X13 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X14 vmem vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X15 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X16 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X17 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X18 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X19 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X20 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X21 vout vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X22 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X23 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X24 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X25 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X26 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X27 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X28 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X29 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends mim_array_cmem9_cfb1_cr2_w6p92_l6p92
