* pfet_g5v0d10v5_w1_l1_f1, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_w1_l1_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends pfet_g5v0d10v5_w1_l1_f1
