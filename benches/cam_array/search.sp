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
vwl0 wl0 0 pwl(0 0 414n 0 415n {vdd} 434n {vdd} 435n 0 1404n 0 1405n {vdd} 1424n {vdd} 1425n 0)
vwl1 wl1 0 pwl(0 0 454n 0 455n {vdd} 474n {vdd} 475n 0 1444n 0 1445n {vdd} 1464n {vdd} 1465n 0)
vwl2 wl2 0 pwl(0 0 494n 0 495n {vdd} 514n {vdd} 515n 0 1484n 0 1485n {vdd} 1504n {vdd} 1505n 0)
vwl3 wl3 0 pwl(0 0 534n 0 535n {vdd} 554n {vdd} 555n 0 1524n 0 1525n {vdd} 1544n {vdd} 1545n 0)
vwl4 wl4 0 pwl(0 0 574n 0 575n {vdd} 594n {vdd} 595n 0 1564n 0 1565n {vdd} 1584n {vdd} 1585n 0)
vwl5 wl5 0 pwl(0 0 614n 0 615n {vdd} 634n {vdd} 635n 0 1604n 0 1605n {vdd} 1624n {vdd} 1625n 0)
vwl6 wl6 0 pwl(0 0 654n 0 655n {vdd} 674n {vdd} 675n 0 1644n 0 1645n {vdd} 1664n {vdd} 1665n 0)
vwl7 wl7 0 pwl(0 0 694n 0 695n {vdd} 714n {vdd} 715n 0 1684n 0 1685n {vdd} 1704n {vdd} 1705n 0)
vwl8 wl8 0 pwl(0 0 734n 0 735n {vdd} 754n {vdd} 755n 0 1724n 0 1725n {vdd} 1744n {vdd} 1745n 0)
vwl9 wl9 0 pwl(0 0 774n 0 775n {vdd} 794n {vdd} 795n 0 1764n 0 1765n {vdd} 1784n {vdd} 1785n 0)
vwl10 wl10 0 pwl(0 0 814n 0 815n {vdd} 834n {vdd} 835n 0 1804n 0 1805n {vdd} 1824n {vdd}
+ 1825n 0)
vwl11 wl11 0 pwl(0 0 854n 0 855n {vdd} 874n {vdd} 875n 0 1844n 0 1845n {vdd} 1864n {vdd}
+ 1865n 0)
vwl12 wl12 0 pwl(0 0 894n 0 895n {vdd} 914n {vdd} 915n 0 1884n 0 1885n {vdd} 1904n {vdd}
+ 1905n 0)
vwl13 wl13 0 pwl(0 0 934n 0 935n {vdd} 954n {vdd} 955n 0 1924n 0 1925n {vdd} 1944n {vdd}
+ 1945n 0)
vwl14 wl14 0 pwl(0 0 974n 0 975n {vdd} 994n {vdd} 995n 0 1964n 0 1965n {vdd} 1984n {vdd}
+ 1985n 0)
vwl15 wl15 0 pwl(0 0 1014n 0 1015n {vdd} 1034n {vdd} 1035n 0 2004n 0 2005n {vdd} 2024n {vdd}
+ 2025n 0)
vwd0 wd0 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd}
+ 1431n 0)
vwd1 wd1 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1470n {vdd} 1471n 0
+ 1510n 0 1511n {vdd} 1550n {vdd} 1551n 0 1590n 0 1591n {vdd} 1630n {vdd} 1631n 0 1670n 0
+ 1671n {vdd} 1710n {vdd} 1711n 0 1750n 0 1751n {vdd} 1790n {vdd} 1791n 0 1830n 0 1831n {vdd}
+ 1870n {vdd} 1871n 0 1910n 0 1911n {vdd} 1950n {vdd} 1951n 0 1990n 0 1991n {vdd} 2030n {vdd}
+ 2031n 0)
vwd2 wd2 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd} 1431n 0
+ 1470n 0 1471n {vdd} 1550n {vdd} 1551n 0 1630n 0 1631n {vdd} 1710n {vdd} 1711n 0 1790n 0
+ 1791n {vdd} 1870n {vdd} 1871n 0 1950n 0 1951n {vdd} 2030n {vdd} 2031n 0)
vwd3 wd3 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1510n {vdd} 1511n 0
+ 1590n 0 1591n {vdd} 1670n {vdd} 1671n 0 1750n 0 1751n {vdd} 1830n {vdd} 1831n 0 1910n 0
+ 1911n {vdd} 1990n {vdd} 1991n 0)
vwd4 wd4 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd} 1431n 0
+ 1550n 0 1551n {vdd} 1710n {vdd} 1711n 0 1870n 0 1871n {vdd} 2030n {vdd} 2031n 0)
vwd5 wd5 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1470n {vdd} 1471n 0
+ 1510n 0 1511n {vdd} 1590n {vdd} 1591n 0 1630n 0 1631n {vdd} 1670n {vdd} 1671n 0 1750n 0
+ 1751n {vdd} 1790n {vdd} 1791n 0 1830n 0 1831n {vdd} 1910n {vdd} 1911n 0 1950n 0 1951n {vdd}
+ 1990n {vdd} 1991n 0)
vwd6 wd6 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd} 1431n 0
+ 1470n 0 1471n {vdd} 1630n {vdd} 1631n 0 1790n 0 1791n {vdd} 1950n {vdd} 1951n 0)
vwd7 wd7 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1510n {vdd} 1511n 0
+ 1550n 0 1551n {vdd} 1590n {vdd} 1591n 0 1670n 0 1671n {vdd} 1710n {vdd} 1711n 0 1750n 0
+ 1751n {vdd} 1830n {vdd} 1831n 0 1870n 0 1871n {vdd} 1910n {vdd} 1911n 0 1990n 0 1991n {vdd}
+ 2030n {vdd} 2031n 0)
vwd8 wd8 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd} 1431n 0
+ 1710n 0 1711n {vdd} 2030n {vdd} 2031n 0)
vwd9 wd9 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1470n {vdd} 1471n 0
+ 1510n 0 1511n {vdd} 1550n {vdd} 1551n 0 1590n 0 1591n {vdd} 1630n {vdd} 1631n 0 1670n 0
+ 1671n {vdd} 1750n {vdd} 1751n 0 1790n 0 1791n {vdd} 1830n {vdd} 1831n 0 1870n 0 1871n {vdd}
+ 1910n {vdd} 1911n 0 1950n 0 1951n {vdd} 1990n {vdd} 1991n 0)
vwd10 wd10 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd}
+ 1431n 0 1470n 0 1471n {vdd} 1550n {vdd} 1551n 0 1630n 0 1631n {vdd} 1790n {vdd} 1791n 0
+ 1870n 0 1871n {vdd} 1950n {vdd} 1951n 0)
vwd11 wd11 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1510n {vdd}
+ 1511n 0 1590n 0 1591n {vdd} 1670n {vdd} 1671n 0 1710n 0 1711n {vdd} 1750n {vdd} 1751n 0
+ 1830n 0 1831n {vdd} 1910n {vdd} 1911n 0 1990n 0 1991n {vdd} 2030n {vdd} 2031n 0)
vwd12 wd12 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd}
+ 1431n 0 1550n 0 1551n {vdd} 1870n {vdd} 1871n 0)
vwd13 wd13 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1470n {vdd}
+ 1471n 0 1510n 0 1511n {vdd} 1590n {vdd} 1591n 0 1630n 0 1631n {vdd} 1670n {vdd} 1671n 0
+ 1710n 0 1711n {vdd} 1750n {vdd} 1751n 0 1790n 0 1791n {vdd} 1830n {vdd} 1831n 0 1910n 0
+ 1911n {vdd} 1950n {vdd} 1951n 0 1990n 0 1991n {vdd} 2030n {vdd} 2031n 0)
vwd14 wd14 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1390n 0 1391n {vdd} 1430n {vdd}
+ 1431n 0 1470n 0 1471n {vdd} 1630n {vdd} 1631n 0 1710n 0 1711n {vdd} 1790n {vdd} 1791n 0
+ 1950n 0 1951n {vdd} 2030n {vdd} 2031n 0)
vwd15 wd15 0 pwl(0 0 400n 0 401n {vdd} 1040n {vdd} 1041n 0 1430n 0 1431n {vdd} 1510n {vdd}
+ 1511n 0 1550n 0 1551n {vdd} 1590n {vdd} 1591n 0 1670n 0 1671n {vdd} 1750n {vdd} 1751n 0
+ 1830n 0 1831n {vdd} 1870n {vdd} 1871n 0 1910n 0 1911n {vdd} 1990n {vdd} 1991n 0)
vwe we 0 pwl(0 0 412n 0 413n {vdd} 438n {vdd} 439n 0 452n 0 453n {vdd} 478n {vdd} 479n 0 492n 0
+ 493n {vdd} 518n {vdd} 519n 0 532n 0 533n {vdd} 558n {vdd} 559n 0 572n 0 573n {vdd} 598n {vdd}
+ 599n 0 612n 0 613n {vdd} 638n {vdd} 639n 0 652n 0 653n {vdd} 678n {vdd} 679n 0 692n 0
+ 693n {vdd} 718n {vdd} 719n 0 732n 0 733n {vdd} 758n {vdd} 759n 0 772n 0 773n {vdd} 798n {vdd}
+ 799n 0 812n 0 813n {vdd} 838n {vdd} 839n 0 852n 0 853n {vdd} 878n {vdd} 879n 0 892n 0
+ 893n {vdd} 918n {vdd} 919n 0 932n 0 933n {vdd} 958n {vdd} 959n 0 972n 0 973n {vdd} 998n {vdd}
+ 999n 0 1012n 0 1013n {vdd} 1038n {vdd} 1039n 0 1402n 0 1403n {vdd} 1428n {vdd} 1429n 0 1442n 0
+ 1443n {vdd} 1468n {vdd} 1469n 0 1482n 0 1483n {vdd} 1508n {vdd} 1509n 0 1522n 0 1523n {vdd}
+ 1548n {vdd} 1549n 0 1562n 0 1563n {vdd} 1588n {vdd} 1589n 0 1602n 0 1603n {vdd} 1628n {vdd}
+ 1629n 0 1642n 0 1643n {vdd} 1668n {vdd} 1669n 0 1682n 0 1683n {vdd} 1708n {vdd} 1709n 0
+ 1722n 0 1723n {vdd} 1748n {vdd} 1749n 0 1762n 0 1763n {vdd} 1788n {vdd} 1789n 0 1802n 0
+ 1803n {vdd} 1828n {vdd} 1829n 0 1842n 0 1843n {vdd} 1868n {vdd} 1869n 0 1882n 0 1883n {vdd}
+ 1908n {vdd} 1909n 0 1922n 0 1923n {vdd} 1948n {vdd} 1949n 0 1962n 0 1963n {vdd} 1988n {vdd}
+ 1989n 0 2002n 0 2003n {vdd} 2028n {vdd} 2029n 0)
vpch_n pch_n 0 pwl(0 0 410n 0 411n {vdd} 440n {vdd} 441n 0 450n 0 451n {vdd} 480n {vdd} 481n 0
+ 490n 0 491n {vdd} 520n {vdd} 521n 0 530n 0 531n {vdd} 560n {vdd} 561n 0 570n 0 571n {vdd}
+ 600n {vdd} 601n 0 610n 0 611n {vdd} 640n {vdd} 641n 0 650n 0 651n {vdd} 680n {vdd} 681n 0
+ 690n 0 691n {vdd} 720n {vdd} 721n 0 730n 0 731n {vdd} 760n {vdd} 761n 0 770n 0 771n {vdd}
+ 800n {vdd} 801n 0 810n 0 811n {vdd} 840n {vdd} 841n 0 850n 0 851n {vdd} 880n {vdd} 881n 0
+ 890n 0 891n {vdd} 920n {vdd} 921n 0 930n 0 931n {vdd} 960n {vdd} 961n 0 970n 0 971n {vdd}
+ 1000n {vdd} 1001n 0 1010n 0 1011n {vdd} 1040n {vdd} 1041n 0 1400n 0 1401n {vdd} 1430n {vdd}
+ 1431n 0 1440n 0 1441n {vdd} 1470n {vdd} 1471n 0 1480n 0 1481n {vdd} 1510n {vdd} 1511n 0
+ 1520n 0 1521n {vdd} 1550n {vdd} 1551n 0 1560n 0 1561n {vdd} 1590n {vdd} 1591n 0 1600n 0
+ 1601n {vdd} 1630n {vdd} 1631n 0 1640n 0 1641n {vdd} 1670n {vdd} 1671n 0 1680n 0 1681n {vdd}
+ 1710n {vdd} 1711n 0 1720n 0 1721n {vdd} 1750n {vdd} 1751n 0 1760n 0 1761n {vdd} 1790n {vdd}
+ 1791n 0 1800n 0 1801n {vdd} 1830n {vdd} 1831n 0 1840n 0 1841n {vdd} 1870n {vdd} 1871n 0
+ 1880n 0 1881n {vdd} 1910n {vdd} 1911n 0 1920n 0 1921n {vdd} 1950n {vdd} 1951n 0 1960n 0
+ 1961n {vdd} 1990n {vdd} 1991n 0 2000n 0 2001n {vdd} 2030n {vdd} 2031n 0)
vsd0 sd0 0 pwl(0 0 80n 0 81n {vdd} 100n {vdd} 101n 0 1040n 0 1041n {vdd} 1070n {vdd} 1071n 0
+ 1090n 0 1091n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2060n {vdd} 2061n 0 2120n 0
+ 2121n {vdd} 2150n {vdd} 2151n 0 2180n 0 2181n {vdd} 2210n {vdd} 2211n 0 2240n 0 2241n {vdd}
+ 2270n {vdd} 2271n 0 2300n 0 2301n {vdd} 2330n {vdd} 2331n 0 2360n 0 2361n {vdd} 2390n {vdd}
+ 2391n 0 2420n 0 2421n {vdd} 2450n {vdd} 2451n 0 2480n 0 2481n {vdd} 2510n {vdd} 2511n 0
+ 2540n 0 2541n {vdd} 2570n {vdd} 2571n 0 2600n 0 2601n {vdd} 2630n {vdd} 2631n 0 2660n 0
+ 2661n {vdd} 2690n {vdd} 2691n 0 2720n 0 2721n {vdd} 2750n {vdd} 2751n 0 2780n 0 2781n {vdd}
+ 2810n {vdd} 2811n 0 2840n 0 2841n {vdd} 2870n {vdd} 2871n 0 2900n 0 2901n {vdd} 2930n {vdd}
+ 2931n 0 2960n 0 2961n {vdd} 2990n {vdd} 2991n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd1 sd1 0 pwl(0 0 100n 0 101n {vdd} 120n {vdd} 121n 0 1040n 0 1041n {vdd} 1090n {vdd} 1091n 0
+ 1110n 0 1111n {vdd} 1390n {vdd} 1391n 0 2090n 0 2091n {vdd} 2150n {vdd} 2151n 0 2210n 0
+ 2211n {vdd} 2270n {vdd} 2271n 0 2330n 0 2331n {vdd} 2390n {vdd} 2391n 0 2450n 0 2451n {vdd}
+ 2510n {vdd} 2511n 0 2570n 0 2571n {vdd} 2630n {vdd} 2631n 0 2690n 0 2691n {vdd} 2750n {vdd}
+ 2751n 0 2810n 0 2811n {vdd} 2870n {vdd} 2871n 0 2930n 0 2931n {vdd} 2990n {vdd} 2991n 0
+ 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd2 sd2 0 pwl(0 0 120n 0 121n {vdd} 140n {vdd} 141n 0 1040n 0 1041n {vdd} 1110n {vdd} 1111n 0
+ 1130n 0 1131n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2150n 0
+ 2151n {vdd} 2270n {vdd} 2271n 0 2390n 0 2391n {vdd} 2510n {vdd} 2511n 0 2630n 0 2631n {vdd}
+ 2750n {vdd} 2751n 0 2870n 0 2871n {vdd} 2990n {vdd} 2991n 0 3020n 0 3021n {vdd} 3050n {vdd}
+ 3051n 0)
vsd3 sd3 0 pwl(0 0 140n 0 141n {vdd} 160n {vdd} 161n 0 1040n 0 1041n {vdd} 1130n {vdd} 1131n 0
+ 1150n 0 1151n {vdd} 1390n {vdd} 1391n 0 2090n 0 2091n {vdd} 2210n {vdd} 2211n 0 2330n 0
+ 2331n {vdd} 2450n {vdd} 2451n 0 2570n 0 2571n {vdd} 2690n {vdd} 2691n 0 2810n 0 2811n {vdd}
+ 2930n {vdd} 2931n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd4 sd4 0 pwl(0 0 160n 0 161n {vdd} 180n {vdd} 181n 0 1040n 0 1041n {vdd} 1150n {vdd} 1151n 0
+ 1170n 0 1171n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2270n 0
+ 2271n {vdd} 2510n {vdd} 2511n 0 2750n 0 2751n {vdd} 2990n {vdd} 2991n 0 3020n 0 3021n {vdd}
+ 3050n {vdd} 3051n 0)
vsd5 sd5 0 pwl(0 0 180n 0 181n {vdd} 200n {vdd} 201n 0 1040n 0 1041n {vdd} 1170n {vdd} 1171n 0
+ 1190n 0 1191n {vdd} 1390n {vdd} 1391n 0 2090n 0 2091n {vdd} 2150n {vdd} 2151n 0 2210n 0
+ 2211n {vdd} 2330n {vdd} 2331n 0 2390n 0 2391n {vdd} 2450n {vdd} 2451n 0 2570n 0 2571n {vdd}
+ 2630n {vdd} 2631n 0 2690n 0 2691n {vdd} 2810n {vdd} 2811n 0 2870n 0 2871n {vdd} 2930n {vdd}
+ 2931n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd6 sd6 0 pwl(0 0 200n 0 201n {vdd} 220n {vdd} 221n 0 1040n 0 1041n {vdd} 1190n {vdd} 1191n 0
+ 1210n 0 1211n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2150n 0
+ 2151n {vdd} 2390n {vdd} 2391n 0 2630n 0 2631n {vdd} 2870n {vdd} 2871n 0 3020n 0 3021n {vdd}
+ 3050n {vdd} 3051n 0)
vsd7 sd7 0 pwl(0 0 220n 0 221n {vdd} 240n {vdd} 241n 0 1040n 0 1041n {vdd} 1210n {vdd} 1211n 0
+ 1230n 0 1231n {vdd} 1390n {vdd} 1391n 0 2090n 0 2091n {vdd} 2210n {vdd} 2211n 0 2270n 0
+ 2271n {vdd} 2330n {vdd} 2331n 0 2450n 0 2451n {vdd} 2510n {vdd} 2511n 0 2570n 0 2571n {vdd}
+ 2690n {vdd} 2691n 0 2750n 0 2751n {vdd} 2810n {vdd} 2811n 0 2930n 0 2931n {vdd} 2990n {vdd}
+ 2991n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd8 sd8 0 pwl(0 0 240n 0 241n {vdd} 260n {vdd} 261n 0 1040n 0 1041n {vdd} 1230n {vdd} 1231n 0
+ 1250n 0 1251n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2510n 0
+ 2511n {vdd} 2990n {vdd} 2991n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd9 sd9 0 pwl(0 0 260n 0 261n {vdd} 280n {vdd} 281n 0 1040n 0 1041n {vdd} 1250n {vdd} 1251n 0
+ 1270n 0 1271n {vdd} 1390n {vdd} 1391n 0 2090n 0 2091n {vdd} 2150n {vdd} 2151n 0 2210n 0
+ 2211n {vdd} 2270n {vdd} 2271n 0 2330n 0 2331n {vdd} 2390n {vdd} 2391n 0 2450n 0 2451n {vdd}
+ 2570n {vdd} 2571n 0 2630n 0 2631n {vdd} 2690n {vdd} 2691n 0 2750n 0 2751n {vdd} 2810n {vdd}
+ 2811n 0 2870n 0 2871n {vdd} 2930n {vdd} 2931n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd10 sd10 0 pwl(0 0 280n 0 281n {vdd} 300n {vdd} 301n 0 1040n 0 1041n {vdd} 1270n {vdd} 1271n 0
+ 1290n 0 1291n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2150n 0
+ 2151n {vdd} 2270n {vdd} 2271n 0 2390n 0 2391n {vdd} 2630n {vdd} 2631n 0 2750n 0 2751n {vdd}
+ 2870n {vdd} 2871n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd11 sd11 0 pwl(0 0 300n 0 301n {vdd} 320n {vdd} 321n 0 1040n 0 1041n {vdd} 1290n {vdd} 1291n 0
+ 1310n 0 1311n {vdd} 1390n {vdd} 1391n 0 2090n 0 2091n {vdd} 2210n {vdd} 2211n 0 2330n 0
+ 2331n {vdd} 2450n {vdd} 2451n 0 2510n 0 2511n {vdd} 2570n {vdd} 2571n 0 2690n 0 2691n {vdd}
+ 2810n {vdd} 2811n 0 2930n 0 2931n {vdd} 2990n {vdd} 2991n 0 3020n 0 3021n {vdd} 3050n {vdd}
+ 3051n 0)
vsd12 sd12 0 pwl(0 0 320n 0 321n {vdd} 340n {vdd} 341n 0 1040n 0 1041n {vdd} 1310n {vdd} 1311n 0
+ 1330n 0 1331n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2270n 0
+ 2271n {vdd} 2750n {vdd} 2751n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd13 sd13 0 pwl(0 0 340n 0 341n {vdd} 360n {vdd} 361n 0 1040n 0 1041n {vdd} 1330n {vdd} 1331n 0
+ 1350n 0 1351n {vdd} 1390n {vdd} 1391n 0 2090n 0 2091n {vdd} 2150n {vdd} 2151n 0 2210n 0
+ 2211n {vdd} 2330n {vdd} 2331n 0 2390n 0 2391n {vdd} 2450n {vdd} 2451n 0 2510n 0 2511n {vdd}
+ 2570n {vdd} 2571n 0 2630n 0 2631n {vdd} 2690n {vdd} 2691n 0 2810n 0 2811n {vdd} 2870n {vdd}
+ 2871n 0 2930n 0 2931n {vdd} 2990n {vdd} 2991n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd14 sd14 0 pwl(0 0 360n 0 361n {vdd} 380n {vdd} 381n 0 1040n 0 1041n {vdd} 1350n {vdd} 1351n 0
+ 1370n 0 1371n {vdd} 1390n {vdd} 1391n 0 2030n 0 2031n {vdd} 2090n {vdd} 2091n 0 2150n 0
+ 2151n {vdd} 2390n {vdd} 2391n 0 2510n 0 2511n {vdd} 2630n {vdd} 2631n 0 2870n 0 2871n {vdd}
+ 2990n {vdd} 2991n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vsd15 sd15 0 pwl(0 0 380n 0 381n {vdd} 400n {vdd} 401n 0 1040n 0 1041n {vdd} 1370n {vdd} 1371n 0
+ 2090n 0 2091n {vdd} 2210n {vdd} 2211n 0 2270n 0 2271n {vdd} 2330n {vdd} 2331n 0 2450n 0
+ 2451n {vdd} 2570n {vdd} 2571n 0 2690n 0 2691n {vdd} 2750n {vdd} 2751n 0 2810n 0 2811n {vdd}
+ 2930n {vdd} 2931n 0 3020n 0 3021n {vdd} 3050n {vdd} 3051n 0)
vse se 0 pwl(0 0 56n 0 57n {vdd} 70n {vdd} 71n 0 86n 0 87n {vdd} 100n {vdd} 101n 0 106n 0
+ 107n {vdd} 120n {vdd} 121n 0 126n 0 127n {vdd} 140n {vdd} 141n 0 146n 0 147n {vdd} 160n {vdd}
+ 161n 0 166n 0 167n {vdd} 180n {vdd} 181n 0 186n 0 187n {vdd} 200n {vdd} 201n 0 206n 0
+ 207n {vdd} 220n {vdd} 221n 0 226n 0 227n {vdd} 240n {vdd} 241n 0 246n 0 247n {vdd} 260n {vdd}
+ 261n 0 266n 0 267n {vdd} 280n {vdd} 281n 0 286n 0 287n {vdd} 300n {vdd} 301n 0 306n 0
+ 307n {vdd} 320n {vdd} 321n 0 326n 0 327n {vdd} 340n {vdd} 341n 0 346n 0 347n {vdd} 360n {vdd}
+ 361n 0 366n 0 367n {vdd} 380n {vdd} 381n 0 386n 0 387n {vdd} 400n {vdd} 401n 0 1046n 0
+ 1047n {vdd} 1060n {vdd} 1061n 0 1076n 0 1077n {vdd} 1090n {vdd} 1091n 0 1096n 0 1097n {vdd}
+ 1110n {vdd} 1111n 0 1116n 0 1117n {vdd} 1130n {vdd} 1131n 0 1136n 0 1137n {vdd} 1150n {vdd}
+ 1151n 0 1156n 0 1157n {vdd} 1170n {vdd} 1171n 0 1176n 0 1177n {vdd} 1190n {vdd} 1191n 0
+ 1196n 0 1197n {vdd} 1210n {vdd} 1211n 0 1216n 0 1217n {vdd} 1230n {vdd} 1231n 0 1236n 0
+ 1237n {vdd} 1250n {vdd} 1251n 0 1256n 0 1257n {vdd} 1270n {vdd} 1271n 0 1276n 0 1277n {vdd}
+ 1290n {vdd} 1291n 0 1296n 0 1297n {vdd} 1310n {vdd} 1311n 0 1316n 0 1317n {vdd} 1330n {vdd}
+ 1331n 0 1336n 0 1337n {vdd} 1350n {vdd} 1351n 0 1356n 0 1357n {vdd} 1370n {vdd} 1371n 0
+ 1376n 0 1377n {vdd} 1390n {vdd} 1391n 0 2036n 0 2037n {vdd} 2050n {vdd} 2051n 0 2066n 0
+ 2067n {vdd} 2080n {vdd} 2081n 0 2096n 0 2097n {vdd} 2110n {vdd} 2111n 0 2126n 0 2127n {vdd}
+ 2140n {vdd} 2141n 0 2156n 0 2157n {vdd} 2170n {vdd} 2171n 0 2186n 0 2187n {vdd} 2200n {vdd}
+ 2201n 0 2216n 0 2217n {vdd} 2230n {vdd} 2231n 0 2246n 0 2247n {vdd} 2260n {vdd} 2261n 0
+ 2276n 0 2277n {vdd} 2290n {vdd} 2291n 0 2306n 0 2307n {vdd} 2320n {vdd} 2321n 0 2336n 0
+ 2337n {vdd} 2350n {vdd} 2351n 0 2366n 0 2367n {vdd} 2380n {vdd} 2381n 0 2396n 0 2397n {vdd}
+ 2410n {vdd} 2411n 0 2426n 0 2427n {vdd} 2440n {vdd} 2441n 0 2456n 0 2457n {vdd} 2470n {vdd}
+ 2471n 0 2486n 0 2487n {vdd} 2500n {vdd} 2501n 0 2516n 0 2517n {vdd} 2530n {vdd} 2531n 0
+ 2546n 0 2547n {vdd} 2560n {vdd} 2561n 0 2576n 0 2577n {vdd} 2590n {vdd} 2591n 0 2606n 0
+ 2607n {vdd} 2620n {vdd} 2621n 0 2636n 0 2637n {vdd} 2650n {vdd} 2651n 0 2666n 0 2667n {vdd}
+ 2680n {vdd} 2681n 0 2696n 0 2697n {vdd} 2710n {vdd} 2711n 0 2726n 0 2727n {vdd} 2740n {vdd}
+ 2741n 0 2756n 0 2757n {vdd} 2770n {vdd} 2771n 0 2786n 0 2787n {vdd} 2800n {vdd} 2801n 0
+ 2816n 0 2817n {vdd} 2830n {vdd} 2831n 0 2846n 0 2847n {vdd} 2860n {vdd} 2861n 0 2876n 0
+ 2877n {vdd} 2890n {vdd} 2891n 0 2906n 0 2907n {vdd} 2920n {vdd} 2921n 0 2936n 0 2937n {vdd}
+ 2950n {vdd} 2951n 0 2966n 0 2967n {vdd} 2980n {vdd} 2981n 0 2996n 0 2997n {vdd} 3010n {vdd}
+ 3011n 0 3026n 0 3027n {vdd} 3040n {vdd} 3041n 0 3056n 0 3057n {vdd} 3070n {vdd} 3071n 0)
vpre_n pre_n 0 pwl(0 0 56n 0 57n {vdd} 70n {vdd} 71n 0 86n 0 87n {vdd} 100n {vdd} 101n 0 106n 0
+ 107n {vdd} 120n {vdd} 121n 0 126n 0 127n {vdd} 140n {vdd} 141n 0 146n 0 147n {vdd} 160n {vdd}
+ 161n 0 166n 0 167n {vdd} 180n {vdd} 181n 0 186n 0 187n {vdd} 200n {vdd} 201n 0 206n 0
+ 207n {vdd} 220n {vdd} 221n 0 226n 0 227n {vdd} 240n {vdd} 241n 0 246n 0 247n {vdd} 260n {vdd}
+ 261n 0 266n 0 267n {vdd} 280n {vdd} 281n 0 286n 0 287n {vdd} 300n {vdd} 301n 0 306n 0
+ 307n {vdd} 320n {vdd} 321n 0 326n 0 327n {vdd} 340n {vdd} 341n 0 346n 0 347n {vdd} 360n {vdd}
+ 361n 0 366n 0 367n {vdd} 380n {vdd} 381n 0 386n 0 387n {vdd} 400n {vdd} 401n 0 1046n 0
+ 1047n {vdd} 1060n {vdd} 1061n 0 1076n 0 1077n {vdd} 1090n {vdd} 1091n 0 1096n 0 1097n {vdd}
+ 1110n {vdd} 1111n 0 1116n 0 1117n {vdd} 1130n {vdd} 1131n 0 1136n 0 1137n {vdd} 1150n {vdd}
+ 1151n 0 1156n 0 1157n {vdd} 1170n {vdd} 1171n 0 1176n 0 1177n {vdd} 1190n {vdd} 1191n 0
+ 1196n 0 1197n {vdd} 1210n {vdd} 1211n 0 1216n 0 1217n {vdd} 1230n {vdd} 1231n 0 1236n 0
+ 1237n {vdd} 1250n {vdd} 1251n 0 1256n 0 1257n {vdd} 1270n {vdd} 1271n 0 1276n 0 1277n {vdd}
+ 1290n {vdd} 1291n 0 1296n 0 1297n {vdd} 1310n {vdd} 1311n 0 1316n 0 1317n {vdd} 1330n {vdd}
+ 1331n 0 1336n 0 1337n {vdd} 1350n {vdd} 1351n 0 1356n 0 1357n {vdd} 1370n {vdd} 1371n 0
+ 1376n 0 1377n {vdd} 1390n {vdd} 1391n 0 2036n 0 2037n {vdd} 2050n {vdd} 2051n 0 2066n 0
+ 2067n {vdd} 2080n {vdd} 2081n 0 2096n 0 2097n {vdd} 2110n {vdd} 2111n 0 2126n 0 2127n {vdd}
+ 2140n {vdd} 2141n 0 2156n 0 2157n {vdd} 2170n {vdd} 2171n 0 2186n 0 2187n {vdd} 2200n {vdd}
+ 2201n 0 2216n 0 2217n {vdd} 2230n {vdd} 2231n 0 2246n 0 2247n {vdd} 2260n {vdd} 2261n 0
+ 2276n 0 2277n {vdd} 2290n {vdd} 2291n 0 2306n 0 2307n {vdd} 2320n {vdd} 2321n 0 2336n 0
+ 2337n {vdd} 2350n {vdd} 2351n 0 2366n 0 2367n {vdd} 2380n {vdd} 2381n 0 2396n 0 2397n {vdd}
+ 2410n {vdd} 2411n 0 2426n 0 2427n {vdd} 2440n {vdd} 2441n 0 2456n 0 2457n {vdd} 2470n {vdd}
+ 2471n 0 2486n 0 2487n {vdd} 2500n {vdd} 2501n 0 2516n 0 2517n {vdd} 2530n {vdd} 2531n 0
+ 2546n 0 2547n {vdd} 2560n {vdd} 2561n 0 2576n 0 2577n {vdd} 2590n {vdd} 2591n 0 2606n 0
+ 2607n {vdd} 2620n {vdd} 2621n 0 2636n 0 2637n {vdd} 2650n {vdd} 2651n 0 2666n 0 2667n {vdd}
+ 2680n {vdd} 2681n 0 2696n 0 2697n {vdd} 2710n {vdd} 2711n 0 2726n 0 2727n {vdd} 2740n {vdd}
+ 2741n 0 2756n 0 2757n {vdd} 2770n {vdd} 2771n 0 2786n 0 2787n {vdd} 2800n {vdd} 2801n 0
+ 2816n 0 2817n {vdd} 2830n {vdd} 2831n 0 2846n 0 2847n {vdd} 2860n {vdd} 2861n 0 2876n 0
+ 2877n {vdd} 2890n {vdd} 2891n 0 2906n 0 2907n {vdd} 2920n {vdd} 2921n 0 2936n 0 2937n {vdd}
+ 2950n {vdd} 2951n 0 2966n 0 2967n {vdd} 2980n {vdd} 2981n 0 2996n 0 2997n {vdd} 3010n {vdd}
+ 3011n 0 3026n 0 3027n {vdd} 3040n {vdd} 3041n 0 3056n 0 3057n {vdd} 3070n {vdd} 3071n 0)
vlat lat 0 pwl(0 0 62n 0 63n {vdd} 68n {vdd} 69n 0 92n 0 93n {vdd} 98n {vdd} 99n 0 112n 0
+ 113n {vdd} 118n {vdd} 119n 0 132n 0 133n {vdd} 138n {vdd} 139n 0 152n 0 153n {vdd} 158n {vdd}
+ 159n 0 172n 0 173n {vdd} 178n {vdd} 179n 0 192n 0 193n {vdd} 198n {vdd} 199n 0 212n 0
+ 213n {vdd} 218n {vdd} 219n 0 232n 0 233n {vdd} 238n {vdd} 239n 0 252n 0 253n {vdd} 258n {vdd}
+ 259n 0 272n 0 273n {vdd} 278n {vdd} 279n 0 292n 0 293n {vdd} 298n {vdd} 299n 0 312n 0
+ 313n {vdd} 318n {vdd} 319n 0 332n 0 333n {vdd} 338n {vdd} 339n 0 352n 0 353n {vdd} 358n {vdd}
+ 359n 0 372n 0 373n {vdd} 378n {vdd} 379n 0 392n 0 393n {vdd} 398n {vdd} 399n 0 1052n 0
+ 1053n {vdd} 1058n {vdd} 1059n 0 1082n 0 1083n {vdd} 1088n {vdd} 1089n 0 1102n 0 1103n {vdd}
+ 1108n {vdd} 1109n 0 1122n 0 1123n {vdd} 1128n {vdd} 1129n 0 1142n 0 1143n {vdd} 1148n {vdd}
+ 1149n 0 1162n 0 1163n {vdd} 1168n {vdd} 1169n 0 1182n 0 1183n {vdd} 1188n {vdd} 1189n 0
+ 1202n 0 1203n {vdd} 1208n {vdd} 1209n 0 1222n 0 1223n {vdd} 1228n {vdd} 1229n 0 1242n 0
+ 1243n {vdd} 1248n {vdd} 1249n 0 1262n 0 1263n {vdd} 1268n {vdd} 1269n 0 1282n 0 1283n {vdd}
+ 1288n {vdd} 1289n 0 1302n 0 1303n {vdd} 1308n {vdd} 1309n 0 1322n 0 1323n {vdd} 1328n {vdd}
+ 1329n 0 1342n 0 1343n {vdd} 1348n {vdd} 1349n 0 1362n 0 1363n {vdd} 1368n {vdd} 1369n 0
+ 1382n 0 1383n {vdd} 1388n {vdd} 1389n 0 2042n 0 2043n {vdd} 2048n {vdd} 2049n 0 2072n 0
+ 2073n {vdd} 2078n {vdd} 2079n 0 2102n 0 2103n {vdd} 2108n {vdd} 2109n 0 2132n 0 2133n {vdd}
+ 2138n {vdd} 2139n 0 2162n 0 2163n {vdd} 2168n {vdd} 2169n 0 2192n 0 2193n {vdd} 2198n {vdd}
+ 2199n 0 2222n 0 2223n {vdd} 2228n {vdd} 2229n 0 2252n 0 2253n {vdd} 2258n {vdd} 2259n 0
+ 2282n 0 2283n {vdd} 2288n {vdd} 2289n 0 2312n 0 2313n {vdd} 2318n {vdd} 2319n 0 2342n 0
+ 2343n {vdd} 2348n {vdd} 2349n 0 2372n 0 2373n {vdd} 2378n {vdd} 2379n 0 2402n 0 2403n {vdd}
+ 2408n {vdd} 2409n 0 2432n 0 2433n {vdd} 2438n {vdd} 2439n 0 2462n 0 2463n {vdd} 2468n {vdd}
+ 2469n 0 2492n 0 2493n {vdd} 2498n {vdd} 2499n 0 2522n 0 2523n {vdd} 2528n {vdd} 2529n 0
+ 2552n 0 2553n {vdd} 2558n {vdd} 2559n 0 2582n 0 2583n {vdd} 2588n {vdd} 2589n 0 2612n 0
+ 2613n {vdd} 2618n {vdd} 2619n 0 2642n 0 2643n {vdd} 2648n {vdd} 2649n 0 2672n 0 2673n {vdd}
+ 2678n {vdd} 2679n 0 2702n 0 2703n {vdd} 2708n {vdd} 2709n 0 2732n 0 2733n {vdd} 2738n {vdd}
+ 2739n 0 2762n 0 2763n {vdd} 2768n {vdd} 2769n 0 2792n 0 2793n {vdd} 2798n {vdd} 2799n 0
+ 2822n 0 2823n {vdd} 2828n {vdd} 2829n 0 2852n 0 2853n {vdd} 2858n {vdd} 2859n 0 2882n 0
+ 2883n {vdd} 2888n {vdd} 2889n 0 2912n 0 2913n {vdd} 2918n {vdd} 2919n 0 2942n 0 2943n {vdd}
+ 2948n {vdd} 2949n 0 2972n 0 2973n {vdd} 2978n {vdd} 2979n 0 3002n 0 3003n {vdd} 3008n {vdd}
+ 3009n 0 3032n 0 3033n {vdd} 3038n {vdd} 3039n 0 3062n 0 3063n {vdd} 3068n {vdd} 3069n 0)
vevt evt 0 pwl(0 0 70n 0 71n {vdd} 80n {vdd} 81n 0 1060n 0 1061n {vdd} 1070n {vdd} 1071n 0
+ 2050n 0 2051n {vdd} 2060n {vdd} 2061n 0 2080n 0 2081n {vdd} 2090n {vdd} 2091n 0 2110n 0
+ 2111n {vdd} 2120n {vdd} 2121n 0 2140n 0 2141n {vdd} 2150n {vdd} 2151n 0 2170n 0 2171n {vdd}
+ 2180n {vdd} 2181n 0 2200n 0 2201n {vdd} 2210n {vdd} 2211n 0 2230n 0 2231n {vdd} 2240n {vdd}
+ 2241n 0 2260n 0 2261n {vdd} 2270n {vdd} 2271n 0 2290n 0 2291n {vdd} 2300n {vdd} 2301n 0
+ 2320n 0 2321n {vdd} 2330n {vdd} 2331n 0 2350n 0 2351n {vdd} 2360n {vdd} 2361n 0 2380n 0
+ 2381n {vdd} 2390n {vdd} 2391n 0 2410n 0 2411n {vdd} 2420n {vdd} 2421n 0 2440n 0 2441n {vdd}
+ 2450n {vdd} 2451n 0 2470n 0 2471n {vdd} 2480n {vdd} 2481n 0 2500n 0 2501n {vdd} 2510n {vdd}
+ 2511n 0 2530n 0 2531n {vdd} 2540n {vdd} 2541n 0 2560n 0 2561n {vdd} 2570n {vdd} 2571n 0
+ 2590n 0 2591n {vdd} 2600n {vdd} 2601n 0 2620n 0 2621n {vdd} 2630n {vdd} 2631n 0 2650n 0
+ 2651n {vdd} 2660n {vdd} 2661n 0 2680n 0 2681n {vdd} 2690n {vdd} 2691n 0 2710n 0 2711n {vdd}
+ 2720n {vdd} 2721n 0 2740n 0 2741n {vdd} 2750n {vdd} 2751n 0 2770n 0 2771n {vdd} 2780n {vdd}
+ 2781n 0 2800n 0 2801n {vdd} 2810n {vdd} 2811n 0 2830n 0 2831n {vdd} 2840n {vdd} 2841n 0
+ 2860n 0 2861n {vdd} 2870n {vdd} 2871n 0 2890n 0 2891n {vdd} 2900n {vdd} 2901n 0 2920n 0
+ 2921n {vdd} 2930n {vdd} 2931n 0 2950n 0 2951n {vdd} 2960n {vdd} 2961n 0 2980n 0 2981n {vdd}
+ 2990n {vdd} 2991n 0 3010n 0 3011n {vdd} 3020n {vdd} 3021n 0 3040n 0 3041n {vdd} 3050n {vdd}
+ 3051n 0 3070n 0 3071n {vdd} 3080n {vdd} 3081n 0)

* stored words at the start
.ic v(xdut.xbit_0_0.q)={vdd} v(xdut.xbit_0_0.qb)=0 v(xdut.xbit_0_1.q)={vdd}
+ v(xdut.xbit_0_1.qb)=0 v(xdut.xbit_0_2.q)={vdd} v(xdut.xbit_0_2.qb)=0 v(xdut.xbit_0_3.q)={vdd}
+ v(xdut.xbit_0_3.qb)=0 v(xdut.xbit_0_4.q)={vdd} v(xdut.xbit_0_4.qb)=0 v(xdut.xbit_0_5.q)={vdd}
+ v(xdut.xbit_0_5.qb)=0 v(xdut.xbit_0_6.q)={vdd} v(xdut.xbit_0_6.qb)=0 v(xdut.xbit_0_7.q)={vdd}
+ v(xdut.xbit_0_7.qb)=0 v(xdut.xbit_0_8.q)={vdd} v(xdut.xbit_0_8.qb)=0 v(xdut.xbit_0_9.q)={vdd}
+ v(xdut.xbit_0_9.qb)=0 v(xdut.xbit_0_10.q)={vdd} v(xdut.xbit_0_10.qb)=0
+ v(xdut.xbit_0_11.q)={vdd} v(xdut.xbit_0_11.qb)=0 v(xdut.xbit_0_12.q)={vdd}
+ v(xdut.xbit_0_12.qb)=0 v(xdut.xbit_0_13.q)={vdd} v(xdut.xbit_0_13.qb)=0
+ v(xdut.xbit_0_14.q)={vdd} v(xdut.xbit_0_14.qb)=0 v(xdut.xbit_0_15.q)={vdd}
+ v(xdut.xbit_0_15.qb)=0 v(xdut.xbit_1_0.q)={vdd} v(xdut.xbit_1_0.qb)=0 v(xdut.xbit_1_1.q)={vdd}
+ v(xdut.xbit_1_1.qb)=0 v(xdut.xbit_1_2.q)={vdd} v(xdut.xbit_1_2.qb)=0 v(xdut.xbit_1_3.q)={vdd}
+ v(xdut.xbit_1_3.qb)=0 v(xdut.xbit_1_4.q)={vdd} v(xdut.xbit_1_4.qb)=0 v(xdut.xbit_1_5.q)={vdd}
+ v(xdut.xbit_1_5.qb)=0 v(xdut.xbit_1_6.q)={vdd} v(xdut.xbit_1_6.qb)=0 v(xdut.xbit_1_7.q)={vdd}
+ v(xdut.xbit_1_7.qb)=0 v(xdut.xbit_1_8.q)={vdd} v(xdut.xbit_1_8.qb)=0 v(xdut.xbit_1_9.q)={vdd}
+ v(xdut.xbit_1_9.qb)=0 v(xdut.xbit_1_10.q)={vdd} v(xdut.xbit_1_10.qb)=0
+ v(xdut.xbit_1_11.q)={vdd} v(xdut.xbit_1_11.qb)=0 v(xdut.xbit_1_12.q)={vdd}
+ v(xdut.xbit_1_12.qb)=0 v(xdut.xbit_1_13.q)={vdd} v(xdut.xbit_1_13.qb)=0
+ v(xdut.xbit_1_14.q)={vdd} v(xdut.xbit_1_14.qb)=0 v(xdut.xbit_1_15.q)={vdd}
+ v(xdut.xbit_1_15.qb)=0 v(xdut.xbit_2_0.q)={vdd} v(xdut.xbit_2_0.qb)=0 v(xdut.xbit_2_1.q)={vdd}
+ v(xdut.xbit_2_1.qb)=0 v(xdut.xbit_2_2.q)={vdd} v(xdut.xbit_2_2.qb)=0 v(xdut.xbit_2_3.q)={vdd}
+ v(xdut.xbit_2_3.qb)=0 v(xdut.xbit_2_4.q)={vdd} v(xdut.xbit_2_4.qb)=0 v(xdut.xbit_2_5.q)={vdd}
+ v(xdut.xbit_2_5.qb)=0 v(xdut.xbit_2_6.q)={vdd} v(xdut.xbit_2_6.qb)=0 v(xdut.xbit_2_7.q)={vdd}
+ v(xdut.xbit_2_7.qb)=0 v(xdut.xbit_2_8.q)={vdd} v(xdut.xbit_2_8.qb)=0 v(xdut.xbit_2_9.q)={vdd}
+ v(xdut.xbit_2_9.qb)=0 v(xdut.xbit_2_10.q)={vdd} v(xdut.xbit_2_10.qb)=0
+ v(xdut.xbit_2_11.q)={vdd} v(xdut.xbit_2_11.qb)=0 v(xdut.xbit_2_12.q)={vdd}
+ v(xdut.xbit_2_12.qb)=0 v(xdut.xbit_2_13.q)={vdd} v(xdut.xbit_2_13.qb)=0
+ v(xdut.xbit_2_14.q)={vdd} v(xdut.xbit_2_14.qb)=0 v(xdut.xbit_2_15.q)={vdd}
+ v(xdut.xbit_2_15.qb)=0 v(xdut.xbit_3_0.q)={vdd} v(xdut.xbit_3_0.qb)=0 v(xdut.xbit_3_1.q)={vdd}
+ v(xdut.xbit_3_1.qb)=0 v(xdut.xbit_3_2.q)={vdd} v(xdut.xbit_3_2.qb)=0 v(xdut.xbit_3_3.q)={vdd}
+ v(xdut.xbit_3_3.qb)=0 v(xdut.xbit_3_4.q)={vdd} v(xdut.xbit_3_4.qb)=0 v(xdut.xbit_3_5.q)={vdd}
+ v(xdut.xbit_3_5.qb)=0 v(xdut.xbit_3_6.q)={vdd} v(xdut.xbit_3_6.qb)=0 v(xdut.xbit_3_7.q)={vdd}
+ v(xdut.xbit_3_7.qb)=0 v(xdut.xbit_3_8.q)={vdd} v(xdut.xbit_3_8.qb)=0 v(xdut.xbit_3_9.q)={vdd}
+ v(xdut.xbit_3_9.qb)=0 v(xdut.xbit_3_10.q)={vdd} v(xdut.xbit_3_10.qb)=0
+ v(xdut.xbit_3_11.q)={vdd} v(xdut.xbit_3_11.qb)=0 v(xdut.xbit_3_12.q)={vdd}
+ v(xdut.xbit_3_12.qb)=0 v(xdut.xbit_3_13.q)={vdd} v(xdut.xbit_3_13.qb)=0
+ v(xdut.xbit_3_14.q)={vdd} v(xdut.xbit_3_14.qb)=0 v(xdut.xbit_3_15.q)={vdd}
+ v(xdut.xbit_3_15.qb)=0 v(xdut.xbit_4_0.q)={vdd} v(xdut.xbit_4_0.qb)=0 v(xdut.xbit_4_1.q)={vdd}
+ v(xdut.xbit_4_1.qb)=0 v(xdut.xbit_4_2.q)={vdd} v(xdut.xbit_4_2.qb)=0 v(xdut.xbit_4_3.q)={vdd}
+ v(xdut.xbit_4_3.qb)=0 v(xdut.xbit_4_4.q)={vdd} v(xdut.xbit_4_4.qb)=0 v(xdut.xbit_4_5.q)={vdd}
+ v(xdut.xbit_4_5.qb)=0 v(xdut.xbit_4_6.q)={vdd} v(xdut.xbit_4_6.qb)=0 v(xdut.xbit_4_7.q)={vdd}
+ v(xdut.xbit_4_7.qb)=0 v(xdut.xbit_4_8.q)={vdd} v(xdut.xbit_4_8.qb)=0 v(xdut.xbit_4_9.q)={vdd}
+ v(xdut.xbit_4_9.qb)=0 v(xdut.xbit_4_10.q)={vdd} v(xdut.xbit_4_10.qb)=0
+ v(xdut.xbit_4_11.q)={vdd} v(xdut.xbit_4_11.qb)=0 v(xdut.xbit_4_12.q)={vdd}
+ v(xdut.xbit_4_12.qb)=0 v(xdut.xbit_4_13.q)={vdd} v(xdut.xbit_4_13.qb)=0
+ v(xdut.xbit_4_14.q)={vdd} v(xdut.xbit_4_14.qb)=0 v(xdut.xbit_4_15.q)={vdd}
+ v(xdut.xbit_4_15.qb)=0 v(xdut.xbit_5_0.q)={vdd} v(xdut.xbit_5_0.qb)=0 v(xdut.xbit_5_1.q)={vdd}
+ v(xdut.xbit_5_1.qb)=0 v(xdut.xbit_5_2.q)={vdd} v(xdut.xbit_5_2.qb)=0 v(xdut.xbit_5_3.q)={vdd}
+ v(xdut.xbit_5_3.qb)=0 v(xdut.xbit_5_4.q)={vdd} v(xdut.xbit_5_4.qb)=0 v(xdut.xbit_5_5.q)={vdd}
+ v(xdut.xbit_5_5.qb)=0 v(xdut.xbit_5_6.q)={vdd} v(xdut.xbit_5_6.qb)=0 v(xdut.xbit_5_7.q)={vdd}
+ v(xdut.xbit_5_7.qb)=0 v(xdut.xbit_5_8.q)={vdd} v(xdut.xbit_5_8.qb)=0 v(xdut.xbit_5_9.q)={vdd}
+ v(xdut.xbit_5_9.qb)=0 v(xdut.xbit_5_10.q)={vdd} v(xdut.xbit_5_10.qb)=0
+ v(xdut.xbit_5_11.q)={vdd} v(xdut.xbit_5_11.qb)=0 v(xdut.xbit_5_12.q)={vdd}
+ v(xdut.xbit_5_12.qb)=0 v(xdut.xbit_5_13.q)={vdd} v(xdut.xbit_5_13.qb)=0
+ v(xdut.xbit_5_14.q)={vdd} v(xdut.xbit_5_14.qb)=0 v(xdut.xbit_5_15.q)={vdd}
+ v(xdut.xbit_5_15.qb)=0 v(xdut.xbit_6_0.q)={vdd} v(xdut.xbit_6_0.qb)=0 v(xdut.xbit_6_1.q)={vdd}
+ v(xdut.xbit_6_1.qb)=0 v(xdut.xbit_6_2.q)={vdd} v(xdut.xbit_6_2.qb)=0 v(xdut.xbit_6_3.q)={vdd}
+ v(xdut.xbit_6_3.qb)=0 v(xdut.xbit_6_4.q)={vdd} v(xdut.xbit_6_4.qb)=0 v(xdut.xbit_6_5.q)={vdd}
+ v(xdut.xbit_6_5.qb)=0 v(xdut.xbit_6_6.q)={vdd} v(xdut.xbit_6_6.qb)=0 v(xdut.xbit_6_7.q)={vdd}
+ v(xdut.xbit_6_7.qb)=0 v(xdut.xbit_6_8.q)={vdd} v(xdut.xbit_6_8.qb)=0 v(xdut.xbit_6_9.q)={vdd}
+ v(xdut.xbit_6_9.qb)=0 v(xdut.xbit_6_10.q)={vdd} v(xdut.xbit_6_10.qb)=0
+ v(xdut.xbit_6_11.q)={vdd} v(xdut.xbit_6_11.qb)=0 v(xdut.xbit_6_12.q)={vdd}
+ v(xdut.xbit_6_12.qb)=0 v(xdut.xbit_6_13.q)={vdd} v(xdut.xbit_6_13.qb)=0
+ v(xdut.xbit_6_14.q)={vdd} v(xdut.xbit_6_14.qb)=0 v(xdut.xbit_6_15.q)={vdd}
+ v(xdut.xbit_6_15.qb)=0 v(xdut.xbit_7_0.q)={vdd} v(xdut.xbit_7_0.qb)=0 v(xdut.xbit_7_1.q)={vdd}
+ v(xdut.xbit_7_1.qb)=0 v(xdut.xbit_7_2.q)={vdd} v(xdut.xbit_7_2.qb)=0 v(xdut.xbit_7_3.q)={vdd}
+ v(xdut.xbit_7_3.qb)=0 v(xdut.xbit_7_4.q)={vdd} v(xdut.xbit_7_4.qb)=0 v(xdut.xbit_7_5.q)={vdd}
+ v(xdut.xbit_7_5.qb)=0 v(xdut.xbit_7_6.q)={vdd} v(xdut.xbit_7_6.qb)=0 v(xdut.xbit_7_7.q)={vdd}
+ v(xdut.xbit_7_7.qb)=0 v(xdut.xbit_7_8.q)={vdd} v(xdut.xbit_7_8.qb)=0 v(xdut.xbit_7_9.q)={vdd}
+ v(xdut.xbit_7_9.qb)=0 v(xdut.xbit_7_10.q)={vdd} v(xdut.xbit_7_10.qb)=0
+ v(xdut.xbit_7_11.q)={vdd} v(xdut.xbit_7_11.qb)=0 v(xdut.xbit_7_12.q)={vdd}
+ v(xdut.xbit_7_12.qb)=0 v(xdut.xbit_7_13.q)={vdd} v(xdut.xbit_7_13.qb)=0
+ v(xdut.xbit_7_14.q)={vdd} v(xdut.xbit_7_14.qb)=0 v(xdut.xbit_7_15.q)={vdd}
+ v(xdut.xbit_7_15.qb)=0 v(xdut.xbit_8_0.q)={vdd} v(xdut.xbit_8_0.qb)=0 v(xdut.xbit_8_1.q)={vdd}
+ v(xdut.xbit_8_1.qb)=0 v(xdut.xbit_8_2.q)={vdd} v(xdut.xbit_8_2.qb)=0 v(xdut.xbit_8_3.q)={vdd}
+ v(xdut.xbit_8_3.qb)=0 v(xdut.xbit_8_4.q)={vdd} v(xdut.xbit_8_4.qb)=0 v(xdut.xbit_8_5.q)={vdd}
+ v(xdut.xbit_8_5.qb)=0 v(xdut.xbit_8_6.q)={vdd} v(xdut.xbit_8_6.qb)=0 v(xdut.xbit_8_7.q)={vdd}
+ v(xdut.xbit_8_7.qb)=0 v(xdut.xbit_8_8.q)={vdd} v(xdut.xbit_8_8.qb)=0 v(xdut.xbit_8_9.q)={vdd}
+ v(xdut.xbit_8_9.qb)=0 v(xdut.xbit_8_10.q)={vdd} v(xdut.xbit_8_10.qb)=0
+ v(xdut.xbit_8_11.q)={vdd} v(xdut.xbit_8_11.qb)=0 v(xdut.xbit_8_12.q)={vdd}
+ v(xdut.xbit_8_12.qb)=0 v(xdut.xbit_8_13.q)={vdd} v(xdut.xbit_8_13.qb)=0
+ v(xdut.xbit_8_14.q)={vdd} v(xdut.xbit_8_14.qb)=0 v(xdut.xbit_8_15.q)={vdd}
+ v(xdut.xbit_8_15.qb)=0 v(xdut.xbit_9_0.q)={vdd} v(xdut.xbit_9_0.qb)=0 v(xdut.xbit_9_1.q)={vdd}
+ v(xdut.xbit_9_1.qb)=0 v(xdut.xbit_9_2.q)={vdd} v(xdut.xbit_9_2.qb)=0 v(xdut.xbit_9_3.q)={vdd}
+ v(xdut.xbit_9_3.qb)=0 v(xdut.xbit_9_4.q)={vdd} v(xdut.xbit_9_4.qb)=0 v(xdut.xbit_9_5.q)={vdd}
+ v(xdut.xbit_9_5.qb)=0 v(xdut.xbit_9_6.q)={vdd} v(xdut.xbit_9_6.qb)=0 v(xdut.xbit_9_7.q)={vdd}
+ v(xdut.xbit_9_7.qb)=0 v(xdut.xbit_9_8.q)={vdd} v(xdut.xbit_9_8.qb)=0 v(xdut.xbit_9_9.q)={vdd}
+ v(xdut.xbit_9_9.qb)=0 v(xdut.xbit_9_10.q)={vdd} v(xdut.xbit_9_10.qb)=0
+ v(xdut.xbit_9_11.q)={vdd} v(xdut.xbit_9_11.qb)=0 v(xdut.xbit_9_12.q)={vdd}
+ v(xdut.xbit_9_12.qb)=0 v(xdut.xbit_9_13.q)={vdd} v(xdut.xbit_9_13.qb)=0
+ v(xdut.xbit_9_14.q)={vdd} v(xdut.xbit_9_14.qb)=0 v(xdut.xbit_9_15.q)={vdd}
+ v(xdut.xbit_9_15.qb)=0 v(xdut.xbit_10_0.q)={vdd} v(xdut.xbit_10_0.qb)=0
+ v(xdut.xbit_10_1.q)={vdd} v(xdut.xbit_10_1.qb)=0 v(xdut.xbit_10_2.q)={vdd}
+ v(xdut.xbit_10_2.qb)=0 v(xdut.xbit_10_3.q)={vdd} v(xdut.xbit_10_3.qb)=0
+ v(xdut.xbit_10_4.q)={vdd} v(xdut.xbit_10_4.qb)=0 v(xdut.xbit_10_5.q)={vdd}
+ v(xdut.xbit_10_5.qb)=0 v(xdut.xbit_10_6.q)={vdd} v(xdut.xbit_10_6.qb)=0
+ v(xdut.xbit_10_7.q)={vdd} v(xdut.xbit_10_7.qb)=0 v(xdut.xbit_10_8.q)={vdd}
+ v(xdut.xbit_10_8.qb)=0 v(xdut.xbit_10_9.q)={vdd} v(xdut.xbit_10_9.qb)=0
+ v(xdut.xbit_10_10.q)={vdd} v(xdut.xbit_10_10.qb)=0 v(xdut.xbit_10_11.q)={vdd}
+ v(xdut.xbit_10_11.qb)=0 v(xdut.xbit_10_12.q)={vdd} v(xdut.xbit_10_12.qb)=0
+ v(xdut.xbit_10_13.q)={vdd} v(xdut.xbit_10_13.qb)=0 v(xdut.xbit_10_14.q)={vdd}
+ v(xdut.xbit_10_14.qb)=0 v(xdut.xbit_10_15.q)={vdd} v(xdut.xbit_10_15.qb)=0
+ v(xdut.xbit_11_0.q)={vdd} v(xdut.xbit_11_0.qb)=0 v(xdut.xbit_11_1.q)={vdd}
+ v(xdut.xbit_11_1.qb)=0 v(xdut.xbit_11_2.q)={vdd} v(xdut.xbit_11_2.qb)=0
+ v(xdut.xbit_11_3.q)={vdd} v(xdut.xbit_11_3.qb)=0 v(xdut.xbit_11_4.q)={vdd}
+ v(xdut.xbit_11_4.qb)=0 v(xdut.xbit_11_5.q)={vdd} v(xdut.xbit_11_5.qb)=0
+ v(xdut.xbit_11_6.q)={vdd} v(xdut.xbit_11_6.qb)=0 v(xdut.xbit_11_7.q)={vdd}
+ v(xdut.xbit_11_7.qb)=0 v(xdut.xbit_11_8.q)={vdd} v(xdut.xbit_11_8.qb)=0
+ v(xdut.xbit_11_9.q)={vdd} v(xdut.xbit_11_9.qb)=0 v(xdut.xbit_11_10.q)={vdd}
+ v(xdut.xbit_11_10.qb)=0 v(xdut.xbit_11_11.q)={vdd} v(xdut.xbit_11_11.qb)=0
+ v(xdut.xbit_11_12.q)={vdd} v(xdut.xbit_11_12.qb)=0 v(xdut.xbit_11_13.q)={vdd}
+ v(xdut.xbit_11_13.qb)=0 v(xdut.xbit_11_14.q)={vdd} v(xdut.xbit_11_14.qb)=0
+ v(xdut.xbit_11_15.q)={vdd} v(xdut.xbit_11_15.qb)=0 v(xdut.xbit_12_0.q)={vdd}
+ v(xdut.xbit_12_0.qb)=0 v(xdut.xbit_12_1.q)={vdd} v(xdut.xbit_12_1.qb)=0
+ v(xdut.xbit_12_2.q)={vdd} v(xdut.xbit_12_2.qb)=0 v(xdut.xbit_12_3.q)={vdd}
+ v(xdut.xbit_12_3.qb)=0 v(xdut.xbit_12_4.q)={vdd} v(xdut.xbit_12_4.qb)=0
+ v(xdut.xbit_12_5.q)={vdd} v(xdut.xbit_12_5.qb)=0 v(xdut.xbit_12_6.q)={vdd}
+ v(xdut.xbit_12_6.qb)=0 v(xdut.xbit_12_7.q)={vdd} v(xdut.xbit_12_7.qb)=0
+ v(xdut.xbit_12_8.q)={vdd} v(xdut.xbit_12_8.qb)=0 v(xdut.xbit_12_9.q)={vdd}
+ v(xdut.xbit_12_9.qb)=0 v(xdut.xbit_12_10.q)={vdd} v(xdut.xbit_12_10.qb)=0
+ v(xdut.xbit_12_11.q)={vdd} v(xdut.xbit_12_11.qb)=0 v(xdut.xbit_12_12.q)={vdd}
+ v(xdut.xbit_12_12.qb)=0 v(xdut.xbit_12_13.q)={vdd} v(xdut.xbit_12_13.qb)=0
+ v(xdut.xbit_12_14.q)={vdd} v(xdut.xbit_12_14.qb)=0 v(xdut.xbit_12_15.q)={vdd}
+ v(xdut.xbit_12_15.qb)=0 v(xdut.xbit_13_0.q)={vdd} v(xdut.xbit_13_0.qb)=0
+ v(xdut.xbit_13_1.q)={vdd} v(xdut.xbit_13_1.qb)=0 v(xdut.xbit_13_2.q)={vdd}
+ v(xdut.xbit_13_2.qb)=0 v(xdut.xbit_13_3.q)={vdd} v(xdut.xbit_13_3.qb)=0
+ v(xdut.xbit_13_4.q)={vdd} v(xdut.xbit_13_4.qb)=0 v(xdut.xbit_13_5.q)={vdd}
+ v(xdut.xbit_13_5.qb)=0 v(xdut.xbit_13_6.q)={vdd} v(xdut.xbit_13_6.qb)=0
+ v(xdut.xbit_13_7.q)={vdd} v(xdut.xbit_13_7.qb)=0 v(xdut.xbit_13_8.q)={vdd}
+ v(xdut.xbit_13_8.qb)=0 v(xdut.xbit_13_9.q)={vdd} v(xdut.xbit_13_9.qb)=0
+ v(xdut.xbit_13_10.q)={vdd} v(xdut.xbit_13_10.qb)=0 v(xdut.xbit_13_11.q)={vdd}
+ v(xdut.xbit_13_11.qb)=0 v(xdut.xbit_13_12.q)={vdd} v(xdut.xbit_13_12.qb)=0
+ v(xdut.xbit_13_13.q)={vdd} v(xdut.xbit_13_13.qb)=0 v(xdut.xbit_13_14.q)={vdd}
+ v(xdut.xbit_13_14.qb)=0 v(xdut.xbit_13_15.q)={vdd} v(xdut.xbit_13_15.qb)=0
+ v(xdut.xbit_14_0.q)={vdd} v(xdut.xbit_14_0.qb)=0 v(xdut.xbit_14_1.q)={vdd}
+ v(xdut.xbit_14_1.qb)=0 v(xdut.xbit_14_2.q)={vdd} v(xdut.xbit_14_2.qb)=0
+ v(xdut.xbit_14_3.q)={vdd} v(xdut.xbit_14_3.qb)=0 v(xdut.xbit_14_4.q)={vdd}
+ v(xdut.xbit_14_4.qb)=0 v(xdut.xbit_14_5.q)={vdd} v(xdut.xbit_14_5.qb)=0
+ v(xdut.xbit_14_6.q)={vdd} v(xdut.xbit_14_6.qb)=0 v(xdut.xbit_14_7.q)={vdd}
+ v(xdut.xbit_14_7.qb)=0 v(xdut.xbit_14_8.q)={vdd} v(xdut.xbit_14_8.qb)=0
+ v(xdut.xbit_14_9.q)={vdd} v(xdut.xbit_14_9.qb)=0 v(xdut.xbit_14_10.q)={vdd}
+ v(xdut.xbit_14_10.qb)=0 v(xdut.xbit_14_11.q)={vdd} v(xdut.xbit_14_11.qb)=0
+ v(xdut.xbit_14_12.q)={vdd} v(xdut.xbit_14_12.qb)=0 v(xdut.xbit_14_13.q)={vdd}
+ v(xdut.xbit_14_13.qb)=0 v(xdut.xbit_14_14.q)={vdd} v(xdut.xbit_14_14.qb)=0
+ v(xdut.xbit_14_15.q)={vdd} v(xdut.xbit_14_15.qb)=0 v(xdut.xbit_15_0.q)={vdd}
+ v(xdut.xbit_15_0.qb)=0 v(xdut.xbit_15_1.q)={vdd} v(xdut.xbit_15_1.qb)=0
+ v(xdut.xbit_15_2.q)={vdd} v(xdut.xbit_15_2.qb)=0 v(xdut.xbit_15_3.q)={vdd}
+ v(xdut.xbit_15_3.qb)=0 v(xdut.xbit_15_4.q)={vdd} v(xdut.xbit_15_4.qb)=0
+ v(xdut.xbit_15_5.q)={vdd} v(xdut.xbit_15_5.qb)=0 v(xdut.xbit_15_6.q)={vdd}
+ v(xdut.xbit_15_6.qb)=0 v(xdut.xbit_15_7.q)={vdd} v(xdut.xbit_15_7.qb)=0
+ v(xdut.xbit_15_8.q)={vdd} v(xdut.xbit_15_8.qb)=0 v(xdut.xbit_15_9.q)={vdd}
+ v(xdut.xbit_15_9.qb)=0 v(xdut.xbit_15_10.q)={vdd} v(xdut.xbit_15_10.qb)=0
+ v(xdut.xbit_15_11.q)={vdd} v(xdut.xbit_15_11.qb)=0 v(xdut.xbit_15_12.q)={vdd}
+ v(xdut.xbit_15_12.qb)=0 v(xdut.xbit_15_13.q)={vdd} v(xdut.xbit_15_13.qb)=0
+ v(xdut.xbit_15_14.q)={vdd} v(xdut.xbit_15_14.qb)=0 v(xdut.xbit_15_15.q)={vdd}
+ v(xdut.xbit_15_15.qb)=0

.control
set num_threads=1
tran 5n 3100n
set wr_singlescale
set wr_vecnames
wrdata search.txt v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xdut.ml0) v(xdut.ml1) v(xdut.ml2) v(xdut.ml3) v(xdut.ml4) v(xdut.ml5) v(xdut.ml6) v(xdut.ml7) v(xdut.ml8) v(xdut.ml9) v(xdut.ml10) v(xdut.ml11) v(xdut.ml12) v(xdut.ml13) v(xdut.ml14) v(xdut.ml15) v(pre_n) v(se) v(syn_in) i(vmeas) v(vdd)
.endc
.end
