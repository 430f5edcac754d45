* cam_tag search bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)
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
vwl0 wl0 0 pwl(0 0 95n 0 96n {vdd} 135n {vdd} 136n 0 1215n 0 1216n {vdd} 1255n {vdd} 1256n 0)
vwl1 wl1 0 pwl(0 0 195n 0 196n {vdd} 235n {vdd} 236n 0 1315n 0 1316n {vdd} 1355n {vdd} 1356n 0)
vwl2 wl2 0 pwl(0 0 295n 0 296n {vdd} 335n {vdd} 336n 0 1415n 0 1416n {vdd} 1455n {vdd} 1456n 0)
vwl3 wl3 0 pwl(0 0 395n 0 396n {vdd} 435n {vdd} 436n 0 1515n 0 1516n {vdd} 1555n {vdd} 1556n 0)
vwd0 wd0 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 1170n 0 1171n {vdd} 1270n {vdd} 1271n 0 1370n 0 1371n {vdd} 1470n {vdd} 1471n 0)
vwd1 wd1 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 1170n 0 1171n {vdd} 1270n {vdd} 1271n 0 1370n 0 1371n {vdd} 1470n {vdd} 1471n 0)
vwd2 wd2 0 pwl(0 0 150n 0 151n {vdd} 350n {vdd} 351n 0 1170n 0 1171n {vdd} 1270n {vdd} 1271n 0
+ 1470n 0 1471n {vdd} 1570n {vdd} 1571n 0)
vwd3 wd3 0 pwl(0 0 150n 0 151n {vdd} 350n {vdd} 351n 0 1170n 0 1171n {vdd} 1270n {vdd} 1271n 0
+ 1470n 0 1471n {vdd} 1570n {vdd} 1571n 0)
vwd4 wd4 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 350n 0 351n {vdd} 450n {vdd} 451n 0 1270n 0
+ 1271n {vdd} 1470n {vdd} 1471n 0)
vwd5 wd5 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 350n 0 351n {vdd} 450n {vdd} 451n 0 1270n 0
+ 1271n {vdd} 1470n {vdd} 1471n 0)
vwd6 wd6 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 1270n 0
+ 1271n {vdd} 1370n {vdd} 1371n 0 1470n 0 1471n {vdd} 1570n {vdd} 1571n 0)
vwd7 wd7 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 1270n 0
+ 1271n {vdd} 1370n {vdd} 1371n 0 1470n 0 1471n {vdd} 1570n {vdd} 1571n 0)
vwe we 0 pwl(0 0 90n 0 91n {vdd} 140n {vdd} 141n 0 190n 0 191n {vdd} 240n {vdd} 241n 0 290n 0
+ 291n {vdd} 340n {vdd} 341n 0 390n 0 391n {vdd} 440n {vdd} 441n 0 1210n 0 1211n {vdd}
+ 1260n {vdd} 1261n 0 1310n 0 1311n {vdd} 1360n {vdd} 1361n 0 1410n 0 1411n {vdd} 1460n {vdd}
+ 1461n 0 1510n 0 1511n {vdd} 1560n {vdd} 1561n 0)
vpch_n pch_n 0 pwl(0 0 80n 0 81n {vdd} 150n {vdd} 151n 0 180n 0 181n {vdd} 250n {vdd} 251n 0
+ 280n 0 281n {vdd} 350n {vdd} 351n 0 380n 0 381n {vdd} 450n {vdd} 451n 0 1200n 0 1201n {vdd}
+ 1270n {vdd} 1271n 0 1300n 0 1301n {vdd} 1370n {vdd} 1371n 0 1400n 0 1401n {vdd} 1470n {vdd}
+ 1471n 0 1500n 0 1501n {vdd} 1570n {vdd} 1571n 0)
vsd0 sd0 0 pwl(0 0 470n 0 471n {vdd} 490n {vdd} 491n 0 630n 0 631n {vdd} 650n {vdd} 651n 0
+ 670n 0 671n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 990n 0 991n {vdd}
+ 1010n {vdd} 1011n 0 1030n 0 1031n {vdd} 1170n {vdd} 1171n 0 1570n 0 1571n {vdd} 1590n {vdd}
+ 1591n 0 1650n 0 1651n {vdd} 1790n {vdd} 1791n 0 1810n 0 1811n {vdd} 1870n {vdd} 1871n 0
+ 2010n 0 2011n {vdd} 2030n {vdd} 2031n 0 2090n 0 2091n {vdd} 2230n {vdd} 2231n 0 2250n 0
+ 2251n {vdd} 2310n {vdd} 2311n 0 2510n 0 2511n {vdd} 2570n {vdd} 2571n 0 2630n 0 2631n {vdd}
+ 2690n {vdd} 2691n 0 3750n 0 3751n {vdd} 3810n {vdd} 3811n 0)
vsd1 sd1 0 pwl(0 0 490n 0 491n {vdd} 510n {vdd} 511n 0 630n 0 631n {vdd} 670n {vdd} 671n 0
+ 690n 0 691n {vdd} 810n {vdd} 811n 0 850n 0 851n {vdd} 870n {vdd} 871n 0 990n 0 991n {vdd}
+ 1030n {vdd} 1031n 0 1050n 0 1051n {vdd} 1170n {vdd} 1171n 0 1570n 0 1571n {vdd} 1650n {vdd}
+ 1651n 0 1670n 0 1671n {vdd} 1790n {vdd} 1791n 0 1870n 0 1871n {vdd} 1890n {vdd} 1891n 0
+ 2010n 0 2011n {vdd} 2090n {vdd} 2091n 0 2110n 0 2111n {vdd} 2230n {vdd} 2231n 0 2310n 0
+ 2311n {vdd} 2330n {vdd} 2331n 0 2510n 0 2511n {vdd} 2570n {vdd} 2571n 0 2630n 0 2631n {vdd}
+ 2690n {vdd} 2691n 0 3750n 0 3751n {vdd} 3810n {vdd} 3811n 0)
vsd2 sd2 0 pwl(0 0 510n 0 511n {vdd} 530n {vdd} 531n 0 630n 0 631n {vdd} 690n {vdd} 691n 0
+ 710n 0 711n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 990n {vdd} 991n 0 1050n 0 1051n {vdd}
+ 1070n {vdd} 1071n 0 1570n 0 1571n {vdd} 1670n {vdd} 1671n 0 1690n 0 1691n {vdd} 1790n {vdd}
+ 1791n 0 1890n 0 1891n {vdd} 1910n {vdd} 1911n 0 2110n 0 2111n {vdd} 2130n {vdd} 2131n 0
+ 2230n 0 2231n {vdd} 2330n {vdd} 2331n 0 2350n 0 2351n {vdd} 2450n {vdd} 2451n 0 2510n 0
+ 2511n {vdd} 2570n {vdd} 2571n 0 2630n 0 2631n {vdd} 2690n {vdd} 2691n 0 4310n 0 4311n {vdd}
+ 4370n {vdd} 4371n 0)
vsd3 sd3 0 pwl(0 0 530n 0 531n {vdd} 550n {vdd} 551n 0 630n 0 631n {vdd} 710n {vdd} 711n 0
+ 730n 0 731n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 990n {vdd} 991n 0 1070n 0 1071n {vdd}
+ 1090n {vdd} 1091n 0 1570n 0 1571n {vdd} 1690n {vdd} 1691n 0 1710n 0 1711n {vdd} 1790n {vdd}
+ 1791n 0 1910n 0 1911n {vdd} 1930n {vdd} 1931n 0 2130n 0 2131n {vdd} 2150n {vdd} 2151n 0
+ 2230n 0 2231n {vdd} 2350n {vdd} 2351n 0 2370n 0 2371n {vdd} 2450n {vdd} 2451n 0 2510n 0
+ 2511n {vdd} 2570n {vdd} 2571n 0 2630n 0 2631n {vdd} 2690n {vdd} 2691n 0 4310n 0 4311n {vdd}
+ 4370n {vdd} 4371n 0)
vsd4 sd4 0 pwl(0 0 450n 0 451n {vdd} 550n {vdd} 551n 0 570n 0 571n {vdd} 630n {vdd} 631n 0
+ 730n 0 731n {vdd} 750n {vdd} 751n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 990n 0 991n {vdd}
+ 1090n {vdd} 1091n 0 1110n 0 1111n {vdd} 1170n {vdd} 1171n 0 1710n 0 1711n {vdd} 1730n {vdd}
+ 1731n 0 1790n 0 1791n {vdd} 1930n {vdd} 1931n 0 1950n 0 1951n {vdd} 2150n {vdd} 2151n 0
+ 2170n 0 2171n {vdd} 2230n {vdd} 2231n 0 2370n 0 2371n {vdd} 2390n {vdd} 2391n 0 2510n 0
+ 2511n {vdd} 2570n {vdd} 2571n 0 3190n 0 3191n {vdd} 3250n {vdd} 3251n 0 3750n 0 3751n {vdd}
+ 3810n {vdd} 3811n 0)
vsd5 sd5 0 pwl(0 0 450n 0 451n {vdd} 570n {vdd} 571n 0 590n 0 591n {vdd} 630n {vdd} 631n 0
+ 750n 0 751n {vdd} 770n {vdd} 771n 0 930n 0 931n {vdd} 950n {vdd} 951n 0 990n 0 991n {vdd}
+ 1110n {vdd} 1111n 0 1130n 0 1131n {vdd} 1170n {vdd} 1171n 0 1730n 0 1731n {vdd} 1750n {vdd}
+ 1751n 0 1790n 0 1791n {vdd} 1950n {vdd} 1951n 0 1970n 0 1971n {vdd} 2170n {vdd} 2171n 0
+ 2190n 0 2191n {vdd} 2230n {vdd} 2231n 0 2390n 0 2391n {vdd} 2410n {vdd} 2411n 0 2510n 0
+ 2511n {vdd} 2570n {vdd} 2571n 0 3190n 0 3191n {vdd} 3250n {vdd} 3251n 0 3750n 0 3751n {vdd}
+ 3810n {vdd} 3811n 0)
vsd6 sd6 0 pwl(0 0 450n 0 451n {vdd} 590n {vdd} 591n 0 610n 0 611n {vdd} 630n {vdd} 631n 0
+ 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 950n {vdd} 951n 0 970n 0 971n {vdd}
+ 990n {vdd} 991n 0 1130n 0 1131n {vdd} 1150n {vdd} 1151n 0 1750n 0 1751n {vdd} 1770n {vdd}
+ 1771n 0 1790n 0 1791n {vdd} 1970n {vdd} 1971n 0 1990n 0 1991n {vdd} 2010n {vdd} 2011n 0
+ 2190n 0 2191n {vdd} 2210n {vdd} 2211n 0 2230n 0 2231n {vdd} 2410n {vdd} 2411n 0 2430n 0
+ 2431n {vdd} 2450n {vdd} 2451n 0 2510n 0 2511n {vdd} 2570n {vdd} 2571n 0 3190n 0 3191n {vdd}
+ 3250n {vdd} 3251n 0 4310n 0 4311n {vdd} 4370n {vdd} 4371n 0)
vsd7 sd7 0 pwl(0 0 450n 0 451n {vdd} 610n {vdd} 611n 0 790n 0 791n {vdd} 970n {vdd} 971n 0
+ 1150n 0 1151n {vdd} 1170n {vdd} 1171n 0 1770n 0 1771n {vdd} 1990n {vdd} 1991n 0 2210n 0
+ 2211n {vdd} 2430n {vdd} 2431n 0 2510n 0 2511n {vdd} 2570n {vdd} 2571n 0 3190n 0 3191n {vdd}
+ 3250n {vdd} 3251n 0 4310n 0 4311n {vdd} 4370n {vdd} 4371n 0)
vse se 0 pwl(0 0 456n 0 457n {vdd} 470n {vdd} 471n 0 476n 0 477n {vdd} 490n {vdd} 491n 0 496n 0
+ 497n {vdd} 510n {vdd} 511n 0 516n 0 517n {vdd} 530n {vdd} 531n 0 536n 0 537n {vdd} 550n {vdd}
+ 551n 0 556n 0 557n {vdd} 570n {vdd} 571n 0 576n 0 577n {vdd} 590n {vdd} 591n 0 596n 0
+ 597n {vdd} 610n {vdd} 611n 0 616n 0 617n {vdd} 630n {vdd} 631n 0 636n 0 637n {vdd} 650n {vdd}
+ 651n 0 656n 0 657n {vdd} 670n {vdd} 671n 0 676n 0 677n {vdd} 690n {vdd} 691n 0 696n 0
+ 697n {vdd} 710n {vdd} 711n 0 716n 0 717n {vdd} 730n {vdd} 731n 0 736n 0 737n {vdd} 750n {vdd}
+ 751n 0 756n 0 757n {vdd} 770n {vdd} 771n 0 776n 0 777n {vdd} 790n {vdd} 791n 0 796n 0
+ 797n {vdd} 810n {vdd} 811n 0 816n 0 817n {vdd} 830n {vdd} 831n 0 836n 0 837n {vdd} 850n {vdd}
+ 851n 0 856n 0 857n {vdd} 870n {vdd} 871n 0 876n 0 877n {vdd} 890n {vdd} 891n 0 896n 0
+ 897n {vdd} 910n {vdd} 911n 0 916n 0 917n {vdd} 930n {vdd} 931n 0 936n 0 937n {vdd} 950n {vdd}
+ 951n 0 956n 0 957n {vdd} 970n {vdd} 971n 0 976n 0 977n {vdd} 990n {vdd} 991n 0 996n 0
+ 997n {vdd} 1010n {vdd} 1011n 0 1016n 0 1017n {vdd} 1030n {vdd} 1031n 0 1036n 0 1037n {vdd}
+ 1050n {vdd} 1051n 0 1056n 0 1057n {vdd} 1070n {vdd} 1071n 0 1076n 0 1077n {vdd} 1090n {vdd}
+ 1091n 0 1096n 0 1097n {vdd} 1110n {vdd} 1111n 0 1116n 0 1117n {vdd} 1130n {vdd} 1131n 0
+ 1136n 0 1137n {vdd} 1150n {vdd} 1151n 0 1156n 0 1157n {vdd} 1170n {vdd} 1171n 0 1576n 0
+ 1577n {vdd} 1590n {vdd} 1591n 0 1596n 0 1597n {vdd} 1610n {vdd} 1611n 0 1656n 0 1657n {vdd}
+ 1670n {vdd} 1671n 0 1676n 0 1677n {vdd} 1690n {vdd} 1691n 0 1696n 0 1697n {vdd} 1710n {vdd}
+ 1711n 0 1716n 0 1717n {vdd} 1730n {vdd} 1731n 0 1736n 0 1737n {vdd} 1750n {vdd} 1751n 0
+ 1756n 0 1757n {vdd} 1770n {vdd} 1771n 0 1776n 0 1777n {vdd} 1790n {vdd} 1791n 0 1796n 0
+ 1797n {vdd} 1810n {vdd} 1811n 0 1816n 0 1817n {vdd} 1830n {vdd} 1831n 0 1876n 0 1877n {vdd}
+ 1890n {vdd} 1891n 0 1896n 0 1897n {vdd} 1910n {vdd} 1911n 0 1916n 0 1917n {vdd} 1930n {vdd}
+ 1931n 0 1936n 0 1937n {vdd} 1950n {vdd} 1951n 0 1956n 0 1957n {vdd} 1970n {vdd} 1971n 0
+ 1976n 0 1977n {vdd} 1990n {vdd} 1991n 0 1996n 0 1997n {vdd} 2010n {vdd} 2011n 0 2016n 0
+ 2017n {vdd} 2030n {vdd} 2031n 0 2036n 0 2037n {vdd} 2050n {vdd} 2051n 0 2096n 0 2097n {vdd}
+ 2110n {vdd} 2111n 0 2116n 0 2117n {vdd} 2130n {vdd} 2131n 0 2136n 0 2137n {vdd} 2150n {vdd}
+ 2151n 0 2156n 0 2157n {vdd} 2170n {vdd} 2171n 0 2176n 0 2177n {vdd} 2190n {vdd} 2191n 0
+ 2196n 0 2197n {vdd} 2210n {vdd} 2211n 0 2216n 0 2217n {vdd} 2230n {vdd} 2231n 0 2236n 0
+ 2237n {vdd} 2250n {vdd} 2251n 0 2256n 0 2257n {vdd} 2270n {vdd} 2271n 0 2316n 0 2317n {vdd}
+ 2330n {vdd} 2331n 0 2336n 0 2337n {vdd} 2350n {vdd} 2351n 0 2356n 0 2357n {vdd} 2370n {vdd}
+ 2371n 0 2376n 0 2377n {vdd} 2390n {vdd} 2391n 0 2396n 0 2397n {vdd} 2410n {vdd} 2411n 0
+ 2416n 0 2417n {vdd} 2430n {vdd} 2431n 0 2436n 0 2437n {vdd} 2450n {vdd} 2451n 0 2456n 0
+ 2457n {vdd} 2470n {vdd} 2471n 0 2516n 0 2517n {vdd} 2530n {vdd} 2531n 0 2576n 0 2577n {vdd}
+ 2590n {vdd} 2591n 0 2636n 0 2637n {vdd} 2650n {vdd} 2651n 0 3196n 0 3197n {vdd} 3210n {vdd}
+ 3211n 0 3756n 0 3757n {vdd} 3770n {vdd} 3771n 0 4316n 0 4317n {vdd} 4330n {vdd} 4331n 0)
vpre_n pre_n 0 pwl(0 0 456n 0 457n {vdd} 470n {vdd} 471n 0 476n 0 477n {vdd} 490n {vdd} 491n 0
+ 496n 0 497n {vdd} 510n {vdd} 511n 0 516n 0 517n {vdd} 530n {vdd} 531n 0 536n 0 537n {vdd}
+ 550n {vdd} 551n 0 556n 0 557n {vdd} 570n {vdd} 571n 0 576n 0 577n {vdd} 590n {vdd} 591n 0
+ 596n 0 597n {vdd} 610n {vdd} 611n 0 616n 0 617n {vdd} 630n {vdd} 631n 0 636n 0 637n {vdd}
+ 650n {vdd} 651n 0 656n 0 657n {vdd} 670n {vdd} 671n 0 676n 0 677n {vdd} 690n {vdd} 691n 0
+ 696n 0 697n {vdd} 710n {vdd} 711n 0 716n 0 717n {vdd} 730n {vdd} 731n 0 736n 0 737n {vdd}
+ 750n {vdd} 751n 0 756n 0 757n {vdd} 770n {vdd} 771n 0 776n 0 777n {vdd} 790n {vdd} 791n 0
+ 796n 0 797n {vdd} 810n {vdd} 811n 0 816n 0 817n {vdd} 830n {vdd} 831n 0 836n 0 837n {vdd}
+ 850n {vdd} 851n 0 856n 0 857n {vdd} 870n {vdd} 871n 0 876n 0 877n {vdd} 890n {vdd} 891n 0
+ 896n 0 897n {vdd} 910n {vdd} 911n 0 916n 0 917n {vdd} 930n {vdd} 931n 0 936n 0 937n {vdd}
+ 950n {vdd} 951n 0 956n 0 957n {vdd} 970n {vdd} 971n 0 976n 0 977n {vdd} 990n {vdd} 991n 0
+ 996n 0 997n {vdd} 1010n {vdd} 1011n 0 1016n 0 1017n {vdd} 1030n {vdd} 1031n 0 1036n 0
+ 1037n {vdd} 1050n {vdd} 1051n 0 1056n 0 1057n {vdd} 1070n {vdd} 1071n 0 1076n 0 1077n {vdd}
+ 1090n {vdd} 1091n 0 1096n 0 1097n {vdd} 1110n {vdd} 1111n 0 1116n 0 1117n {vdd} 1130n {vdd}
+ 1131n 0 1136n 0 1137n {vdd} 1150n {vdd} 1151n 0 1156n 0 1157n {vdd} 1170n {vdd} 1171n 0
+ 1576n 0 1577n {vdd} 1590n {vdd} 1591n 0 1596n 0 1597n {vdd} 1610n {vdd} 1611n 0 1656n 0
+ 1657n {vdd} 1670n {vdd} 1671n 0 1676n 0 1677n {vdd} 1690n {vdd} 1691n 0 1696n 0 1697n {vdd}
+ 1710n {vdd} 1711n 0 1716n 0 1717n {vdd} 1730n {vdd} 1731n 0 1736n 0 1737n {vdd} 1750n {vdd}
+ 1751n 0 1756n 0 1757n {vdd} 1770n {vdd} 1771n 0 1776n 0 1777n {vdd} 1790n {vdd} 1791n 0
+ 1796n 0 1797n {vdd} 1810n {vdd} 1811n 0 1816n 0 1817n {vdd} 1830n {vdd} 1831n 0 1876n 0
+ 1877n {vdd} 1890n {vdd} 1891n 0 1896n 0 1897n {vdd} 1910n {vdd} 1911n 0 1916n 0 1917n {vdd}
+ 1930n {vdd} 1931n 0 1936n 0 1937n {vdd} 1950n {vdd} 1951n 0 1956n 0 1957n {vdd} 1970n {vdd}
+ 1971n 0 1976n 0 1977n {vdd} 1990n {vdd} 1991n 0 1996n 0 1997n {vdd} 2010n {vdd} 2011n 0
+ 2016n 0 2017n {vdd} 2030n {vdd} 2031n 0 2036n 0 2037n {vdd} 2050n {vdd} 2051n 0 2096n 0
+ 2097n {vdd} 2110n {vdd} 2111n 0 2116n 0 2117n {vdd} 2130n {vdd} 2131n 0 2136n 0 2137n {vdd}
+ 2150n {vdd} 2151n 0 2156n 0 2157n {vdd} 2170n {vdd} 2171n 0 2176n 0 2177n {vdd} 2190n {vdd}
+ 2191n 0 2196n 0 2197n {vdd} 2210n {vdd} 2211n 0 2216n 0 2217n {vdd} 2230n {vdd} 2231n 0
+ 2236n 0 2237n {vdd} 2250n {vdd} 2251n 0 2256n 0 2257n {vdd} 2270n {vdd} 2271n 0 2316n 0
+ 2317n {vdd} 2330n {vdd} 2331n 0 2336n 0 2337n {vdd} 2350n {vdd} 2351n 0 2356n 0 2357n {vdd}
+ 2370n {vdd} 2371n 0 2376n 0 2377n {vdd} 2390n {vdd} 2391n 0 2396n 0 2397n {vdd} 2410n {vdd}
+ 2411n 0 2416n 0 2417n {vdd} 2430n {vdd} 2431n 0 2436n 0 2437n {vdd} 2450n {vdd} 2451n 0
+ 2456n 0 2457n {vdd} 2470n {vdd} 2471n 0 2516n 0 2517n {vdd} 2530n {vdd} 2531n 0 2576n 0
+ 2577n {vdd} 2590n {vdd} 2591n 0 2636n 0 2637n {vdd} 2650n {vdd} 2651n 0 3196n 0 3197n {vdd}
+ 3210n {vdd} 3211n 0 3756n 0 3757n {vdd} 3770n {vdd} 3771n 0 4316n 0 4317n {vdd} 4330n {vdd}
+ 4331n 0)
vlat lat 0 pwl(0 0 1582n 0 1583n {vdd} 1588n {vdd} 1589n 0 1602n 0 1603n {vdd} 1608n {vdd}
+ 1609n 0 1802n 0 1803n {vdd} 1808n {vdd} 1809n 0 1822n 0 1823n {vdd} 1828n {vdd} 1829n 0
+ 2022n 0 2023n {vdd} 2028n {vdd} 2029n 0 2042n 0 2043n {vdd} 2048n {vdd} 2049n 0 2242n 0
+ 2243n {vdd} 2248n {vdd} 2249n 0 2262n 0 2263n {vdd} 2268n {vdd} 2269n 0 2462n 0 2463n {vdd}
+ 2468n {vdd} 2469n 0 2522n 0 2523n {vdd} 2528n {vdd} 2529n 0 2582n 0 2583n {vdd} 2588n {vdd}
+ 2589n 0 2642n 0 2643n {vdd} 2648n {vdd} 2649n 0 3202n 0 3203n {vdd} 3208n {vdd} 3209n 0
+ 3762n 0 3763n {vdd} 3768n {vdd} 3769n 0 4322n 0 4323n {vdd} 4328n {vdd} 4329n 0)
vevt evt 0 pwl(0 0 1610n 0 1611n {vdd} 1650n {vdd} 1651n 0 1830n 0 1831n {vdd} 1870n {vdd}
+ 1871n 0 2050n 0 2051n {vdd} 2090n {vdd} 2091n 0 2270n 0 2271n {vdd} 2310n {vdd} 2311n 0
+ 2470n 0 2471n {vdd} 2510n {vdd} 2511n 0 2530n 0 2531n {vdd} 2570n {vdd} 2571n 0 2590n 0
+ 2591n {vdd} 2630n {vdd} 2631n 0 2650n 0 2651n {vdd} 2690n {vdd} 2691n 0 3210n 0 3211n {vdd}
+ 3250n {vdd} 3251n 0 3770n 0 3771n {vdd} 3810n {vdd} 3811n 0 4330n 0 4331n {vdd} 4370n {vdd}
+ 4371n 0)

.control
set num_threads=1
tran 5n 4440n
set wr_singlescale
set wr_vecnames
wrdata search.txt v(match0) v(match1) v(match2) v(match3) v(xdut.ml0) v(xdut.ml1) v(xdut.ml2) v(xdut.ml3) v(pre_n) v(se) v(xdut.v1) i(viout) i(vmeas) v(vdd)
.endc
.end
