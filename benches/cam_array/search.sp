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
vwl0 wl0 0 pwl(0 0 407n 0 408n {vdd} 417n {vdd} 418n 0 1077n 0 1078n {vdd} 1087n {vdd} 1088n 0)
vwl1 wl1 0 pwl(0 0 427n 0 428n {vdd} 437n {vdd} 438n 0 1097n 0 1098n {vdd} 1107n {vdd} 1108n 0)
vwl2 wl2 0 pwl(0 0 447n 0 448n {vdd} 457n {vdd} 458n 0 1117n 0 1118n {vdd} 1127n {vdd} 1128n 0)
vwl3 wl3 0 pwl(0 0 467n 0 468n {vdd} 477n {vdd} 478n 0 1137n 0 1138n {vdd} 1147n {vdd} 1148n 0)
vwl4 wl4 0 pwl(0 0 487n 0 488n {vdd} 497n {vdd} 498n 0 1157n 0 1158n {vdd} 1167n {vdd} 1168n 0)
vwl5 wl5 0 pwl(0 0 507n 0 508n {vdd} 517n {vdd} 518n 0 1177n 0 1178n {vdd} 1187n {vdd} 1188n 0)
vwl6 wl6 0 pwl(0 0 527n 0 528n {vdd} 537n {vdd} 538n 0 1197n 0 1198n {vdd} 1207n {vdd} 1208n 0)
vwl7 wl7 0 pwl(0 0 547n 0 548n {vdd} 557n {vdd} 558n 0 1217n 0 1218n {vdd} 1227n {vdd} 1228n 0)
vwl8 wl8 0 pwl(0 0 567n 0 568n {vdd} 577n {vdd} 578n 0 1237n 0 1238n {vdd} 1247n {vdd} 1248n 0)
vwl9 wl9 0 pwl(0 0 587n 0 588n {vdd} 597n {vdd} 598n 0 1257n 0 1258n {vdd} 1267n {vdd} 1268n 0)
vwl10 wl10 0 pwl(0 0 607n 0 608n {vdd} 617n {vdd} 618n 0 1277n 0 1278n {vdd} 1287n {vdd}
+ 1288n 0)
vwl11 wl11 0 pwl(0 0 627n 0 628n {vdd} 637n {vdd} 638n 0 1297n 0 1298n {vdd} 1307n {vdd}
+ 1308n 0)
vwl12 wl12 0 pwl(0 0 647n 0 648n {vdd} 657n {vdd} 658n 0 1317n 0 1318n {vdd} 1327n {vdd}
+ 1328n 0)
vwl13 wl13 0 pwl(0 0 667n 0 668n {vdd} 677n {vdd} 678n 0 1337n 0 1338n {vdd} 1347n {vdd}
+ 1348n 0)
vwl14 wl14 0 pwl(0 0 687n 0 688n {vdd} 697n {vdd} 698n 0 1357n 0 1358n {vdd} 1367n {vdd}
+ 1368n 0)
vwl15 wl15 0 pwl(0 0 707n 0 708n {vdd} 717n {vdd} 718n 0 1377n 0 1378n {vdd} 1387n {vdd}
+ 1388n 0)
vwd0 wd0 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0)
vwd1 wd1 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1110n {vdd} 1111n 0
+ 1130n 0 1131n {vdd} 1150n {vdd} 1151n 0 1170n 0 1171n {vdd} 1190n {vdd} 1191n 0 1210n 0
+ 1211n {vdd} 1230n {vdd} 1231n 0 1250n 0 1251n {vdd} 1270n {vdd} 1271n 0 1290n 0 1291n {vdd}
+ 1310n {vdd} 1311n 0 1330n 0 1331n {vdd} 1350n {vdd} 1351n 0 1370n 0 1371n {vdd} 1390n {vdd}
+ 1391n 0)
vwd2 wd2 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0
+ 1110n 0 1111n {vdd} 1150n {vdd} 1151n 0 1190n 0 1191n {vdd} 1230n {vdd} 1231n 0 1270n 0
+ 1271n {vdd} 1310n {vdd} 1311n 0 1350n 0 1351n {vdd} 1390n {vdd} 1391n 0)
vwd3 wd3 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1130n {vdd} 1131n 0
+ 1170n 0 1171n {vdd} 1210n {vdd} 1211n 0 1250n 0 1251n {vdd} 1290n {vdd} 1291n 0 1330n 0
+ 1331n {vdd} 1370n {vdd} 1371n 0)
vwd4 wd4 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0
+ 1150n 0 1151n {vdd} 1230n {vdd} 1231n 0 1310n 0 1311n {vdd} 1390n {vdd} 1391n 0)
vwd5 wd5 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1110n {vdd} 1111n 0
+ 1130n 0 1131n {vdd} 1170n {vdd} 1171n 0 1190n 0 1191n {vdd} 1210n {vdd} 1211n 0 1250n 0
+ 1251n {vdd} 1270n {vdd} 1271n 0 1290n 0 1291n {vdd} 1330n {vdd} 1331n 0 1350n 0 1351n {vdd}
+ 1370n {vdd} 1371n 0)
vwd6 wd6 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0
+ 1110n 0 1111n {vdd} 1190n {vdd} 1191n 0 1270n 0 1271n {vdd} 1350n {vdd} 1351n 0)
vwd7 wd7 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1130n {vdd} 1131n 0
+ 1150n 0 1151n {vdd} 1170n {vdd} 1171n 0 1210n 0 1211n {vdd} 1230n {vdd} 1231n 0 1250n 0
+ 1251n {vdd} 1290n {vdd} 1291n 0 1310n 0 1311n {vdd} 1330n {vdd} 1331n 0 1370n 0 1371n {vdd}
+ 1390n {vdd} 1391n 0)
vwd8 wd8 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0
+ 1230n 0 1231n {vdd} 1390n {vdd} 1391n 0)
vwd9 wd9 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1110n {vdd} 1111n 0
+ 1130n 0 1131n {vdd} 1150n {vdd} 1151n 0 1170n 0 1171n {vdd} 1190n {vdd} 1191n 0 1210n 0
+ 1211n {vdd} 1250n {vdd} 1251n 0 1270n 0 1271n {vdd} 1290n {vdd} 1291n 0 1310n 0 1311n {vdd}
+ 1330n {vdd} 1331n 0 1350n 0 1351n {vdd} 1370n {vdd} 1371n 0)
vwd10 wd10 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0
+ 1110n 0 1111n {vdd} 1150n {vdd} 1151n 0 1190n 0 1191n {vdd} 1270n {vdd} 1271n 0 1310n 0
+ 1311n {vdd} 1350n {vdd} 1351n 0)
vwd11 wd11 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1130n {vdd} 1131n 0
+ 1170n 0 1171n {vdd} 1210n {vdd} 1211n 0 1230n 0 1231n {vdd} 1250n {vdd} 1251n 0 1290n 0
+ 1291n {vdd} 1330n {vdd} 1331n 0 1370n 0 1371n {vdd} 1390n {vdd} 1391n 0)
vwd12 wd12 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0
+ 1150n 0 1151n {vdd} 1310n {vdd} 1311n 0)
vwd13 wd13 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1110n {vdd} 1111n 0
+ 1130n 0 1131n {vdd} 1170n {vdd} 1171n 0 1190n 0 1191n {vdd} 1210n {vdd} 1211n 0 1230n 0
+ 1231n {vdd} 1250n {vdd} 1251n 0 1270n 0 1271n {vdd} 1290n {vdd} 1291n 0 1330n 0 1331n {vdd}
+ 1350n {vdd} 1351n 0 1370n 0 1371n {vdd} 1390n {vdd} 1391n 0)
vwd14 wd14 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0
+ 1110n 0 1111n {vdd} 1190n {vdd} 1191n 0 1230n 0 1231n {vdd} 1270n {vdd} 1271n 0 1350n 0
+ 1351n {vdd} 1390n {vdd} 1391n 0)
vwd15 wd15 0 pwl(0 0 400n 0 401n {vdd} 720n {vdd} 721n 0 1090n 0 1091n {vdd} 1130n {vdd} 1131n 0
+ 1150n 0 1151n {vdd} 1170n {vdd} 1171n 0 1210n 0 1211n {vdd} 1250n {vdd} 1251n 0 1290n 0
+ 1291n {vdd} 1310n {vdd} 1311n 0 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0)
vwe we 0 pwl(0 0 406n 0 407n {vdd} 418n {vdd} 419n 0 426n 0 427n {vdd} 438n {vdd} 439n 0 446n 0
+ 447n {vdd} 458n {vdd} 459n 0 466n 0 467n {vdd} 478n {vdd} 479n 0 486n 0 487n {vdd} 498n {vdd}
+ 499n 0 506n 0 507n {vdd} 518n {vdd} 519n 0 526n 0 527n {vdd} 538n {vdd} 539n 0 546n 0
+ 547n {vdd} 558n {vdd} 559n 0 566n 0 567n {vdd} 578n {vdd} 579n 0 586n 0 587n {vdd} 598n {vdd}
+ 599n 0 606n 0 607n {vdd} 618n {vdd} 619n 0 626n 0 627n {vdd} 638n {vdd} 639n 0 646n 0
+ 647n {vdd} 658n {vdd} 659n 0 666n 0 667n {vdd} 678n {vdd} 679n 0 686n 0 687n {vdd} 698n {vdd}
+ 699n 0 706n 0 707n {vdd} 718n {vdd} 719n 0 1076n 0 1077n {vdd} 1088n {vdd} 1089n 0 1096n 0
+ 1097n {vdd} 1108n {vdd} 1109n 0 1116n 0 1117n {vdd} 1128n {vdd} 1129n 0 1136n 0 1137n {vdd}
+ 1148n {vdd} 1149n 0 1156n 0 1157n {vdd} 1168n {vdd} 1169n 0 1176n 0 1177n {vdd} 1188n {vdd}
+ 1189n 0 1196n 0 1197n {vdd} 1208n {vdd} 1209n 0 1216n 0 1217n {vdd} 1228n {vdd} 1229n 0
+ 1236n 0 1237n {vdd} 1248n {vdd} 1249n 0 1256n 0 1257n {vdd} 1268n {vdd} 1269n 0 1276n 0
+ 1277n {vdd} 1288n {vdd} 1289n 0 1296n 0 1297n {vdd} 1308n {vdd} 1309n 0 1316n 0 1317n {vdd}
+ 1328n {vdd} 1329n 0 1336n 0 1337n {vdd} 1348n {vdd} 1349n 0 1356n 0 1357n {vdd} 1368n {vdd}
+ 1369n 0 1376n 0 1377n {vdd} 1388n {vdd} 1389n 0)
vpch_n pch_n 0 pwl(0 0 405n 0 406n {vdd} 420n {vdd} 421n 0 425n 0 426n {vdd} 440n {vdd} 441n 0
+ 445n 0 446n {vdd} 460n {vdd} 461n 0 465n 0 466n {vdd} 480n {vdd} 481n 0 485n 0 486n {vdd}
+ 500n {vdd} 501n 0 505n 0 506n {vdd} 520n {vdd} 521n 0 525n 0 526n {vdd} 540n {vdd} 541n 0
+ 545n 0 546n {vdd} 560n {vdd} 561n 0 565n 0 566n {vdd} 580n {vdd} 581n 0 585n 0 586n {vdd}
+ 600n {vdd} 601n 0 605n 0 606n {vdd} 620n {vdd} 621n 0 625n 0 626n {vdd} 640n {vdd} 641n 0
+ 645n 0 646n {vdd} 660n {vdd} 661n 0 665n 0 666n {vdd} 680n {vdd} 681n 0 685n 0 686n {vdd}
+ 700n {vdd} 701n 0 705n 0 706n {vdd} 720n {vdd} 721n 0 1075n 0 1076n {vdd} 1090n {vdd} 1091n 0
+ 1095n 0 1096n {vdd} 1110n {vdd} 1111n 0 1115n 0 1116n {vdd} 1130n {vdd} 1131n 0 1135n 0
+ 1136n {vdd} 1150n {vdd} 1151n 0 1155n 0 1156n {vdd} 1170n {vdd} 1171n 0 1175n 0 1176n {vdd}
+ 1190n {vdd} 1191n 0 1195n 0 1196n {vdd} 1210n {vdd} 1211n 0 1215n 0 1216n {vdd} 1230n {vdd}
+ 1231n 0 1235n 0 1236n {vdd} 1250n {vdd} 1251n 0 1255n 0 1256n {vdd} 1270n {vdd} 1271n 0
+ 1275n 0 1276n {vdd} 1290n {vdd} 1291n 0 1295n 0 1296n {vdd} 1310n {vdd} 1311n 0 1315n 0
+ 1316n {vdd} 1330n {vdd} 1331n 0 1335n 0 1336n {vdd} 1350n {vdd} 1351n 0 1355n 0 1356n {vdd}
+ 1370n {vdd} 1371n 0 1375n 0 1376n {vdd} 1390n {vdd} 1391n 0)
vsd0 sd0 0 pwl(0 0 80n 0 81n {vdd} 100n {vdd} 101n 0 720n 0 721n {vdd} 750n {vdd} 751n 0 770n 0
+ 771n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1710n 0 1711n {vdd}
+ 1740n {vdd} 1741n 0 1800n 0 1801n {vdd} 1830n {vdd} 1831n 0 1860n 0 1861n {vdd} 1890n {vdd}
+ 1891n 0 1920n 0 1921n {vdd} 1950n {vdd} 1951n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd1 sd1 0 pwl(0 0 100n 0 101n {vdd} 120n {vdd} 121n 0 720n 0 721n {vdd} 770n {vdd} 771n 0
+ 790n 0 791n {vdd} 1070n {vdd} 1071n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0 1450n 0
+ 1451n {vdd} 1470n {vdd} 1471n 0 1490n 0 1491n {vdd} 1510n {vdd} 1511n 0 1530n 0 1531n {vdd}
+ 1550n {vdd} 1551n 0 1570n 0 1571n {vdd} 1590n {vdd} 1591n 0 1610n 0 1611n {vdd} 1630n {vdd}
+ 1631n 0 1650n 0 1651n {vdd} 1670n {vdd} 1671n 0 1690n 0 1691n {vdd} 1710n {vdd} 1711n 0
+ 1770n 0 1771n {vdd} 1830n {vdd} 1831n 0 1890n 0 1891n {vdd} 1950n {vdd} 1951n 0 1980n 0
+ 1981n {vdd} 2010n {vdd} 2011n 0)
vsd2 sd2 0 pwl(0 0 120n 0 121n {vdd} 140n {vdd} 141n 0 720n 0 721n {vdd} 790n {vdd} 791n 0
+ 810n 0 811n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1430n 0
+ 1431n {vdd} 1470n {vdd} 1471n 0 1510n 0 1511n {vdd} 1550n {vdd} 1551n 0 1590n 0 1591n {vdd}
+ 1630n {vdd} 1631n 0 1670n 0 1671n {vdd} 1770n {vdd} 1771n 0 1830n 0 1831n {vdd} 1950n {vdd}
+ 1951n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd3 sd3 0 pwl(0 0 140n 0 141n {vdd} 160n {vdd} 161n 0 720n 0 721n {vdd} 810n {vdd} 811n 0
+ 830n 0 831n {vdd} 1070n {vdd} 1071n 0 1410n 0 1411n {vdd} 1450n {vdd} 1451n 0 1490n 0
+ 1491n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd} 1610n {vdd} 1611n 0 1650n 0 1651n {vdd}
+ 1690n {vdd} 1691n 0 1770n 0 1771n {vdd} 1890n {vdd} 1891n 0 1980n 0 1981n {vdd} 2010n {vdd}
+ 2011n 0)
vsd4 sd4 0 pwl(0 0 160n 0 161n {vdd} 180n {vdd} 181n 0 720n 0 721n {vdd} 830n {vdd} 831n 0
+ 850n 0 851n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1470n 0
+ 1471n {vdd} 1550n {vdd} 1551n 0 1630n 0 1631n {vdd} 1830n {vdd} 1831n 0 1890n 0 1891n {vdd}
+ 1950n {vdd} 1951n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd5 sd5 0 pwl(0 0 180n 0 181n {vdd} 200n {vdd} 201n 0 720n 0 721n {vdd} 850n {vdd} 851n 0
+ 870n 0 871n {vdd} 1070n {vdd} 1071n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0 1450n 0
+ 1451n {vdd} 1490n {vdd} 1491n 0 1510n 0 1511n {vdd} 1530n {vdd} 1531n 0 1570n 0 1571n {vdd}
+ 1590n {vdd} 1591n 0 1610n 0 1611n {vdd} 1650n {vdd} 1651n 0 1670n 0 1671n {vdd} 1690n {vdd}
+ 1691n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd6 sd6 0 pwl(0 0 200n 0 201n {vdd} 220n {vdd} 221n 0 720n 0 721n {vdd} 870n {vdd} 871n 0
+ 890n 0 891n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1430n 0
+ 1431n {vdd} 1510n {vdd} 1511n 0 1590n 0 1591n {vdd} 1670n {vdd} 1671n 0 1710n 0 1711n {vdd}
+ 1890n {vdd} 1891n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd7 sd7 0 pwl(0 0 220n 0 221n {vdd} 240n {vdd} 241n 0 720n 0 721n {vdd} 890n {vdd} 891n 0
+ 910n 0 911n {vdd} 1070n {vdd} 1071n 0 1410n 0 1411n {vdd} 1450n {vdd} 1451n 0 1470n 0
+ 1471n {vdd} 1490n {vdd} 1491n 0 1530n 0 1531n {vdd} 1550n {vdd} 1551n 0 1570n 0 1571n {vdd}
+ 1610n {vdd} 1611n 0 1630n 0 1631n {vdd} 1650n {vdd} 1651n 0 1690n 0 1691n {vdd} 1710n {vdd}
+ 1711n 0 1830n 0 1831n {vdd} 1950n {vdd} 1951n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd8 sd8 0 pwl(0 0 240n 0 241n {vdd} 260n {vdd} 261n 0 720n 0 721n {vdd} 910n {vdd} 911n 0
+ 930n 0 931n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1550n 0
+ 1551n {vdd} 1770n {vdd} 1771n 0 1830n 0 1831n {vdd} 1950n {vdd} 1951n 0 1980n 0 1981n {vdd}
+ 2010n {vdd} 2011n 0)
vsd9 sd9 0 pwl(0 0 260n 0 261n {vdd} 280n {vdd} 281n 0 720n 0 721n {vdd} 930n {vdd} 931n 0
+ 950n 0 951n {vdd} 1070n {vdd} 1071n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0 1450n 0
+ 1451n {vdd} 1470n {vdd} 1471n 0 1490n 0 1491n {vdd} 1510n {vdd} 1511n 0 1530n 0 1531n {vdd}
+ 1570n {vdd} 1571n 0 1590n 0 1591n {vdd} 1610n {vdd} 1611n 0 1630n 0 1631n {vdd} 1650n {vdd}
+ 1651n 0 1670n 0 1671n {vdd} 1690n {vdd} 1691n 0 1770n 0 1771n {vdd} 1890n {vdd} 1891n 0
+ 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd10 sd10 0 pwl(0 0 280n 0 281n {vdd} 300n {vdd} 301n 0 720n 0 721n {vdd} 950n {vdd} 951n 0
+ 970n 0 971n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1430n 0
+ 1431n {vdd} 1470n {vdd} 1471n 0 1510n 0 1511n {vdd} 1590n {vdd} 1591n 0 1630n 0 1631n {vdd}
+ 1670n {vdd} 1671n 0 1710n 0 1711n {vdd} 1770n {vdd} 1771n 0 1980n 0 1981n {vdd} 2010n {vdd}
+ 2011n 0)
vsd11 sd11 0 pwl(0 0 300n 0 301n {vdd} 320n {vdd} 321n 0 720n 0 721n {vdd} 970n {vdd} 971n 0
+ 990n 0 991n {vdd} 1070n {vdd} 1071n 0 1410n 0 1411n {vdd} 1450n {vdd} 1451n 0 1490n 0
+ 1491n {vdd} 1530n {vdd} 1531n 0 1550n 0 1551n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd}
+ 1650n {vdd} 1651n 0 1690n 0 1691n {vdd} 1710n {vdd} 1711n 0 1770n 0 1771n {vdd} 1830n {vdd}
+ 1831n 0 1890n 0 1891n {vdd} 1950n {vdd} 1951n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd12 sd12 0 pwl(0 0 320n 0 321n {vdd} 340n {vdd} 341n 0 720n 0 721n {vdd} 990n {vdd} 991n 0
+ 1010n 0 1011n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1470n 0
+ 1471n {vdd} 1630n {vdd} 1631n 0 1710n 0 1711n {vdd} 1890n {vdd} 1891n 0 1980n 0 1981n {vdd}
+ 2010n {vdd} 2011n 0)
vsd13 sd13 0 pwl(0 0 340n 0 341n {vdd} 360n {vdd} 361n 0 720n 0 721n {vdd} 1010n {vdd} 1011n 0
+ 1030n 0 1031n {vdd} 1070n {vdd} 1071n 0 1410n 0 1411n {vdd} 1430n {vdd} 1431n 0 1450n 0
+ 1451n {vdd} 1490n {vdd} 1491n 0 1510n 0 1511n {vdd} 1530n {vdd} 1531n 0 1550n 0 1551n {vdd}
+ 1570n {vdd} 1571n 0 1590n 0 1591n {vdd} 1610n {vdd} 1611n 0 1650n 0 1651n {vdd} 1670n {vdd}
+ 1671n 0 1690n 0 1691n {vdd} 1710n {vdd} 1711n 0 1830n 0 1831n {vdd} 1950n {vdd} 1951n 0
+ 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vsd14 sd14 0 pwl(0 0 360n 0 361n {vdd} 380n {vdd} 381n 0 720n 0 721n {vdd} 1030n {vdd} 1031n 0
+ 1050n 0 1051n {vdd} 1070n {vdd} 1071n 0 1390n 0 1391n {vdd} 1410n {vdd} 1411n 0 1430n 0
+ 1431n {vdd} 1510n {vdd} 1511n 0 1550n 0 1551n {vdd} 1590n {vdd} 1591n 0 1670n 0 1671n {vdd}
+ 1830n {vdd} 1831n 0 1890n 0 1891n {vdd} 1950n {vdd} 1951n 0 1980n 0 1981n {vdd} 2010n {vdd}
+ 2011n 0)
vsd15 sd15 0 pwl(0 0 380n 0 381n {vdd} 400n {vdd} 401n 0 720n 0 721n {vdd} 1050n {vdd} 1051n 0
+ 1410n 0 1411n {vdd} 1450n {vdd} 1451n 0 1470n 0 1471n {vdd} 1490n {vdd} 1491n 0 1530n 0
+ 1531n {vdd} 1570n {vdd} 1571n 0 1610n 0 1611n {vdd} 1630n {vdd} 1631n 0 1650n 0 1651n {vdd}
+ 1690n {vdd} 1691n 0 1980n 0 1981n {vdd} 2010n {vdd} 2011n 0)
vse se 0 pwl(0 0 56n 0 57n {vdd} 70n {vdd} 71n 0 86n 0 87n {vdd} 100n {vdd} 101n 0 106n 0
+ 107n {vdd} 120n {vdd} 121n 0 126n 0 127n {vdd} 140n {vdd} 141n 0 146n 0 147n {vdd} 160n {vdd}
+ 161n 0 166n 0 167n {vdd} 180n {vdd} 181n 0 186n 0 187n {vdd} 200n {vdd} 201n 0 206n 0
+ 207n {vdd} 220n {vdd} 221n 0 226n 0 227n {vdd} 240n {vdd} 241n 0 246n 0 247n {vdd} 260n {vdd}
+ 261n 0 266n 0 267n {vdd} 280n {vdd} 281n 0 286n 0 287n {vdd} 300n {vdd} 301n 0 306n 0
+ 307n {vdd} 320n {vdd} 321n 0 326n 0 327n {vdd} 340n {vdd} 341n 0 346n 0 347n {vdd} 360n {vdd}
+ 361n 0 366n 0 367n {vdd} 380n {vdd} 381n 0 386n 0 387n {vdd} 400n {vdd} 401n 0 726n 0
+ 727n {vdd} 740n {vdd} 741n 0 756n 0 757n {vdd} 770n {vdd} 771n 0 776n 0 777n {vdd} 790n {vdd}
+ 791n 0 796n 0 797n {vdd} 810n {vdd} 811n 0 816n 0 817n {vdd} 830n {vdd} 831n 0 836n 0
+ 837n {vdd} 850n {vdd} 851n 0 856n 0 857n {vdd} 870n {vdd} 871n 0 876n 0 877n {vdd} 890n {vdd}
+ 891n 0 896n 0 897n {vdd} 910n {vdd} 911n 0 916n 0 917n {vdd} 930n {vdd} 931n 0 936n 0
+ 937n {vdd} 950n {vdd} 951n 0 956n 0 957n {vdd} 970n {vdd} 971n 0 976n 0 977n {vdd} 990n {vdd}
+ 991n 0 996n 0 997n {vdd} 1010n {vdd} 1011n 0 1016n 0 1017n {vdd} 1030n {vdd} 1031n 0 1036n 0
+ 1037n {vdd} 1050n {vdd} 1051n 0 1056n 0 1057n {vdd} 1070n {vdd} 1071n 0 1396n 0 1397n {vdd}
+ 1410n {vdd} 1411n 0 1416n 0 1417n {vdd} 1430n {vdd} 1431n 0 1436n 0 1437n {vdd} 1450n {vdd}
+ 1451n 0 1456n 0 1457n {vdd} 1470n {vdd} 1471n 0 1476n 0 1477n {vdd} 1490n {vdd} 1491n 0
+ 1496n 0 1497n {vdd} 1510n {vdd} 1511n 0 1516n 0 1517n {vdd} 1530n {vdd} 1531n 0 1536n 0
+ 1537n {vdd} 1550n {vdd} 1551n 0 1556n 0 1557n {vdd} 1570n {vdd} 1571n 0 1576n 0 1577n {vdd}
+ 1590n {vdd} 1591n 0 1596n 0 1597n {vdd} 1610n {vdd} 1611n 0 1616n 0 1617n {vdd} 1630n {vdd}
+ 1631n 0 1636n 0 1637n {vdd} 1650n {vdd} 1651n 0 1656n 0 1657n {vdd} 1670n {vdd} 1671n 0
+ 1676n 0 1677n {vdd} 1690n {vdd} 1691n 0 1696n 0 1697n {vdd} 1710n {vdd} 1711n 0 1716n 0
+ 1717n {vdd} 1730n {vdd} 1731n 0 1746n 0 1747n {vdd} 1760n {vdd} 1761n 0 1776n 0 1777n {vdd}
+ 1790n {vdd} 1791n 0 1806n 0 1807n {vdd} 1820n {vdd} 1821n 0 1836n 0 1837n {vdd} 1850n {vdd}
+ 1851n 0 1866n 0 1867n {vdd} 1880n {vdd} 1881n 0 1896n 0 1897n {vdd} 1910n {vdd} 1911n 0
+ 1926n 0 1927n {vdd} 1940n {vdd} 1941n 0 1956n 0 1957n {vdd} 1970n {vdd} 1971n 0 1986n 0
+ 1987n {vdd} 2000n {vdd} 2001n 0 2016n 0 2017n {vdd} 2030n {vdd} 2031n 0)
vpre_n pre_n 0 pwl(0 0 56n 0 57n {vdd} 70n {vdd} 71n 0 86n 0 87n {vdd} 100n {vdd} 101n 0 106n 0
+ 107n {vdd} 120n {vdd} 121n 0 126n 0 127n {vdd} 140n {vdd} 141n 0 146n 0 147n {vdd} 160n {vdd}
+ 161n 0 166n 0 167n {vdd} 180n {vdd} 181n 0 186n 0 187n {vdd} 200n {vdd} 201n 0 206n 0
+ 207n {vdd} 220n {vdd} 221n 0 226n 0 227n {vdd} 240n {vdd} 241n 0 246n 0 247n {vdd} 260n {vdd}
+ 261n 0 266n 0 267n {vdd} 280n {vdd} 281n 0 286n 0 287n {vdd} 300n {vdd} 301n 0 306n 0
+ 307n {vdd} 320n {vdd} 321n 0 326n 0 327n {vdd} 340n {vdd} 341n 0 346n 0 347n {vdd} 360n {vdd}
+ 361n 0 366n 0 367n {vdd} 380n {vdd} 381n 0 386n 0 387n {vdd} 400n {vdd} 401n 0 726n 0
+ 727n {vdd} 740n {vdd} 741n 0 756n 0 757n {vdd} 770n {vdd} 771n 0 776n 0 777n {vdd} 790n {vdd}
+ 791n 0 796n 0 797n {vdd} 810n {vdd} 811n 0 816n 0 817n {vdd} 830n {vdd} 831n 0 836n 0
+ 837n {vdd} 850n {vdd} 851n 0 856n 0 857n {vdd} 870n {vdd} 871n 0 876n 0 877n {vdd} 890n {vdd}
+ 891n 0 896n 0 897n {vdd} 910n {vdd} 911n 0 916n 0 917n {vdd} 930n {vdd} 931n 0 936n 0
+ 937n {vdd} 950n {vdd} 951n 0 956n 0 957n {vdd} 970n {vdd} 971n 0 976n 0 977n {vdd} 990n {vdd}
+ 991n 0 996n 0 997n {vdd} 1010n {vdd} 1011n 0 1016n 0 1017n {vdd} 1030n {vdd} 1031n 0 1036n 0
+ 1037n {vdd} 1050n {vdd} 1051n 0 1056n 0 1057n {vdd} 1070n {vdd} 1071n 0 1396n 0 1397n {vdd}
+ 1410n {vdd} 1411n 0 1416n 0 1417n {vdd} 1430n {vdd} 1431n 0 1436n 0 1437n {vdd} 1450n {vdd}
+ 1451n 0 1456n 0 1457n {vdd} 1470n {vdd} 1471n 0 1476n 0 1477n {vdd} 1490n {vdd} 1491n 0
+ 1496n 0 1497n {vdd} 1510n {vdd} 1511n 0 1516n 0 1517n {vdd} 1530n {vdd} 1531n 0 1536n 0
+ 1537n {vdd} 1550n {vdd} 1551n 0 1556n 0 1557n {vdd} 1570n {vdd} 1571n 0 1576n 0 1577n {vdd}
+ 1590n {vdd} 1591n 0 1596n 0 1597n {vdd} 1610n {vdd} 1611n 0 1616n 0 1617n {vdd} 1630n {vdd}
+ 1631n 0 1636n 0 1637n {vdd} 1650n {vdd} 1651n 0 1656n 0 1657n {vdd} 1670n {vdd} 1671n 0
+ 1676n 0 1677n {vdd} 1690n {vdd} 1691n 0 1696n 0 1697n {vdd} 1710n {vdd} 1711n 0 1716n 0
+ 1717n {vdd} 1730n {vdd} 1731n 0 1746n 0 1747n {vdd} 1760n {vdd} 1761n 0 1776n 0 1777n {vdd}
+ 1790n {vdd} 1791n 0 1806n 0 1807n {vdd} 1820n {vdd} 1821n 0 1836n 0 1837n {vdd} 1850n {vdd}
+ 1851n 0 1866n 0 1867n {vdd} 1880n {vdd} 1881n 0 1896n 0 1897n {vdd} 1910n {vdd} 1911n 0
+ 1926n 0 1927n {vdd} 1940n {vdd} 1941n 0 1956n 0 1957n {vdd} 1970n {vdd} 1971n 0 1986n 0
+ 1987n {vdd} 2000n {vdd} 2001n 0 2016n 0 2017n {vdd} 2030n {vdd} 2031n 0)
vlat lat 0 pwl(0 0 62n 0 63n {vdd} 68n {vdd} 69n 0 92n 0 93n {vdd} 98n {vdd} 99n 0 112n 0
+ 113n {vdd} 118n {vdd} 119n 0 132n 0 133n {vdd} 138n {vdd} 139n 0 152n 0 153n {vdd} 158n {vdd}
+ 159n 0 172n 0 173n {vdd} 178n {vdd} 179n 0 192n 0 193n {vdd} 198n {vdd} 199n 0 212n 0
+ 213n {vdd} 218n {vdd} 219n 0 232n 0 233n {vdd} 238n {vdd} 239n 0 252n 0 253n {vdd} 258n {vdd}
+ 259n 0 272n 0 273n {vdd} 278n {vdd} 279n 0 292n 0 293n {vdd} 298n {vdd} 299n 0 312n 0
+ 313n {vdd} 318n {vdd} 319n 0 332n 0 333n {vdd} 338n {vdd} 339n 0 352n 0 353n {vdd} 358n {vdd}
+ 359n 0 372n 0 373n {vdd} 378n {vdd} 379n 0 392n 0 393n {vdd} 398n {vdd} 399n 0 732n 0
+ 733n {vdd} 738n {vdd} 739n 0 762n 0 763n {vdd} 768n {vdd} 769n 0 782n 0 783n {vdd} 788n {vdd}
+ 789n 0 802n 0 803n {vdd} 808n {vdd} 809n 0 822n 0 823n {vdd} 828n {vdd} 829n 0 842n 0
+ 843n {vdd} 848n {vdd} 849n 0 862n 0 863n {vdd} 868n {vdd} 869n 0 882n 0 883n {vdd} 888n {vdd}
+ 889n 0 902n 0 903n {vdd} 908n {vdd} 909n 0 922n 0 923n {vdd} 928n {vdd} 929n 0 942n 0
+ 943n {vdd} 948n {vdd} 949n 0 962n 0 963n {vdd} 968n {vdd} 969n 0 982n 0 983n {vdd} 988n {vdd}
+ 989n 0 1002n 0 1003n {vdd} 1008n {vdd} 1009n 0 1022n 0 1023n {vdd} 1028n {vdd} 1029n 0 1042n 0
+ 1043n {vdd} 1048n {vdd} 1049n 0 1062n 0 1063n {vdd} 1068n {vdd} 1069n 0 1402n 0 1403n {vdd}
+ 1408n {vdd} 1409n 0 1422n 0 1423n {vdd} 1428n {vdd} 1429n 0 1442n 0 1443n {vdd} 1448n {vdd}
+ 1449n 0 1462n 0 1463n {vdd} 1468n {vdd} 1469n 0 1482n 0 1483n {vdd} 1488n {vdd} 1489n 0
+ 1502n 0 1503n {vdd} 1508n {vdd} 1509n 0 1522n 0 1523n {vdd} 1528n {vdd} 1529n 0 1542n 0
+ 1543n {vdd} 1548n {vdd} 1549n 0 1562n 0 1563n {vdd} 1568n {vdd} 1569n 0 1582n 0 1583n {vdd}
+ 1588n {vdd} 1589n 0 1602n 0 1603n {vdd} 1608n {vdd} 1609n 0 1622n 0 1623n {vdd} 1628n {vdd}
+ 1629n 0 1642n 0 1643n {vdd} 1648n {vdd} 1649n 0 1662n 0 1663n {vdd} 1668n {vdd} 1669n 0
+ 1682n 0 1683n {vdd} 1688n {vdd} 1689n 0 1702n 0 1703n {vdd} 1708n {vdd} 1709n 0 1722n 0
+ 1723n {vdd} 1728n {vdd} 1729n 0 1752n 0 1753n {vdd} 1758n {vdd} 1759n 0 1782n 0 1783n {vdd}
+ 1788n {vdd} 1789n 0 1812n 0 1813n {vdd} 1818n {vdd} 1819n 0 1842n 0 1843n {vdd} 1848n {vdd}
+ 1849n 0 1872n 0 1873n {vdd} 1878n {vdd} 1879n 0 1902n 0 1903n {vdd} 1908n {vdd} 1909n 0
+ 1932n 0 1933n {vdd} 1938n {vdd} 1939n 0 1962n 0 1963n {vdd} 1968n {vdd} 1969n 0 1992n 0
+ 1993n {vdd} 1998n {vdd} 1999n 0 2022n 0 2023n {vdd} 2028n {vdd} 2029n 0)
vevt evt 0 pwl(0 0 70n 0 71n {vdd} 80n {vdd} 81n 0 740n 0 741n {vdd} 750n {vdd} 751n 0 1730n 0
+ 1731n {vdd} 1740n {vdd} 1741n 0 1760n 0 1761n {vdd} 1770n {vdd} 1771n 0 1790n 0 1791n {vdd}
+ 1800n {vdd} 1801n 0 1820n 0 1821n {vdd} 1830n {vdd} 1831n 0 1850n 0 1851n {vdd} 1860n {vdd}
+ 1861n 0 1880n 0 1881n {vdd} 1890n {vdd} 1891n 0 1910n 0 1911n {vdd} 1920n {vdd} 1921n 0
+ 1940n 0 1941n {vdd} 1950n {vdd} 1951n 0 1970n 0 1971n {vdd} 1980n {vdd} 1981n 0 2000n 0
+ 2001n {vdd} 2010n {vdd} 2011n 0 2030n 0 2031n {vdd} 2040n {vdd} 2041n 0)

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
tran 5n 2060n
set wr_singlescale
set wr_vecnames
wrdata search.txt v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xdut.ml0) v(xdut.ml1) v(xdut.ml2) v(xdut.ml3) v(xdut.ml4) v(xdut.ml5) v(xdut.ml6) v(xdut.ml7) v(xdut.ml8) v(xdut.ml9) v(xdut.ml10) v(xdut.ml11) v(xdut.ml12) v(xdut.ml13) v(xdut.ml14) v(xdut.ml15) v(pre_n) v(se) v(syn_in) i(vmeas) v(vdd)
.endc
.end
