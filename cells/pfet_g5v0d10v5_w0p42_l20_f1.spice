* pfet_g5v0d10v5_w0p42_l20_f1, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_w0p42_l20_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
.ends pfet_g5v0d10v5_w0p42_l20_f1
