* cam_array keeper bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)
* match line 0 at vdd/2: one compare stack against the keeper with its gate low
* block a searches nothing, so only its keeper drives the line; block b opens one stack
xa wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a wd0_a wd1_a wd2_a wd3_a wd4_a wd5_a wd6_a wd7_a wd8_a wd9_a wd10_a wd11_a wd12_a wd13_a wd14_a wd15_a we_a pch_n_a rd0_a rd1_a rd2_a rd3_a rd4_a rd5_a rd6_a rd7_a rd8_a rd9_a rd10_a rd11_a rd12_a rd13_a rd14_a rd15_a sd0_a sd1_a sd2_a sd3_a sd4_a sd5_a sd6_a sd7_a sd8_a sd9_a sd10_a sd11_a sd12_a sd13_a sd14_a sd15_a se_a pre_n_a lat_a evt_a match0_a match1_a match2_a match3_a match4_a match5_a match6_a match7_a match8_a match9_a match10_a match11_a match12_a match13_a match14_a match15_a syn_in_a vdd vss cam_array
xb wl0_b wl1_b wl2_b wl3_b wl4_b wl5_b wl6_b wl7_b wl8_b wl9_b wl10_b wl11_b wl12_b wl13_b wl14_b wl15_b wd0_b wd1_b wd2_b wd3_b wd4_b wd5_b wd6_b wd7_b wd8_b wd9_b wd10_b wd11_b wd12_b wd13_b wd14_b wd15_b we_b pch_n_b rd0_b rd1_b rd2_b rd3_b rd4_b rd5_b rd6_b rd7_b rd8_b rd9_b rd10_b rd11_b rd12_b rd13_b rd14_b rd15_b sd0_b sd1_b sd2_b sd3_b sd4_b sd5_b sd6_b sd7_b sd8_b sd9_b sd10_b sd11_b sd12_b sd13_b sd14_b sd15_b se_b pre_n_b lat_b evt_b match0_b match1_b match2_b match3_b match4_b match5_b match6_b match7_b match8_b match9_b match10_b match11_b match12_b match13_b match14_b match15_b syn_in_b vdd vss cam_array
vdd vdd 0 dc {vdd}
vss vss 0 dc 0

vpre_n_a pre_n_a 0 dc {vdd}
vpch_n_a pch_n_a 0 dc 0
vwe_a we_a 0 dc 0
vlat_a lat_a 0 dc 0
vevt_a evt_a 0 dc 0
vse_a se_a 0 dc 0
vsd0_a sd0_a 0 dc {vdd}
vwl0_a wl0_a 0 dc 0
vwl1_a wl1_a 0 dc 0
vwl2_a wl2_a 0 dc 0
vwl3_a wl3_a 0 dc 0
vwl4_a wl4_a 0 dc 0
vwl5_a wl5_a 0 dc 0
vwl6_a wl6_a 0 dc 0
vwl7_a wl7_a 0 dc 0
vwl8_a wl8_a 0 dc 0
vwl9_a wl9_a 0 dc 0
vwl10_a wl10_a 0 dc 0
vwl11_a wl11_a 0 dc 0
vwl12_a wl12_a 0 dc 0
vwl13_a wl13_a 0 dc 0
vwl14_a wl14_a 0 dc 0
vwl15_a wl15_a 0 dc 0
vwd0_a wd0_a 0 dc 0
vwd1_a wd1_a 0 dc 0
vwd2_a wd2_a 0 dc 0
vwd3_a wd3_a 0 dc 0
vwd4_a wd4_a 0 dc 0
vwd5_a wd5_a 0 dc 0
vwd6_a wd6_a 0 dc 0
vwd7_a wd7_a 0 dc 0
vwd8_a wd8_a 0 dc 0
vwd9_a wd9_a 0 dc 0
vwd10_a wd10_a 0 dc 0
vwd11_a wd11_a 0 dc 0
vwd12_a wd12_a 0 dc 0
vwd13_a wd13_a 0 dc 0
vwd14_a wd14_a 0 dc 0
vwd15_a wd15_a 0 dc 0
vsd1_a sd1_a 0 dc 0
vsd2_a sd2_a 0 dc 0
vsd3_a sd3_a 0 dc 0
vsd4_a sd4_a 0 dc 0
vsd5_a sd5_a 0 dc 0
vsd6_a sd6_a 0 dc 0
vsd7_a sd7_a 0 dc 0
vsd8_a sd8_a 0 dc 0
vsd9_a sd9_a 0 dc 0
vsd10_a sd10_a 0 dc 0
vsd11_a sd11_a 0 dc 0
vsd12_a sd12_a 0 dc 0
vsd13_a sd13_a 0 dc 0
vsd14_a sd14_a 0 dc 0
vsd15_a sd15_a 0 dc 0
* word 0 holds 0 in every bit, so key 0000000000000001 opens bit 0's first stack alone
vq0_a xa.xbit_0_0.q 0 dc {vdd}
vq1_a xa.xbit_0_1.q 0 dc {vdd}
vq2_a xa.xbit_0_2.q 0 dc {vdd}
vq3_a xa.xbit_0_3.q 0 dc {vdd}
vq4_a xa.xbit_0_4.q 0 dc {vdd}
vq5_a xa.xbit_0_5.q 0 dc {vdd}
vq6_a xa.xbit_0_6.q 0 dc {vdd}
vq7_a xa.xbit_0_7.q 0 dc {vdd}
vq8_a xa.xbit_0_8.q 0 dc {vdd}
vq9_a xa.xbit_0_9.q 0 dc {vdd}
vq10_a xa.xbit_0_10.q 0 dc {vdd}
vq11_a xa.xbit_0_11.q 0 dc {vdd}
vq12_a xa.xbit_0_12.q 0 dc {vdd}
vq13_a xa.xbit_0_13.q 0 dc {vdd}
vq14_a xa.xbit_0_14.q 0 dc {vdd}
vq15_a xa.xbit_0_15.q 0 dc {vdd}
vqb0_a xa.xbit_0_0.qb 0 dc 0
vqb1_a xa.xbit_0_1.qb 0 dc 0
vqb2_a xa.xbit_0_2.qb 0 dc 0
vqb3_a xa.xbit_0_3.qb 0 dc 0
vqb4_a xa.xbit_0_4.qb 0 dc 0
vqb5_a xa.xbit_0_5.qb 0 dc 0
vqb6_a xa.xbit_0_6.qb 0 dc 0
vqb7_a xa.xbit_0_7.qb 0 dc 0
vqb8_a xa.xbit_0_8.qb 0 dc 0
vqb9_a xa.xbit_0_9.qb 0 dc 0
vqb10_a xa.xbit_0_10.qb 0 dc 0
vqb11_a xa.xbit_0_11.qb 0 dc 0
vqb12_a xa.xbit_0_12.qb 0 dc 0
vqb13_a xa.xbit_0_13.qb 0 dc 0
vqb14_a xa.xbit_0_14.qb 0 dc 0
vqb15_a xa.xbit_0_15.qb 0 dc 0
vmlb_a xa.mlb0 0 dc 0
vml_a xa.ml0 0 dc {vdd/2}

vpre_n_b pre_n_b 0 dc {vdd}
vpch_n_b pch_n_b 0 dc 0
vwe_b we_b 0 dc 0
vlat_b lat_b 0 dc 0
vevt_b evt_b 0 dc 0
vse_b se_b 0 dc {vdd}
vsd0_b sd0_b 0 dc {vdd}
vwl0_b wl0_b 0 dc 0
vwl1_b wl1_b 0 dc 0
vwl2_b wl2_b 0 dc 0
vwl3_b wl3_b 0 dc 0
vwl4_b wl4_b 0 dc 0
vwl5_b wl5_b 0 dc 0
vwl6_b wl6_b 0 dc 0
vwl7_b wl7_b 0 dc 0
vwl8_b wl8_b 0 dc 0
vwl9_b wl9_b 0 dc 0
vwl10_b wl10_b 0 dc 0
vwl11_b wl11_b 0 dc 0
vwl12_b wl12_b 0 dc 0
vwl13_b wl13_b 0 dc 0
vwl14_b wl14_b 0 dc 0
vwl15_b wl15_b 0 dc 0
vwd0_b wd0_b 0 dc 0
vwd1_b wd1_b 0 dc 0
vwd2_b wd2_b 0 dc 0
vwd3_b wd3_b 0 dc 0
vwd4_b wd4_b 0 dc 0
vwd5_b wd5_b 0 dc 0
vwd6_b wd6_b 0 dc 0
vwd7_b wd7_b 0 dc 0
vwd8_b wd8_b 0 dc 0
vwd9_b wd9_b 0 dc 0
vwd10_b wd10_b 0 dc 0
vwd11_b wd11_b 0 dc 0
vwd12_b wd12_b 0 dc 0
vwd13_b wd13_b 0 dc 0
vwd14_b wd14_b 0 dc 0
vwd15_b wd15_b 0 dc 0
vsd1_b sd1_b 0 dc 0
vsd2_b sd2_b 0 dc 0
vsd3_b sd3_b 0 dc 0
vsd4_b sd4_b 0 dc 0
vsd5_b sd5_b 0 dc 0
vsd6_b sd6_b 0 dc 0
vsd7_b sd7_b 0 dc 0
vsd8_b sd8_b 0 dc 0
vsd9_b sd9_b 0 dc 0
vsd10_b sd10_b 0 dc 0
vsd11_b sd11_b 0 dc 0
vsd12_b sd12_b 0 dc 0
vsd13_b sd13_b 0 dc 0
vsd14_b sd14_b 0 dc 0
vsd15_b sd15_b 0 dc 0
* word 0 holds 0 in every bit, so key 0000000000000001 opens bit 0's first stack alone
vq0_b xb.xbit_0_0.q 0 dc {vdd}
vq1_b xb.xbit_0_1.q 0 dc {vdd}
vq2_b xb.xbit_0_2.q 0 dc {vdd}
vq3_b xb.xbit_0_3.q 0 dc {vdd}
vq4_b xb.xbit_0_4.q 0 dc {vdd}
vq5_b xb.xbit_0_5.q 0 dc {vdd}
vq6_b xb.xbit_0_6.q 0 dc {vdd}
vq7_b xb.xbit_0_7.q 0 dc {vdd}
vq8_b xb.xbit_0_8.q 0 dc {vdd}
vq9_b xb.xbit_0_9.q 0 dc {vdd}
vq10_b xb.xbit_0_10.q 0 dc {vdd}
vq11_b xb.xbit_0_11.q 0 dc {vdd}
vq12_b xb.xbit_0_12.q 0 dc {vdd}
vq13_b xb.xbit_0_13.q 0 dc {vdd}
vq14_b xb.xbit_0_14.q 0 dc {vdd}
vq15_b xb.xbit_0_15.q 0 dc {vdd}
vqb0_b xb.xbit_0_0.qb 0 dc 0
vqb1_b xb.xbit_0_1.qb 0 dc 0
vqb2_b xb.xbit_0_2.qb 0 dc 0
vqb3_b xb.xbit_0_3.qb 0 dc 0
vqb4_b xb.xbit_0_4.qb 0 dc 0
vqb5_b xb.xbit_0_5.qb 0 dc 0
vqb6_b xb.xbit_0_6.qb 0 dc 0
vqb7_b xb.xbit_0_7.qb 0 dc 0
vqb8_b xb.xbit_0_8.qb 0 dc 0
vqb9_b xb.xbit_0_9.qb 0 dc 0
vqb10_b xb.xbit_0_10.qb 0 dc 0
vqb11_b xb.xbit_0_11.qb 0 dc 0
vqb12_b xb.xbit_0_12.qb 0 dc 0
vqb13_b xb.xbit_0_13.qb 0 dc 0
vqb14_b xb.xbit_0_14.qb 0 dc 0
vqb15_b xb.xbit_0_15.qb 0 dc 0
vmlb_b xb.mlb0 0 dc 0
vml_b xb.ml0 0 dc {vdd/2}

.control
set num_threads=1
op
let keeper_na = abs(i(vml_a)) * 1e9
let stack_ua = abs(i(vml_b) - i(vml_a)) * 1e6
let keeper_ratio = stack_ua * 1000 / keeper_na
print keeper_na stack_ua keeper_ratio
.endc
.end
