* pfet_g5v0d10v5_w0p7_l0p6_f3, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_w0p7_l0p6_f3 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.6
X1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.6
X2 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.6
.ends pfet_g5v0d10v5_w0p7_l0p6_f3
