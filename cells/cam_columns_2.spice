* cam_columns_2, written by sadel.primitives (python -m sadel layout)
.subckt cam_columns_2 bl0 slb0 sl0 blb0 wd0 sd0 rd0 bl1 slb1 sl1 blb1 wd1 sd1 rd1 we pch_n se vdd vss
X0 bl0 pch_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X1 blb0 pch_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X2 wdb_0 wd0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X3 wdb_0 wd0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X4 bl0 we w1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X5 w1_0 wd0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X6 blb0 we w0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X7 w0_0 wdb_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X8 rd0 bl0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X9 rd0 bl0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X10 sdb_0 sd0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X11 sdb_0 sd0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X12 sl_n_0 se sl_n_n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X13 sl_n_n0_0 sd0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X14 sl_n_0 se vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X15 sl_n_0 sd0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X16 sl0 sl_n_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X17 sl0 sl_n_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X18 slb_n_0 se slb_n_n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X19 slb_n_n0_0 sdb_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X20 slb_n_0 se vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X21 slb_n_0 sdb_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X22 slb0 slb_n_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X23 slb0 slb_n_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X24 bl1 pch_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X25 blb1 pch_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X26 wdb_1 wd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X27 wdb_1 wd1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X28 bl1 we w1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X29 w1_1 wd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X30 blb1 we w0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X31 w0_1 wdb_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X32 rd1 bl1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X33 rd1 bl1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X34 sdb_1 sd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X35 sdb_1 sd1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X36 sl_n_1 se sl_n_n0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X37 sl_n_n0_1 sd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X38 sl_n_1 se vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X39 sl_n_1 sd1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X40 sl1 sl_n_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X41 sl1 sl_n_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X42 slb_n_1 se slb_n_n0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X43 slb_n_n0_1 sdb_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X44 slb_n_1 se vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X45 slb_n_1 sdb_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X46 slb1 slb_n_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X47 slb1 slb_n_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends cam_columns_2
