* nfet_g5v0d10v5_pair_cross_w2_l2_f2, written by sadel.primitives (python -m sadel layout)
.subckt nfet_g5v0d10v5_pair_cross_w2_l2_f2 d1 d2 g1 g2 s b
X0 d1 s d1 b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X1 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X2 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X3 d2 s d2 b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X4 d2 s d2 b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X5 d2 g2 s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X6 d1 g1 s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X7 d1 s d1 b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
.ends nfet_g5v0d10v5_pair_cross_w2_l2_f2
