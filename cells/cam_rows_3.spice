* cam_rows_3, written by sadel.primitives (python -m sadel layout)
.subckt cam_rows_3 ml0 match0 mlb0 ml1 match1 mlb1 ml2 match2 mlb2 pre_n vdd vss
X0 ml0 pre_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X1 mlb0 ml0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 mlb0 ml0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X3 ml0 mlb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
X4 match0 mlb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X5 match0 mlb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X6 ml1 pre_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X7 mlb1 ml1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X8 mlb1 ml1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X9 ml1 mlb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
X10 match1 mlb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X11 match1 mlb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X12 ml2 pre_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X13 mlb2 ml2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X14 mlb2 ml2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X15 ml2 mlb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
X16 match2 mlb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X17 match2 mlb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends cam_rows_3
