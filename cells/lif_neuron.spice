* lif_neuron, written by sadel.neuron.schematic (python -m sadel layout)
.subckt pfet_g5v0d10v5_w2_l4_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends pfet_g5v0d10v5_w2_l4_f1
.subckt pfet_g5v0d10v5_pair_abba_w2_l2_f2 d1 d2 g1 g2 s vdd
X0 d1 s d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X1 d1 g1 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X2 d2 g2 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X3 d2 g2 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X4 d1 g1 s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X5 d1 s d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends pfet_g5v0d10v5_pair_abba_w2_l2_f2
.subckt nfet_g5v0d10v5_mirror_w1_l4_f2_r1 in out s b
X0 in s in b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X1 in in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X2 out in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X3 out in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X4 in in s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X5 in s in b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
.ends nfet_g5v0d10v5_mirror_w1_l4_f2_r1
.subckt pfet_g5v0d10v5_w1_l1_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends pfet_g5v0d10v5_w1_l1_f1
.subckt nfet_g5v0d10v5_w1_l1_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends nfet_g5v0d10v5_w1_l1_f1
.subckt nfet_g5v0d10v5_w2_l4_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
.ends nfet_g5v0d10v5_w2_l4_f1
.subckt mim_array_cmem9_cfb1_cr2_w6p92_l6p92 vmem vout vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X1 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X2 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X3 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X4 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X5 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X6 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X7 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X8 vout vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X9 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X10 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X11 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X12 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X13 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X14 vmem vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X15 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X16 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X17 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X18 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X19 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X20 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X21 vout vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X22 vmem vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X23 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X24 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X25 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X26 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X27 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X28 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X29 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends mim_array_cmem9_cfb1_cr2_w6p92_l6p92
.subckt lif_neuron vmem vout vthr vpb vpw vrfr vdd vss
Xmp1 tail vpb vdd vdd pfet_g5v0d10v5_w2_l4_f1
Xpair n1 aout vmem vthr tail vdd pfet_g5v0d10v5_pair_abba_w2_l2_f2
Xmirror n1 aout vss vss nfet_g5v0d10v5_mirror_w1_l4_f2_r1
Xmp4 p4 vpb vdd vdd pfet_g5v0d10v5_w2_l4_f1
Xmp5 a aout p4 vdd pfet_g5v0d10v5_w1_l1_f1
Xmn3 a aout vss vss nfet_g5v0d10v5_w1_l1_f1
Xmp6 vout a vdd vdd pfet_g5v0d10v5_w1_l1_f1
Xmn5 vout a n5 vss nfet_g5v0d10v5_w1_l1_f1
Xmn4 n5 vrfr vss vss nfet_g5v0d10v5_w2_l4_f1
Xmn6 vmem vout n6 vss nfet_g5v0d10v5_w1_l1_f1
Xmn7 n6 vpw vss vss nfet_g5v0d10v5_w2_l4_f1
Xcaps vmem vout vss mim_array_cmem9_cfb1_cr2_w6p92_l6p92
.ends lif_neuron
