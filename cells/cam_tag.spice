* cam_tag, written by sadel.cam.circuit (python -m sadel layout)
.subckt cam_bit bl blb wl sl slb ml vdd vss
X0 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X3 qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X4 bl wl q vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X5 blb wl qb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X6 ml sl c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X7 c1 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X8 ml slb c0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X9 c0 qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
.ends cam_bit
.subckt cam_column bl blb wd we pch_n sd se rd sl slb vdd vss
X0 bl pch_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X1 blb pch_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X2 wdb wd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X3 wdb wd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X4 bl we w1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X5 w1 wd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X6 blb we w0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X7 w0 wdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X8 rd bl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X9 rd bl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X10 sdb sd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X11 sdb sd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X12 sl_n se sl_n_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X13 sl_n_n0 sd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X14 sl_n se vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X15 sl_n sd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X16 sl sl_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X17 sl sl_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X18 slb_n se slb_n_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X19 slb_n_n0 sdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X20 slb_n se vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X21 slb_n sdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X22 slb slb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X23 slb slb_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends cam_column
.subckt cam_row ml pre_n match mlb vdd vss
X0 ml pre_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X1 mlb ml vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 mlb ml vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X3 ml mlb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
X4 match mlb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X5 match mlb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends cam_row
.subckt cam_gate mlb0 mlb1 mlb2 mlb3 lat evt syn_in vdd vss
X0 any mlb0 any_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 any_n0 mlb1 any_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 any_n1 mlb2 any_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X3 any_n2 mlb3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X4 any mlb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X5 any mlb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X6 any mlb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X7 any mlb3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X8 latb lat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X9 latb lat vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X10 held lat any vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X11 held latb any vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X12 held_b held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X13 held_b held vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X14 loop held_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X15 loop held_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X16 held latb loop vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X17 held lat loop vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X18 syn_n held syn_n_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X19 syn_n_n0 evt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X20 syn_n held vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X21 syn_n evt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X22 syn_in syn_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X23 syn_in syn_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends cam_gate
.subckt cam_synapse syn_in vw vtau vthr_syn iout v1 vdd vss
X0 nw syn_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X1 tail vw nw vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X2 v1 v1 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X3 vdd vthr_syn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X4 v1 vtau vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X5 iout v1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X6 v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends cam_synapse
.subckt cam_tag wl0 wl1 wl2 wl3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 we pch_n rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 se pre_n lat evt match0 match1 match2 match3 vw vtau vthr_syn iout vdd vss
Xbit_0_0 bl0 blb0 wl0 sl0 slb0 ml0 vdd vss cam_bit
Xbit_0_1 bl1 blb1 wl0 sl1 slb1 ml0 vdd vss cam_bit
Xbit_0_2 bl2 blb2 wl0 sl2 slb2 ml0 vdd vss cam_bit
Xbit_0_3 bl3 blb3 wl0 sl3 slb3 ml0 vdd vss cam_bit
Xbit_0_4 bl4 blb4 wl0 sl4 slb4 ml0 vdd vss cam_bit
Xbit_0_5 bl5 blb5 wl0 sl5 slb5 ml0 vdd vss cam_bit
Xbit_0_6 bl6 blb6 wl0 sl6 slb6 ml0 vdd vss cam_bit
Xbit_0_7 bl7 blb7 wl0 sl7 slb7 ml0 vdd vss cam_bit
Xbit_1_0 bl0 blb0 wl1 sl0 slb0 ml1 vdd vss cam_bit
Xbit_1_1 bl1 blb1 wl1 sl1 slb1 ml1 vdd vss cam_bit
Xbit_1_2 bl2 blb2 wl1 sl2 slb2 ml1 vdd vss cam_bit
Xbit_1_3 bl3 blb3 wl1 sl3 slb3 ml1 vdd vss cam_bit
Xbit_1_4 bl4 blb4 wl1 sl4 slb4 ml1 vdd vss cam_bit
Xbit_1_5 bl5 blb5 wl1 sl5 slb5 ml1 vdd vss cam_bit
Xbit_1_6 bl6 blb6 wl1 sl6 slb6 ml1 vdd vss cam_bit
Xbit_1_7 bl7 blb7 wl1 sl7 slb7 ml1 vdd vss cam_bit
Xbit_2_0 bl0 blb0 wl2 sl0 slb0 ml2 vdd vss cam_bit
Xbit_2_1 bl1 blb1 wl2 sl1 slb1 ml2 vdd vss cam_bit
Xbit_2_2 bl2 blb2 wl2 sl2 slb2 ml2 vdd vss cam_bit
Xbit_2_3 bl3 blb3 wl2 sl3 slb3 ml2 vdd vss cam_bit
Xbit_2_4 bl4 blb4 wl2 sl4 slb4 ml2 vdd vss cam_bit
Xbit_2_5 bl5 blb5 wl2 sl5 slb5 ml2 vdd vss cam_bit
Xbit_2_6 bl6 blb6 wl2 sl6 slb6 ml2 vdd vss cam_bit
Xbit_2_7 bl7 blb7 wl2 sl7 slb7 ml2 vdd vss cam_bit
Xbit_3_0 bl0 blb0 wl3 sl0 slb0 ml3 vdd vss cam_bit
Xbit_3_1 bl1 blb1 wl3 sl1 slb1 ml3 vdd vss cam_bit
Xbit_3_2 bl2 blb2 wl3 sl2 slb2 ml3 vdd vss cam_bit
Xbit_3_3 bl3 blb3 wl3 sl3 slb3 ml3 vdd vss cam_bit
Xbit_3_4 bl4 blb4 wl3 sl4 slb4 ml3 vdd vss cam_bit
Xbit_3_5 bl5 blb5 wl3 sl5 slb5 ml3 vdd vss cam_bit
Xbit_3_6 bl6 blb6 wl3 sl6 slb6 ml3 vdd vss cam_bit
Xbit_3_7 bl7 blb7 wl3 sl7 slb7 ml3 vdd vss cam_bit
Xcolumn_0 bl0 blb0 wd0 we pch_n sd0 se rd0 sl0 slb0 vdd vss cam_column
Xcolumn_1 bl1 blb1 wd1 we pch_n sd1 se rd1 sl1 slb1 vdd vss cam_column
Xcolumn_2 bl2 blb2 wd2 we pch_n sd2 se rd2 sl2 slb2 vdd vss cam_column
Xcolumn_3 bl3 blb3 wd3 we pch_n sd3 se rd3 sl3 slb3 vdd vss cam_column
Xcolumn_4 bl4 blb4 wd4 we pch_n sd4 se rd4 sl4 slb4 vdd vss cam_column
Xcolumn_5 bl5 blb5 wd5 we pch_n sd5 se rd5 sl5 slb5 vdd vss cam_column
Xcolumn_6 bl6 blb6 wd6 we pch_n sd6 se rd6 sl6 slb6 vdd vss cam_column
Xcolumn_7 bl7 blb7 wd7 we pch_n sd7 se rd7 sl7 slb7 vdd vss cam_column
Xrow_0 ml0 pre_n match0 mlb0 vdd vss cam_row
Xrow_1 ml1 pre_n match1 mlb1 vdd vss cam_row
Xrow_2 ml2 pre_n match2 mlb2 vdd vss cam_row
Xrow_3 ml3 pre_n match3 mlb3 vdd vss cam_row
Xgate mlb0 mlb1 mlb2 mlb3 lat evt syn_in vdd vss cam_gate
Xsynapse syn_in vw vtau vthr_syn iout v1 vdd vss cam_synapse
.ends cam_tag
