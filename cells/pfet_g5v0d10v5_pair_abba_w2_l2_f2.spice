* pfet_g5v0d10v5_pair_abba_w2_l2_f2, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_pair_abba_w2_l2_f2 d1 d2 g1 g2 s vdd
X0 d1 s d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X1 d1 g1 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X2 d2 g2 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X3 d2 g2 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X4 d1 g1 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X5 d1 s d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends pfet_g5v0d10v5_pair_abba_w2_l2_f2
