* nfet_03v3_nvt_w25_l0p5_f1, written by sadel.primitives (python -m sadel layout)
.subckt nfet_03v3_nvt_w25_l0p5_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_03v3_nvt w=25 l=0.5
.ends nfet_03v3_nvt_w25_l0p5_f1
