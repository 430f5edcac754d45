* nfet_03v3_nvt_w2_l0p9_f4, written by sadel.primitives (python -m sadel layout)
.subckt nfet_03v3_nvt_w2_l0p9_f4 d g s b
X0 d g s b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
X1 d g s b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
X2 d g s b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
X3 d g s b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
.ends nfet_03v3_nvt_w2_l0p9_f4
