* cam_tag match line 0 at vdd/2: one compare stack against the keeper with its gate low
* block a searches nothing, so only its keeper drives the line; block b opens one stack
xa wl0_a wl1_a wl2_a wl3_a wd0_a wd1_a wd2_a wd3_a wd4_a wd5_a wd6_a wd7_a we_a pch_n_a rd0_a rd1_a rd2_a rd3_a rd4_a rd5_a rd6_a rd7_a sd0_a sd1_a sd2_a sd3_a sd4_a sd5_a sd6_a sd7_a se_a pre_n_a lat_a evt_a match0_a match1_a match2_a match3_a vw_a vtau_a vthr_syn_a iout_a vdd vss cam_tag
xb wl0_b wl1_b wl2_b wl3_b wd0_b wd1_b wd2_b wd3_b wd4_b wd5_b wd6_b wd7_b we_b pch_n_b rd0_b rd1_b rd2_b rd3_b rd4_b rd5_b rd6_b rd7_b sd0_b sd1_b sd2_b sd3_b sd4_b sd5_b sd6_b sd7_b se_b pre_n_b lat_b evt_b match0_b match1_b match2_b match3_b vw_b vtau_b vthr_syn_b iout_b vdd vss cam_tag
vdd vdd 0 dc {vdd}
vss vss 0 dc 0

vpre_n_a pre_n_a 0 dc {vdd}
vpch_n_a pch_n_a 0 dc 0
vwe_a we_a 0 dc 0
vlat_a lat_a 0 dc 0
vevt_a evt_a 0 dc 0
vvthr_syn_a vthr_syn_a 0 dc 1.0
vvw_a vw_a 0 dc 0
vvtau_a vtau_a 0 dc {vdd}
vse_a se_a 0 dc 0
viout_a iout_a 0 dc 1.2
vsd0_a sd0_a 0 dc {vdd}
vwl0_a wl0_a 0 dc 0
vwl1_a wl1_a 0 dc 0
vwl2_a wl2_a 0 dc 0
vwl3_a wl3_a 0 dc 0
vwd0_a wd0_a 0 dc 0
vwd1_a wd1_a 0 dc 0
vwd2_a wd2_a 0 dc 0
vwd3_a wd3_a 0 dc 0
vwd4_a wd4_a 0 dc 0
vwd5_a wd5_a 0 dc 0
vwd6_a wd6_a 0 dc 0
vwd7_a wd7_a 0 dc 0
vsd1_a sd1_a 0 dc 0
vsd2_a sd2_a 0 dc 0
vsd3_a sd3_a 0 dc 0
vsd4_a sd4_a 0 dc 0
vsd5_a sd5_a 0 dc 0
vsd6_a sd6_a 0 dc 0
vsd7_a sd7_a 0 dc 0
* word 0 holds 0 in every bit, so key 00000001 opens bit 0's first stack alone
vq0_a xa.xbit_0_0.q 0 dc {vdd}
vq1_a xa.xbit_0_1.q 0 dc {vdd}
vq2_a xa.xbit_0_2.q 0 dc {vdd}
vq3_a xa.xbit_0_3.q 0 dc {vdd}
vq4_a xa.xbit_0_4.q 0 dc {vdd}
vq5_a xa.xbit_0_5.q 0 dc {vdd}
vq6_a xa.xbit_0_6.q 0 dc {vdd}
vq7_a xa.xbit_0_7.q 0 dc {vdd}
vqb0_a xa.xbit_0_0.qb 0 dc 0
vqb1_a xa.xbit_0_1.qb 0 dc 0
vqb2_a xa.xbit_0_2.qb 0 dc 0
vqb3_a xa.xbit_0_3.qb 0 dc 0
vqb4_a xa.xbit_0_4.qb 0 dc 0
vqb5_a xa.xbit_0_5.qb 0 dc 0
vqb6_a xa.xbit_0_6.qb 0 dc 0
vqb7_a xa.xbit_0_7.qb 0 dc 0
vmlb_a xa.mlb0 0 dc 0
vml_a xa.ml0 0 dc {vdd/2}

vpre_n_b pre_n_b 0 dc {vdd}
vpch_n_b pch_n_b 0 dc 0
vwe_b we_b 0 dc 0
vlat_b lat_b 0 dc 0
vevt_b evt_b 0 dc 0
vvthr_syn_b vthr_syn_b 0 dc 1.0
vvw_b vw_b 0 dc 0
vvtau_b vtau_b 0 dc {vdd}
vse_b se_b 0 dc {vdd}
viout_b iout_b 0 dc 1.2
vsd0_b sd0_b 0 dc {vdd}
vwl0_b wl0_b 0 dc 0
vwl1_b wl1_b 0 dc 0
vwl2_b wl2_b 0 dc 0
vwl3_b wl3_b 0 dc 0
vwd0_b wd0_b 0 dc 0
vwd1_b wd1_b 0 dc 0
vwd2_b wd2_b 0 dc 0
vwd3_b wd3_b 0 dc 0
vwd4_b wd4_b 0 dc 0
vwd5_b wd5_b 0 dc 0
vwd6_b wd6_b 0 dc 0
vwd7_b wd7_b 0 dc 0
vsd1_b sd1_b 0 dc 0
vsd2_b sd2_b 0 dc 0
vsd3_b sd3_b 0 dc 0
vsd4_b sd4_b 0 dc 0
vsd5_b sd5_b 0 dc 0
vsd6_b sd6_b 0 dc 0
vsd7_b sd7_b 0 dc 0
* word 0 holds 0 in every bit, so key 00000001 opens bit 0's first stack alone
vq0_b xb.xbit_0_0.q 0 dc {vdd}
vq1_b xb.xbit_0_1.q 0 dc {vdd}
vq2_b xb.xbit_0_2.q 0 dc {vdd}
vq3_b xb.xbit_0_3.q 0 dc {vdd}
vq4_b xb.xbit_0_4.q 0 dc {vdd}
vq5_b xb.xbit_0_5.q 0 dc {vdd}
vq6_b xb.xbit_0_6.q 0 dc {vdd}
vq7_b xb.xbit_0_7.q 0 dc {vdd}
vqb0_b xb.xbit_0_0.qb 0 dc 0
vqb1_b xb.xbit_0_1.qb 0 dc 0
vqb2_b xb.xbit_0_2.qb 0 dc 0
vqb3_b xb.xbit_0_3.qb 0 dc 0
vqb4_b xb.xbit_0_4.qb 0 dc 0
vqb5_b xb.xbit_0_5.qb 0 dc 0
vqb6_b xb.xbit_0_6.qb 0 dc 0
vqb7_b xb.xbit_0_7.qb 0 dc 0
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
