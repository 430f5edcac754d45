* cam_array search bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)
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
vwl0 wl0 0 pwl(0 0 57n 0 58n {vdd} 67n {vdd} 68n 0 727n 0 728n {vdd} 737n {vdd} 738n 0 1397n 0
+ 1398n {vdd} 1407n {vdd} 1408n 0)
vwl1 wl1 0 pwl(0 0 77n 0 78n {vdd} 87n {vdd} 88n 0 747n 0 748n {vdd} 757n {vdd} 758n 0 1417n 0
+ 1418n {vdd} 1427n {vdd} 1428n 0)
vwl2 wl2 0 pwl(0 0 97n 0 98n {vdd} 107n {vdd} 108n 0 767n 0 768n {vdd} 777n {vdd} 778n 0 1437n 0
+ 1438n {vdd} 1447n {vdd} 1448n 0)
vwl3 wl3 0 pwl(0 0 117n 0 118n {vdd} 127n {vdd} 128n 0 787n 0 788n {vdd} 797n {vdd} 798n 0
+ 1457n 0 1458n {vdd} 1467n {vdd} 1468n 0)
vwl4 wl4 0 pwl(0 0 137n 0 138n {vdd} 147n {vdd} 148n 0 807n 0 808n {vdd} 817n {vdd} 818n 0
+ 1477n 0 1478n {vdd} 1487n {vdd} 1488n 0)
vwl5 wl5 0 pwl(0 0 157n 0 158n {vdd} 167n {vdd} 168n 0 827n 0 828n {vdd} 837n {vdd} 838n 0
+ 1497n 0 1498n {vdd} 1507n {vdd} 1508n 0)
vwl6 wl6 0 pwl(0 0 177n 0 178n {vdd} 187n {vdd} 188n 0 847n 0 848n {vdd} 857n {vdd} 858n 0
+ 1517n 0 1518n {vdd} 1527n {vdd} 1528n 0)
vwl7 wl7 0 pwl(0 0 197n 0 198n {vdd} 207n {vdd} 208n 0 867n 0 868n {vdd} 877n {vdd} 878n 0
+ 1537n 0 1538n {vdd} 1547n {vdd} 1548n 0)
vwl8 wl8 0 pwl(0 0 217n 0 218n {vdd} 227n {vdd} 228n 0 887n 0 888n {vdd} 897n {vdd} 898n 0
+ 1557n 0 1558n {vdd} 1567n {vdd} 1568n 0)
vwl9 wl9 0 pwl(0 0 237n 0 238n {vdd} 247n {vdd} 248n 0 907n 0 908n {vdd} 917n {vdd} 918n 0
+ 1577n 0 1578n {vdd} 1587n {vdd} 1588n 0)
vwl10 wl10 0 pwl(0 0 257n 0 258n {vdd} 267n {vdd} 268n 0 927n 0 928n {vdd} 937n {vdd} 938n 0
+ 1597n 0 1598n {vdd} 1607n {vdd} 1608n 0)
vwl11 wl11 0 pwl(0 0 277n 0 278n {vdd} 287n {vdd} 288n 0 947n 0 948n {vdd} 957n {vdd} 958n 0
+ 1617n 0 1618n {vdd} 1627n {vdd} 1628n 0)
vwl12 wl12 0 pwl(0 0 297n 0 298n {vdd} 307n {vdd} 308n 0 967n 0 968n {vdd} 977n {vdd} 978n 0
+ 1637n 0 1638n {vdd} 1647n {vdd} 1648n 0)
vwl13 wl13 0 pwl(0 0 317n 0 318n {vdd} 327n {vdd} 328n 0 987n 0 988n {vdd} 997n {vdd} 998n 0
+ 1657n 0 1658n {vdd} 1667n {vdd} 1668n 0)
vwl14 wl14 0 pwl(0 0 337n 0 338n {vdd} 347n {vdd} 348n 0 1007n 0 1008n {vdd} 1017n {vdd} 1018n 0
+ 1677n 0 1678n {vdd} 1687n {vdd} 1688n 0)
vwl15 wl15 0 pwl(0 0 357n 0 358n {vdd} 367n {vdd} 368n 0 1027n 0 1028n {vdd} 1037n {vdd} 1038n 0
+ 1697n 0 1698n {vdd} 1707n {vdd} 1708n 0)
vwd0 wd0 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd}
+ 1411n 0)
vwd1 wd1 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0
+ 1450n 0 1451n {vdd} 1470n {vdd} 1471n 0 1490n 0 1491n {vdd} 1510n {vdd} 1511n 0 1530n 0
+ 1531n {vdd} 1550n {vdd} 1551n 0 1570n 0 1571n {vdd} 1590n {vdd} 1591n 0 1610n 0 1611n {vdd}
+ 1630n {vdd} 1631n 0 1650n 0 1651n {vdd} 1670n {vdd} 1671n 0 1690n 0 1691n {vdd} 1710n {vdd}
+ 1711n 0)
vwd2 wd2 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0
+ 1430n 0 1431n {vdd} 1470n {vdd} 1471n 0 1510n 0 1511n {vdd} 1550n {vdd} 1551n 0 1590n 0
+ 1591n {vdd} 1630n {vdd} 1631n 0 1670n 0 1671n {vdd} 1710n {vdd} 1711n 0)
vwd3 wd3 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1450n {vdd} 1451n 0
+ 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd} 1610n {vdd} 1611n 0 1650n 0
+ 1651n {vdd} 1690n {vdd} 1691n 0)
vwd4 wd4 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0
+ 1470n 0 1471n {vdd} 1550n {vdd} 1551n 0 1630n 0 1631n {vdd} 1710n {vdd} 1711n 0)
vwd5 wd5 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0
+ 1450n 0 1451n {vdd} 1490n {vdd} 1491n 0 1510n 0 1511n {vdd} 1530n {vdd} 1531n 0 1570n 0
+ 1571n {vdd} 1590n {vdd} 1591n 0 1610n 0 1611n {vdd} 1650n {vdd} 1651n 0 1670n 0 1671n {vdd}
+ 1690n {vdd} 1691n 0)
vwd6 wd6 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0
+ 1430n 0 1431n {vdd} 1510n {vdd} 1511n 0 1590n 0 1591n {vdd} 1670n {vdd} 1671n 0)
vwd7 wd7 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1450n {vdd} 1451n 0
+ 1470n 0 1471n {vdd} 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1550n {vdd} 1551n 0 1570n 0
+ 1571n {vdd} 1610n {vdd} 1611n 0 1630n 0 1631n {vdd} 1650n {vdd} 1651n 0 1690n 0 1691n {vdd}
+ 1710n {vdd} 1711n 0)
vwd8 wd8 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0
+ 1550n 0 1551n {vdd} 1710n {vdd} 1711n 0)
vwd9 wd9 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0
+ 1450n 0 1451n {vdd} 1470n {vdd} 1471n 0 1490n 0 1491n {vdd} 1510n {vdd} 1511n 0 1530n 0
+ 1531n {vdd} 1570n {vdd} 1571n 0 1590n 0 1591n {vdd} 1610n {vdd} 1611n 0 1630n 0 1631n {vdd}
+ 1650n {vdd} 1651n 0 1670n 0 1671n {vdd} 1690n {vdd} 1691n 0)
vwd10 wd10 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd}
+ 1411n 0 1430n 0 1431n {vdd} 1470n {vdd} 1471n 0 1510n 0 1511n {vdd} 1590n {vdd} 1591n 0
+ 1630n 0 1631n {vdd} 1670n {vdd} 1671n 0)
vwd11 wd11 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1450n {vdd}
+ 1451n 0 1490n 0 1491n {vdd} 1530n {vdd} 1531n 0 1550n 0 1551n {vdd} 1570n {vdd} 1571n 0
+ 1610n 0 1611n {vdd} 1650n {vdd} 1651n 0 1690n 0 1691n {vdd} 1710n {vdd} 1711n 0)
vwd12 wd12 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd}
+ 1411n 0 1470n 0 1471n {vdd} 1630n {vdd} 1631n 0)
vwd13 wd13 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1430n {vdd}
+ 1431n 0 1450n 0 1451n {vdd} 1490n {vdd} 1491n 0 1510n 0 1511n {vdd} 1530n {vdd} 1531n 0
+ 1550n 0 1551n {vdd} 1570n {vdd} 1571n 0 1590n 0 1591n {vdd} 1610n {vdd} 1611n 0 1650n 0
+ 1651n {vdd} 1670n {vdd} 1671n 0 1690n 0 1691n {vdd} 1710n {vdd} 1711n 0)
vwd14 wd14 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1410n {vdd}
+ 1411n 0 1430n 0 1431n {vdd} 1510n {vdd} 1511n 0 1550n 0 1551n {vdd} 1590n {vdd} 1591n 0
+ 1670n 0 1671n {vdd} 1710n {vdd} 1711n 0)
vwd15 wd15 0 pwl(0 0 720n 0 721n {vdd} 1040n {vdd} 1041n 0 1410n 0 1411n {vdd} 1450n {vdd}
+ 1451n 0 1470n 0 1471n {vdd} 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1570n {vdd} 1571n 0
+ 1610n 0 1611n {vdd} 1630n {vdd} 1631n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0)
vwe we 0 pwl(0 0 56n 0 57n {vdd} 68n {vdd} 69n 0 76n 0 77n {vdd} 88n {vdd} 89n 0 96n 0 97n {vdd}
+ 108n {vdd} 109n 0 116n 0 117n {vdd} 128n {vdd} 129n 0 136n 0 137n {vdd} 148n {vdd} 149n 0
+ 156n 0 157n {vdd} 168n {vdd} 169n 0 176n 0 177n {vdd} 188n {vdd} 189n 0 196n 0 197n {vdd}
+ 208n {vdd} 209n 0 216n 0 217n {vdd} 228n {vdd} 229n 0 236n 0 237n {vdd} 248n {vdd} 249n 0
+ 256n 0 257n {vdd} 268n {vdd} 269n 0 276n 0 277n {vdd} 288n {vdd} 289n 0 296n 0 297n {vdd}
+ 308n {vdd} 309n 0 316n 0 317n {vdd} 328n {vdd} 329n 0 336n 0 337n {vdd} 348n {vdd} 349n 0
+ 356n 0 357n {vdd} 368n {vdd} 369n 0 726n 0 727n {vdd} 738n {vdd} 739n 0 746n 0 747n {vdd}
+ 758n {vdd} 759n 0 766n 0 767n {vdd} 778n {vdd} 779n 0 786n 0 787n {vdd} 798n {vdd} 799n 0
+ 806n 0 807n {vdd} 818n {vdd} 819n 0 826n 0 827n {vdd} 838n {vdd} 839n 0 846n 0 847n {vdd}
+ 858n {vdd} 859n 0 866n 0 867n {vdd} 878n {vdd} 879n 0 886n 0 887n {vdd} 898n {vdd} 899n 0
+ 906n 0 907n {vdd} 918n {vdd} 919n 0 926n 0 927n {vdd} 938n {vdd} 939n 0 946n 0 947n {vdd}
+ 958n {vdd} 959n 0 966n 0 967n {vdd} 978n {vdd} 979n 0 986n 0 987n {vdd} 998n {vdd} 999n 0
+ 1006n 0 1007n {vdd} 1018n {vdd} 1019n 0 1026n 0 1027n {vdd} 1038n {vdd} 1039n 0 1396n 0
+ 1397n {vdd} 1408n {vdd} 1409n 0 1416n 0 1417n {vdd} 1428n {vdd} 1429n 0 1436n 0 1437n {vdd}
+ 1448n {vdd} 1449n 0 1456n 0 1457n {vdd} 1468n {vdd} 1469n 0 1476n 0 1477n {vdd} 1488n {vdd}
+ 1489n 0 1496n 0 1497n {vdd} 1508n {vdd} 1509n 0 1516n 0 1517n {vdd} 1528n {vdd} 1529n 0
+ 1536n 0 1537n {vdd} 1548n {vdd} 1549n 0 1556n 0 1557n {vdd} 1568n {vdd} 1569n 0 1576n 0
+ 1577n {vdd} 1588n {vdd} 1589n 0 1596n 0 1597n {vdd} 1608n {vdd} 1609n 0 1616n 0 1617n {vdd}
+ 1628n {vdd} 1629n 0 1636n 0 1637n {vdd} 1648n {vdd} 1649n 0 1656n 0 1657n {vdd} 1668n {vdd}
+ 1669n 0 1676n 0 1677n {vdd} 1688n {vdd} 1689n 0 1696n 0 1697n {vdd} 1708n {vdd} 1709n 0)
vpch_n pch_n 0 pwl(0 0 55n 0 56n {vdd} 70n {vdd} 71n 0 75n 0 76n {vdd} 90n {vdd} 91n 0 95n 0
+ 96n {vdd} 110n {vdd} 111n 0 115n 0 116n {vdd} 130n {vdd} 131n 0 135n 0 136n {vdd} 150n {vdd}
+ 151n 0 155n 0 156n {vdd} 170n {vdd} 171n 0 175n 0 176n {vdd} 190n {vdd} 191n 0 195n 0
+ 196n {vdd} 210n {vdd} 211n 0 215n 0 216n {vdd} 230n {vdd} 231n 0 235n 0 236n {vdd} 250n {vdd}
+ 251n 0 255n 0 256n {vdd} 270n {vdd} 271n 0 275n 0 276n {vdd} 290n {vdd} 291n 0 295n 0
+ 296n {vdd} 310n {vdd} 311n 0 315n 0 316n {vdd} 330n {vdd} 331n 0 335n 0 336n {vdd} 350n {vdd}
+ 351n 0 355n 0 356n {vdd} 370n {vdd} 371n 0 725n 0 726n {vdd} 740n {vdd} 741n 0 745n 0
+ 746n {vdd} 760n {vdd} 761n 0 765n 0 766n {vdd} 780n {vdd} 781n 0 785n 0 786n {vdd} 800n {vdd}
+ 801n 0 805n 0 806n {vdd} 820n {vdd} 821n 0 825n 0 826n {vdd} 840n {vdd} 841n 0 845n 0
+ 846n {vdd} 860n {vdd} 861n 0 865n 0 866n {vdd} 880n {vdd} 881n 0 885n 0 886n {vdd} 900n {vdd}
+ 901n 0 905n 0 906n {vdd} 920n {vdd} 921n 0 925n 0 926n {vdd} 940n {vdd} 941n 0 945n 0
+ 946n {vdd} 960n {vdd} 961n 0 965n 0 966n {vdd} 980n {vdd} 981n 0 985n 0 986n {vdd} 1000n {vdd}
+ 1001n 0 1005n 0 1006n {vdd} 1020n {vdd} 1021n 0 1025n 0 1026n {vdd} 1040n {vdd} 1041n 0
+ 1395n 0 1396n {vdd} 1410n {vdd} 1411n 0 1415n 0 1416n {vdd} 1430n {vdd} 1431n 0 1435n 0
+ 1436n {vdd} 1450n {vdd} 1451n 0 1455n 0 1456n {vdd} 1470n {vdd} 1471n 0 1475n 0 1476n {vdd}
+ 1490n {vdd} 1491n 0 1495n 0 1496n {vdd} 1510n {vdd} 1511n 0 1515n 0 1516n {vdd} 1530n {vdd}
+ 1531n 0 1535n 0 1536n {vdd} 1550n {vdd} 1551n 0 1555n 0 1556n {vdd} 1570n {vdd} 1571n 0
+ 1575n 0 1576n {vdd} 1590n {vdd} 1591n 0 1595n 0 1596n {vdd} 1610n {vdd} 1611n 0 1615n 0
+ 1616n {vdd} 1630n {vdd} 1631n 0 1635n 0 1636n {vdd} 1650n {vdd} 1651n 0 1655n 0 1656n {vdd}
+ 1670n {vdd} 1671n 0 1675n 0 1676n {vdd} 1690n {vdd} 1691n 0 1695n 0 1696n {vdd} 1710n {vdd}
+ 1711n 0)
vsd0 sd0 0 pwl(0 0 400n 0 401n {vdd} 420n {vdd} 421n 0 1040n 0 1041n {vdd} 1070n {vdd} 1071n 0
+ 1090n 0 1091n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 2030n 0
+ 2031n {vdd} 2060n {vdd} 2061n 0 2120n 0 2121n {vdd} 2150n {vdd} 2151n 0 2180n 0 2181n {vdd}
+ 2210n {vdd} 2211n 0 2240n 0 2241n {vdd} 2270n {vdd} 2271n 0 2300n 0 2301n {vdd} 2330n {vdd}
+ 2331n 0)
vsd1 sd1 0 pwl(0 0 420n 0 421n {vdd} 440n {vdd} 441n 0 1040n 0 1041n {vdd} 1090n {vdd} 1091n 0
+ 1110n 0 1111n {vdd} 1390n {vdd} 1391n 0 1730n 0 1731n {vdd} 1750n {vdd} 1751n 0 1770n 0
+ 1771n {vdd} 1790n {vdd} 1791n 0 1810n 0 1811n {vdd} 1830n {vdd} 1831n 0 1850n 0 1851n {vdd}
+ 1870n {vdd} 1871n 0 1890n 0 1891n {vdd} 1910n {vdd} 1911n 0 1930n 0 1931n {vdd} 1950n {vdd}
+ 1951n 0 1970n 0 1971n {vdd} 1990n {vdd} 1991n 0 2010n 0 2011n {vdd} 2030n {vdd} 2031n 0
+ 2090n 0 2091n {vdd} 2150n {vdd} 2151n 0 2210n 0 2211n {vdd} 2270n {vdd} 2271n 0 2300n 0
+ 2301n {vdd} 2330n {vdd} 2331n 0)
vsd2 sd2 0 pwl(0 0 440n 0 441n {vdd} 460n {vdd} 461n 0 1040n 0 1041n {vdd} 1110n {vdd} 1111n 0
+ 1130n 0 1131n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 1750n 0
+ 1751n {vdd} 1790n {vdd} 1791n 0 1830n 0 1831n {vdd} 1870n {vdd} 1871n 0 1910n 0 1911n {vdd}
+ 1950n {vdd} 1951n 0 1990n 0 1991n {vdd} 2090n {vdd} 2091n 0 2150n 0 2151n {vdd} 2270n {vdd}
+ 2271n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd3 sd3 0 pwl(0 0 460n 0 461n {vdd} 480n {vdd} 481n 0 1040n 0 1041n {vdd} 1130n {vdd} 1131n 0
+ 1150n 0 1151n {vdd} 1390n {vdd} 1391n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0 1810n 0
+ 1811n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1930n {vdd} 1931n 0 1970n 0 1971n {vdd}
+ 2010n {vdd} 2011n 0 2090n 0 2091n {vdd} 2210n {vdd} 2211n 0 2300n 0 2301n {vdd} 2330n {vdd}
+ 2331n 0)
vsd4 sd4 0 pwl(0 0 480n 0 481n {vdd} 500n {vdd} 501n 0 1040n 0 1041n {vdd} 1150n {vdd} 1151n 0
+ 1170n 0 1171n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 1790n 0
+ 1791n {vdd} 1870n {vdd} 1871n 0 1950n 0 1951n {vdd} 2150n {vdd} 2151n 0 2210n 0 2211n {vdd}
+ 2270n {vdd} 2271n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd5 sd5 0 pwl(0 0 500n 0 501n {vdd} 520n {vdd} 521n 0 1040n 0 1041n {vdd} 1170n {vdd} 1171n 0
+ 1190n 0 1191n {vdd} 1390n {vdd} 1391n 0 1730n 0 1731n {vdd} 1750n {vdd} 1751n 0 1770n 0
+ 1771n {vdd} 1810n {vdd} 1811n 0 1830n 0 1831n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd}
+ 1910n {vdd} 1911n 0 1930n 0 1931n {vdd} 1970n {vdd} 1971n 0 1990n 0 1991n {vdd} 2010n {vdd}
+ 2011n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd6 sd6 0 pwl(0 0 520n 0 521n {vdd} 540n {vdd} 541n 0 1040n 0 1041n {vdd} 1190n {vdd} 1191n 0
+ 1210n 0 1211n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 1750n 0
+ 1751n {vdd} 1830n {vdd} 1831n 0 1910n 0 1911n {vdd} 1990n {vdd} 1991n 0 2030n 0 2031n {vdd}
+ 2210n {vdd} 2211n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd7 sd7 0 pwl(0 0 540n 0 541n {vdd} 560n {vdd} 561n 0 1040n 0 1041n {vdd} 1210n {vdd} 1211n 0
+ 1230n 0 1231n {vdd} 1390n {vdd} 1391n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0 1790n 0
+ 1791n {vdd} 1810n {vdd} 1811n 0 1850n 0 1851n {vdd} 1870n {vdd} 1871n 0 1890n 0 1891n {vdd}
+ 1930n {vdd} 1931n 0 1950n 0 1951n {vdd} 1970n {vdd} 1971n 0 2010n 0 2011n {vdd} 2030n {vdd}
+ 2031n 0 2150n 0 2151n {vdd} 2270n {vdd} 2271n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd8 sd8 0 pwl(0 0 560n 0 561n {vdd} 580n {vdd} 581n 0 1040n 0 1041n {vdd} 1230n {vdd} 1231n 0
+ 1250n 0 1251n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 1870n 0
+ 1871n {vdd} 2090n {vdd} 2091n 0 2150n 0 2151n {vdd} 2270n {vdd} 2271n 0 2300n 0 2301n {vdd}
+ 2330n {vdd} 2331n 0)
vsd9 sd9 0 pwl(0 0 580n 0 581n {vdd} 600n {vdd} 601n 0 1040n 0 1041n {vdd} 1250n {vdd} 1251n 0
+ 1270n 0 1271n {vdd} 1390n {vdd} 1391n 0 1730n 0 1731n {vdd} 1750n {vdd} 1751n 0 1770n 0
+ 1771n {vdd} 1790n {vdd} 1791n 0 1810n 0 1811n {vdd} 1830n {vdd} 1831n 0 1850n 0 1851n {vdd}
+ 1890n {vdd} 1891n 0 1910n 0 1911n {vdd} 1930n {vdd} 1931n 0 1950n 0 1951n {vdd} 1970n {vdd}
+ 1971n 0 1990n 0 1991n {vdd} 2010n {vdd} 2011n 0 2090n 0 2091n {vdd} 2210n {vdd} 2211n 0
+ 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd10 sd10 0 pwl(0 0 600n 0 601n {vdd} 620n {vdd} 621n 0 1040n 0 1041n {vdd} 1270n {vdd} 1271n 0
+ 1290n 0 1291n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 1750n 0
+ 1751n {vdd} 1790n {vdd} 1791n 0 1830n 0 1831n {vdd} 1910n {vdd} 1911n 0 1950n 0 1951n {vdd}
+ 1990n {vdd} 1991n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2300n 0 2301n {vdd} 2330n {vdd}
+ 2331n 0)
vsd11 sd11 0 pwl(0 0 620n 0 621n {vdd} 640n {vdd} 641n 0 1040n 0 1041n {vdd} 1290n {vdd} 1291n 0
+ 1310n 0 1311n {vdd} 1390n {vdd} 1391n 0 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0 1810n 0
+ 1811n {vdd} 1850n {vdd} 1851n 0 1870n 0 1871n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd}
+ 1970n {vdd} 1971n 0 2010n 0 2011n {vdd} 2030n {vdd} 2031n 0 2090n 0 2091n {vdd} 2150n {vdd}
+ 2151n 0 2210n 0 2211n {vdd} 2270n {vdd} 2271n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd12 sd12 0 pwl(0 0 640n 0 641n {vdd} 660n {vdd} 661n 0 1040n 0 1041n {vdd} 1310n {vdd} 1311n 0
+ 1330n 0 1331n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 1790n 0
+ 1791n {vdd} 1950n {vdd} 1951n 0 2030n 0 2031n {vdd} 2210n {vdd} 2211n 0 2300n 0 2301n {vdd}
+ 2330n {vdd} 2331n 0)
vsd13 sd13 0 pwl(0 0 660n 0 661n {vdd} 680n {vdd} 681n 0 1040n 0 1041n {vdd} 1330n {vdd} 1331n 0
+ 1350n 0 1351n {vdd} 1390n {vdd} 1391n 0 1730n 0 1731n {vdd} 1750n {vdd} 1751n 0 1770n 0
+ 1771n {vdd} 1810n {vdd} 1811n 0 1830n 0 1831n {vdd} 1850n {vdd} 1851n 0 1870n 0 1871n {vdd}
+ 1890n {vdd} 1891n 0 1910n 0 1911n {vdd} 1930n {vdd} 1931n 0 1970n 0 1971n {vdd} 1990n {vdd}
+ 1991n 0 2010n 0 2011n {vdd} 2030n {vdd} 2031n 0 2150n 0 2151n {vdd} 2270n {vdd} 2271n 0
+ 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vsd14 sd14 0 pwl(0 0 680n 0 681n {vdd} 700n {vdd} 701n 0 1040n 0 1041n {vdd} 1350n {vdd} 1351n 0
+ 1370n 0 1371n {vdd} 1390n {vdd} 1391n 0 1710n 0 1711n {vdd} 1730n {vdd} 1731n 0 1750n 0
+ 1751n {vdd} 1830n {vdd} 1831n 0 1870n 0 1871n {vdd} 1910n {vdd} 1911n 0 1990n 0 1991n {vdd}
+ 2150n {vdd} 2151n 0 2210n 0 2211n {vdd} 2270n {vdd} 2271n 0 2300n 0 2301n {vdd} 2330n {vdd}
+ 2331n 0)
vsd15 sd15 0 pwl(0 0 700n 0 701n {vdd} 720n {vdd} 721n 0 1040n 0 1041n {vdd} 1370n {vdd} 1371n 0
+ 1730n 0 1731n {vdd} 1770n {vdd} 1771n 0 1790n 0 1791n {vdd} 1810n {vdd} 1811n 0 1850n 0
+ 1851n {vdd} 1890n {vdd} 1891n 0 1930n 0 1931n {vdd} 1950n {vdd} 1951n 0 1970n 0 1971n {vdd}
+ 2010n {vdd} 2011n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0)
vse se 0 pwl(0 0 376n 0 377n {vdd} 390n {vdd} 391n 0 406n 0 407n {vdd} 420n {vdd} 421n 0 426n 0
+ 427n {vdd} 440n {vdd} 441n 0 446n 0 447n {vdd} 460n {vdd} 461n 0 466n 0 467n {vdd} 480n {vdd}
+ 481n 0 486n 0 487n {vdd} 500n {vdd} 501n 0 506n 0 507n {vdd} 520n {vdd} 521n 0 526n 0
+ 527n {vdd} 540n {vdd} 541n 0 546n 0 547n {vdd} 560n {vdd} 561n 0 566n 0 567n {vdd} 580n {vdd}
+ 581n 0 586n 0 587n {vdd} 600n {vdd} 601n 0 606n 0 607n {vdd} 620n {vdd} 621n 0 626n 0
+ 627n {vdd} 640n {vdd} 641n 0 646n 0 647n {vdd} 660n {vdd} 661n 0 666n 0 667n {vdd} 680n {vdd}
+ 681n 0 686n 0 687n {vdd} 700n {vdd} 701n 0 706n 0 707n {vdd} 720n {vdd} 721n 0 1046n 0
+ 1047n {vdd} 1060n {vdd} 1061n 0 1076n 0 1077n {vdd} 1090n {vdd} 1091n 0 1096n 0 1097n {vdd}
+ 1110n {vdd} 1111n 0 1116n 0 1117n {vdd} 1130n {vdd} 1131n 0 1136n 0 1137n {vdd} 1150n {vdd}
+ 1151n 0 1156n 0 1157n {vdd} 1170n {vdd} 1171n 0 1176n 0 1177n {vdd} 1190n {vdd} 1191n 0
+ 1196n 0 1197n {vdd} 1210n {vdd} 1211n 0 1216n 0 1217n {vdd} 1230n {vdd} 1231n 0 1236n 0
+ 1237n {vdd} 1250n {vdd} 1251n 0 1256n 0 1257n {vdd} 1270n {vdd} 1271n 0 1276n 0 1277n {vdd}
+ 1290n {vdd} 1291n 0 1296n 0 1297n {vdd} 1310n {vdd} 1311n 0 1316n 0 1317n {vdd} 1330n {vdd}
+ 1331n 0 1336n 0 1337n {vdd} 1350n {vdd} 1351n 0 1356n 0 1357n {vdd} 1370n {vdd} 1371n 0
+ 1376n 0 1377n {vdd} 1390n {vdd} 1391n 0 1716n 0 1717n {vdd} 1730n {vdd} 1731n 0 1736n 0
+ 1737n {vdd} 1750n {vdd} 1751n 0 1756n 0 1757n {vdd} 1770n {vdd} 1771n 0 1776n 0 1777n {vdd}
+ 1790n {vdd} 1791n 0 1796n 0 1797n {vdd} 1810n {vdd} 1811n 0 1816n 0 1817n {vdd} 1830n {vdd}
+ 1831n 0 1836n 0 1837n {vdd} 1850n {vdd} 1851n 0 1856n 0 1857n {vdd} 1870n {vdd} 1871n 0
+ 1876n 0 1877n {vdd} 1890n {vdd} 1891n 0 1896n 0 1897n {vdd} 1910n {vdd} 1911n 0 1916n 0
+ 1917n {vdd} 1930n {vdd} 1931n 0 1936n 0 1937n {vdd} 1950n {vdd} 1951n 0 1956n 0 1957n {vdd}
+ 1970n {vdd} 1971n 0 1976n 0 1977n {vdd} 1990n {vdd} 1991n 0 1996n 0 1997n {vdd} 2010n {vdd}
+ 2011n 0 2016n 0 2017n {vdd} 2030n {vdd} 2031n 0 2036n 0 2037n {vdd} 2050n {vdd} 2051n 0
+ 2066n 0 2067n {vdd} 2080n {vdd} 2081n 0 2096n 0 2097n {vdd} 2110n {vdd} 2111n 0 2126n 0
+ 2127n {vdd} 2140n {vdd} 2141n 0 2156n 0 2157n {vdd} 2170n {vdd} 2171n 0 2186n 0 2187n {vdd}
+ 2200n {vdd} 2201n 0 2216n 0 2217n {vdd} 2230n {vdd} 2231n 0 2246n 0 2247n {vdd} 2260n {vdd}
+ 2261n 0 2276n 0 2277n {vdd} 2290n {vdd} 2291n 0 2306n 0 2307n {vdd} 2320n {vdd} 2321n 0
+ 2336n 0 2337n {vdd} 2350n {vdd} 2351n 0)
vpre_n pre_n 0 pwl(0 0 376n 0 377n {vdd} 390n {vdd} 391n 0 406n 0 407n {vdd} 420n {vdd} 421n 0
+ 426n 0 427n {vdd} 440n {vdd} 441n 0 446n 0 447n {vdd} 460n {vdd} 461n 0 466n 0 467n {vdd}
+ 480n {vdd} 481n 0 486n 0 487n {vdd} 500n {vdd} 501n 0 506n 0 507n {vdd} 520n {vdd} 521n 0
+ 526n 0 527n {vdd} 540n {vdd} 541n 0 546n 0 547n {vdd} 560n {vdd} 561n 0 566n 0 567n {vdd}
+ 580n {vdd} 581n 0 586n 0 587n {vdd} 600n {vdd} 601n 0 606n 0 607n {vdd} 620n {vdd} 621n 0
+ 626n 0 627n {vdd} 640n {vdd} 641n 0 646n 0 647n {vdd} 660n {vdd} 661n 0 666n 0 667n {vdd}
+ 680n {vdd} 681n 0 686n 0 687n {vdd} 700n {vdd} 701n 0 706n 0 707n {vdd} 720n {vdd} 721n 0
+ 1046n 0 1047n {vdd} 1060n {vdd} 1061n 0 1076n 0 1077n {vdd} 1090n {vdd} 1091n 0 1096n 0
+ 1097n {vdd} 1110n {vdd} 1111n 0 1116n 0 1117n {vdd} 1130n {vdd} 1131n 0 1136n 0 1137n {vdd}
+ 1150n {vdd} 1151n 0 1156n 0 1157n {vdd} 1170n {vdd} 1171n 0 1176n 0 1177n {vdd} 1190n {vdd}
+ 1191n 0 1196n 0 1197n {vdd} 1210n {vdd} 1211n 0 1216n 0 1217n {vdd} 1230n {vdd} 1231n 0
+ 1236n 0 1237n {vdd} 1250n {vdd} 1251n 0 1256n 0 1257n {vdd} 1270n {vdd} 1271n 0 1276n 0
+ 1277n {vdd} 1290n {vdd} 1291n 0 1296n 0 1297n {vdd} 1310n {vdd} 1311n 0 1316n 0 1317n {vdd}
+ 1330n {vdd} 1331n 0 1336n 0 1337n {vdd} 1350n {vdd} 1351n 0 1356n 0 1357n {vdd} 1370n {vdd}
+ 1371n 0 1376n 0 1377n {vdd} 1390n {vdd} 1391n 0 1716n 0 1717n {vdd} 1730n {vdd} 1731n 0
+ 1736n 0 1737n {vdd} 1750n {vdd} 1751n 0 1756n 0 1757n {vdd} 1770n {vdd} 1771n 0 1776n 0
+ 1777n {vdd} 1790n {vdd} 1791n 0 1796n 0 1797n {vdd} 1810n {vdd} 1811n 0 1816n 0 1817n {vdd}
+ 1830n {vdd} 1831n 0 1836n 0 1837n {vdd} 1850n {vdd} 1851n 0 1856n 0 1857n {vdd} 1870n {vdd}
+ 1871n 0 1876n 0 1877n {vdd} 1890n {vdd} 1891n 0 1896n 0 1897n {vdd} 1910n {vdd} 1911n 0
+ 1916n 0 1917n {vdd} 1930n {vdd} 1931n 0 1936n 0 1937n {vdd} 1950n {vdd} 1951n 0 1956n 0
+ 1957n {vdd} 1970n {vdd} 1971n 0 1976n 0 1977n {vdd} 1990n {vdd} 1991n 0 1996n 0 1997n {vdd}
+ 2010n {vdd} 2011n 0 2016n 0 2017n {vdd} 2030n {vdd} 2031n 0 2036n 0 2037n {vdd} 2050n {vdd}
+ 2051n 0 2066n 0 2067n {vdd} 2080n {vdd} 2081n 0 2096n 0 2097n {vdd} 2110n {vdd} 2111n 0
+ 2126n 0 2127n {vdd} 2140n {vdd} 2141n 0 2156n 0 2157n {vdd} 2170n {vdd} 2171n 0 2186n 0
+ 2187n {vdd} 2200n {vdd} 2201n 0 2216n 0 2217n {vdd} 2230n {vdd} 2231n 0 2246n 0 2247n {vdd}
+ 2260n {vdd} 2261n 0 2276n 0 2277n {vdd} 2290n {vdd} 2291n 0 2306n 0 2307n {vdd} 2320n {vdd}
+ 2321n 0 2336n 0 2337n {vdd} 2350n {vdd} 2351n 0)
vlat lat 0 pwl(0 0 382n 0 383n {vdd} 388n {vdd} 389n 0 412n 0 413n {vdd} 418n {vdd} 419n 0
+ 432n 0 433n {vdd} 438n {vdd} 439n 0 452n 0 453n {vdd} 458n {vdd} 459n 0 472n 0 473n {vdd}
+ 478n {vdd} 479n 0 492n 0 493n {vdd} 498n {vdd} 499n 0 512n 0 513n {vdd} 518n {vdd} 519n 0
+ 532n 0 533n {vdd} 538n {vdd} 539n 0 552n 0 553n {vdd} 558n {vdd} 559n 0 572n 0 573n {vdd}
+ 578n {vdd} 579n 0 592n 0 593n {vdd} 598n {vdd} 599n 0 612n 0 613n {vdd} 618n {vdd} 619n 0
+ 632n 0 633n {vdd} 638n {vdd} 639n 0 652n 0 653n {vdd} 658n {vdd} 659n 0 672n 0 673n {vdd}
+ 678n {vdd} 679n 0 692n 0 693n {vdd} 698n {vdd} 699n 0 712n 0 713n {vdd} 718n {vdd} 719n 0
+ 1052n 0 1053n {vdd} 1058n {vdd} 1059n 0 1082n 0 1083n {vdd} 1088n {vdd} 1089n 0 1102n 0
+ 1103n {vdd} 1108n {vdd} 1109n 0 1122n 0 1123n {vdd} 1128n {vdd} 1129n 0 1142n 0 1143n {vdd}
+ 1148n {vdd} 1149n 0 1162n 0 1163n {vdd} 1168n {vdd} 1169n 0 1182n 0 1183n {vdd} 1188n {vdd}
+ 1189n 0 1202n 0 1203n {vdd} 1208n {vdd} 1209n 0 1222n 0 1223n {vdd} 1228n {vdd} 1229n 0
+ 1242n 0 1243n {vdd} 1248n {vdd} 1249n 0 1262n 0 1263n {vdd} 1268n {vdd} 1269n 0 1282n 0
+ 1283n {vdd} 1288n {vdd} 1289n 0 1302n 0 1303n {vdd} 1308n {vdd} 1309n 0 1322n 0 1323n {vdd}
+ 1328n {vdd} 1329n 0 1342n 0 1343n {vdd} 1348n {vdd} 1349n 0 1362n 0 1363n {vdd} 1368n {vdd}
+ 1369n 0 1382n 0 1383n {vdd} 1388n {vdd} 1389n 0 1722n 0 1723n {vdd} 1728n {vdd} 1729n 0
+ 1742n 0 1743n {vdd} 1748n {vdd} 1749n 0 1762n 0 1763n {vdd} 1768n {vdd} 1769n 0 1782n 0
+ 1783n {vdd} 1788n {vdd} 1789n 0 1802n 0 1803n {vdd} 1808n {vdd} 1809n 0 1822n 0 1823n {vdd}
+ 1828n {vdd} 1829n 0 1842n 0 1843n {vdd} 1848n {vdd} 1849n 0 1862n 0 1863n {vdd} 1868n {vdd}
+ 1869n 0 1882n 0 1883n {vdd} 1888n {vdd} 1889n 0 1902n 0 1903n {vdd} 1908n {vdd} 1909n 0
+ 1922n 0 1923n {vdd} 1928n {vdd} 1929n 0 1942n 0 1943n {vdd} 1948n {vdd} 1949n 0 1962n 0
+ 1963n {vdd} 1968n {vdd} 1969n 0 1982n 0 1983n {vdd} 1988n {vdd} 1989n 0 2002n 0 2003n {vdd}
+ 2008n {vdd} 2009n 0 2022n 0 2023n {vdd} 2028n {vdd} 2029n 0 2042n 0 2043n {vdd} 2048n {vdd}
+ 2049n 0 2072n 0 2073n {vdd} 2078n {vdd} 2079n 0 2102n 0 2103n {vdd} 2108n {vdd} 2109n 0
+ 2132n 0 2133n {vdd} 2138n {vdd} 2139n 0 2162n 0 2163n {vdd} 2168n {vdd} 2169n 0 2192n 0
+ 2193n {vdd} 2198n {vdd} 2199n 0 2222n 0 2223n {vdd} 2228n {vdd} 2229n 0 2252n 0 2253n {vdd}
+ 2258n {vdd} 2259n 0 2282n 0 2283n {vdd} 2288n {vdd} 2289n 0 2312n 0 2313n {vdd} 2318n {vdd}
+ 2319n 0 2342n 0 2343n {vdd} 2348n {vdd} 2349n 0)
vevt evt 0 pwl(0 0 390n 0 391n {vdd} 400n {vdd} 401n 0 1060n 0 1061n {vdd} 1070n {vdd} 1071n 0
+ 2050n 0 2051n {vdd} 2060n {vdd} 2061n 0 2080n 0 2081n {vdd} 2090n {vdd} 2091n 0 2110n 0
+ 2111n {vdd} 2120n {vdd} 2121n 0 2140n 0 2141n {vdd} 2150n {vdd} 2151n 0 2170n 0 2171n {vdd}
+ 2180n {vdd} 2181n 0 2200n 0 2201n {vdd} 2210n {vdd} 2211n 0 2230n 0 2231n {vdd} 2240n {vdd}
+ 2241n 0 2260n 0 2261n {vdd} 2270n {vdd} 2271n 0 2290n 0 2291n {vdd} 2300n {vdd} 2301n 0
+ 2320n 0 2321n {vdd} 2330n {vdd} 2331n 0 2350n 0 2351n {vdd} 2360n {vdd} 2361n 0)

.control
set num_threads=1
tran 5n 2380n
set wr_singlescale
set wr_vecnames
wrdata search.txt v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xdut.ml0) v(xdut.ml1) v(xdut.ml2) v(xdut.ml3) v(xdut.ml4) v(xdut.ml5) v(xdut.ml6) v(xdut.ml7) v(xdut.ml8) v(xdut.ml9) v(xdut.ml10) v(xdut.ml11) v(xdut.ml12) v(xdut.ml13) v(xdut.ml14) v(xdut.ml15) v(pre_n) v(se) v(syn_in) i(vmeas) v(vdd)
.endc
.end
