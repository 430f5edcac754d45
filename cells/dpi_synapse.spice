* dpi_synapse, written by sadel.dpi.schematic (python -m sadel layout)
.subckt nfet_g5v0d10v5_w1_l1_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends nfet_g5v0d10v5_w1_l1_f1
.subckt pfet_g5v0d10v5_w4_l8_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
.ends pfet_g5v0d10v5_w4_l8_f1
.subckt pfet_g5v0d10v5_w1_l20_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
.ends pfet_g5v0d10v5_w1_l20_f1
.subckt nfet_g5v0d10v5_w0p42_l20_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends nfet_g5v0d10v5_w0p42_l20_f1
.subckt pfet_g5v0d10v5_w0p42_l4_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
.ends pfet_g5v0d10v5_w0p42_l4_f1
.subckt nfet_g5v0d10v5_w0p42_l4_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
.ends nfet_g5v0d10v5_w0p42_l4_f1
.subckt pfet_g5v0d10v5_w0p42_l1_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
.ends pfet_g5v0d10v5_w0p42_l1_f1
.subckt nfet_g5v0d10v5_w0p42_l1_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends nfet_g5v0d10v5_w0p42_l1_f1
.subckt nfet_g5v0d10v5_w1_l4_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
.ends nfet_g5v0d10v5_w1_l4_f1
.subckt nfet_g5v0d10v5_w2_l8_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends nfet_g5v0d10v5_w2_l8_f1
.subckt nfet_g5v0d10v5_pair_abba_w4_l2_f2 d1 d2 g1 g2 s vss
X0 d1 s d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X1 d1 g1 s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X2 d2 g2 s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X3 d2 g2 s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X4 d1 g1 s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X5 d1 s d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends nfet_g5v0d10v5_pair_abba_w4_l2_f2
.subckt pfet_g5v0d10v5_w4_l4_f2 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
X1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends pfet_g5v0d10v5_w4_l4_f2
.subckt cap_mim_m3_1_w27p24_l27p24 top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
.ends cap_mim_m3_1_w27p24_l27p24
.subckt cap_mim_m3_1_w10_l10 top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cap_mim_m3_1_w10_l10
.subckt dpi_synapse syn_in vw vtau vthr vext iout vdd vss
Xmxd x syn_in vss vss nfet_g5v0d10v5_w1_l1_f1
Xmxp x vext vdd vdd pfet_g5v0d10v5_w4_l8_f1
Xinv1p xb x vdd vdd pfet_g5v0d10v5_w1_l20_f1
Xinv1n xb x vss vss nfet_g5v0d10v5_w0p42_l20_f1
Xinv2p xn xb vdd vdd pfet_g5v0d10v5_w0p42_l4_f1
Xinv2n xn xb vss vss nfet_g5v0d10v5_w0p42_l4_f1
Xinv3p ext xn vdd vdd pfet_g5v0d10v5_w0p42_l1_f1
Xinv3n ext xn vss vss nfet_g5v0d10v5_w0p42_l1_f1
Xmn1 x1 ext vss vss nfet_g5v0d10v5_w1_l4_f1
Xmn2 tail vw x1 vss nfet_g5v0d10v5_w2_l8_f1
Xpair vdd v1 vthr v1 tail vss nfet_g5v0d10v5_pair_abba_w4_l2_f2
Xmnc vdd xn tail vss nfet_g5v0d10v5_w0p42_l1_f1
Xmp1 v1 vtau vdd vdd pfet_g5v0d10v5_w4_l8_f1
Xmp2 iout v1 vdd vdd pfet_g5v0d10v5_w4_l4_f2
Xc1 v1 vdd cap_mim_m3_1_w27p24_l27p24
Xcx x vss cap_mim_m3_1_w10_l10
.ends dpi_synapse
