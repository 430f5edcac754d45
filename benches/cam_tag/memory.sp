* cam_tag memory bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)
xdut wl0 wl1 wl2 wl3 wd0_buf wd1_buf wd2_buf wd3_buf wd4_buf wd5_buf wd6_buf wd7_buf we pch_n rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 se pre_n lat evt match0 match1 match2 match3 vw vtau vthr_syn iout vddn 0 cam_tag
vdd vdd 0 dc {vdd}
vmeas vdd vddn dc 0

* synapse biases
xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
iw vdd vw dc 20u
xdtau vtau vtau vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
itau vtau 0 dc 2u
vthr_syn vthr_syn 0 dc 1.0
viout iout 0 dc 1.2

* write data buffers
xbuf0n0 wd0_n wd0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf0p0 wd0_n wd0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf0n1 wd0_buf wd0_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf0p1 wd0_buf wd0_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf1n0 wd1_n wd1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf1p0 wd1_n wd1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf1n1 wd1_buf wd1_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf1p1 wd1_buf wd1_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf2n0 wd2_n wd2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf2p0 wd2_n wd2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf2n1 wd2_buf wd2_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf2p1 wd2_buf wd2_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf3n0 wd3_n wd3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf3p0 wd3_n wd3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf3n1 wd3_buf wd3_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf3p1 wd3_buf wd3_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf4n0 wd4_n wd4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf4p0 wd4_n wd4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf4n1 wd4_buf wd4_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf4p1 wd4_buf wd4_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf5n0 wd5_n wd5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf5p0 wd5_n wd5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf5n1 wd5_buf wd5_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf5p1 wd5_buf wd5_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf6n0 wd6_n wd6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf6p0 wd6_n wd6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf6n1 wd6_buf wd6_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf6p1 wd6_buf wd6_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf7n0 wd7_n wd7 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf7p0 wd7_n wd7 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf7n1 wd7_buf wd7_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf7p1 wd7_buf wd7_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* stimulus
vwl0 wl0 0 pwl(0 0 95n 0 96n {vdd} 135n {vdd} 136n 0 495n 0 496n {vdd} 535n {vdd} 536n 0 895n 0
+ 896n {vdd} 935n {vdd} 936n 0 1295n 0 1296n {vdd} 1335n {vdd} 1336n 0 1695n 0 1696n {vdd}
+ 1735n {vdd} 1736n 0 2095n 0 2096n {vdd} 2135n {vdd} 2136n 0 2495n 0 2496n {vdd} 2535n {vdd}
+ 2536n 0 2895n 0 2896n {vdd} 2935n {vdd} 2936n 0)
vwl1 wl1 0 pwl(0 0 195n 0 196n {vdd} 235n {vdd} 236n 0 595n 0 596n {vdd} 635n {vdd} 636n 0
+ 995n 0 996n {vdd} 1035n {vdd} 1036n 0 1395n 0 1396n {vdd} 1435n {vdd} 1436n 0 1795n 0
+ 1796n {vdd} 1835n {vdd} 1836n 0 2195n 0 2196n {vdd} 2235n {vdd} 2236n 0 2595n 0 2596n {vdd}
+ 2635n {vdd} 2636n 0 2995n 0 2996n {vdd} 3035n {vdd} 3036n 0)
vwl2 wl2 0 pwl(0 0 295n 0 296n {vdd} 335n {vdd} 336n 0 695n 0 696n {vdd} 735n {vdd} 736n 0
+ 1095n 0 1096n {vdd} 1135n {vdd} 1136n 0 1495n 0 1496n {vdd} 1535n {vdd} 1536n 0 1895n 0
+ 1896n {vdd} 1935n {vdd} 1936n 0 2295n 0 2296n {vdd} 2335n {vdd} 2336n 0 2695n 0 2696n {vdd}
+ 2735n {vdd} 2736n 0 3095n 0 3096n {vdd} 3135n {vdd} 3136n 0)
vwl3 wl3 0 pwl(0 0 395n 0 396n {vdd} 435n {vdd} 436n 0 795n 0 796n {vdd} 835n {vdd} 836n 0
+ 1195n 0 1196n {vdd} 1235n {vdd} 1236n 0 1595n 0 1596n {vdd} 1635n {vdd} 1636n 0 1995n 0
+ 1996n {vdd} 2035n {vdd} 2036n 0 2395n 0 2396n {vdd} 2435n {vdd} 2436n 0 2795n 0 2796n {vdd}
+ 2835n {vdd} 2836n 0 3195n 0 3196n {vdd} 3235n {vdd} 3236n 0)
vwd0 wd0 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 950n 0
+ 951n {vdd} 1050n {vdd} 1051n 0 1150n 0 1151n {vdd} 1250n {vdd} 1251n 0 1650n 0 1651n {vdd}
+ 1750n {vdd} 1751n 0 2550n 0 2551n {vdd} 2850n {vdd} 2851n 0)
vwd1 wd1 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 850n 0 851n {vdd} 950n {vdd} 951n 0 1050n 0 1051n {vdd} 1150n {vdd} 1151n 0 1750n 0
+ 1751n {vdd} 1850n {vdd} 1851n 0 2450n 0 2451n {vdd} 2550n {vdd} 2551n 0 2650n 0 2651n {vdd}
+ 2850n {vdd} 2851n 0)
vwd2 wd2 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 950n 0
+ 951n {vdd} 1050n {vdd} 1051n 0 1150n 0 1151n {vdd} 1250n {vdd} 1251n 0 1850n 0 1851n {vdd}
+ 1950n {vdd} 1951n 0 2450n 0 2451n {vdd} 2650n {vdd} 2651n 0 2750n 0 2751n {vdd} 2850n {vdd}
+ 2851n 0)
vwd3 wd3 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 850n 0 851n {vdd} 950n {vdd} 951n 0 1050n 0 1051n {vdd} 1150n {vdd} 1151n 0 1950n 0
+ 1951n {vdd} 2050n {vdd} 2051n 0 2450n 0 2451n {vdd} 2750n {vdd} 2751n 0)
vwd4 wd4 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 950n 0
+ 951n {vdd} 1050n {vdd} 1051n 0 1150n 0 1151n {vdd} 1250n {vdd} 1251n 0 1650n 0 1651n {vdd}
+ 1750n {vdd} 1751n 0 2550n 0 2551n {vdd} 2850n {vdd} 2851n 0)
vwd5 wd5 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 850n 0 851n {vdd} 950n {vdd} 951n 0 1050n 0 1051n {vdd} 1150n {vdd} 1151n 0 1750n 0
+ 1751n {vdd} 1850n {vdd} 1851n 0 2450n 0 2451n {vdd} 2550n {vdd} 2551n 0 2650n 0 2651n {vdd}
+ 2850n {vdd} 2851n 0)
vwd6 wd6 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 950n 0
+ 951n {vdd} 1050n {vdd} 1051n 0 1150n 0 1151n {vdd} 1250n {vdd} 1251n 0 1850n 0 1851n {vdd}
+ 1950n {vdd} 1951n 0 2450n 0 2451n {vdd} 2650n {vdd} 2651n 0 2750n 0 2751n {vdd} 2850n {vdd}
+ 2851n 0)
vwd7 wd7 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 850n 0 851n {vdd} 950n {vdd} 951n 0 1050n 0 1051n {vdd} 1150n {vdd} 1151n 0 1950n 0
+ 1951n {vdd} 2050n {vdd} 2051n 0 2450n 0 2451n {vdd} 2750n {vdd} 2751n 0)
vwe we 0 pwl(0 0 90n 0 91n {vdd} 140n {vdd} 141n 0 190n 0 191n {vdd} 240n {vdd} 241n 0 290n 0
+ 291n {vdd} 340n {vdd} 341n 0 390n 0 391n {vdd} 440n {vdd} 441n 0 890n 0 891n {vdd} 940n {vdd}
+ 941n 0 990n 0 991n {vdd} 1040n {vdd} 1041n 0 1090n 0 1091n {vdd} 1140n {vdd} 1141n 0 1190n 0
+ 1191n {vdd} 1240n {vdd} 1241n 0 1690n 0 1691n {vdd} 1740n {vdd} 1741n 0 1790n 0 1791n {vdd}
+ 1840n {vdd} 1841n 0 1890n 0 1891n {vdd} 1940n {vdd} 1941n 0 1990n 0 1991n {vdd} 2040n {vdd}
+ 2041n 0 2490n 0 2491n {vdd} 2540n {vdd} 2541n 0 2590n 0 2591n {vdd} 2640n {vdd} 2641n 0
+ 2690n 0 2691n {vdd} 2740n {vdd} 2741n 0 2790n 0 2791n {vdd} 2840n {vdd} 2841n 0)
vpch_n pch_n 0 pwl(0 0 80n 0 81n {vdd} 150n {vdd} 151n 0 180n 0 181n {vdd} 250n {vdd} 251n 0
+ 280n 0 281n {vdd} 350n {vdd} 351n 0 380n 0 381n {vdd} 450n {vdd} 451n 0 490n 0 491n {vdd}
+ 550n {vdd} 551n 0 590n 0 591n {vdd} 650n {vdd} 651n 0 690n 0 691n {vdd} 750n {vdd} 751n 0
+ 790n 0 791n {vdd} 850n {vdd} 851n 0 880n 0 881n {vdd} 950n {vdd} 951n 0 980n 0 981n {vdd}
+ 1050n {vdd} 1051n 0 1080n 0 1081n {vdd} 1150n {vdd} 1151n 0 1180n 0 1181n {vdd} 1250n {vdd}
+ 1251n 0 1290n 0 1291n {vdd} 1350n {vdd} 1351n 0 1390n 0 1391n {vdd} 1450n {vdd} 1451n 0
+ 1490n 0 1491n {vdd} 1550n {vdd} 1551n 0 1590n 0 1591n {vdd} 1650n {vdd} 1651n 0 1680n 0
+ 1681n {vdd} 1750n {vdd} 1751n 0 1780n 0 1781n {vdd} 1850n {vdd} 1851n 0 1880n 0 1881n {vdd}
+ 1950n {vdd} 1951n 0 1980n 0 1981n {vdd} 2050n {vdd} 2051n 0 2090n 0 2091n {vdd} 2150n {vdd}
+ 2151n 0 2190n 0 2191n {vdd} 2250n {vdd} 2251n 0 2290n 0 2291n {vdd} 2350n {vdd} 2351n 0
+ 2390n 0 2391n {vdd} 2450n {vdd} 2451n 0 2480n 0 2481n {vdd} 2550n {vdd} 2551n 0 2580n 0
+ 2581n {vdd} 2650n {vdd} 2651n 0 2680n 0 2681n {vdd} 2750n {vdd} 2751n 0 2780n 0 2781n {vdd}
+ 2850n {vdd} 2851n 0 2890n 0 2891n {vdd} 2950n {vdd} 2951n 0 2990n 0 2991n {vdd} 3050n {vdd}
+ 3051n 0 3090n 0 3091n {vdd} 3150n {vdd} 3151n 0 3190n 0 3191n {vdd} 3250n {vdd} 3251n 0)
vsd0 sd0 0 dc 0
vsd1 sd1 0 dc 0
vsd2 sd2 0 dc 0
vsd3 sd3 0 dc 0
vsd4 sd4 0 dc 0
vsd5 sd5 0 dc 0
vsd6 sd6 0 dc 0
vsd7 sd7 0 dc 0
vse se 0 dc 0
vpre_n pre_n 0 dc 0
vlat lat 0 dc 0
vevt evt 0 dc 0

.control
set num_threads=1
tran 5n 3320n
set wr_singlescale
set wr_vecnames
wrdata memory.txt v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) i(vmeas) v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.xbit_0_0.q) v(xdut.xbit_0_0.qb) v(xdut.xbit_0_1.q) v(xdut.xbit_0_1.qb) v(xdut.xbit_0_2.q) v(xdut.xbit_0_2.qb) v(xdut.xbit_0_3.q) v(xdut.xbit_0_3.qb) v(xdut.xbit_0_4.q) v(xdut.xbit_0_4.qb) v(xdut.xbit_0_5.q) v(xdut.xbit_0_5.qb) v(xdut.xbit_0_6.q) v(xdut.xbit_0_6.qb) v(xdut.xbit_0_7.q) v(xdut.xbit_0_7.qb) v(xdut.xbit_1_0.q) v(xdut.xbit_1_0.qb) v(xdut.xbit_1_1.q) v(xdut.xbit_1_1.qb) v(xdut.xbit_1_2.q) v(xdut.xbit_1_2.qb) v(xdut.xbit_1_3.q) v(xdut.xbit_1_3.qb) v(xdut.xbit_1_4.q) v(xdut.xbit_1_4.qb) v(xdut.xbit_1_5.q) v(xdut.xbit_1_5.qb) v(xdut.xbit_1_6.q) v(xdut.xbit_1_6.qb) v(xdut.xbit_1_7.q) v(xdut.xbit_1_7.qb) v(xdut.xbit_2_0.q) v(xdut.xbit_2_0.qb) v(xdut.xbit_2_1.q) v(xdut.xbit_2_1.qb) v(xdut.xbit_2_2.q) v(xdut.xbit_2_2.qb) v(xdut.xbit_2_3.q) v(xdut.xbit_2_3.qb) v(xdut.xbit_2_4.q) v(xdut.xbit_2_4.qb) v(xdut.xbit_2_5.q) v(xdut.xbit_2_5.qb) v(xdut.xbit_2_6.q) v(xdut.xbit_2_6.qb) v(xdut.xbit_2_7.q) v(xdut.xbit_2_7.qb) v(xdut.xbit_3_0.q) v(xdut.xbit_3_0.qb) v(xdut.xbit_3_1.q) v(xdut.xbit_3_1.qb) v(xdut.xbit_3_2.q) v(xdut.xbit_3_2.qb) v(xdut.xbit_3_3.q) v(xdut.xbit_3_3.qb) v(xdut.xbit_3_4.q) v(xdut.xbit_3_4.qb) v(xdut.xbit_3_5.q) v(xdut.xbit_3_5.qb) v(xdut.xbit_3_6.q) v(xdut.xbit_3_6.qb) v(xdut.xbit_3_7.q) v(xdut.xbit_3_7.qb)
.endc
.end
