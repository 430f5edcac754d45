* nfet_03v3_nvt_w0p42_l0p9_f1, written by sadel.primitives (python -m sadel layout)
.subckt nfet_03v3_nvt_w0p42_l0p9_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
.ends nfet_03v3_nvt_w0p42_l0p9_f1
