* cam_array, written by sadel.cam.circuit (python -m sadel layout)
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
.subckt cam_gate16 mlb0 mlb1 mlb2 mlb3 mlb4 mlb5 mlb6 mlb7 mlb8 mlb9 mlb10 mlb11 mlb12 mlb13 mlb14 mlb15 lat evt syn_in vdd vss
X0 group0_0 mlb0 group0_0_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 group0_0_n0 mlb1 group0_0_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 group0_0_n1 mlb2 group0_0_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X3 group0_0_n2 mlb3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X4 group0_0 mlb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X5 group0_0 mlb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X6 group0_0 mlb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X7 group0_0 mlb3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X8 group0_0_b group0_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X9 group0_0_b group0_0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X10 group0_1 mlb4 group0_1_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X11 group0_1_n0 mlb5 group0_1_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X12 group0_1_n1 mlb6 group0_1_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X13 group0_1_n2 mlb7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X14 group0_1 mlb4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X15 group0_1 mlb5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X16 group0_1 mlb6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X17 group0_1 mlb7 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X18 group0_1_b group0_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X19 group0_1_b group0_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X20 group0_2 mlb8 group0_2_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X21 group0_2_n0 mlb9 group0_2_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X22 group0_2_n1 mlb10 group0_2_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X23 group0_2_n2 mlb11 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X24 group0_2 mlb8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X25 group0_2 mlb9 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X26 group0_2 mlb10 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X27 group0_2 mlb11 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X28 group0_2_b group0_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X29 group0_2_b group0_2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X30 group0_3 mlb12 group0_3_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X31 group0_3_n0 mlb13 group0_3_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X32 group0_3_n1 mlb14 group0_3_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X33 group0_3_n2 mlb15 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X34 group0_3 mlb12 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X35 group0_3 mlb13 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X36 group0_3 mlb14 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X37 group0_3 mlb15 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X38 group0_3_b group0_3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X39 group0_3_b group0_3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X40 any group0_0_b any_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X41 any_n0 group0_1_b any_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X42 any_n1 group0_2_b any_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X43 any_n2 group0_3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X44 any group0_0_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X45 any group0_1_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X46 any group0_2_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X47 any group0_3_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X48 latb lat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X49 latb lat vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X50 held lat any vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X51 held latb any vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X52 held_b held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X53 held_b held vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X54 loop held_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X55 loop held_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X56 held latb loop vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X57 held lat loop vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X58 syn_n held syn_n_n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X59 syn_n_n0 evt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X60 syn_n held vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X61 syn_n evt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X62 syn_in syn_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X63 syn_in syn_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends cam_gate16
.subckt cam_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we pch_n rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 se pre_n lat evt match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 syn_in vdd vss
Xbit_0_0 bl0 blb0 wl0 sl0 slb0 ml0 vdd vss cam_bit
Xbit_0_1 bl1 blb1 wl0 sl1 slb1 ml0 vdd vss cam_bit
Xbit_0_2 bl2 blb2 wl0 sl2 slb2 ml0 vdd vss cam_bit
Xbit_0_3 bl3 blb3 wl0 sl3 slb3 ml0 vdd vss cam_bit
Xbit_0_4 bl4 blb4 wl0 sl4 slb4 ml0 vdd vss cam_bit
Xbit_0_5 bl5 blb5 wl0 sl5 slb5 ml0 vdd vss cam_bit
Xbit_0_6 bl6 blb6 wl0 sl6 slb6 ml0 vdd vss cam_bit
Xbit_0_7 bl7 blb7 wl0 sl7 slb7 ml0 vdd vss cam_bit
Xbit_0_8 bl8 blb8 wl0 sl8 slb8 ml0 vdd vss cam_bit
Xbit_0_9 bl9 blb9 wl0 sl9 slb9 ml0 vdd vss cam_bit
Xbit_0_10 bl10 blb10 wl0 sl10 slb10 ml0 vdd vss cam_bit
Xbit_0_11 bl11 blb11 wl0 sl11 slb11 ml0 vdd vss cam_bit
Xbit_0_12 bl12 blb12 wl0 sl12 slb12 ml0 vdd vss cam_bit
Xbit_0_13 bl13 blb13 wl0 sl13 slb13 ml0 vdd vss cam_bit
Xbit_0_14 bl14 blb14 wl0 sl14 slb14 ml0 vdd vss cam_bit
Xbit_0_15 bl15 blb15 wl0 sl15 slb15 ml0 vdd vss cam_bit
Xbit_1_0 bl0 blb0 wl1 sl0 slb0 ml1 vdd vss cam_bit
Xbit_1_1 bl1 blb1 wl1 sl1 slb1 ml1 vdd vss cam_bit
Xbit_1_2 bl2 blb2 wl1 sl2 slb2 ml1 vdd vss cam_bit
Xbit_1_3 bl3 blb3 wl1 sl3 slb3 ml1 vdd vss cam_bit
Xbit_1_4 bl4 blb4 wl1 sl4 slb4 ml1 vdd vss cam_bit
Xbit_1_5 bl5 blb5 wl1 sl5 slb5 ml1 vdd vss cam_bit
Xbit_1_6 bl6 blb6 wl1 sl6 slb6 ml1 vdd vss cam_bit
Xbit_1_7 bl7 blb7 wl1 sl7 slb7 ml1 vdd vss cam_bit
Xbit_1_8 bl8 blb8 wl1 sl8 slb8 ml1 vdd vss cam_bit
Xbit_1_9 bl9 blb9 wl1 sl9 slb9 ml1 vdd vss cam_bit
Xbit_1_10 bl10 blb10 wl1 sl10 slb10 ml1 vdd vss cam_bit
Xbit_1_11 bl11 blb11 wl1 sl11 slb11 ml1 vdd vss cam_bit
Xbit_1_12 bl12 blb12 wl1 sl12 slb12 ml1 vdd vss cam_bit
Xbit_1_13 bl13 blb13 wl1 sl13 slb13 ml1 vdd vss cam_bit
Xbit_1_14 bl14 blb14 wl1 sl14 slb14 ml1 vdd vss cam_bit
Xbit_1_15 bl15 blb15 wl1 sl15 slb15 ml1 vdd vss cam_bit
Xbit_2_0 bl0 blb0 wl2 sl0 slb0 ml2 vdd vss cam_bit
Xbit_2_1 bl1 blb1 wl2 sl1 slb1 ml2 vdd vss cam_bit
Xbit_2_2 bl2 blb2 wl2 sl2 slb2 ml2 vdd vss cam_bit
Xbit_2_3 bl3 blb3 wl2 sl3 slb3 ml2 vdd vss cam_bit
Xbit_2_4 bl4 blb4 wl2 sl4 slb4 ml2 vdd vss cam_bit
Xbit_2_5 bl5 blb5 wl2 sl5 slb5 ml2 vdd vss cam_bit
Xbit_2_6 bl6 blb6 wl2 sl6 slb6 ml2 vdd vss cam_bit
Xbit_2_7 bl7 blb7 wl2 sl7 slb7 ml2 vdd vss cam_bit
Xbit_2_8 bl8 blb8 wl2 sl8 slb8 ml2 vdd vss cam_bit
Xbit_2_9 bl9 blb9 wl2 sl9 slb9 ml2 vdd vss cam_bit
Xbit_2_10 bl10 blb10 wl2 sl10 slb10 ml2 vdd vss cam_bit
Xbit_2_11 bl11 blb11 wl2 sl11 slb11 ml2 vdd vss cam_bit
Xbit_2_12 bl12 blb12 wl2 sl12 slb12 ml2 vdd vss cam_bit
Xbit_2_13 bl13 blb13 wl2 sl13 slb13 ml2 vdd vss cam_bit
Xbit_2_14 bl14 blb14 wl2 sl14 slb14 ml2 vdd vss cam_bit
Xbit_2_15 bl15 blb15 wl2 sl15 slb15 ml2 vdd vss cam_bit
Xbit_3_0 bl0 blb0 wl3 sl0 slb0 ml3 vdd vss cam_bit
Xbit_3_1 bl1 blb1 wl3 sl1 slb1 ml3 vdd vss cam_bit
Xbit_3_2 bl2 blb2 wl3 sl2 slb2 ml3 vdd vss cam_bit
Xbit_3_3 bl3 blb3 wl3 sl3 slb3 ml3 vdd vss cam_bit
Xbit_3_4 bl4 blb4 wl3 sl4 slb4 ml3 vdd vss cam_bit
Xbit_3_5 bl5 blb5 wl3 sl5 slb5 ml3 vdd vss cam_bit
Xbit_3_6 bl6 blb6 wl3 sl6 slb6 ml3 vdd vss cam_bit
Xbit_3_7 bl7 blb7 wl3 sl7 slb7 ml3 vdd vss cam_bit
Xbit_3_8 bl8 blb8 wl3 sl8 slb8 ml3 vdd vss cam_bit
Xbit_3_9 bl9 blb9 wl3 sl9 slb9 ml3 vdd vss cam_bit
Xbit_3_10 bl10 blb10 wl3 sl10 slb10 ml3 vdd vss cam_bit
Xbit_3_11 bl11 blb11 wl3 sl11 slb11 ml3 vdd vss cam_bit
Xbit_3_12 bl12 blb12 wl3 sl12 slb12 ml3 vdd vss cam_bit
Xbit_3_13 bl13 blb13 wl3 sl13 slb13 ml3 vdd vss cam_bit
Xbit_3_14 bl14 blb14 wl3 sl14 slb14 ml3 vdd vss cam_bit
Xbit_3_15 bl15 blb15 wl3 sl15 slb15 ml3 vdd vss cam_bit
Xbit_4_0 bl0 blb0 wl4 sl0 slb0 ml4 vdd vss cam_bit
Xbit_4_1 bl1 blb1 wl4 sl1 slb1 ml4 vdd vss cam_bit
Xbit_4_2 bl2 blb2 wl4 sl2 slb2 ml4 vdd vss cam_bit
Xbit_4_3 bl3 blb3 wl4 sl3 slb3 ml4 vdd vss cam_bit
Xbit_4_4 bl4 blb4 wl4 sl4 slb4 ml4 vdd vss cam_bit
Xbit_4_5 bl5 blb5 wl4 sl5 slb5 ml4 vdd vss cam_bit
Xbit_4_6 bl6 blb6 wl4 sl6 slb6 ml4 vdd vss cam_bit
Xbit_4_7 bl7 blb7 wl4 sl7 slb7 ml4 vdd vss cam_bit
Xbit_4_8 bl8 blb8 wl4 sl8 slb8 ml4 vdd vss cam_bit
Xbit_4_9 bl9 blb9 wl4 sl9 slb9 ml4 vdd vss cam_bit
Xbit_4_10 bl10 blb10 wl4 sl10 slb10 ml4 vdd vss cam_bit
Xbit_4_11 bl11 blb11 wl4 sl11 slb11 ml4 vdd vss cam_bit
Xbit_4_12 bl12 blb12 wl4 sl12 slb12 ml4 vdd vss cam_bit
Xbit_4_13 bl13 blb13 wl4 sl13 slb13 ml4 vdd vss cam_bit
Xbit_4_14 bl14 blb14 wl4 sl14 slb14 ml4 vdd vss cam_bit
Xbit_4_15 bl15 blb15 wl4 sl15 slb15 ml4 vdd vss cam_bit
Xbit_5_0 bl0 blb0 wl5 sl0 slb0 ml5 vdd vss cam_bit
Xbit_5_1 bl1 blb1 wl5 sl1 slb1 ml5 vdd vss cam_bit
Xbit_5_2 bl2 blb2 wl5 sl2 slb2 ml5 vdd vss cam_bit
Xbit_5_3 bl3 blb3 wl5 sl3 slb3 ml5 vdd vss cam_bit
Xbit_5_4 bl4 blb4 wl5 sl4 slb4 ml5 vdd vss cam_bit
Xbit_5_5 bl5 blb5 wl5 sl5 slb5 ml5 vdd vss cam_bit
Xbit_5_6 bl6 blb6 wl5 sl6 slb6 ml5 vdd vss cam_bit
Xbit_5_7 bl7 blb7 wl5 sl7 slb7 ml5 vdd vss cam_bit
Xbit_5_8 bl8 blb8 wl5 sl8 slb8 ml5 vdd vss cam_bit
Xbit_5_9 bl9 blb9 wl5 sl9 slb9 ml5 vdd vss cam_bit
Xbit_5_10 bl10 blb10 wl5 sl10 slb10 ml5 vdd vss cam_bit
Xbit_5_11 bl11 blb11 wl5 sl11 slb11 ml5 vdd vss cam_bit
Xbit_5_12 bl12 blb12 wl5 sl12 slb12 ml5 vdd vss cam_bit
Xbit_5_13 bl13 blb13 wl5 sl13 slb13 ml5 vdd vss cam_bit
Xbit_5_14 bl14 blb14 wl5 sl14 slb14 ml5 vdd vss cam_bit
Xbit_5_15 bl15 blb15 wl5 sl15 slb15 ml5 vdd vss cam_bit
Xbit_6_0 bl0 blb0 wl6 sl0 slb0 ml6 vdd vss cam_bit
Xbit_6_1 bl1 blb1 wl6 sl1 slb1 ml6 vdd vss cam_bit
Xbit_6_2 bl2 blb2 wl6 sl2 slb2 ml6 vdd vss cam_bit
Xbit_6_3 bl3 blb3 wl6 sl3 slb3 ml6 vdd vss cam_bit
Xbit_6_4 bl4 blb4 wl6 sl4 slb4 ml6 vdd vss cam_bit
Xbit_6_5 bl5 blb5 wl6 sl5 slb5 ml6 vdd vss cam_bit
Xbit_6_6 bl6 blb6 wl6 sl6 slb6 ml6 vdd vss cam_bit
Xbit_6_7 bl7 blb7 wl6 sl7 slb7 ml6 vdd vss cam_bit
Xbit_6_8 bl8 blb8 wl6 sl8 slb8 ml6 vdd vss cam_bit
Xbit_6_9 bl9 blb9 wl6 sl9 slb9 ml6 vdd vss cam_bit
Xbit_6_10 bl10 blb10 wl6 sl10 slb10 ml6 vdd vss cam_bit
Xbit_6_11 bl11 blb11 wl6 sl11 slb11 ml6 vdd vss cam_bit
Xbit_6_12 bl12 blb12 wl6 sl12 slb12 ml6 vdd vss cam_bit
Xbit_6_13 bl13 blb13 wl6 sl13 slb13 ml6 vdd vss cam_bit
Xbit_6_14 bl14 blb14 wl6 sl14 slb14 ml6 vdd vss cam_bit
Xbit_6_15 bl15 blb15 wl6 sl15 slb15 ml6 vdd vss cam_bit
Xbit_7_0 bl0 blb0 wl7 sl0 slb0 ml7 vdd vss cam_bit
Xbit_7_1 bl1 blb1 wl7 sl1 slb1 ml7 vdd vss cam_bit
Xbit_7_2 bl2 blb2 wl7 sl2 slb2 ml7 vdd vss cam_bit
Xbit_7_3 bl3 blb3 wl7 sl3 slb3 ml7 vdd vss cam_bit
Xbit_7_4 bl4 blb4 wl7 sl4 slb4 ml7 vdd vss cam_bit
Xbit_7_5 bl5 blb5 wl7 sl5 slb5 ml7 vdd vss cam_bit
Xbit_7_6 bl6 blb6 wl7 sl6 slb6 ml7 vdd vss cam_bit
Xbit_7_7 bl7 blb7 wl7 sl7 slb7 ml7 vdd vss cam_bit
Xbit_7_8 bl8 blb8 wl7 sl8 slb8 ml7 vdd vss cam_bit
Xbit_7_9 bl9 blb9 wl7 sl9 slb9 ml7 vdd vss cam_bit
Xbit_7_10 bl10 blb10 wl7 sl10 slb10 ml7 vdd vss cam_bit
Xbit_7_11 bl11 blb11 wl7 sl11 slb11 ml7 vdd vss cam_bit
Xbit_7_12 bl12 blb12 wl7 sl12 slb12 ml7 vdd vss cam_bit
Xbit_7_13 bl13 blb13 wl7 sl13 slb13 ml7 vdd vss cam_bit
Xbit_7_14 bl14 blb14 wl7 sl14 slb14 ml7 vdd vss cam_bit
Xbit_7_15 bl15 blb15 wl7 sl15 slb15 ml7 vdd vss cam_bit
Xbit_8_0 bl0 blb0 wl8 sl0 slb0 ml8 vdd vss cam_bit
Xbit_8_1 bl1 blb1 wl8 sl1 slb1 ml8 vdd vss cam_bit
Xbit_8_2 bl2 blb2 wl8 sl2 slb2 ml8 vdd vss cam_bit
Xbit_8_3 bl3 blb3 wl8 sl3 slb3 ml8 vdd vss cam_bit
Xbit_8_4 bl4 blb4 wl8 sl4 slb4 ml8 vdd vss cam_bit
Xbit_8_5 bl5 blb5 wl8 sl5 slb5 ml8 vdd vss cam_bit
Xbit_8_6 bl6 blb6 wl8 sl6 slb6 ml8 vdd vss cam_bit
Xbit_8_7 bl7 blb7 wl8 sl7 slb7 ml8 vdd vss cam_bit
Xbit_8_8 bl8 blb8 wl8 sl8 slb8 ml8 vdd vss cam_bit
Xbit_8_9 bl9 blb9 wl8 sl9 slb9 ml8 vdd vss cam_bit
Xbit_8_10 bl10 blb10 wl8 sl10 slb10 ml8 vdd vss cam_bit
Xbit_8_11 bl11 blb11 wl8 sl11 slb11 ml8 vdd vss cam_bit
Xbit_8_12 bl12 blb12 wl8 sl12 slb12 ml8 vdd vss cam_bit
Xbit_8_13 bl13 blb13 wl8 sl13 slb13 ml8 vdd vss cam_bit
Xbit_8_14 bl14 blb14 wl8 sl14 slb14 ml8 vdd vss cam_bit
Xbit_8_15 bl15 blb15 wl8 sl15 slb15 ml8 vdd vss cam_bit
Xbit_9_0 bl0 blb0 wl9 sl0 slb0 ml9 vdd vss cam_bit
Xbit_9_1 bl1 blb1 wl9 sl1 slb1 ml9 vdd vss cam_bit
Xbit_9_2 bl2 blb2 wl9 sl2 slb2 ml9 vdd vss cam_bit
Xbit_9_3 bl3 blb3 wl9 sl3 slb3 ml9 vdd vss cam_bit
Xbit_9_4 bl4 blb4 wl9 sl4 slb4 ml9 vdd vss cam_bit
Xbit_9_5 bl5 blb5 wl9 sl5 slb5 ml9 vdd vss cam_bit
Xbit_9_6 bl6 blb6 wl9 sl6 slb6 ml9 vdd vss cam_bit
Xbit_9_7 bl7 blb7 wl9 sl7 slb7 ml9 vdd vss cam_bit
Xbit_9_8 bl8 blb8 wl9 sl8 slb8 ml9 vdd vss cam_bit
Xbit_9_9 bl9 blb9 wl9 sl9 slb9 ml9 vdd vss cam_bit
Xbit_9_10 bl10 blb10 wl9 sl10 slb10 ml9 vdd vss cam_bit
Xbit_9_11 bl11 blb11 wl9 sl11 slb11 ml9 vdd vss cam_bit
Xbit_9_12 bl12 blb12 wl9 sl12 slb12 ml9 vdd vss cam_bit
Xbit_9_13 bl13 blb13 wl9 sl13 slb13 ml9 vdd vss cam_bit
Xbit_9_14 bl14 blb14 wl9 sl14 slb14 ml9 vdd vss cam_bit
Xbit_9_15 bl15 blb15 wl9 sl15 slb15 ml9 vdd vss cam_bit
Xbit_10_0 bl0 blb0 wl10 sl0 slb0 ml10 vdd vss cam_bit
Xbit_10_1 bl1 blb1 wl10 sl1 slb1 ml10 vdd vss cam_bit
Xbit_10_2 bl2 blb2 wl10 sl2 slb2 ml10 vdd vss cam_bit
Xbit_10_3 bl3 blb3 wl10 sl3 slb3 ml10 vdd vss cam_bit
Xbit_10_4 bl4 blb4 wl10 sl4 slb4 ml10 vdd vss cam_bit
Xbit_10_5 bl5 blb5 wl10 sl5 slb5 ml10 vdd vss cam_bit
Xbit_10_6 bl6 blb6 wl10 sl6 slb6 ml10 vdd vss cam_bit
Xbit_10_7 bl7 blb7 wl10 sl7 slb7 ml10 vdd vss cam_bit
Xbit_10_8 bl8 blb8 wl10 sl8 slb8 ml10 vdd vss cam_bit
Xbit_10_9 bl9 blb9 wl10 sl9 slb9 ml10 vdd vss cam_bit
Xbit_10_10 bl10 blb10 wl10 sl10 slb10 ml10 vdd vss cam_bit
Xbit_10_11 bl11 blb11 wl10 sl11 slb11 ml10 vdd vss cam_bit
Xbit_10_12 bl12 blb12 wl10 sl12 slb12 ml10 vdd vss cam_bit
Xbit_10_13 bl13 blb13 wl10 sl13 slb13 ml10 vdd vss cam_bit
Xbit_10_14 bl14 blb14 wl10 sl14 slb14 ml10 vdd vss cam_bit
Xbit_10_15 bl15 blb15 wl10 sl15 slb15 ml10 vdd vss cam_bit
Xbit_11_0 bl0 blb0 wl11 sl0 slb0 ml11 vdd vss cam_bit
Xbit_11_1 bl1 blb1 wl11 sl1 slb1 ml11 vdd vss cam_bit
Xbit_11_2 bl2 blb2 wl11 sl2 slb2 ml11 vdd vss cam_bit
Xbit_11_3 bl3 blb3 wl11 sl3 slb3 ml11 vdd vss cam_bit
Xbit_11_4 bl4 blb4 wl11 sl4 slb4 ml11 vdd vss cam_bit
Xbit_11_5 bl5 blb5 wl11 sl5 slb5 ml11 vdd vss cam_bit
Xbit_11_6 bl6 blb6 wl11 sl6 slb6 ml11 vdd vss cam_bit
Xbit_11_7 bl7 blb7 wl11 sl7 slb7 ml11 vdd vss cam_bit
Xbit_11_8 bl8 blb8 wl11 sl8 slb8 ml11 vdd vss cam_bit
Xbit_11_9 bl9 blb9 wl11 sl9 slb9 ml11 vdd vss cam_bit
Xbit_11_10 bl10 blb10 wl11 sl10 slb10 ml11 vdd vss cam_bit
Xbit_11_11 bl11 blb11 wl11 sl11 slb11 ml11 vdd vss cam_bit
Xbit_11_12 bl12 blb12 wl11 sl12 slb12 ml11 vdd vss cam_bit
Xbit_11_13 bl13 blb13 wl11 sl13 slb13 ml11 vdd vss cam_bit
Xbit_11_14 bl14 blb14 wl11 sl14 slb14 ml11 vdd vss cam_bit
Xbit_11_15 bl15 blb15 wl11 sl15 slb15 ml11 vdd vss cam_bit
Xbit_12_0 bl0 blb0 wl12 sl0 slb0 ml12 vdd vss cam_bit
Xbit_12_1 bl1 blb1 wl12 sl1 slb1 ml12 vdd vss cam_bit
Xbit_12_2 bl2 blb2 wl12 sl2 slb2 ml12 vdd vss cam_bit
Xbit_12_3 bl3 blb3 wl12 sl3 slb3 ml12 vdd vss cam_bit
Xbit_12_4 bl4 blb4 wl12 sl4 slb4 ml12 vdd vss cam_bit
Xbit_12_5 bl5 blb5 wl12 sl5 slb5 ml12 vdd vss cam_bit
Xbit_12_6 bl6 blb6 wl12 sl6 slb6 ml12 vdd vss cam_bit
Xbit_12_7 bl7 blb7 wl12 sl7 slb7 ml12 vdd vss cam_bit
Xbit_12_8 bl8 blb8 wl12 sl8 slb8 ml12 vdd vss cam_bit
Xbit_12_9 bl9 blb9 wl12 sl9 slb9 ml12 vdd vss cam_bit
Xbit_12_10 bl10 blb10 wl12 sl10 slb10 ml12 vdd vss cam_bit
Xbit_12_11 bl11 blb11 wl12 sl11 slb11 ml12 vdd vss cam_bit
Xbit_12_12 bl12 blb12 wl12 sl12 slb12 ml12 vdd vss cam_bit
Xbit_12_13 bl13 blb13 wl12 sl13 slb13 ml12 vdd vss cam_bit
Xbit_12_14 bl14 blb14 wl12 sl14 slb14 ml12 vdd vss cam_bit
Xbit_12_15 bl15 blb15 wl12 sl15 slb15 ml12 vdd vss cam_bit
Xbit_13_0 bl0 blb0 wl13 sl0 slb0 ml13 vdd vss cam_bit
Xbit_13_1 bl1 blb1 wl13 sl1 slb1 ml13 vdd vss cam_bit
Xbit_13_2 bl2 blb2 wl13 sl2 slb2 ml13 vdd vss cam_bit
Xbit_13_3 bl3 blb3 wl13 sl3 slb3 ml13 vdd vss cam_bit
Xbit_13_4 bl4 blb4 wl13 sl4 slb4 ml13 vdd vss cam_bit
Xbit_13_5 bl5 blb5 wl13 sl5 slb5 ml13 vdd vss cam_bit
Xbit_13_6 bl6 blb6 wl13 sl6 slb6 ml13 vdd vss cam_bit
Xbit_13_7 bl7 blb7 wl13 sl7 slb7 ml13 vdd vss cam_bit
Xbit_13_8 bl8 blb8 wl13 sl8 slb8 ml13 vdd vss cam_bit
Xbit_13_9 bl9 blb9 wl13 sl9 slb9 ml13 vdd vss cam_bit
Xbit_13_10 bl10 blb10 wl13 sl10 slb10 ml13 vdd vss cam_bit
Xbit_13_11 bl11 blb11 wl13 sl11 slb11 ml13 vdd vss cam_bit
Xbit_13_12 bl12 blb12 wl13 sl12 slb12 ml13 vdd vss cam_bit
Xbit_13_13 bl13 blb13 wl13 sl13 slb13 ml13 vdd vss cam_bit
Xbit_13_14 bl14 blb14 wl13 sl14 slb14 ml13 vdd vss cam_bit
Xbit_13_15 bl15 blb15 wl13 sl15 slb15 ml13 vdd vss cam_bit
Xbit_14_0 bl0 blb0 wl14 sl0 slb0 ml14 vdd vss cam_bit
Xbit_14_1 bl1 blb1 wl14 sl1 slb1 ml14 vdd vss cam_bit
Xbit_14_2 bl2 blb2 wl14 sl2 slb2 ml14 vdd vss cam_bit
Xbit_14_3 bl3 blb3 wl14 sl3 slb3 ml14 vdd vss cam_bit
Xbit_14_4 bl4 blb4 wl14 sl4 slb4 ml14 vdd vss cam_bit
Xbit_14_5 bl5 blb5 wl14 sl5 slb5 ml14 vdd vss cam_bit
Xbit_14_6 bl6 blb6 wl14 sl6 slb6 ml14 vdd vss cam_bit
Xbit_14_7 bl7 blb7 wl14 sl7 slb7 ml14 vdd vss cam_bit
Xbit_14_8 bl8 blb8 wl14 sl8 slb8 ml14 vdd vss cam_bit
Xbit_14_9 bl9 blb9 wl14 sl9 slb9 ml14 vdd vss cam_bit
Xbit_14_10 bl10 blb10 wl14 sl10 slb10 ml14 vdd vss cam_bit
Xbit_14_11 bl11 blb11 wl14 sl11 slb11 ml14 vdd vss cam_bit
Xbit_14_12 bl12 blb12 wl14 sl12 slb12 ml14 vdd vss cam_bit
Xbit_14_13 bl13 blb13 wl14 sl13 slb13 ml14 vdd vss cam_bit
Xbit_14_14 bl14 blb14 wl14 sl14 slb14 ml14 vdd vss cam_bit
Xbit_14_15 bl15 blb15 wl14 sl15 slb15 ml14 vdd vss cam_bit
Xbit_15_0 bl0 blb0 wl15 sl0 slb0 ml15 vdd vss cam_bit
Xbit_15_1 bl1 blb1 wl15 sl1 slb1 ml15 vdd vss cam_bit
Xbit_15_2 bl2 blb2 wl15 sl2 slb2 ml15 vdd vss cam_bit
Xbit_15_3 bl3 blb3 wl15 sl3 slb3 ml15 vdd vss cam_bit
Xbit_15_4 bl4 blb4 wl15 sl4 slb4 ml15 vdd vss cam_bit
Xbit_15_5 bl5 blb5 wl15 sl5 slb5 ml15 vdd vss cam_bit
Xbit_15_6 bl6 blb6 wl15 sl6 slb6 ml15 vdd vss cam_bit
Xbit_15_7 bl7 blb7 wl15 sl7 slb7 ml15 vdd vss cam_bit
Xbit_15_8 bl8 blb8 wl15 sl8 slb8 ml15 vdd vss cam_bit
Xbit_15_9 bl9 blb9 wl15 sl9 slb9 ml15 vdd vss cam_bit
Xbit_15_10 bl10 blb10 wl15 sl10 slb10 ml15 vdd vss cam_bit
Xbit_15_11 bl11 blb11 wl15 sl11 slb11 ml15 vdd vss cam_bit
Xbit_15_12 bl12 blb12 wl15 sl12 slb12 ml15 vdd vss cam_bit
Xbit_15_13 bl13 blb13 wl15 sl13 slb13 ml15 vdd vss cam_bit
Xbit_15_14 bl14 blb14 wl15 sl14 slb14 ml15 vdd vss cam_bit
Xbit_15_15 bl15 blb15 wl15 sl15 slb15 ml15 vdd vss cam_bit
Xcolumn_0 bl0 blb0 wd0 we pch_n sd0 se rd0 sl0 slb0 vdd vss cam_column
Xcolumn_1 bl1 blb1 wd1 we pch_n sd1 se rd1 sl1 slb1 vdd vss cam_column
Xcolumn_2 bl2 blb2 wd2 we pch_n sd2 se rd2 sl2 slb2 vdd vss cam_column
Xcolumn_3 bl3 blb3 wd3 we pch_n sd3 se rd3 sl3 slb3 vdd vss cam_column
Xcolumn_4 bl4 blb4 wd4 we pch_n sd4 se rd4 sl4 slb4 vdd vss cam_column
Xcolumn_5 bl5 blb5 wd5 we pch_n sd5 se rd5 sl5 slb5 vdd vss cam_column
Xcolumn_6 bl6 blb6 wd6 we pch_n sd6 se rd6 sl6 slb6 vdd vss cam_column
Xcolumn_7 bl7 blb7 wd7 we pch_n sd7 se rd7 sl7 slb7 vdd vss cam_column
Xcolumn_8 bl8 blb8 wd8 we pch_n sd8 se rd8 sl8 slb8 vdd vss cam_column
Xcolumn_9 bl9 blb9 wd9 we pch_n sd9 se rd9 sl9 slb9 vdd vss cam_column
Xcolumn_10 bl10 blb10 wd10 we pch_n sd10 se rd10 sl10 slb10 vdd vss cam_column
Xcolumn_11 bl11 blb11 wd11 we pch_n sd11 se rd11 sl11 slb11 vdd vss cam_column
Xcolumn_12 bl12 blb12 wd12 we pch_n sd12 se rd12 sl12 slb12 vdd vss cam_column
Xcolumn_13 bl13 blb13 wd13 we pch_n sd13 se rd13 sl13 slb13 vdd vss cam_column
Xcolumn_14 bl14 blb14 wd14 we pch_n sd14 se rd14 sl14 slb14 vdd vss cam_column
Xcolumn_15 bl15 blb15 wd15 we pch_n sd15 se rd15 sl15 slb15 vdd vss cam_column
Xrow_0 ml0 pre_n match0 mlb0 vdd vss cam_row
Xrow_1 ml1 pre_n match1 mlb1 vdd vss cam_row
Xrow_2 ml2 pre_n match2 mlb2 vdd vss cam_row
Xrow_3 ml3 pre_n match3 mlb3 vdd vss cam_row
Xrow_4 ml4 pre_n match4 mlb4 vdd vss cam_row
Xrow_5 ml5 pre_n match5 mlb5 vdd vss cam_row
Xrow_6 ml6 pre_n match6 mlb6 vdd vss cam_row
Xrow_7 ml7 pre_n match7 mlb7 vdd vss cam_row
Xrow_8 ml8 pre_n match8 mlb8 vdd vss cam_row
Xrow_9 ml9 pre_n match9 mlb9 vdd vss cam_row
Xrow_10 ml10 pre_n match10 mlb10 vdd vss cam_row
Xrow_11 ml11 pre_n match11 mlb11 vdd vss cam_row
Xrow_12 ml12 pre_n match12 mlb12 vdd vss cam_row
Xrow_13 ml13 pre_n match13 mlb13 vdd vss cam_row
Xrow_14 ml14 pre_n match14 mlb14 vdd vss cam_row
Xrow_15 ml15 pre_n match15 mlb15 vdd vss cam_row
Xgate mlb0 mlb1 mlb2 mlb3 mlb4 mlb5 mlb6 mlb7 mlb8 mlb9 mlb10 mlb11 mlb12 mlb13 mlb14 mlb15 lat evt syn_in vdd vss cam_gate16
.ends cam_array
