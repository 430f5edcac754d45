* cam_array memory bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wd0_buf wd1_buf wd2_buf wd3_buf wd4_buf wd5_buf wd6_buf wd7_buf wd8_buf wd9_buf wd10_buf wd11_buf wd12_buf wd13_buf wd14_buf wd15_buf we pch_n rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 se pre_n lat evt match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 syn_in vddn 0 cam_array
vdd vdd 0 dc {vdd}
vmeas vdd vddn dc 0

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
xbuf8n0 wd8_n wd8 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf8p0 wd8_n wd8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf8n1 wd8_buf wd8_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf8p1 wd8_buf wd8_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf9n0 wd9_n wd9 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf9p0 wd9_n wd9 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf9n1 wd9_buf wd9_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf9p1 wd9_buf wd9_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf10n0 wd10_n wd10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf10p0 wd10_n wd10 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf10n1 wd10_buf wd10_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf10p1 wd10_buf wd10_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf11n0 wd11_n wd11 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf11p0 wd11_n wd11 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf11n1 wd11_buf wd11_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf11p1 wd11_buf wd11_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf12n0 wd12_n wd12 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf12p0 wd12_n wd12 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf12n1 wd12_buf wd12_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf12p1 wd12_buf wd12_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf13n0 wd13_n wd13 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf13p0 wd13_n wd13 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf13n1 wd13_buf wd13_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf13p1 wd13_buf wd13_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf14n0 wd14_n wd14 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf14p0 wd14_n wd14 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf14n1 wd14_buf wd14_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf14p1 wd14_buf wd14_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf15n0 wd15_n wd15 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf15p0 wd15_n wd15 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbuf15n1 wd15_buf wd15_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuf15p1 wd15_buf wd15_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* stimulus
vwl0 wl0 0 pwl(0 0 57n 0 58n {vdd} 67n {vdd} 68n 0 377n 0 378n {vdd} 387n {vdd} 388n 0 697n 0
+ 698n {vdd} 707n {vdd} 708n 0 1017n 0 1018n {vdd} 1027n {vdd} 1028n 0 1337n 0 1338n {vdd}
+ 1347n {vdd} 1348n 0 1657n 0 1658n {vdd} 1667n {vdd} 1668n 0 1977n 0 1978n {vdd} 1987n {vdd}
+ 1988n 0 2297n 0 2298n {vdd} 2307n {vdd} 2308n 0)
vwl1 wl1 0 pwl(0 0 77n 0 78n {vdd} 87n {vdd} 88n 0 397n 0 398n {vdd} 407n {vdd} 408n 0 717n 0
+ 718n {vdd} 727n {vdd} 728n 0 1037n 0 1038n {vdd} 1047n {vdd} 1048n 0 1357n 0 1358n {vdd}
+ 1367n {vdd} 1368n 0 1677n 0 1678n {vdd} 1687n {vdd} 1688n 0 1997n 0 1998n {vdd} 2007n {vdd}
+ 2008n 0 2317n 0 2318n {vdd} 2327n {vdd} 2328n 0)
vwl2 wl2 0 pwl(0 0 97n 0 98n {vdd} 107n {vdd} 108n 0 417n 0 418n {vdd} 427n {vdd} 428n 0 737n 0
+ 738n {vdd} 747n {vdd} 748n 0 1057n 0 1058n {vdd} 1067n {vdd} 1068n 0 1377n 0 1378n {vdd}
+ 1387n {vdd} 1388n 0 1697n 0 1698n {vdd} 1707n {vdd} 1708n 0 2017n 0 2018n {vdd} 2027n {vdd}
+ 2028n 0 2337n 0 2338n {vdd} 2347n {vdd} 2348n 0)
vwl3 wl3 0 pwl(0 0 117n 0 118n {vdd} 127n {vdd} 128n 0 437n 0 438n {vdd} 447n {vdd} 448n 0
+ 757n 0 758n {vdd} 767n {vdd} 768n 0 1077n 0 1078n {vdd} 1087n {vdd} 1088n 0 1397n 0
+ 1398n {vdd} 1407n {vdd} 1408n 0 1717n 0 1718n {vdd} 1727n {vdd} 1728n 0 2037n 0 2038n {vdd}
+ 2047n {vdd} 2048n 0 2357n 0 2358n {vdd} 2367n {vdd} 2368n 0)
vwl4 wl4 0 pwl(0 0 137n 0 138n {vdd} 147n {vdd} 148n 0 457n 0 458n {vdd} 467n {vdd} 468n 0
+ 777n 0 778n {vdd} 787n {vdd} 788n 0 1097n 0 1098n {vdd} 1107n {vdd} 1108n 0 1417n 0
+ 1418n {vdd} 1427n {vdd} 1428n 0 1737n 0 1738n {vdd} 1747n {vdd} 1748n 0 2057n 0 2058n {vdd}
+ 2067n {vdd} 2068n 0 2377n 0 2378n {vdd} 2387n {vdd} 2388n 0)
vwl5 wl5 0 pwl(0 0 157n 0 158n {vdd} 167n {vdd} 168n 0 477n 0 478n {vdd} 487n {vdd} 488n 0
+ 797n 0 798n {vdd} 807n {vdd} 808n 0 1117n 0 1118n {vdd} 1127n {vdd} 1128n 0 1437n 0
+ 1438n {vdd} 1447n {vdd} 1448n 0 1757n 0 1758n {vdd} 1767n {vdd} 1768n 0 2077n 0 2078n {vdd}
+ 2087n {vdd} 2088n 0 2397n 0 2398n {vdd} 2407n {vdd} 2408n 0)
vwl6 wl6 0 pwl(0 0 177n 0 178n {vdd} 187n {vdd} 188n 0 497n 0 498n {vdd} 507n {vdd} 508n 0
+ 817n 0 818n {vdd} 827n {vdd} 828n 0 1137n 0 1138n {vdd} 1147n {vdd} 1148n 0 1457n 0
+ 1458n {vdd} 1467n {vdd} 1468n 0 1777n 0 1778n {vdd} 1787n {vdd} 1788n 0 2097n 0 2098n {vdd}
+ 2107n {vdd} 2108n 0 2417n 0 2418n {vdd} 2427n {vdd} 2428n 0)
vwl7 wl7 0 pwl(0 0 197n 0 198n {vdd} 207n {vdd} 208n 0 517n 0 518n {vdd} 527n {vdd} 528n 0
+ 837n 0 838n {vdd} 847n {vdd} 848n 0 1157n 0 1158n {vdd} 1167n {vdd} 1168n 0 1477n 0
+ 1478n {vdd} 1487n {vdd} 1488n 0 1797n 0 1798n {vdd} 1807n {vdd} 1808n 0 2117n 0 2118n {vdd}
+ 2127n {vdd} 2128n 0 2437n 0 2438n {vdd} 2447n {vdd} 2448n 0)
vwl8 wl8 0 pwl(0 0 217n 0 218n {vdd} 227n {vdd} 228n 0 537n 0 538n {vdd} 547n {vdd} 548n 0
+ 857n 0 858n {vdd} 867n {vdd} 868n 0 1177n 0 1178n {vdd} 1187n {vdd} 1188n 0 1497n 0
+ 1498n {vdd} 1507n {vdd} 1508n 0 1817n 0 1818n {vdd} 1827n {vdd} 1828n 0 2137n 0 2138n {vdd}
+ 2147n {vdd} 2148n 0 2457n 0 2458n {vdd} 2467n {vdd} 2468n 0)
vwl9 wl9 0 pwl(0 0 237n 0 238n {vdd} 247n {vdd} 248n 0 557n 0 558n {vdd} 567n {vdd} 568n 0
+ 877n 0 878n {vdd} 887n {vdd} 888n 0 1197n 0 1198n {vdd} 1207n {vdd} 1208n 0 1517n 0
+ 1518n {vdd} 1527n {vdd} 1528n 0 1837n 0 1838n {vdd} 1847n {vdd} 1848n 0 2157n 0 2158n {vdd}
+ 2167n {vdd} 2168n 0 2477n 0 2478n {vdd} 2487n {vdd} 2488n 0)
vwl10 wl10 0 pwl(0 0 257n 0 258n {vdd} 267n {vdd} 268n 0 577n 0 578n {vdd} 587n {vdd} 588n 0
+ 897n 0 898n {vdd} 907n {vdd} 908n 0 1217n 0 1218n {vdd} 1227n {vdd} 1228n 0 1537n 0
+ 1538n {vdd} 1547n {vdd} 1548n 0 1857n 0 1858n {vdd} 1867n {vdd} 1868n 0 2177n 0 2178n {vdd}
+ 2187n {vdd} 2188n 0 2497n 0 2498n {vdd} 2507n {vdd} 2508n 0)
vwl11 wl11 0 pwl(0 0 277n 0 278n {vdd} 287n {vdd} 288n 0 597n 0 598n {vdd} 607n {vdd} 608n 0
+ 917n 0 918n {vdd} 927n {vdd} 928n 0 1237n 0 1238n {vdd} 1247n {vdd} 1248n 0 1557n 0
+ 1558n {vdd} 1567n {vdd} 1568n 0 1877n 0 1878n {vdd} 1887n {vdd} 1888n 0 2197n 0 2198n {vdd}
+ 2207n {vdd} 2208n 0 2517n 0 2518n {vdd} 2527n {vdd} 2528n 0)
vwl12 wl12 0 pwl(0 0 297n 0 298n {vdd} 307n {vdd} 308n 0 617n 0 618n {vdd} 627n {vdd} 628n 0
+ 937n 0 938n {vdd} 947n {vdd} 948n 0 1257n 0 1258n {vdd} 1267n {vdd} 1268n 0 1577n 0
+ 1578n {vdd} 1587n {vdd} 1588n 0 1897n 0 1898n {vdd} 1907n {vdd} 1908n 0 2217n 0 2218n {vdd}
+ 2227n {vdd} 2228n 0 2537n 0 2538n {vdd} 2547n {vdd} 2548n 0)
vwl13 wl13 0 pwl(0 0 317n 0 318n {vdd} 327n {vdd} 328n 0 637n 0 638n {vdd} 647n {vdd} 648n 0
+ 957n 0 958n {vdd} 967n {vdd} 968n 0 1277n 0 1278n {vdd} 1287n {vdd} 1288n 0 1597n 0
+ 1598n {vdd} 1607n {vdd} 1608n 0 1917n 0 1918n {vdd} 1927n {vdd} 1928n 0 2237n 0 2238n {vdd}
+ 2247n {vdd} 2248n 0 2557n 0 2558n {vdd} 2567n {vdd} 2568n 0)
vwl14 wl14 0 pwl(0 0 337n 0 338n {vdd} 347n {vdd} 348n 0 657n 0 658n {vdd} 667n {vdd} 668n 0
+ 977n 0 978n {vdd} 987n {vdd} 988n 0 1297n 0 1298n {vdd} 1307n {vdd} 1308n 0 1617n 0
+ 1618n {vdd} 1627n {vdd} 1628n 0 1937n 0 1938n {vdd} 1947n {vdd} 1948n 0 2257n 0 2258n {vdd}
+ 2267n {vdd} 2268n 0 2577n 0 2578n {vdd} 2587n {vdd} 2588n 0)
vwl15 wl15 0 pwl(0 0 357n 0 358n {vdd} 367n {vdd} 368n 0 677n 0 678n {vdd} 687n {vdd} 688n 0
+ 997n 0 998n {vdd} 1007n {vdd} 1008n 0 1317n 0 1318n {vdd} 1327n {vdd} 1328n 0 1637n 0
+ 1638n {vdd} 1647n {vdd} 1648n 0 1957n 0 1958n {vdd} 1967n {vdd} 1968n 0 2277n 0 2278n {vdd}
+ 2287n {vdd} 2288n 0 2597n 0 2598n {vdd} 2607n {vdd} 2608n 0)
vwd0 wd0 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1330n 0 1331n {vdd} 1350n {vdd} 1351n 0 1990n 0
+ 1991n {vdd} 2290n {vdd} 2291n 0)
vwd1 wd1 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1350n 0 1351n {vdd} 1370n {vdd} 1371n 0 1970n 0
+ 1971n {vdd} 1990n {vdd} 1991n 0 2010n 0 2011n {vdd} 2290n {vdd} 2291n 0)
vwd2 wd2 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1370n 0 1371n {vdd} 1390n {vdd} 1391n 0 1970n 0
+ 1971n {vdd} 2010n {vdd} 2011n 0 2030n 0 2031n {vdd} 2290n {vdd} 2291n 0)
vwd3 wd3 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1970n 0
+ 1971n {vdd} 2030n {vdd} 2031n 0 2050n 0 2051n {vdd} 2290n {vdd} 2291n 0)
vwd4 wd4 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0 1970n 0
+ 1971n {vdd} 2050n {vdd} 2051n 0 2070n 0 2071n {vdd} 2290n {vdd} 2291n 0)
vwd5 wd5 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1430n 0 1431n {vdd} 1450n {vdd} 1451n 0 1970n 0
+ 1971n {vdd} 2070n {vdd} 2071n 0 2090n 0 2091n {vdd} 2290n {vdd} 2291n 0)
vwd6 wd6 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1450n 0 1451n {vdd} 1470n {vdd} 1471n 0 1970n 0
+ 1971n {vdd} 2090n {vdd} 2091n 0 2110n 0 2111n {vdd} 2290n {vdd} 2291n 0)
vwd7 wd7 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1470n 0 1471n {vdd} 1490n {vdd} 1491n 0 1970n 0
+ 1971n {vdd} 2110n {vdd} 2111n 0 2130n 0 2131n {vdd} 2290n {vdd} 2291n 0)
vwd8 wd8 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1490n 0 1491n {vdd} 1510n {vdd} 1511n 0 1970n 0
+ 1971n {vdd} 2130n {vdd} 2131n 0 2150n 0 2151n {vdd} 2290n {vdd} 2291n 0)
vwd9 wd9 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1510n 0 1511n {vdd} 1530n {vdd} 1531n 0 1970n 0
+ 1971n {vdd} 2150n {vdd} 2151n 0 2170n 0 2171n {vdd} 2290n {vdd} 2291n 0)
vwd10 wd10 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1530n 0 1531n {vdd} 1550n {vdd} 1551n 0 1970n 0
+ 1971n {vdd} 2170n {vdd} 2171n 0 2190n 0 2191n {vdd} 2290n {vdd} 2291n 0)
vwd11 wd11 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1550n 0 1551n {vdd} 1570n {vdd} 1571n 0 1970n 0
+ 1971n {vdd} 2190n {vdd} 2191n 0 2210n 0 2211n {vdd} 2290n {vdd} 2291n 0)
vwd12 wd12 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1570n 0 1571n {vdd} 1590n {vdd} 1591n 0 1970n 0
+ 1971n {vdd} 2210n {vdd} 2211n 0 2230n 0 2231n {vdd} 2290n {vdd} 2291n 0)
vwd13 wd13 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1590n 0 1591n {vdd} 1610n {vdd} 1611n 0 1970n 0
+ 1971n {vdd} 2230n {vdd} 2231n 0 2250n 0 2251n {vdd} 2290n {vdd} 2291n 0)
vwd14 wd14 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0
+ 131n {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 210n 0 211n {vdd} 230n {vdd}
+ 231n 0 250n 0 251n {vdd} 270n {vdd} 271n 0 290n 0 291n {vdd} 310n {vdd} 311n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 710n 0 711n {vdd} 730n {vdd} 731n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 910n 0 911n {vdd} 930n {vdd} 931n 0 950n 0 951n {vdd} 970n {vdd}
+ 971n 0 990n 0 991n {vdd} 1010n {vdd} 1011n 0 1610n 0 1611n {vdd} 1630n {vdd} 1631n 0 1970n 0
+ 1971n {vdd} 2250n {vdd} 2251n 0 2270n 0 2271n {vdd} 2290n {vdd} 2291n 0)
vwd15 wd15 0 pwl(0 0 70n 0 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0
+ 151n {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 250n {vdd}
+ 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 370n {vdd} 371n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 810n 0 811n {vdd} 830n {vdd} 831n 0 850n 0
+ 851n {vdd} 870n {vdd} 871n 0 890n 0 891n {vdd} 910n {vdd} 911n 0 930n 0 931n {vdd} 950n {vdd}
+ 951n 0 970n 0 971n {vdd} 990n {vdd} 991n 0 1630n 0 1631n {vdd} 1650n {vdd} 1651n 0 1970n 0
+ 1971n {vdd} 2270n {vdd} 2271n 0)
vwe we 0 pwl(0 0 56n 0 57n {vdd} 68n {vdd} 69n 0 76n 0 77n {vdd} 88n {vdd} 89n 0 96n 0 97n {vdd}
+ 108n {vdd} 109n 0 116n 0 117n {vdd} 128n {vdd} 129n 0 136n 0 137n {vdd} 148n {vdd} 149n 0
+ 156n 0 157n {vdd} 168n {vdd} 169n 0 176n 0 177n {vdd} 188n {vdd} 189n 0 196n 0 197n {vdd}
+ 208n {vdd} 209n 0 216n 0 217n {vdd} 228n {vdd} 229n 0 236n 0 237n {vdd} 248n {vdd} 249n 0
+ 256n 0 257n {vdd} 268n {vdd} 269n 0 276n 0 277n {vdd} 288n {vdd} 289n 0 296n 0 297n {vdd}
+ 308n {vdd} 309n 0 316n 0 317n {vdd} 328n {vdd} 329n 0 336n 0 337n {vdd} 348n {vdd} 349n 0
+ 356n 0 357n {vdd} 368n {vdd} 369n 0 696n 0 697n {vdd} 708n {vdd} 709n 0 716n 0 717n {vdd}
+ 728n {vdd} 729n 0 736n 0 737n {vdd} 748n {vdd} 749n 0 756n 0 757n {vdd} 768n {vdd} 769n 0
+ 776n 0 777n {vdd} 788n {vdd} 789n 0 796n 0 797n {vdd} 808n {vdd} 809n 0 816n 0 817n {vdd}
+ 828n {vdd} 829n 0 836n 0 837n {vdd} 848n {vdd} 849n 0 856n 0 857n {vdd} 868n {vdd} 869n 0
+ 876n 0 877n {vdd} 888n {vdd} 889n 0 896n 0 897n {vdd} 908n {vdd} 909n 0 916n 0 917n {vdd}
+ 928n {vdd} 929n 0 936n 0 937n {vdd} 948n {vdd} 949n 0 956n 0 957n {vdd} 968n {vdd} 969n 0
+ 976n 0 977n {vdd} 988n {vdd} 989n 0 996n 0 997n {vdd} 1008n {vdd} 1009n 0 1336n 0 1337n {vdd}
+ 1348n {vdd} 1349n 0 1356n 0 1357n {vdd} 1368n {vdd} 1369n 0 1376n 0 1377n {vdd} 1388n {vdd}
+ 1389n 0 1396n 0 1397n {vdd} 1408n {vdd} 1409n 0 1416n 0 1417n {vdd} 1428n {vdd} 1429n 0
+ 1436n 0 1437n {vdd} 1448n {vdd} 1449n 0 1456n 0 1457n {vdd} 1468n {vdd} 1469n 0 1476n 0
+ 1477n {vdd} 1488n {vdd} 1489n 0 1496n 0 1497n {vdd} 1508n {vdd} 1509n 0 1516n 0 1517n {vdd}
+ 1528n {vdd} 1529n 0 1536n 0 1537n {vdd} 1548n {vdd} 1549n 0 1556n 0 1557n {vdd} 1568n {vdd}
+ 1569n 0 1576n 0 1577n {vdd} 1588n {vdd} 1589n 0 1596n 0 1597n {vdd} 1608n {vdd} 1609n 0
+ 1616n 0 1617n {vdd} 1628n {vdd} 1629n 0 1636n 0 1637n {vdd} 1648n {vdd} 1649n 0 1976n 0
+ 1977n {vdd} 1988n {vdd} 1989n 0 1996n 0 1997n {vdd} 2008n {vdd} 2009n 0 2016n 0 2017n {vdd}
+ 2028n {vdd} 2029n 0 2036n 0 2037n {vdd} 2048n {vdd} 2049n 0 2056n 0 2057n {vdd} 2068n {vdd}
+ 2069n 0 2076n 0 2077n {vdd} 2088n {vdd} 2089n 0 2096n 0 2097n {vdd} 2108n {vdd} 2109n 0
+ 2116n 0 2117n {vdd} 2128n {vdd} 2129n 0 2136n 0 2137n {vdd} 2148n {vdd} 2149n 0 2156n 0
+ 2157n {vdd} 2168n {vdd} 2169n 0 2176n 0 2177n {vdd} 2188n {vdd} 2189n 0 2196n 0 2197n {vdd}
+ 2208n {vdd} 2209n 0 2216n 0 2217n {vdd} 2228n {vdd} 2229n 0 2236n 0 2237n {vdd} 2248n {vdd}
+ 2249n 0 2256n 0 2257n {vdd} 2268n {vdd} 2269n 0 2276n 0 2277n {vdd} 2288n {vdd} 2289n 0)
vpch_n pch_n 0 pwl(0 0 55n 0 56n {vdd} 70n {vdd} 71n 0 75n 0 76n {vdd} 90n {vdd} 91n 0 95n 0
+ 96n {vdd} 110n {vdd} 111n 0 115n 0 116n {vdd} 130n {vdd} 131n 0 135n 0 136n {vdd} 150n {vdd}
+ 151n 0 155n 0 156n {vdd} 170n {vdd} 171n 0 175n 0 176n {vdd} 190n {vdd} 191n 0 195n 0
+ 196n {vdd} 210n {vdd} 211n 0 215n 0 216n {vdd} 230n {vdd} 231n 0 235n 0 236n {vdd} 250n {vdd}
+ 251n 0 255n 0 256n {vdd} 270n {vdd} 271n 0 275n 0 276n {vdd} 290n {vdd} 291n 0 295n 0
+ 296n {vdd} 310n {vdd} 311n 0 315n 0 316n {vdd} 330n {vdd} 331n 0 335n 0 336n {vdd} 350n {vdd}
+ 351n 0 355n 0 356n {vdd} 370n {vdd} 371n 0 376n 0 377n {vdd} 390n {vdd} 391n 0 396n 0
+ 397n {vdd} 410n {vdd} 411n 0 416n 0 417n {vdd} 430n {vdd} 431n 0 436n 0 437n {vdd} 450n {vdd}
+ 451n 0 456n 0 457n {vdd} 470n {vdd} 471n 0 476n 0 477n {vdd} 490n {vdd} 491n 0 496n 0
+ 497n {vdd} 510n {vdd} 511n 0 516n 0 517n {vdd} 530n {vdd} 531n 0 536n 0 537n {vdd} 550n {vdd}
+ 551n 0 556n 0 557n {vdd} 570n {vdd} 571n 0 576n 0 577n {vdd} 590n {vdd} 591n 0 596n 0
+ 597n {vdd} 610n {vdd} 611n 0 616n 0 617n {vdd} 630n {vdd} 631n 0 636n 0 637n {vdd} 650n {vdd}
+ 651n 0 656n 0 657n {vdd} 670n {vdd} 671n 0 676n 0 677n {vdd} 690n {vdd} 691n 0 695n 0
+ 696n {vdd} 710n {vdd} 711n 0 715n 0 716n {vdd} 730n {vdd} 731n 0 735n 0 736n {vdd} 750n {vdd}
+ 751n 0 755n 0 756n {vdd} 770n {vdd} 771n 0 775n 0 776n {vdd} 790n {vdd} 791n 0 795n 0
+ 796n {vdd} 810n {vdd} 811n 0 815n 0 816n {vdd} 830n {vdd} 831n 0 835n 0 836n {vdd} 850n {vdd}
+ 851n 0 855n 0 856n {vdd} 870n {vdd} 871n 0 875n 0 876n {vdd} 890n {vdd} 891n 0 895n 0
+ 896n {vdd} 910n {vdd} 911n 0 915n 0 916n {vdd} 930n {vdd} 931n 0 935n 0 936n {vdd} 950n {vdd}
+ 951n 0 955n 0 956n {vdd} 970n {vdd} 971n 0 975n 0 976n {vdd} 990n {vdd} 991n 0 995n 0
+ 996n {vdd} 1010n {vdd} 1011n 0 1016n 0 1017n {vdd} 1030n {vdd} 1031n 0 1036n 0 1037n {vdd}
+ 1050n {vdd} 1051n 0 1056n 0 1057n {vdd} 1070n {vdd} 1071n 0 1076n 0 1077n {vdd} 1090n {vdd}
+ 1091n 0 1096n 0 1097n {vdd} 1110n {vdd} 1111n 0 1116n 0 1117n {vdd} 1130n {vdd} 1131n 0
+ 1136n 0 1137n {vdd} 1150n {vdd} 1151n 0 1156n 0 1157n {vdd} 1170n {vdd} 1171n 0 1176n 0
+ 1177n {vdd} 1190n {vdd} 1191n 0 1196n 0 1197n {vdd} 1210n {vdd} 1211n 0 1216n 0 1217n {vdd}
+ 1230n {vdd} 1231n 0 1236n 0 1237n {vdd} 1250n {vdd} 1251n 0 1256n 0 1257n {vdd} 1270n {vdd}
+ 1271n 0 1276n 0 1277n {vdd} 1290n {vdd} 1291n 0 1296n 0 1297n {vdd} 1310n {vdd} 1311n 0
+ 1316n 0 1317n {vdd} 1330n {vdd} 1331n 0 1335n 0 1336n {vdd} 1350n {vdd} 1351n 0 1355n 0
+ 1356n {vdd} 1370n {vdd} 1371n 0 1375n 0 1376n {vdd} 1390n {vdd} 1391n 0 1395n 0 1396n {vdd}
+ 1410n {vdd} 1411n 0 1415n 0 1416n {vdd} 1430n {vdd} 1431n 0 1435n 0 1436n {vdd} 1450n {vdd}
+ 1451n 0 1455n 0 1456n {vdd} 1470n {vdd} 1471n 0 1475n 0 1476n {vdd} 1490n {vdd} 1491n 0
+ 1495n 0 1496n {vdd} 1510n {vdd} 1511n 0 1515n 0 1516n {vdd} 1530n {vdd} 1531n 0 1535n 0
+ 1536n {vdd} 1550n {vdd} 1551n 0 1555n 0 1556n {vdd} 1570n {vdd} 1571n 0 1575n 0 1576n {vdd}
+ 1590n {vdd} 1591n 0 1595n 0 1596n {vdd} 1610n {vdd} 1611n 0 1615n 0 1616n {vdd} 1630n {vdd}
+ 1631n 0 1635n 0 1636n {vdd} 1650n {vdd} 1651n 0 1656n 0 1657n {vdd} 1670n {vdd} 1671n 0
+ 1676n 0 1677n {vdd} 1690n {vdd} 1691n 0 1696n 0 1697n {vdd} 1710n {vdd} 1711n 0 1716n 0
+ 1717n {vdd} 1730n {vdd} 1731n 0 1736n 0 1737n {vdd} 1750n {vdd} 1751n 0 1756n 0 1757n {vdd}
+ 1770n {vdd} 1771n 0 1776n 0 1777n {vdd} 1790n {vdd} 1791n 0 1796n 0 1797n {vdd} 1810n {vdd}
+ 1811n 0 1816n 0 1817n {vdd} 1830n {vdd} 1831n 0 1836n 0 1837n {vdd} 1850n {vdd} 1851n 0
+ 1856n 0 1857n {vdd} 1870n {vdd} 1871n 0 1876n 0 1877n {vdd} 1890n {vdd} 1891n 0 1896n 0
+ 1897n {vdd} 1910n {vdd} 1911n 0 1916n 0 1917n {vdd} 1930n {vdd} 1931n 0 1936n 0 1937n {vdd}
+ 1950n {vdd} 1951n 0 1956n 0 1957n {vdd} 1970n {vdd} 1971n 0 1975n 0 1976n {vdd} 1990n {vdd}
+ 1991n 0 1995n 0 1996n {vdd} 2010n {vdd} 2011n 0 2015n 0 2016n {vdd} 2030n {vdd} 2031n 0
+ 2035n 0 2036n {vdd} 2050n {vdd} 2051n 0 2055n 0 2056n {vdd} 2070n {vdd} 2071n 0 2075n 0
+ 2076n {vdd} 2090n {vdd} 2091n 0 2095n 0 2096n {vdd} 2110n {vdd} 2111n 0 2115n 0 2116n {vdd}
+ 2130n {vdd} 2131n 0 2135n 0 2136n {vdd} 2150n {vdd} 2151n 0 2155n 0 2156n {vdd} 2170n {vdd}
+ 2171n 0 2175n 0 2176n {vdd} 2190n {vdd} 2191n 0 2195n 0 2196n {vdd} 2210n {vdd} 2211n 0
+ 2215n 0 2216n {vdd} 2230n {vdd} 2231n 0 2235n 0 2236n {vdd} 2250n {vdd} 2251n 0 2255n 0
+ 2256n {vdd} 2270n {vdd} 2271n 0 2275n 0 2276n {vdd} 2290n {vdd} 2291n 0 2296n 0 2297n {vdd}
+ 2310n {vdd} 2311n 0 2316n 0 2317n {vdd} 2330n {vdd} 2331n 0 2336n 0 2337n {vdd} 2350n {vdd}
+ 2351n 0 2356n 0 2357n {vdd} 2370n {vdd} 2371n 0 2376n 0 2377n {vdd} 2390n {vdd} 2391n 0
+ 2396n 0 2397n {vdd} 2410n {vdd} 2411n 0 2416n 0 2417n {vdd} 2430n {vdd} 2431n 0 2436n 0
+ 2437n {vdd} 2450n {vdd} 2451n 0 2456n 0 2457n {vdd} 2470n {vdd} 2471n 0 2476n 0 2477n {vdd}
+ 2490n {vdd} 2491n 0 2496n 0 2497n {vdd} 2510n {vdd} 2511n 0 2516n 0 2517n {vdd} 2530n {vdd}
+ 2531n 0 2536n 0 2537n {vdd} 2550n {vdd} 2551n 0 2556n 0 2557n {vdd} 2570n {vdd} 2571n 0
+ 2576n 0 2577n {vdd} 2590n {vdd} 2591n 0 2596n 0 2597n {vdd} 2610n {vdd} 2611n 0)
vsd0 sd0 0 dc 0
vsd1 sd1 0 dc 0
vsd2 sd2 0 dc 0
vsd3 sd3 0 dc 0
vsd4 sd4 0 dc 0
vsd5 sd5 0 dc 0
vsd6 sd6 0 dc 0
vsd7 sd7 0 dc 0
vsd8 sd8 0 dc 0
vsd9 sd9 0 dc 0
vsd10 sd10 0 dc 0
vsd11 sd11 0 dc 0
vsd12 sd12 0 dc 0
vsd13 sd13 0 dc 0
vsd14 sd14 0 dc 0
vsd15 sd15 0 dc 0
vse se 0 dc 0
vpre_n pre_n 0 dc 0
vlat lat 0 dc 0
vevt evt 0 dc 0

.control
set num_threads=1
tran 5n 2630n
set wr_singlescale
set wr_vecnames
wrdata memory.txt v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15) i(vmeas) v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.xbit_0_0.q) v(xdut.xbit_0_0.qb) v(xdut.xbit_0_1.q) v(xdut.xbit_0_1.qb) v(xdut.xbit_0_2.q) v(xdut.xbit_0_2.qb) v(xdut.xbit_0_3.q) v(xdut.xbit_0_3.qb) v(xdut.xbit_0_4.q) v(xdut.xbit_0_4.qb) v(xdut.xbit_0_5.q) v(xdut.xbit_0_5.qb) v(xdut.xbit_0_6.q) v(xdut.xbit_0_6.qb) v(xdut.xbit_0_7.q) v(xdut.xbit_0_7.qb) v(xdut.xbit_0_8.q) v(xdut.xbit_0_8.qb) v(xdut.xbit_0_9.q) v(xdut.xbit_0_9.qb) v(xdut.xbit_0_10.q) v(xdut.xbit_0_10.qb) v(xdut.xbit_0_11.q) v(xdut.xbit_0_11.qb) v(xdut.xbit_0_12.q) v(xdut.xbit_0_12.qb) v(xdut.xbit_0_13.q) v(xdut.xbit_0_13.qb) v(xdut.xbit_0_14.q) v(xdut.xbit_0_14.qb) v(xdut.xbit_0_15.q) v(xdut.xbit_0_15.qb) v(xdut.xbit_1_0.q) v(xdut.xbit_1_0.qb) v(xdut.xbit_1_1.q) v(xdut.xbit_1_1.qb) v(xdut.xbit_1_2.q) v(xdut.xbit_1_2.qb) v(xdut.xbit_1_3.q) v(xdut.xbit_1_3.qb) v(xdut.xbit_1_4.q) v(xdut.xbit_1_4.qb) v(xdut.xbit_1_5.q) v(xdut.xbit_1_5.qb) v(xdut.xbit_1_6.q) v(xdut.xbit_1_6.qb) v(xdut.xbit_1_7.q) v(xdut.xbit_1_7.qb) v(xdut.xbit_1_8.q) v(xdut.xbit_1_8.qb) v(xdut.xbit_1_9.q) v(xdut.xbit_1_9.qb) v(xdut.xbit_1_10.q) v(xdut.xbit_1_10.qb) v(xdut.xbit_1_11.q) v(xdut.xbit_1_11.qb) v(xdut.xbit_1_12.q) v(xdut.xbit_1_12.qb) v(xdut.xbit_1_13.q) v(xdut.xbit_1_13.qb) v(xdut.xbit_1_14.q) v(xdut.xbit_1_14.qb) v(xdut.xbit_1_15.q) v(xdut.xbit_1_15.qb) v(xdut.xbit_2_0.q) v(xdut.xbit_2_0.qb) v(xdut.xbit_2_1.q) v(xdut.xbit_2_1.qb) v(xdut.xbit_2_2.q) v(xdut.xbit_2_2.qb) v(xdut.xbit_2_3.q) v(xdut.xbit_2_3.qb) v(xdut.xbit_2_4.q) v(xdut.xbit_2_4.qb) v(xdut.xbit_2_5.q) v(xdut.xbit_2_5.qb) v(xdut.xbit_2_6.q) v(xdut.xbit_2_6.qb) v(xdut.xbit_2_7.q) v(xdut.xbit_2_7.qb) v(xdut.xbit_2_8.q) v(xdut.xbit_2_8.qb) v(xdut.xbit_2_9.q) v(xdut.xbit_2_9.qb) v(xdut.xbit_2_10.q) v(xdut.xbit_2_10.qb) v(xdut.xbit_2_11.q) v(xdut.xbit_2_11.qb) v(xdut.xbit_2_12.q) v(xdut.xbit_2_12.qb) v(xdut.xbit_2_13.q) v(xdut.xbit_2_13.qb) v(xdut.xbit_2_14.q) v(xdut.xbit_2_14.qb) v(xdut.xbit_2_15.q) v(xdut.xbit_2_15.qb) v(xdut.xbit_3_0.q) v(xdut.xbit_3_0.qb) v(xdut.xbit_3_1.q) v(xdut.xbit_3_1.qb) v(xdut.xbit_3_2.q) v(xdut.xbit_3_2.qb) v(xdut.xbit_3_3.q) v(xdut.xbit_3_3.qb) v(xdut.xbit_3_4.q) v(xdut.xbit_3_4.qb) v(xdut.xbit_3_5.q) v(xdut.xbit_3_5.qb) v(xdut.xbit_3_6.q) v(xdut.xbit_3_6.qb) v(xdut.xbit_3_7.q) v(xdut.xbit_3_7.qb) v(xdut.xbit_3_8.q) v(xdut.xbit_3_8.qb) v(xdut.xbit_3_9.q) v(xdut.xbit_3_9.qb) v(xdut.xbit_3_10.q) v(xdut.xbit_3_10.qb) v(xdut.xbit_3_11.q) v(xdut.xbit_3_11.qb) v(xdut.xbit_3_12.q) v(xdut.xbit_3_12.qb) v(xdut.xbit_3_13.q) v(xdut.xbit_3_13.qb) v(xdut.xbit_3_14.q) v(xdut.xbit_3_14.qb) v(xdut.xbit_3_15.q) v(xdut.xbit_3_15.qb) v(xdut.xbit_4_0.q) v(xdut.xbit_4_0.qb) v(xdut.xbit_4_1.q) v(xdut.xbit_4_1.qb) v(xdut.xbit_4_2.q) v(xdut.xbit_4_2.qb) v(xdut.xbit_4_3.q) v(xdut.xbit_4_3.qb) v(xdut.xbit_4_4.q) v(xdut.xbit_4_4.qb) v(xdut.xbit_4_5.q) v(xdut.xbit_4_5.qb) v(xdut.xbit_4_6.q) v(xdut.xbit_4_6.qb) v(xdut.xbit_4_7.q) v(xdut.xbit_4_7.qb) v(xdut.xbit_4_8.q) v(xdut.xbit_4_8.qb) v(xdut.xbit_4_9.q) v(xdut.xbit_4_9.qb) v(xdut.xbit_4_10.q) v(xdut.xbit_4_10.qb) v(xdut.xbit_4_11.q) v(xdut.xbit_4_11.qb) v(xdut.xbit_4_12.q) v(xdut.xbit_4_12.qb) v(xdut.xbit_4_13.q) v(xdut.xbit_4_13.qb) v(xdut.xbit_4_14.q) v(xdut.xbit_4_14.qb) v(xdut.xbit_4_15.q) v(xdut.xbit_4_15.qb) v(xdut.xbit_5_0.q) v(xdut.xbit_5_0.qb) v(xdut.xbit_5_1.q) v(xdut.xbit_5_1.qb) v(xdut.xbit_5_2.q) v(xdut.xbit_5_2.qb) v(xdut.xbit_5_3.q) v(xdut.xbit_5_3.qb) v(xdut.xbit_5_4.q) v(xdut.xbit_5_4.qb) v(xdut.xbit_5_5.q) v(xdut.xbit_5_5.qb) v(xdut.xbit_5_6.q) v(xdut.xbit_5_6.qb) v(xdut.xbit_5_7.q) v(xdut.xbit_5_7.qb) v(xdut.xbit_5_8.q) v(xdut.xbit_5_8.qb) v(xdut.xbit_5_9.q) v(xdut.xbit_5_9.qb) v(xdut.xbit_5_10.q) v(xdut.xbit_5_10.qb) v(xdut.xbit_5_11.q) v(xdut.xbit_5_11.qb) v(xdut.xbit_5_12.q) v(xdut.xbit_5_12.qb) v(xdut.xbit_5_13.q) v(xdut.xbit_5_13.qb) v(xdut.xbit_5_14.q) v(xdut.xbit_5_14.qb) v(xdut.xbit_5_15.q) v(xdut.xbit_5_15.qb) v(xdut.xbit_6_0.q) v(xdut.xbit_6_0.qb) v(xdut.xbit_6_1.q) v(xdut.xbit_6_1.qb) v(xdut.xbit_6_2.q) v(xdut.xbit_6_2.qb) v(xdut.xbit_6_3.q) v(xdut.xbit_6_3.qb) v(xdut.xbit_6_4.q) v(xdut.xbit_6_4.qb) v(xdut.xbit_6_5.q) v(xdut.xbit_6_5.qb) v(xdut.xbit_6_6.q) v(xdut.xbit_6_6.qb) v(xdut.xbit_6_7.q) v(xdut.xbit_6_7.qb) v(xdut.xbit_6_8.q) v(xdut.xbit_6_8.qb) v(xdut.xbit_6_9.q) v(xdut.xbit_6_9.qb) v(xdut.xbit_6_10.q) v(xdut.xbit_6_10.qb) v(xdut.xbit_6_11.q) v(xdut.xbit_6_11.qb) v(xdut.xbit_6_12.q) v(xdut.xbit_6_12.qb) v(xdut.xbit_6_13.q) v(xdut.xbit_6_13.qb) v(xdut.xbit_6_14.q) v(xdut.xbit_6_14.qb) v(xdut.xbit_6_15.q) v(xdut.xbit_6_15.qb) v(xdut.xbit_7_0.q) v(xdut.xbit_7_0.qb) v(xdut.xbit_7_1.q) v(xdut.xbit_7_1.qb) v(xdut.xbit_7_2.q) v(xdut.xbit_7_2.qb) v(xdut.xbit_7_3.q) v(xdut.xbit_7_3.qb) v(xdut.xbit_7_4.q) v(xdut.xbit_7_4.qb) v(xdut.xbit_7_5.q) v(xdut.xbit_7_5.qb) v(xdut.xbit_7_6.q) v(xdut.xbit_7_6.qb) v(xdut.xbit_7_7.q) v(xdut.xbit_7_7.qb) v(xdut.xbit_7_8.q) v(xdut.xbit_7_8.qb) v(xdut.xbit_7_9.q) v(xdut.xbit_7_9.qb) v(xdut.xbit_7_10.q) v(xdut.xbit_7_10.qb) v(xdut.xbit_7_11.q) v(xdut.xbit_7_11.qb) v(xdut.xbit_7_12.q) v(xdut.xbit_7_12.qb) v(xdut.xbit_7_13.q) v(xdut.xbit_7_13.qb) v(xdut.xbit_7_14.q) v(xdut.xbit_7_14.qb) v(xdut.xbit_7_15.q) v(xdut.xbit_7_15.qb) v(xdut.xbit_8_0.q) v(xdut.xbit_8_0.qb) v(xdut.xbit_8_1.q) v(xdut.xbit_8_1.qb) v(xdut.xbit_8_2.q) v(xdut.xbit_8_2.qb) v(xdut.xbit_8_3.q) v(xdut.xbit_8_3.qb) v(xdut.xbit_8_4.q) v(xdut.xbit_8_4.qb) v(xdut.xbit_8_5.q) v(xdut.xbit_8_5.qb) v(xdut.xbit_8_6.q) v(xdut.xbit_8_6.qb) v(xdut.xbit_8_7.q) v(xdut.xbit_8_7.qb) v(xdut.xbit_8_8.q) v(xdut.xbit_8_8.qb) v(xdut.xbit_8_9.q) v(xdut.xbit_8_9.qb) v(xdut.xbit_8_10.q) v(xdut.xbit_8_10.qb) v(xdut.xbit_8_11.q) v(xdut.xbit_8_11.qb) v(xdut.xbit_8_12.q) v(xdut.xbit_8_12.qb) v(xdut.xbit_8_13.q) v(xdut.xbit_8_13.qb) v(xdut.xbit_8_14.q) v(xdut.xbit_8_14.qb) v(xdut.xbit_8_15.q) v(xdut.xbit_8_15.qb) v(xdut.xbit_9_0.q) v(xdut.xbit_9_0.qb) v(xdut.xbit_9_1.q) v(xdut.xbit_9_1.qb) v(xdut.xbit_9_2.q) v(xdut.xbit_9_2.qb) v(xdut.xbit_9_3.q) v(xdut.xbit_9_3.qb) v(xdut.xbit_9_4.q) v(xdut.xbit_9_4.qb) v(xdut.xbit_9_5.q) v(xdut.xbit_9_5.qb) v(xdut.xbit_9_6.q) v(xdut.xbit_9_6.qb) v(xdut.xbit_9_7.q) v(xdut.xbit_9_7.qb) v(xdut.xbit_9_8.q) v(xdut.xbit_9_8.qb) v(xdut.xbit_9_9.q) v(xdut.xbit_9_9.qb) v(xdut.xbit_9_10.q) v(xdut.xbit_9_10.qb) v(xdut.xbit_9_11.q) v(xdut.xbit_9_11.qb) v(xdut.xbit_9_12.q) v(xdut.xbit_9_12.qb) v(xdut.xbit_9_13.q) v(xdut.xbit_9_13.qb) v(xdut.xbit_9_14.q) v(xdut.xbit_9_14.qb) v(xdut.xbit_9_15.q) v(xdut.xbit_9_15.qb) v(xdut.xbit_10_0.q) v(xdut.xbit_10_0.qb) v(xdut.xbit_10_1.q) v(xdut.xbit_10_1.qb) v(xdut.xbit_10_2.q) v(xdut.xbit_10_2.qb) v(xdut.xbit_10_3.q) v(xdut.xbit_10_3.qb) v(xdut.xbit_10_4.q) v(xdut.xbit_10_4.qb) v(xdut.xbit_10_5.q) v(xdut.xbit_10_5.qb) v(xdut.xbit_10_6.q) v(xdut.xbit_10_6.qb) v(xdut.xbit_10_7.q) v(xdut.xbit_10_7.qb) v(xdut.xbit_10_8.q) v(xdut.xbit_10_8.qb) v(xdut.xbit_10_9.q) v(xdut.xbit_10_9.qb) v(xdut.xbit_10_10.q) v(xdut.xbit_10_10.qb) v(xdut.xbit_10_11.q) v(xdut.xbit_10_11.qb) v(xdut.xbit_10_12.q) v(xdut.xbit_10_12.qb) v(xdut.xbit_10_13.q) v(xdut.xbit_10_13.qb) v(xdut.xbit_10_14.q) v(xdut.xbit_10_14.qb) v(xdut.xbit_10_15.q) v(xdut.xbit_10_15.qb) v(xdut.xbit_11_0.q) v(xdut.xbit_11_0.qb) v(xdut.xbit_11_1.q) v(xdut.xbit_11_1.qb) v(xdut.xbit_11_2.q) v(xdut.xbit_11_2.qb) v(xdut.xbit_11_3.q) v(xdut.xbit_11_3.qb) v(xdut.xbit_11_4.q) v(xdut.xbit_11_4.qb) v(xdut.xbit_11_5.q) v(xdut.xbit_11_5.qb) v(xdut.xbit_11_6.q) v(xdut.xbit_11_6.qb) v(xdut.xbit_11_7.q) v(xdut.xbit_11_7.qb) v(xdut.xbit_11_8.q) v(xdut.xbit_11_8.qb) v(xdut.xbit_11_9.q) v(xdut.xbit_11_9.qb) v(xdut.xbit_11_10.q) v(xdut.xbit_11_10.qb) v(xdut.xbit_11_11.q) v(xdut.xbit_11_11.qb) v(xdut.xbit_11_12.q) v(xdut.xbit_11_12.qb) v(xdut.xbit_11_13.q) v(xdut.xbit_11_13.qb) v(xdut.xbit_11_14.q) v(xdut.xbit_11_14.qb) v(xdut.xbit_11_15.q) v(xdut.xbit_11_15.qb) v(xdut.xbit_12_0.q) v(xdut.xbit_12_0.qb) v(xdut.xbit_12_1.q) v(xdut.xbit_12_1.qb) v(xdut.xbit_12_2.q) v(xdut.xbit_12_2.qb) v(xdut.xbit_12_3.q) v(xdut.xbit_12_3.qb) v(xdut.xbit_12_4.q) v(xdut.xbit_12_4.qb) v(xdut.xbit_12_5.q) v(xdut.xbit_12_5.qb) v(xdut.xbit_12_6.q) v(xdut.xbit_12_6.qb) v(xdut.xbit_12_7.q) v(xdut.xbit_12_7.qb) v(xdut.xbit_12_8.q) v(xdut.xbit_12_8.qb) v(xdut.xbit_12_9.q) v(xdut.xbit_12_9.qb) v(xdut.xbit_12_10.q) v(xdut.xbit_12_10.qb) v(xdut.xbit_12_11.q) v(xdut.xbit_12_11.qb) v(xdut.xbit_12_12.q) v(xdut.xbit_12_12.qb) v(xdut.xbit_12_13.q) v(xdut.xbit_12_13.qb) v(xdut.xbit_12_14.q) v(xdut.xbit_12_14.qb) v(xdut.xbit_12_15.q) v(xdut.xbit_12_15.qb) v(xdut.xbit_13_0.q) v(xdut.xbit_13_0.qb) v(xdut.xbit_13_1.q) v(xdut.xbit_13_1.qb) v(xdut.xbit_13_2.q) v(xdut.xbit_13_2.qb) v(xdut.xbit_13_3.q) v(xdut.xbit_13_3.qb) v(xdut.xbit_13_4.q) v(xdut.xbit_13_4.qb) v(xdut.xbit_13_5.q) v(xdut.xbit_13_5.qb) v(xdut.xbit_13_6.q) v(xdut.xbit_13_6.qb) v(xdut.xbit_13_7.q) v(xdut.xbit_13_7.qb) v(xdut.xbit_13_8.q) v(xdut.xbit_13_8.qb) v(xdut.xbit_13_9.q) v(xdut.xbit_13_9.qb) v(xdut.xbit_13_10.q) v(xdut.xbit_13_10.qb) v(xdut.xbit_13_11.q) v(xdut.xbit_13_11.qb) v(xdut.xbit_13_12.q) v(xdut.xbit_13_12.qb) v(xdut.xbit_13_13.q) v(xdut.xbit_13_13.qb) v(xdut.xbit_13_14.q) v(xdut.xbit_13_14.qb) v(xdut.xbit_13_15.q) v(xdut.xbit_13_15.qb) v(xdut.xbit_14_0.q) v(xdut.xbit_14_0.qb) v(xdut.xbit_14_1.q) v(xdut.xbit_14_1.qb) v(xdut.xbit_14_2.q) v(xdut.xbit_14_2.qb) v(xdut.xbit_14_3.q) v(xdut.xbit_14_3.qb) v(xdut.xbit_14_4.q) v(xdut.xbit_14_4.qb) v(xdut.xbit_14_5.q) v(xdut.xbit_14_5.qb) v(xdut.xbit_14_6.q) v(xdut.xbit_14_6.qb) v(xdut.xbit_14_7.q) v(xdut.xbit_14_7.qb) v(xdut.xbit_14_8.q) v(xdut.xbit_14_8.qb) v(xdut.xbit_14_9.q) v(xdut.xbit_14_9.qb) v(xdut.xbit_14_10.q) v(xdut.xbit_14_10.qb) v(xdut.xbit_14_11.q) v(xdut.xbit_14_11.qb) v(xdut.xbit_14_12.q) v(xdut.xbit_14_12.qb) v(xdut.xbit_14_13.q) v(xdut.xbit_14_13.qb) v(xdut.xbit_14_14.q) v(xdut.xbit_14_14.qb) v(xdut.xbit_14_15.q) v(xdut.xbit_14_15.qb) v(xdut.xbit_15_0.q) v(xdut.xbit_15_0.qb) v(xdut.xbit_15_1.q) v(xdut.xbit_15_1.qb) v(xdut.xbit_15_2.q) v(xdut.xbit_15_2.qb) v(xdut.xbit_15_3.q) v(xdut.xbit_15_3.qb) v(xdut.xbit_15_4.q) v(xdut.xbit_15_4.qb) v(xdut.xbit_15_5.q) v(xdut.xbit_15_5.qb) v(xdut.xbit_15_6.q) v(xdut.xbit_15_6.qb) v(xdut.xbit_15_7.q) v(xdut.xbit_15_7.qb) v(xdut.xbit_15_8.q) v(xdut.xbit_15_8.qb) v(xdut.xbit_15_9.q) v(xdut.xbit_15_9.qb) v(xdut.xbit_15_10.q) v(xdut.xbit_15_10.qb) v(xdut.xbit_15_11.q) v(xdut.xbit_15_11.qb) v(xdut.xbit_15_12.q) v(xdut.xbit_15_12.qb) v(xdut.xbit_15_13.q) v(xdut.xbit_15_13.qb) v(xdut.xbit_15_14.q) v(xdut.xbit_15_14.qb) v(xdut.xbit_15_15.q) v(xdut.xbit_15_15.qb)
.endc
.end
