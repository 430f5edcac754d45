* cam_core_2x2, written by sadel.primitives (python -m sadel layout)
.subckt cam_core_2x2 vss vdd wl0 ml0 wl1 ml1 bl0 slb0 sl0 blb0 bl1 slb1 sl1 blb1
X0 ml0 slb0 c0_0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X1 c0_0_0 qb_0_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X2 c1_0_0 q_0_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X3 ml0 sl0 c1_0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X4 bl0 wl0 q_0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X5 q_0_0 qb_0_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X6 qb_0_0 q_0_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X7 blb0 wl0 qb_0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X8 q_0_0 qb_0_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X9 qb_0_0 q_0_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X10 ml0 slb1 c0_0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X11 c0_0_1 qb_0_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X12 c1_0_1 q_0_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X13 ml0 sl1 c1_0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X14 bl1 wl0 q_0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X15 q_0_1 qb_0_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X16 qb_0_1 q_0_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X17 blb1 wl0 qb_0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X18 q_0_1 qb_0_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X19 qb_0_1 q_0_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X20 ml1 slb0 c0_1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X21 c0_1_0 qb_1_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X22 c1_1_0 q_1_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X23 ml1 sl0 c1_1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X24 bl0 wl1 q_1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X25 q_1_0 qb_1_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X26 qb_1_0 q_1_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X27 blb0 wl1 qb_1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X28 q_1_0 qb_1_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X29 qb_1_0 q_1_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X30 ml1 slb1 c0_1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X31 c0_1_1 qb_1_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X32 c1_1_1 q_1_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X33 ml1 sl1 c1_1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X34 bl1 wl1 q_1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X35 q_1_1 qb_1_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X36 qb_1_1 q_1_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X37 blb1 wl1 qb_1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X38 q_1_1 qb_1_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X39 qb_1_1 q_1_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends cam_core_2x2
