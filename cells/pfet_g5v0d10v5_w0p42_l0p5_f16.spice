* pfet_g5v0d10v5_w0p42_l0p5_f16, written by sadel.primitives (python -m sadel layout)
.subckt pfet_g5v0d10v5_w0p42_l0p5_f16 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X2 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X3 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X4 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X5 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X6 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X7 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X8 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X9 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X10 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X11 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X12 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X13 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X14 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X15 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends pfet_g5v0d10v5_w0p42_l0p5_f16
