* pfet_g5v0d10v5_mirror_w1_l4_f2_r4, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_mirror_w1_l4_f2_r4 in out s b
X0 s s s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X1 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X2 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X3 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X4 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X5 in in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X6 in in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X7 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X8 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X9 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X10 out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X11 s s s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
.ends pfet_g5v0d10v5_mirror_w1_l4_f2_r4
