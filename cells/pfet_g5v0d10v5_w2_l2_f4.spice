* pfet_g5v0d10v5_w2_l2_f4, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_w2_l2_f4 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X2 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X3 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends pfet_g5v0d10v5_w2_l2_f4
