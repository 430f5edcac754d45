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
vwl0 wl0 0 pwl(0 0 64n 0 65n {vdd} 84n {vdd} 85n 0 704n 0 705n {vdd} 724n {vdd} 725n 0 1344n 0
+ 1345n {vdd} 1364n {vdd} 1365n 0 1984n 0 1985n {vdd} 2004n {vdd} 2005n 0 2624n 0 2625n {vdd}
+ 2644n {vdd} 2645n 0 3264n 0 3265n {vdd} 3284n {vdd} 3285n 0 3904n 0 3905n {vdd} 3924n {vdd}
+ 3925n 0 4544n 0 4545n {vdd} 4564n {vdd} 4565n 0)
vwl1 wl1 0 pwl(0 0 104n 0 105n {vdd} 124n {vdd} 125n 0 744n 0 745n {vdd} 764n {vdd} 765n 0
+ 1384n 0 1385n {vdd} 1404n {vdd} 1405n 0 2024n 0 2025n {vdd} 2044n {vdd} 2045n 0 2664n 0
+ 2665n {vdd} 2684n {vdd} 2685n 0 3304n 0 3305n {vdd} 3324n {vdd} 3325n 0 3944n 0 3945n {vdd}
+ 3964n {vdd} 3965n 0 4584n 0 4585n {vdd} 4604n {vdd} 4605n 0)
vwl2 wl2 0 pwl(0 0 144n 0 145n {vdd} 164n {vdd} 165n 0 784n 0 785n {vdd} 804n {vdd} 805n 0
+ 1424n 0 1425n {vdd} 1444n {vdd} 1445n 0 2064n 0 2065n {vdd} 2084n {vdd} 2085n 0 2704n 0
+ 2705n {vdd} 2724n {vdd} 2725n 0 3344n 0 3345n {vdd} 3364n {vdd} 3365n 0 3984n 0 3985n {vdd}
+ 4004n {vdd} 4005n 0 4624n 0 4625n {vdd} 4644n {vdd} 4645n 0)
vwl3 wl3 0 pwl(0 0 184n 0 185n {vdd} 204n {vdd} 205n 0 824n 0 825n {vdd} 844n {vdd} 845n 0
+ 1464n 0 1465n {vdd} 1484n {vdd} 1485n 0 2104n 0 2105n {vdd} 2124n {vdd} 2125n 0 2744n 0
+ 2745n {vdd} 2764n {vdd} 2765n 0 3384n 0 3385n {vdd} 3404n {vdd} 3405n 0 4024n 0 4025n {vdd}
+ 4044n {vdd} 4045n 0 4664n 0 4665n {vdd} 4684n {vdd} 4685n 0)
vwl4 wl4 0 pwl(0 0 224n 0 225n {vdd} 244n {vdd} 245n 0 864n 0 865n {vdd} 884n {vdd} 885n 0
+ 1504n 0 1505n {vdd} 1524n {vdd} 1525n 0 2144n 0 2145n {vdd} 2164n {vdd} 2165n 0 2784n 0
+ 2785n {vdd} 2804n {vdd} 2805n 0 3424n 0 3425n {vdd} 3444n {vdd} 3445n 0 4064n 0 4065n {vdd}
+ 4084n {vdd} 4085n 0 4704n 0 4705n {vdd} 4724n {vdd} 4725n 0)
vwl5 wl5 0 pwl(0 0 264n 0 265n {vdd} 284n {vdd} 285n 0 904n 0 905n {vdd} 924n {vdd} 925n 0
+ 1544n 0 1545n {vdd} 1564n {vdd} 1565n 0 2184n 0 2185n {vdd} 2204n {vdd} 2205n 0 2824n 0
+ 2825n {vdd} 2844n {vdd} 2845n 0 3464n 0 3465n {vdd} 3484n {vdd} 3485n 0 4104n 0 4105n {vdd}
+ 4124n {vdd} 4125n 0 4744n 0 4745n {vdd} 4764n {vdd} 4765n 0)
vwl6 wl6 0 pwl(0 0 304n 0 305n {vdd} 324n {vdd} 325n 0 944n 0 945n {vdd} 964n {vdd} 965n 0
+ 1584n 0 1585n {vdd} 1604n {vdd} 1605n 0 2224n 0 2225n {vdd} 2244n {vdd} 2245n 0 2864n 0
+ 2865n {vdd} 2884n {vdd} 2885n 0 3504n 0 3505n {vdd} 3524n {vdd} 3525n 0 4144n 0 4145n {vdd}
+ 4164n {vdd} 4165n 0 4784n 0 4785n {vdd} 4804n {vdd} 4805n 0)
vwl7 wl7 0 pwl(0 0 344n 0 345n {vdd} 364n {vdd} 365n 0 984n 0 985n {vdd} 1004n {vdd} 1005n 0
+ 1624n 0 1625n {vdd} 1644n {vdd} 1645n 0 2264n 0 2265n {vdd} 2284n {vdd} 2285n 0 2904n 0
+ 2905n {vdd} 2924n {vdd} 2925n 0 3544n 0 3545n {vdd} 3564n {vdd} 3565n 0 4184n 0 4185n {vdd}
+ 4204n {vdd} 4205n 0 4824n 0 4825n {vdd} 4844n {vdd} 4845n 0)
vwl8 wl8 0 pwl(0 0 384n 0 385n {vdd} 404n {vdd} 405n 0 1024n 0 1025n {vdd} 1044n {vdd} 1045n 0
+ 1664n 0 1665n {vdd} 1684n {vdd} 1685n 0 2304n 0 2305n {vdd} 2324n {vdd} 2325n 0 2944n 0
+ 2945n {vdd} 2964n {vdd} 2965n 0 3584n 0 3585n {vdd} 3604n {vdd} 3605n 0 4224n 0 4225n {vdd}
+ 4244n {vdd} 4245n 0 4864n 0 4865n {vdd} 4884n {vdd} 4885n 0)
vwl9 wl9 0 pwl(0 0 424n 0 425n {vdd} 444n {vdd} 445n 0 1064n 0 1065n {vdd} 1084n {vdd} 1085n 0
+ 1704n 0 1705n {vdd} 1724n {vdd} 1725n 0 2344n 0 2345n {vdd} 2364n {vdd} 2365n 0 2984n 0
+ 2985n {vdd} 3004n {vdd} 3005n 0 3624n 0 3625n {vdd} 3644n {vdd} 3645n 0 4264n 0 4265n {vdd}
+ 4284n {vdd} 4285n 0 4904n 0 4905n {vdd} 4924n {vdd} 4925n 0)
vwl10 wl10 0 pwl(0 0 464n 0 465n {vdd} 484n {vdd} 485n 0 1104n 0 1105n {vdd} 1124n {vdd} 1125n 0
+ 1744n 0 1745n {vdd} 1764n {vdd} 1765n 0 2384n 0 2385n {vdd} 2404n {vdd} 2405n 0 3024n 0
+ 3025n {vdd} 3044n {vdd} 3045n 0 3664n 0 3665n {vdd} 3684n {vdd} 3685n 0 4304n 0 4305n {vdd}
+ 4324n {vdd} 4325n 0 4944n 0 4945n {vdd} 4964n {vdd} 4965n 0)
vwl11 wl11 0 pwl(0 0 504n 0 505n {vdd} 524n {vdd} 525n 0 1144n 0 1145n {vdd} 1164n {vdd} 1165n 0
+ 1784n 0 1785n {vdd} 1804n {vdd} 1805n 0 2424n 0 2425n {vdd} 2444n {vdd} 2445n 0 3064n 0
+ 3065n {vdd} 3084n {vdd} 3085n 0 3704n 0 3705n {vdd} 3724n {vdd} 3725n 0 4344n 0 4345n {vdd}
+ 4364n {vdd} 4365n 0 4984n 0 4985n {vdd} 5004n {vdd} 5005n 0)
vwl12 wl12 0 pwl(0 0 544n 0 545n {vdd} 564n {vdd} 565n 0 1184n 0 1185n {vdd} 1204n {vdd} 1205n 0
+ 1824n 0 1825n {vdd} 1844n {vdd} 1845n 0 2464n 0 2465n {vdd} 2484n {vdd} 2485n 0 3104n 0
+ 3105n {vdd} 3124n {vdd} 3125n 0 3744n 0 3745n {vdd} 3764n {vdd} 3765n 0 4384n 0 4385n {vdd}
+ 4404n {vdd} 4405n 0 5024n 0 5025n {vdd} 5044n {vdd} 5045n 0)
vwl13 wl13 0 pwl(0 0 584n 0 585n {vdd} 604n {vdd} 605n 0 1224n 0 1225n {vdd} 1244n {vdd} 1245n 0
+ 1864n 0 1865n {vdd} 1884n {vdd} 1885n 0 2504n 0 2505n {vdd} 2524n {vdd} 2525n 0 3144n 0
+ 3145n {vdd} 3164n {vdd} 3165n 0 3784n 0 3785n {vdd} 3804n {vdd} 3805n 0 4424n 0 4425n {vdd}
+ 4444n {vdd} 4445n 0 5064n 0 5065n {vdd} 5084n {vdd} 5085n 0)
vwl14 wl14 0 pwl(0 0 624n 0 625n {vdd} 644n {vdd} 645n 0 1264n 0 1265n {vdd} 1284n {vdd} 1285n 0
+ 1904n 0 1905n {vdd} 1924n {vdd} 1925n 0 2544n 0 2545n {vdd} 2564n {vdd} 2565n 0 3184n 0
+ 3185n {vdd} 3204n {vdd} 3205n 0 3824n 0 3825n {vdd} 3844n {vdd} 3845n 0 4464n 0 4465n {vdd}
+ 4484n {vdd} 4485n 0 5104n 0 5105n {vdd} 5124n {vdd} 5125n 0)
vwl15 wl15 0 pwl(0 0 664n 0 665n {vdd} 684n {vdd} 685n 0 1304n 0 1305n {vdd} 1324n {vdd} 1325n 0
+ 1944n 0 1945n {vdd} 1964n {vdd} 1965n 0 2584n 0 2585n {vdd} 2604n {vdd} 2605n 0 3224n 0
+ 3225n {vdd} 3244n {vdd} 3245n 0 3864n 0 3865n {vdd} 3884n {vdd} 3885n 0 4504n 0 4505n {vdd}
+ 4524n {vdd} 4525n 0 5144n 0 5145n {vdd} 5164n {vdd} 5165n 0)
vwd0 wd0 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 2610n 0
+ 2611n {vdd} 2650n {vdd} 2651n 0 3930n 0 3931n {vdd} 4530n {vdd} 4531n 0)
vwd1 wd1 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0 250n 0
+ 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd} 450n {vdd}
+ 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0 650n 0
+ 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0 1411n {vdd}
+ 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd} 1610n {vdd}
+ 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0
+ 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0 2650n 0
+ 2651n {vdd} 2690n {vdd} 2691n 0 3890n 0 3891n {vdd} 3930n {vdd} 3931n 0 3970n 0 3971n {vdd}
+ 4530n {vdd} 4531n 0)
vwd2 wd2 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 2690n 0
+ 2691n {vdd} 2730n {vdd} 2731n 0 3890n 0 3891n {vdd} 3970n {vdd} 3971n 0 4010n 0 4011n {vdd}
+ 4530n {vdd} 4531n 0)
vwd3 wd3 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0 250n 0
+ 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd} 450n {vdd}
+ 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0 650n 0
+ 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0 1411n {vdd}
+ 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd} 1610n {vdd}
+ 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0
+ 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0 2730n 0
+ 2731n {vdd} 2770n {vdd} 2771n 0 3890n 0 3891n {vdd} 4010n {vdd} 4011n 0 4050n 0 4051n {vdd}
+ 4530n {vdd} 4531n 0)
vwd4 wd4 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 2770n 0
+ 2771n {vdd} 2810n {vdd} 2811n 0 3890n 0 3891n {vdd} 4050n {vdd} 4051n 0 4090n 0 4091n {vdd}
+ 4530n {vdd} 4531n 0)
vwd5 wd5 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0 250n 0
+ 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd} 450n {vdd}
+ 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0 650n 0
+ 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0 1411n {vdd}
+ 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd} 1610n {vdd}
+ 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0
+ 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0 2810n 0
+ 2811n {vdd} 2850n {vdd} 2851n 0 3890n 0 3891n {vdd} 4090n {vdd} 4091n 0 4130n 0 4131n {vdd}
+ 4530n {vdd} 4531n 0)
vwd6 wd6 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 2850n 0
+ 2851n {vdd} 2890n {vdd} 2891n 0 3890n 0 3891n {vdd} 4130n {vdd} 4131n 0 4170n 0 4171n {vdd}
+ 4530n {vdd} 4531n 0)
vwd7 wd7 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0 250n 0
+ 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd} 450n {vdd}
+ 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0 650n 0
+ 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0 1411n {vdd}
+ 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd} 1610n {vdd}
+ 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0
+ 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0 2890n 0
+ 2891n {vdd} 2930n {vdd} 2931n 0 3890n 0 3891n {vdd} 4170n {vdd} 4171n 0 4210n 0 4211n {vdd}
+ 4530n {vdd} 4531n 0)
vwd8 wd8 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 2930n 0
+ 2931n {vdd} 2970n {vdd} 2971n 0 3890n 0 3891n {vdd} 4210n {vdd} 4211n 0 4250n 0 4251n {vdd}
+ 4530n {vdd} 4531n 0)
vwd9 wd9 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0 250n 0
+ 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd} 450n {vdd}
+ 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0 650n 0
+ 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0 1411n {vdd}
+ 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd} 1610n {vdd}
+ 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0
+ 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0 2970n 0
+ 2971n {vdd} 3010n {vdd} 3011n 0 3890n 0 3891n {vdd} 4250n {vdd} 4251n 0 4290n 0 4291n {vdd}
+ 4530n {vdd} 4531n 0)
vwd10 wd10 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 3010n 0
+ 3011n {vdd} 3050n {vdd} 3051n 0 3890n 0 3891n {vdd} 4290n {vdd} 4291n 0 4330n 0 4331n {vdd}
+ 4530n {vdd} 4531n 0)
vwd11 wd11 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0
+ 250n 0 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd}
+ 450n {vdd} 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0
+ 650n 0 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0
+ 1411n {vdd} 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd}
+ 1610n {vdd} 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd}
+ 1771n 0 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0
+ 3050n 0 3051n {vdd} 3090n {vdd} 3091n 0 3890n 0 3891n {vdd} 4330n {vdd} 4331n 0 4370n 0
+ 4371n {vdd} 4530n {vdd} 4531n 0)
vwd12 wd12 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 3090n 0
+ 3091n {vdd} 3130n {vdd} 3131n 0 3890n 0 3891n {vdd} 4370n {vdd} 4371n 0 4410n 0 4411n {vdd}
+ 4530n {vdd} 4531n 0)
vwd13 wd13 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0
+ 250n 0 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd}
+ 450n {vdd} 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0
+ 650n 0 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0
+ 1411n {vdd} 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd}
+ 1610n {vdd} 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd}
+ 1771n 0 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0
+ 3130n 0 3131n {vdd} 3170n {vdd} 3171n 0 3890n 0 3891n {vdd} 4410n {vdd} 4411n 0 4450n 0
+ 4451n {vdd} 4530n {vdd} 4531n 0)
vwd14 wd14 0 pwl(0 0 50n 0 51n {vdd} 90n {vdd} 91n 0 130n 0 131n {vdd} 170n {vdd} 171n 0 210n 0
+ 211n {vdd} 250n {vdd} 251n 0 290n 0 291n {vdd} 330n {vdd} 331n 0 370n 0 371n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 490n {vdd} 491n 0 530n 0 531n {vdd} 570n {vdd} 571n 0 610n 0
+ 611n {vdd} 650n {vdd} 651n 0 1370n 0 1371n {vdd} 1410n {vdd} 1411n 0 1450n 0 1451n {vdd}
+ 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1730n {vdd} 1731n 0 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 3170n 0
+ 3171n {vdd} 3210n {vdd} 3211n 0 3890n 0 3891n {vdd} 4450n {vdd} 4451n 0 4490n 0 4491n {vdd}
+ 4530n {vdd} 4531n 0)
vwd15 wd15 0 pwl(0 0 90n 0 91n {vdd} 130n {vdd} 131n 0 170n 0 171n {vdd} 210n {vdd} 211n 0
+ 250n 0 251n {vdd} 290n {vdd} 291n 0 330n 0 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd}
+ 450n {vdd} 451n 0 490n 0 491n {vdd} 530n {vdd} 531n 0 570n 0 571n {vdd} 610n {vdd} 611n 0
+ 650n 0 651n {vdd} 690n {vdd} 691n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0 1410n 0
+ 1411n {vdd} 1450n {vdd} 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd}
+ 1610n {vdd} 1611n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1730n 0 1731n {vdd} 1770n {vdd}
+ 1771n 0 1810n 0 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0
+ 3210n 0 3211n {vdd} 3250n {vdd} 3251n 0 3890n 0 3891n {vdd} 4490n {vdd} 4491n 0)
vwe we 0 pwl(0 0 62n 0 63n {vdd} 88n {vdd} 89n 0 102n 0 103n {vdd} 128n {vdd} 129n 0 142n 0
+ 143n {vdd} 168n {vdd} 169n 0 182n 0 183n {vdd} 208n {vdd} 209n 0 222n 0 223n {vdd} 248n {vdd}
+ 249n 0 262n 0 263n {vdd} 288n {vdd} 289n 0 302n 0 303n {vdd} 328n {vdd} 329n 0 342n 0
+ 343n {vdd} 368n {vdd} 369n 0 382n 0 383n {vdd} 408n {vdd} 409n 0 422n 0 423n {vdd} 448n {vdd}
+ 449n 0 462n 0 463n {vdd} 488n {vdd} 489n 0 502n 0 503n {vdd} 528n {vdd} 529n 0 542n 0
+ 543n {vdd} 568n {vdd} 569n 0 582n 0 583n {vdd} 608n {vdd} 609n 0 622n 0 623n {vdd} 648n {vdd}
+ 649n 0 662n 0 663n {vdd} 688n {vdd} 689n 0 1342n 0 1343n {vdd} 1368n {vdd} 1369n 0 1382n 0
+ 1383n {vdd} 1408n {vdd} 1409n 0 1422n 0 1423n {vdd} 1448n {vdd} 1449n 0 1462n 0 1463n {vdd}
+ 1488n {vdd} 1489n 0 1502n 0 1503n {vdd} 1528n {vdd} 1529n 0 1542n 0 1543n {vdd} 1568n {vdd}
+ 1569n 0 1582n 0 1583n {vdd} 1608n {vdd} 1609n 0 1622n 0 1623n {vdd} 1648n {vdd} 1649n 0
+ 1662n 0 1663n {vdd} 1688n {vdd} 1689n 0 1702n 0 1703n {vdd} 1728n {vdd} 1729n 0 1742n 0
+ 1743n {vdd} 1768n {vdd} 1769n 0 1782n 0 1783n {vdd} 1808n {vdd} 1809n 0 1822n 0 1823n {vdd}
+ 1848n {vdd} 1849n 0 1862n 0 1863n {vdd} 1888n {vdd} 1889n 0 1902n 0 1903n {vdd} 1928n {vdd}
+ 1929n 0 1942n 0 1943n {vdd} 1968n {vdd} 1969n 0 2622n 0 2623n {vdd} 2648n {vdd} 2649n 0
+ 2662n 0 2663n {vdd} 2688n {vdd} 2689n 0 2702n 0 2703n {vdd} 2728n {vdd} 2729n 0 2742n 0
+ 2743n {vdd} 2768n {vdd} 2769n 0 2782n 0 2783n {vdd} 2808n {vdd} 2809n 0 2822n 0 2823n {vdd}
+ 2848n {vdd} 2849n 0 2862n 0 2863n {vdd} 2888n {vdd} 2889n 0 2902n 0 2903n {vdd} 2928n {vdd}
+ 2929n 0 2942n 0 2943n {vdd} 2968n {vdd} 2969n 0 2982n 0 2983n {vdd} 3008n {vdd} 3009n 0
+ 3022n 0 3023n {vdd} 3048n {vdd} 3049n 0 3062n 0 3063n {vdd} 3088n {vdd} 3089n 0 3102n 0
+ 3103n {vdd} 3128n {vdd} 3129n 0 3142n 0 3143n {vdd} 3168n {vdd} 3169n 0 3182n 0 3183n {vdd}
+ 3208n {vdd} 3209n 0 3222n 0 3223n {vdd} 3248n {vdd} 3249n 0 3902n 0 3903n {vdd} 3928n {vdd}
+ 3929n 0 3942n 0 3943n {vdd} 3968n {vdd} 3969n 0 3982n 0 3983n {vdd} 4008n {vdd} 4009n 0
+ 4022n 0 4023n {vdd} 4048n {vdd} 4049n 0 4062n 0 4063n {vdd} 4088n {vdd} 4089n 0 4102n 0
+ 4103n {vdd} 4128n {vdd} 4129n 0 4142n 0 4143n {vdd} 4168n {vdd} 4169n 0 4182n 0 4183n {vdd}
+ 4208n {vdd} 4209n 0 4222n 0 4223n {vdd} 4248n {vdd} 4249n 0 4262n 0 4263n {vdd} 4288n {vdd}
+ 4289n 0 4302n 0 4303n {vdd} 4328n {vdd} 4329n 0 4342n 0 4343n {vdd} 4368n {vdd} 4369n 0
+ 4382n 0 4383n {vdd} 4408n {vdd} 4409n 0 4422n 0 4423n {vdd} 4448n {vdd} 4449n 0 4462n 0
+ 4463n {vdd} 4488n {vdd} 4489n 0 4502n 0 4503n {vdd} 4528n {vdd} 4529n 0)
vpch_n pch_n 0 pwl(0 0 60n 0 61n {vdd} 90n {vdd} 91n 0 100n 0 101n {vdd} 130n {vdd} 131n 0
+ 140n 0 141n {vdd} 170n {vdd} 171n 0 180n 0 181n {vdd} 210n {vdd} 211n 0 220n 0 221n {vdd}
+ 250n {vdd} 251n 0 260n 0 261n {vdd} 290n {vdd} 291n 0 300n 0 301n {vdd} 330n {vdd} 331n 0
+ 340n 0 341n {vdd} 370n {vdd} 371n 0 380n 0 381n {vdd} 410n {vdd} 411n 0 420n 0 421n {vdd}
+ 450n {vdd} 451n 0 460n 0 461n {vdd} 490n {vdd} 491n 0 500n 0 501n {vdd} 530n {vdd} 531n 0
+ 540n 0 541n {vdd} 570n {vdd} 571n 0 580n 0 581n {vdd} 610n {vdd} 611n 0 620n 0 621n {vdd}
+ 650n {vdd} 651n 0 660n 0 661n {vdd} 690n {vdd} 691n 0 702n 0 703n {vdd} 730n {vdd} 731n 0
+ 742n 0 743n {vdd} 770n {vdd} 771n 0 782n 0 783n {vdd} 810n {vdd} 811n 0 822n 0 823n {vdd}
+ 850n {vdd} 851n 0 862n 0 863n {vdd} 890n {vdd} 891n 0 902n 0 903n {vdd} 930n {vdd} 931n 0
+ 942n 0 943n {vdd} 970n {vdd} 971n 0 982n 0 983n {vdd} 1010n {vdd} 1011n 0 1022n 0 1023n {vdd}
+ 1050n {vdd} 1051n 0 1062n 0 1063n {vdd} 1090n {vdd} 1091n 0 1102n 0 1103n {vdd} 1130n {vdd}
+ 1131n 0 1142n 0 1143n {vdd} 1170n {vdd} 1171n 0 1182n 0 1183n {vdd} 1210n {vdd} 1211n 0
+ 1222n 0 1223n {vdd} 1250n {vdd} 1251n 0 1262n 0 1263n {vdd} 1290n {vdd} 1291n 0 1302n 0
+ 1303n {vdd} 1330n {vdd} 1331n 0 1340n 0 1341n {vdd} 1370n {vdd} 1371n 0 1380n 0 1381n {vdd}
+ 1410n {vdd} 1411n 0 1420n 0 1421n {vdd} 1450n {vdd} 1451n 0 1460n 0 1461n {vdd} 1490n {vdd}
+ 1491n 0 1500n 0 1501n {vdd} 1530n {vdd} 1531n 0 1540n 0 1541n {vdd} 1570n {vdd} 1571n 0
+ 1580n 0 1581n {vdd} 1610n {vdd} 1611n 0 1620n 0 1621n {vdd} 1650n {vdd} 1651n 0 1660n 0
+ 1661n {vdd} 1690n {vdd} 1691n 0 1700n 0 1701n {vdd} 1730n {vdd} 1731n 0 1740n 0 1741n {vdd}
+ 1770n {vdd} 1771n 0 1780n 0 1781n {vdd} 1810n {vdd} 1811n 0 1820n 0 1821n {vdd} 1850n {vdd}
+ 1851n 0 1860n 0 1861n {vdd} 1890n {vdd} 1891n 0 1900n 0 1901n {vdd} 1930n {vdd} 1931n 0
+ 1940n 0 1941n {vdd} 1970n {vdd} 1971n 0 1982n 0 1983n {vdd} 2010n {vdd} 2011n 0 2022n 0
+ 2023n {vdd} 2050n {vdd} 2051n 0 2062n 0 2063n {vdd} 2090n {vdd} 2091n 0 2102n 0 2103n {vdd}
+ 2130n {vdd} 2131n 0 2142n 0 2143n {vdd} 2170n {vdd} 2171n 0 2182n 0 2183n {vdd} 2210n {vdd}
+ 2211n 0 2222n 0 2223n {vdd} 2250n {vdd} 2251n 0 2262n 0 2263n {vdd} 2290n {vdd} 2291n 0
+ 2302n 0 2303n {vdd} 2330n {vdd} 2331n 0 2342n 0 2343n {vdd} 2370n {vdd} 2371n 0 2382n 0
+ 2383n {vdd} 2410n {vdd} 2411n 0 2422n 0 2423n {vdd} 2450n {vdd} 2451n 0 2462n 0 2463n {vdd}
+ 2490n {vdd} 2491n 0 2502n 0 2503n {vdd} 2530n {vdd} 2531n 0 2542n 0 2543n {vdd} 2570n {vdd}
+ 2571n 0 2582n 0 2583n {vdd} 2610n {vdd} 2611n 0 2620n 0 2621n {vdd} 2650n {vdd} 2651n 0
+ 2660n 0 2661n {vdd} 2690n {vdd} 2691n 0 2700n 0 2701n {vdd} 2730n {vdd} 2731n 0 2740n 0
+ 2741n {vdd} 2770n {vdd} 2771n 0 2780n 0 2781n {vdd} 2810n {vdd} 2811n 0 2820n 0 2821n {vdd}
+ 2850n {vdd} 2851n 0 2860n 0 2861n {vdd} 2890n {vdd} 2891n 0 2900n 0 2901n {vdd} 2930n {vdd}
+ 2931n 0 2940n 0 2941n {vdd} 2970n {vdd} 2971n 0 2980n 0 2981n {vdd} 3010n {vdd} 3011n 0
+ 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0 3060n 0 3061n {vdd} 3090n {vdd} 3091n 0 3100n 0
+ 3101n {vdd} 3130n {vdd} 3131n 0 3140n 0 3141n {vdd} 3170n {vdd} 3171n 0 3180n 0 3181n {vdd}
+ 3210n {vdd} 3211n 0 3220n 0 3221n {vdd} 3250n {vdd} 3251n 0 3262n 0 3263n {vdd} 3290n {vdd}
+ 3291n 0 3302n 0 3303n {vdd} 3330n {vdd} 3331n 0 3342n 0 3343n {vdd} 3370n {vdd} 3371n 0
+ 3382n 0 3383n {vdd} 3410n {vdd} 3411n 0 3422n 0 3423n {vdd} 3450n {vdd} 3451n 0 3462n 0
+ 3463n {vdd} 3490n {vdd} 3491n 0 3502n 0 3503n {vdd} 3530n {vdd} 3531n 0 3542n 0 3543n {vdd}
+ 3570n {vdd} 3571n 0 3582n 0 3583n {vdd} 3610n {vdd} 3611n 0 3622n 0 3623n {vdd} 3650n {vdd}
+ 3651n 0 3662n 0 3663n {vdd} 3690n {vdd} 3691n 0 3702n 0 3703n {vdd} 3730n {vdd} 3731n 0
+ 3742n 0 3743n {vdd} 3770n {vdd} 3771n 0 3782n 0 3783n {vdd} 3810n {vdd} 3811n 0 3822n 0
+ 3823n {vdd} 3850n {vdd} 3851n 0 3862n 0 3863n {vdd} 3890n {vdd} 3891n 0 3900n 0 3901n {vdd}
+ 3930n {vdd} 3931n 0 3940n 0 3941n {vdd} 3970n {vdd} 3971n 0 3980n 0 3981n {vdd} 4010n {vdd}
+ 4011n 0 4020n 0 4021n {vdd} 4050n {vdd} 4051n 0 4060n 0 4061n {vdd} 4090n {vdd} 4091n 0
+ 4100n 0 4101n {vdd} 4130n {vdd} 4131n 0 4140n 0 4141n {vdd} 4170n {vdd} 4171n 0 4180n 0
+ 4181n {vdd} 4210n {vdd} 4211n 0 4220n 0 4221n {vdd} 4250n {vdd} 4251n 0 4260n 0 4261n {vdd}
+ 4290n {vdd} 4291n 0 4300n 0 4301n {vdd} 4330n {vdd} 4331n 0 4340n 0 4341n {vdd} 4370n {vdd}
+ 4371n 0 4380n 0 4381n {vdd} 4410n {vdd} 4411n 0 4420n 0 4421n {vdd} 4450n {vdd} 4451n 0
+ 4460n 0 4461n {vdd} 4490n {vdd} 4491n 0 4500n 0 4501n {vdd} 4530n {vdd} 4531n 0 4542n 0
+ 4543n {vdd} 4570n {vdd} 4571n 0 4582n 0 4583n {vdd} 4610n {vdd} 4611n 0 4622n 0 4623n {vdd}
+ 4650n {vdd} 4651n 0 4662n 0 4663n {vdd} 4690n {vdd} 4691n 0 4702n 0 4703n {vdd} 4730n {vdd}
+ 4731n 0 4742n 0 4743n {vdd} 4770n {vdd} 4771n 0 4782n 0 4783n {vdd} 4810n {vdd} 4811n 0
+ 4822n 0 4823n {vdd} 4850n {vdd} 4851n 0 4862n 0 4863n {vdd} 4890n {vdd} 4891n 0 4902n 0
+ 4903n {vdd} 4930n {vdd} 4931n 0 4942n 0 4943n {vdd} 4970n {vdd} 4971n 0 4982n 0 4983n {vdd}
+ 5010n {vdd} 5011n 0 5022n 0 5023n {vdd} 5050n {vdd} 5051n 0 5062n 0 5063n {vdd} 5090n {vdd}
+ 5091n 0 5102n 0 5103n {vdd} 5130n {vdd} 5131n 0 5142n 0 5143n {vdd} 5170n {vdd} 5171n 0)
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
tran 5n 5190n
set wr_singlescale
set wr_vecnames
wrdata memory.txt v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15) i(vmeas) v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.xbit_0_0.q) v(xdut.xbit_0_0.qb) v(xdut.xbit_0_1.q) v(xdut.xbit_0_1.qb) v(xdut.xbit_0_2.q) v(xdut.xbit_0_2.qb) v(xdut.xbit_0_3.q) v(xdut.xbit_0_3.qb) v(xdut.xbit_0_4.q) v(xdut.xbit_0_4.qb) v(xdut.xbit_0_5.q) v(xdut.xbit_0_5.qb) v(xdut.xbit_0_6.q) v(xdut.xbit_0_6.qb) v(xdut.xbit_0_7.q) v(xdut.xbit_0_7.qb) v(xdut.xbit_0_8.q) v(xdut.xbit_0_8.qb) v(xdut.xbit_0_9.q) v(xdut.xbit_0_9.qb) v(xdut.xbit_0_10.q) v(xdut.xbit_0_10.qb) v(xdut.xbit_0_11.q) v(xdut.xbit_0_11.qb) v(xdut.xbit_0_12.q) v(xdut.xbit_0_12.qb) v(xdut.xbit_0_13.q) v(xdut.xbit_0_13.qb) v(xdut.xbit_0_14.q) v(xdut.xbit_0_14.qb) v(xdut.xbit_0_15.q) v(xdut.xbit_0_15.qb) v(xdut.xbit_1_0.q) v(xdut.xbit_1_0.qb) v(xdut.xbit_1_1.q) v(xdut.xbit_1_1.qb) v(xdut.xbit_1_2.q) v(xdut.xbit_1_2.qb) v(xdut.xbit_1_3.q) v(xdut.xbit_1_3.qb) v(xdut.xbit_1_4.q) v(xdut.xbit_1_4.qb) v(xdut.xbit_1_5.q) v(xdut.xbit_1_5.qb) v(xdut.xbit_1_6.q) v(xdut.xbit_1_6.qb) v(xdut.xbit_1_7.q) v(xdut.xbit_1_7.qb) v(xdut.xbit_1_8.q) v(xdut.xbit_1_8.qb) v(xdut.xbit_1_9.q) v(xdut.xbit_1_9.qb) v(xdut.xbit_1_10.q) v(xdut.xbit_1_10.qb) v(xdut.xbit_1_11.q) v(xdut.xbit_1_11.qb) v(xdut.xbit_1_12.q) v(xdut.xbit_1_12.qb) v(xdut.xbit_1_13.q) v(xdut.xbit_1_13.qb) v(xdut.xbit_1_14.q) v(xdut.xbit_1_14.qb) v(xdut.xbit_1_15.q) v(xdut.xbit_1_15.qb) v(xdut.xbit_2_0.q) v(xdut.xbit_2_0.qb) v(xdut.xbit_2_1.q) v(xdut.xbit_2_1.qb) v(xdut.xbit_2_2.q) v(xdut.xbit_2_2.qb) v(xdut.xbit_2_3.q) v(xdut.xbit_2_3.qb) v(xdut.xbit_2_4.q) v(xdut.xbit_2_4.qb) v(xdut.xbit_2_5.q) v(xdut.xbit_2_5.qb) v(xdut.xbit_2_6.q) v(xdut.xbit_2_6.qb) v(xdut.xbit_2_7.q) v(xdut.xbit_2_7.qb) v(xdut.xbit_2_8.q) v(xdut.xbit_2_8.qb) v(xdut.xbit_2_9.q) v(xdut.xbit_2_9.qb) v(xdut.xbit_2_10.q) v(xdut.xbit_2_10.qb) v(xdut.xbit_2_11.q) v(xdut.xbit_2_11.qb) v(xdut.xbit_2_12.q) v(xdut.xbit_2_12.qb) v(xdut.xbit_2_13.q) v(xdut.xbit_2_13.qb) v(xdut.xbit_2_14.q) v(xdut.xbit_2_14.qb) v(xdut.xbit_2_15.q) v(xdut.xbit_2_15.qb) v(xdut.xbit_3_0.q) v(xdut.xbit_3_0.qb) v(xdut.xbit_3_1.q) v(xdut.xbit_3_1.qb) v(xdut.xbit_3_2.q) v(xdut.xbit_3_2.qb) v(xdut.xbit_3_3.q) v(xdut.xbit_3_3.qb) v(xdut.xbit_3_4.q) v(xdut.xbit_3_4.qb) v(xdut.xbit_3_5.q) v(xdut.xbit_3_5.qb) v(xdut.xbit_3_6.q) v(xdut.xbit_3_6.qb) v(xdut.xbit_3_7.q) v(xdut.xbit_3_7.qb) v(xdut.xbit_3_8.q) v(xdut.xbit_3_8.qb) v(xdut.xbit_3_9.q) v(xdut.xbit_3_9.qb) v(xdut.xbit_3_10.q) v(xdut.xbit_3_10.qb) v(xdut.xbit_3_11.q) v(xdut.xbit_3_11.qb) v(xdut.xbit_3_12.q) v(xdut.xbit_3_12.qb) v(xdut.xbit_3_13.q) v(xdut.xbit_3_13.qb) v(xdut.xbit_3_14.q) v(xdut.xbit_3_14.qb) v(xdut.xbit_3_15.q) v(xdut.xbit_3_15.qb) v(xdut.xbit_4_0.q) v(xdut.xbit_4_0.qb) v(xdut.xbit_4_1.q) v(xdut.xbit_4_1.qb) v(xdut.xbit_4_2.q) v(xdut.xbit_4_2.qb) v(xdut.xbit_4_3.q) v(xdut.xbit_4_3.qb) v(xdut.xbit_4_4.q) v(xdut.xbit_4_4.qb) v(xdut.xbit_4_5.q) v(xdut.xbit_4_5.qb) v(xdut.xbit_4_6.q) v(xdut.xbit_4_6.qb) v(xdut.xbit_4_7.q) v(xdut.xbit_4_7.qb) v(xdut.xbit_4_8.q) v(xdut.xbit_4_8.qb) v(xdut.xbit_4_9.q) v(xdut.xbit_4_9.qb) v(xdut.xbit_4_10.q) v(xdut.xbit_4_10.qb) v(xdut.xbit_4_11.q) v(xdut.xbit_4_11.qb) v(xdut.xbit_4_12.q) v(xdut.xbit_4_12.qb) v(xdut.xbit_4_13.q) v(xdut.xbit_4_13.qb) v(xdut.xbit_4_14.q) v(xdut.xbit_4_14.qb) v(xdut.xbit_4_15.q) v(xdut.xbit_4_15.qb) v(xdut.xbit_5_0.q) v(xdut.xbit_5_0.qb) v(xdut.xbit_5_1.q) v(xdut.xbit_5_1.qb) v(xdut.xbit_5_2.q) v(xdut.xbit_5_2.qb) v(xdut.xbit_5_3.q) v(xdut.xbit_5_3.qb) v(xdut.xbit_5_4.q) v(xdut.xbit_5_4.qb) v(xdut.xbit_5_5.q) v(xdut.xbit_5_5.qb) v(xdut.xbit_5_6.q) v(xdut.xbit_5_6.qb) v(xdut.xbit_5_7.q) v(xdut.xbit_5_7.qb) v(xdut.xbit_5_8.q) v(xdut.xbit_5_8.qb) v(xdut.xbit_5_9.q) v(xdut.xbit_5_9.qb) v(xdut.xbit_5_10.q) v(xdut.xbit_5_10.qb) v(xdut.xbit_5_11.q) v(xdut.xbit_5_11.qb) v(xdut.xbit_5_12.q) v(xdut.xbit_5_12.qb) v(xdut.xbit_5_13.q) v(xdut.xbit_5_13.qb) v(xdut.xbit_5_14.q) v(xdut.xbit_5_14.qb) v(xdut.xbit_5_15.q) v(xdut.xbit_5_15.qb) v(xdut.xbit_6_0.q) v(xdut.xbit_6_0.qb) v(xdut.xbit_6_1.q) v(xdut.xbit_6_1.qb) v(xdut.xbit_6_2.q) v(xdut.xbit_6_2.qb) v(xdut.xbit_6_3.q) v(xdut.xbit_6_3.qb) v(xdut.xbit_6_4.q) v(xdut.xbit_6_4.qb) v(xdut.xbit_6_5.q) v(xdut.xbit_6_5.qb) v(xdut.xbit_6_6.q) v(xdut.xbit_6_6.qb) v(xdut.xbit_6_7.q) v(xdut.xbit_6_7.qb) v(xdut.xbit_6_8.q) v(xdut.xbit_6_8.qb) v(xdut.xbit_6_9.q) v(xdut.xbit_6_9.qb) v(xdut.xbit_6_10.q) v(xdut.xbit_6_10.qb) v(xdut.xbit_6_11.q) v(xdut.xbit_6_11.qb) v(xdut.xbit_6_12.q) v(xdut.xbit_6_12.qb) v(xdut.xbit_6_13.q) v(xdut.xbit_6_13.qb) v(xdut.xbit_6_14.q) v(xdut.xbit_6_14.qb) v(xdut.xbit_6_15.q) v(xdut.xbit_6_15.qb) v(xdut.xbit_7_0.q) v(xdut.xbit_7_0.qb) v(xdut.xbit_7_1.q) v(xdut.xbit_7_1.qb) v(xdut.xbit_7_2.q) v(xdut.xbit_7_2.qb) v(xdut.xbit_7_3.q) v(xdut.xbit_7_3.qb) v(xdut.xbit_7_4.q) v(xdut.xbit_7_4.qb) v(xdut.xbit_7_5.q) v(xdut.xbit_7_5.qb) v(xdut.xbit_7_6.q) v(xdut.xbit_7_6.qb) v(xdut.xbit_7_7.q) v(xdut.xbit_7_7.qb) v(xdut.xbit_7_8.q) v(xdut.xbit_7_8.qb) v(xdut.xbit_7_9.q) v(xdut.xbit_7_9.qb) v(xdut.xbit_7_10.q) v(xdut.xbit_7_10.qb) v(xdut.xbit_7_11.q) v(xdut.xbit_7_11.qb) v(xdut.xbit_7_12.q) v(xdut.xbit_7_12.qb) v(xdut.xbit_7_13.q) v(xdut.xbit_7_13.qb) v(xdut.xbit_7_14.q) v(xdut.xbit_7_14.qb) v(xdut.xbit_7_15.q) v(xdut.xbit_7_15.qb) v(xdut.xbit_8_0.q) v(xdut.xbit_8_0.qb) v(xdut.xbit_8_1.q) v(xdut.xbit_8_1.qb) v(xdut.xbit_8_2.q) v(xdut.xbit_8_2.qb) v(xdut.xbit_8_3.q) v(xdut.xbit_8_3.qb) v(xdut.xbit_8_4.q) v(xdut.xbit_8_4.qb) v(xdut.xbit_8_5.q) v(xdut.xbit_8_5.qb) v(xdut.xbit_8_6.q) v(xdut.xbit_8_6.qb) v(xdut.xbit_8_7.q) v(xdut.xbit_8_7.qb) v(xdut.xbit_8_8.q) v(xdut.xbit_8_8.qb) v(xdut.xbit_8_9.q) v(xdut.xbit_8_9.qb) v(xdut.xbit_8_10.q) v(xdut.xbit_8_10.qb) v(xdut.xbit_8_11.q) v(xdut.xbit_8_11.qb) v(xdut.xbit_8_12.q) v(xdut.xbit_8_12.qb) v(xdut.xbit_8_13.q) v(xdut.xbit_8_13.qb) v(xdut.xbit_8_14.q) v(xdut.xbit_8_14.qb) v(xdut.xbit_8_15.q) v(xdut.xbit_8_15.qb) v(xdut.xbit_9_0.q) v(xdut.xbit_9_0.qb) v(xdut.xbit_9_1.q) v(xdut.xbit_9_1.qb) v(xdut.xbit_9_2.q) v(xdut.xbit_9_2.qb) v(xdut.xbit_9_3.q) v(xdut.xbit_9_3.qb) v(xdut.xbit_9_4.q) v(xdut.xbit_9_4.qb) v(xdut.xbit_9_5.q) v(xdut.xbit_9_5.qb) v(xdut.xbit_9_6.q) v(xdut.xbit_9_6.qb) v(xdut.xbit_9_7.q) v(xdut.xbit_9_7.qb) v(xdut.xbit_9_8.q) v(xdut.xbit_9_8.qb) v(xdut.xbit_9_9.q) v(xdut.xbit_9_9.qb) v(xdut.xbit_9_10.q) v(xdut.xbit_9_10.qb) v(xdut.xbit_9_11.q) v(xdut.xbit_9_11.qb) v(xdut.xbit_9_12.q) v(xdut.xbit_9_12.qb) v(xdut.xbit_9_13.q) v(xdut.xbit_9_13.qb) v(xdut.xbit_9_14.q) v(xdut.xbit_9_14.qb) v(xdut.xbit_9_15.q) v(xdut.xbit_9_15.qb) v(xdut.xbit_10_0.q) v(xdut.xbit_10_0.qb) v(xdut.xbit_10_1.q) v(xdut.xbit_10_1.qb) v(xdut.xbit_10_2.q) v(xdut.xbit_10_2.qb) v(xdut.xbit_10_3.q) v(xdut.xbit_10_3.qb) v(xdut.xbit_10_4.q) v(xdut.xbit_10_4.qb) v(xdut.xbit_10_5.q) v(xdut.xbit_10_5.qb) v(xdut.xbit_10_6.q) v(xdut.xbit_10_6.qb) v(xdut.xbit_10_7.q) v(xdut.xbit_10_7.qb) v(xdut.xbit_10_8.q) v(xdut.xbit_10_8.qb) v(xdut.xbit_10_9.q) v(xdut.xbit_10_9.qb) v(xdut.xbit_10_10.q) v(xdut.xbit_10_10.qb) v(xdut.xbit_10_11.q) v(xdut.xbit_10_11.qb) v(xdut.xbit_10_12.q) v(xdut.xbit_10_12.qb) v(xdut.xbit_10_13.q) v(xdut.xbit_10_13.qb) v(xdut.xbit_10_14.q) v(xdut.xbit_10_14.qb) v(xdut.xbit_10_15.q) v(xdut.xbit_10_15.qb) v(xdut.xbit_11_0.q) v(xdut.xbit_11_0.qb) v(xdut.xbit_11_1.q) v(xdut.xbit_11_1.qb) v(xdut.xbit_11_2.q) v(xdut.xbit_11_2.qb) v(xdut.xbit_11_3.q) v(xdut.xbit_11_3.qb) v(xdut.xbit_11_4.q) v(xdut.xbit_11_4.qb) v(xdut.xbit_11_5.q) v(xdut.xbit_11_5.qb) v(xdut.xbit_11_6.q) v(xdut.xbit_11_6.qb) v(xdut.xbit_11_7.q) v(xdut.xbit_11_7.qb) v(xdut.xbit_11_8.q) v(xdut.xbit_11_8.qb) v(xdut.xbit_11_9.q) v(xdut.xbit_11_9.qb) v(xdut.xbit_11_10.q) v(xdut.xbit_11_10.qb) v(xdut.xbit_11_11.q) v(xdut.xbit_11_11.qb) v(xdut.xbit_11_12.q) v(xdut.xbit_11_12.qb) v(xdut.xbit_11_13.q) v(xdut.xbit_11_13.qb) v(xdut.xbit_11_14.q) v(xdut.xbit_11_14.qb) v(xdut.xbit_11_15.q) v(xdut.xbit_11_15.qb) v(xdut.xbit_12_0.q) v(xdut.xbit_12_0.qb) v(xdut.xbit_12_1.q) v(xdut.xbit_12_1.qb) v(xdut.xbit_12_2.q) v(xdut.xbit_12_2.qb) v(xdut.xbit_12_3.q) v(xdut.xbit_12_3.qb) v(xdut.xbit_12_4.q) v(xdut.xbit_12_4.qb) v(xdut.xbit_12_5.q) v(xdut.xbit_12_5.qb) v(xdut.xbit_12_6.q) v(xdut.xbit_12_6.qb) v(xdut.xbit_12_7.q) v(xdut.xbit_12_7.qb) v(xdut.xbit_12_8.q) v(xdut.xbit_12_8.qb) v(xdut.xbit_12_9.q) v(xdut.xbit_12_9.qb) v(xdut.xbit_12_10.q) v(xdut.xbit_12_10.qb) v(xdut.xbit_12_11.q) v(xdut.xbit_12_11.qb) v(xdut.xbit_12_12.q) v(xdut.xbit_12_12.qb) v(xdut.xbit_12_13.q) v(xdut.xbit_12_13.qb) v(xdut.xbit_12_14.q) v(xdut.xbit_12_14.qb) v(xdut.xbit_12_15.q) v(xdut.xbit_12_15.qb) v(xdut.xbit_13_0.q) v(xdut.xbit_13_0.qb) v(xdut.xbit_13_1.q) v(xdut.xbit_13_1.qb) v(xdut.xbit_13_2.q) v(xdut.xbit_13_2.qb) v(xdut.xbit_13_3.q) v(xdut.xbit_13_3.qb) v(xdut.xbit_13_4.q) v(xdut.xbit_13_4.qb) v(xdut.xbit_13_5.q) v(xdut.xbit_13_5.qb) v(xdut.xbit_13_6.q) v(xdut.xbit_13_6.qb) v(xdut.xbit_13_7.q) v(xdut.xbit_13_7.qb) v(xdut.xbit_13_8.q) v(xdut.xbit_13_8.qb) v(xdut.xbit_13_9.q) v(xdut.xbit_13_9.qb) v(xdut.xbit_13_10.q) v(xdut.xbit_13_10.qb) v(xdut.xbit_13_11.q) v(xdut.xbit_13_11.qb) v(xdut.xbit_13_12.q) v(xdut.xbit_13_12.qb) v(xdut.xbit_13_13.q) v(xdut.xbit_13_13.qb) v(xdut.xbit_13_14.q) v(xdut.xbit_13_14.qb) v(xdut.xbit_13_15.q) v(xdut.xbit_13_15.qb) v(xdut.xbit_14_0.q) v(xdut.xbit_14_0.qb) v(xdut.xbit_14_1.q) v(xdut.xbit_14_1.qb) v(xdut.xbit_14_2.q) v(xdut.xbit_14_2.qb) v(xdut.xbit_14_3.q) v(xdut.xbit_14_3.qb) v(xdut.xbit_14_4.q) v(xdut.xbit_14_4.qb) v(xdut.xbit_14_5.q) v(xdut.xbit_14_5.qb) v(xdut.xbit_14_6.q) v(xdut.xbit_14_6.qb) v(xdut.xbit_14_7.q) v(xdut.xbit_14_7.qb) v(xdut.xbit_14_8.q) v(xdut.xbit_14_8.qb) v(xdut.xbit_14_9.q) v(xdut.xbit_14_9.qb) v(xdut.xbit_14_10.q) v(xdut.xbit_14_10.qb) v(xdut.xbit_14_11.q) v(xdut.xbit_14_11.qb) v(xdut.xbit_14_12.q) v(xdut.xbit_14_12.qb) v(xdut.xbit_14_13.q) v(xdut.xbit_14_13.qb) v(xdut.xbit_14_14.q) v(xdut.xbit_14_14.qb) v(xdut.xbit_14_15.q) v(xdut.xbit_14_15.qb) v(xdut.xbit_15_0.q) v(xdut.xbit_15_0.qb) v(xdut.xbit_15_1.q) v(xdut.xbit_15_1.qb) v(xdut.xbit_15_2.q) v(xdut.xbit_15_2.qb) v(xdut.xbit_15_3.q) v(xdut.xbit_15_3.qb) v(xdut.xbit_15_4.q) v(xdut.xbit_15_4.qb) v(xdut.xbit_15_5.q) v(xdut.xbit_15_5.qb) v(xdut.xbit_15_6.q) v(xdut.xbit_15_6.qb) v(xdut.xbit_15_7.q) v(xdut.xbit_15_7.qb) v(xdut.xbit_15_8.q) v(xdut.xbit_15_8.qb) v(xdut.xbit_15_9.q) v(xdut.xbit_15_9.qb) v(xdut.xbit_15_10.q) v(xdut.xbit_15_10.qb) v(xdut.xbit_15_11.q) v(xdut.xbit_15_11.qb) v(xdut.xbit_15_12.q) v(xdut.xbit_15_12.qb) v(xdut.xbit_15_13.q) v(xdut.xbit_15_13.qb) v(xdut.xbit_15_14.q) v(xdut.xbit_15_14.qb) v(xdut.xbit_15_15.q) v(xdut.xbit_15_15.qb)
.endc
.end
