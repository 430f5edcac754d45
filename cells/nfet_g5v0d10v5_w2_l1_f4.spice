* nfet_g5v0d10v5_w2_l1_f4, written by sadel.primitives (python -m sadel layout)
.subckt nfet_g5v0d10v5_w2_l1_f4 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends nfet_g5v0d10v5_w2_l1_f4
