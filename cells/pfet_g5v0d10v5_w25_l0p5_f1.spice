* pfet_g5v0d10v5_w25_l0p5_f1, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_w25_l0p5_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5
.ends pfet_g5v0d10v5_w25_l0p5_f1
