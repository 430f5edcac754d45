* nfet_03v3_nvt_w0p7_l0p6_f3, written by sadel.primitives (python -m sadel layout)
.subckt nfet_03v3_nvt_w0p7_l0p6_f3 d g s b
X0 d g s b sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.6
X1 d g s b sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.6
X2 d g s b sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.6
.ends nfet_03v3_nvt_w0p7_l0p6_f3
