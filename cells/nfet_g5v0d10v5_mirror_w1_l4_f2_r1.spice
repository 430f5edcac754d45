* nfet_g5v0d10v5_mirror_w1_l4_f2_r1, written by sadel.primitives (python -m sadel layout)
.subckt nfet_g5v0d10v5_mirror_w1_l4_f2_r1 in out s b
X0 in s in b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X1 in in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X2 out in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X3 out in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X4 in in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X5 in s in b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
.ends nfet_g5v0d10v5_mirror_w1_l4_f2_r1
