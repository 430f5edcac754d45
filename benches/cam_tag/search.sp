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
vwl0 wl0 0 pwl(0 0 95n 0 96n {vdd} 135n {vdd} 136n 0 8795n 0 8796n {vdd} 8835n {vdd} 8836n 0)
vwl1 wl1 0 pwl(0 0 195n 0 196n {vdd} 235n {vdd} 236n 0 8895n 0 8896n {vdd} 8935n {vdd} 8936n 0)
vwl2 wl2 0 pwl(0 0 295n 0 296n {vdd} 335n {vdd} 336n 0 8995n 0 8996n {vdd} 9035n {vdd} 9036n 0)
vwl3 wl3 0 pwl(0 0 395n 0 396n {vdd} 435n {vdd} 436n 0 9095n 0 9096n {vdd} 9135n {vdd} 9136n 0)
vwd0 wd0 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 8850n 0
+ 8851n {vdd} 8950n {vdd} 8951n 0 9050n 0 9051n {vdd} 9150n {vdd} 9151n 0)
vwd1 wd1 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 8850n 0
+ 8851n {vdd} 8950n {vdd} 8951n 0 9050n 0 9051n {vdd} 9150n {vdd} 9151n 0)
vwd2 wd2 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 350n 0 351n {vdd} 450n {vdd} 451n 0 8850n 0
+ 8851n {vdd} 9050n {vdd} 9051n 0)
vwd3 wd3 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 350n 0 351n {vdd} 450n {vdd} 451n 0 8850n 0
+ 8851n {vdd} 9050n {vdd} 9051n 0)
vwd4 wd4 0 pwl(0 0 150n 0 151n {vdd} 350n {vdd} 351n 0 8750n 0 8751n {vdd} 8850n {vdd} 8851n 0
+ 9050n 0 9051n {vdd} 9150n {vdd} 9151n 0)
vwd5 wd5 0 pwl(0 0 150n 0 151n {vdd} 350n {vdd} 351n 0 8750n 0 8751n {vdd} 8850n {vdd} 8851n 0
+ 9050n 0 9051n {vdd} 9150n {vdd} 9151n 0)
vwd6 wd6 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 8750n 0 8751n {vdd} 8850n {vdd} 8851n 0 8950n 0 8951n {vdd} 9050n {vdd} 9051n 0)
vwd7 wd7 0 pwl(0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0
+ 8750n 0 8751n {vdd} 8850n {vdd} 8851n 0 8950n 0 8951n {vdd} 9050n {vdd} 9051n 0)
vwe we 0 pwl(0 0 90n 0 91n {vdd} 140n {vdd} 141n 0 190n 0 191n {vdd} 240n {vdd} 241n 0 290n 0
+ 291n {vdd} 340n {vdd} 341n 0 390n 0 391n {vdd} 440n {vdd} 441n 0 8790n 0 8791n {vdd}
+ 8840n {vdd} 8841n 0 8890n 0 8891n {vdd} 8940n {vdd} 8941n 0 8990n 0 8991n {vdd} 9040n {vdd}
+ 9041n 0 9090n 0 9091n {vdd} 9140n {vdd} 9141n 0)
vpch_n pch_n 0 pwl(0 0 80n 0 81n {vdd} 150n {vdd} 151n 0 180n 0 181n {vdd} 250n {vdd} 251n 0
+ 280n 0 281n {vdd} 350n {vdd} 351n 0 380n 0 381n {vdd} 450n {vdd} 451n 0 8780n 0 8781n {vdd}
+ 8850n {vdd} 8851n 0 8880n 0 8881n {vdd} 8950n {vdd} 8951n 0 8980n 0 8981n {vdd} 9050n {vdd}
+ 9051n 0 9080n 0 9081n {vdd} 9150n {vdd} 9151n 0)
vsd0 sd0 0 pwl(0 0 450n 0 451n {vdd} 550n {vdd} 551n 0 1650n 0 1651n {vdd} 2350n {vdd} 2351n 0
+ 3450n 0 3451n {vdd} 3550n {vdd} 3551n 0 4250n 0 4251n {vdd} 4350n {vdd} 4351n 0 5450n 0
+ 5451n {vdd} 6150n {vdd} 6151n 0 7250n 0 7251n {vdd} 7350n {vdd} 7351n 0 8150n 0 8151n {vdd}
+ 8250n {vdd} 8251n 0 8350n 0 8351n {vdd} 8450n {vdd} 8451n 0 8550n 0 8551n {vdd} 8650n {vdd}
+ 8651n 0 10250n 0 10251n {vdd} 10350n {vdd} 10351n 0 11050n 0 11051n {vdd} 11150n {vdd}
+ 11151n 0 12250n 0 12251n {vdd} 12950n {vdd} 12951n 0 14050n 0 14051n {vdd} 14150n {vdd}
+ 14151n 0 14850n 0 14851n {vdd} 14950n {vdd} 14951n 0 16050n 0 16051n {vdd} 16750n {vdd}
+ 16751n 0 16850n 0 16851n {vdd} 16950n {vdd} 16951n 0 17050n 0 17051n {vdd} 17150n {vdd}
+ 17151n 0)
vsd1 sd1 0 pwl(0 0 450n 0 451n {vdd} 550n {vdd} 551n 0 1550n 0 1551n {vdd} 1650n {vdd} 1651n 0
+ 1750n 0 1751n {vdd} 2350n {vdd} 2351n 0 3550n 0 3551n {vdd} 3650n {vdd} 3651n 0 4250n 0
+ 4251n {vdd} 4350n {vdd} 4351n 0 5350n 0 5351n {vdd} 5450n {vdd} 5451n 0 5550n 0 5551n {vdd}
+ 6150n {vdd} 6151n 0 7350n 0 7351n {vdd} 7450n {vdd} 7451n 0 8150n 0 8151n {vdd} 8250n {vdd}
+ 8251n 0 8350n 0 8351n {vdd} 8450n {vdd} 8451n 0 8550n 0 8551n {vdd} 8650n {vdd} 8651n 0
+ 10350n 0 10351n {vdd} 10450n {vdd} 10451n 0 11050n 0 11051n {vdd} 11150n {vdd} 11151n 0
+ 12150n 0 12151n {vdd} 12250n {vdd} 12251n 0 12350n 0 12351n {vdd} 12950n {vdd} 12951n 0
+ 14150n 0 14151n {vdd} 14250n {vdd} 14251n 0 14850n 0 14851n {vdd} 14950n {vdd} 14951n 0
+ 15950n 0 15951n {vdd} 16050n {vdd} 16051n 0 16150n 0 16151n {vdd} 16750n {vdd} 16751n 0
+ 16850n 0 16851n {vdd} 16950n {vdd} 16951n 0 17050n 0 17051n {vdd} 17150n {vdd} 17151n 0)
vsd2 sd2 0 pwl(0 0 450n 0 451n {vdd} 550n {vdd} 551n 0 1550n 0 1551n {vdd} 1750n {vdd} 1751n 0
+ 1850n 0 1851n {vdd} 2350n {vdd} 2351n 0 3650n 0 3651n {vdd} 3750n {vdd} 3751n 0 5550n 0
+ 5551n {vdd} 5650n {vdd} 5651n 0 6150n 0 6151n {vdd} 6250n {vdd} 6251n 0 7250n 0 7251n {vdd}
+ 7450n {vdd} 7451n 0 7550n 0 7551n {vdd} 8050n {vdd} 8051n 0 8150n 0 8151n {vdd} 8250n {vdd}
+ 8251n 0 8350n 0 8351n {vdd} 8450n {vdd} 8451n 0 8650n 0 8651n {vdd} 8750n {vdd} 8751n 0
+ 10450n 0 10451n {vdd} 10550n {vdd} 10551n 0 11050n 0 11051n {vdd} 11150n {vdd} 11151n 0
+ 12150n 0 12151n {vdd} 12350n {vdd} 12351n 0 12450n 0 12451n {vdd} 13050n {vdd} 13051n 0
+ 14050n 0 14051n {vdd} 14250n {vdd} 14251n 0 14350n 0 14351n {vdd} 14850n {vdd} 14851n 0
+ 16150n 0 16151n {vdd} 16250n {vdd} 16251n 0 16850n 0 16851n {vdd} 17050n {vdd} 17051n 0)
vsd3 sd3 0 pwl(0 0 450n 0 451n {vdd} 550n {vdd} 551n 0 1550n 0 1551n {vdd} 1850n {vdd} 1851n 0
+ 1950n 0 1951n {vdd} 2350n {vdd} 2351n 0 3750n 0 3751n {vdd} 3850n {vdd} 3851n 0 5650n 0
+ 5651n {vdd} 5750n {vdd} 5751n 0 6150n 0 6151n {vdd} 6250n {vdd} 6251n 0 7250n 0 7251n {vdd}
+ 7550n {vdd} 7551n 0 7650n 0 7651n {vdd} 8050n {vdd} 8051n 0 8150n 0 8151n {vdd} 8250n {vdd}
+ 8251n 0 8350n 0 8351n {vdd} 8450n {vdd} 8451n 0 8650n 0 8651n {vdd} 8750n {vdd} 8751n 0
+ 10550n 0 10551n {vdd} 10650n {vdd} 10651n 0 11050n 0 11051n {vdd} 11150n {vdd} 11151n 0
+ 12150n 0 12151n {vdd} 12450n {vdd} 12451n 0 12550n 0 12551n {vdd} 13050n {vdd} 13051n 0
+ 14050n 0 14051n {vdd} 14350n {vdd} 14351n 0 14450n 0 14451n {vdd} 14850n {vdd} 14851n 0
+ 16250n 0 16251n {vdd} 16350n {vdd} 16351n 0 16850n 0 16851n {vdd} 17050n {vdd} 17051n 0)
vsd4 sd4 0 pwl(0 0 1950n 0 1951n {vdd} 2050n {vdd} 2051n 0 2350n 0 2351n {vdd} 2450n {vdd}
+ 2451n 0 3450n 0 3451n {vdd} 3850n {vdd} 3851n 0 3950n 0 3951n {vdd} 4350n {vdd} 4351n 0
+ 5350n 0 5351n {vdd} 5750n {vdd} 5751n 0 5850n 0 5851n {vdd} 6150n {vdd} 6151n 0 7650n 0
+ 7651n {vdd} 7750n {vdd} 7751n 0 8150n 0 8151n {vdd} 8250n {vdd} 8251n 0 8450n 0 8451n {vdd}
+ 8650n {vdd} 8651n 0 9150n 0 9151n {vdd} 9250n {vdd} 9251n 0 10250n 0 10251n {vdd} 10650n {vdd}
+ 10651n 0 10750n 0 10751n {vdd} 11050n {vdd} 11051n 0 12550n 0 12551n {vdd} 12650n {vdd}
+ 12651n 0 14450n 0 14451n {vdd} 14550n {vdd} 14551n 0 14850n 0 14851n {vdd} 14950n {vdd}
+ 14951n 0 15950n 0 15951n {vdd} 16350n {vdd} 16351n 0 16450n 0 16451n {vdd} 16850n {vdd}
+ 16851n 0 17050n 0 17051n {vdd} 17150n {vdd} 17151n 0)
vsd5 sd5 0 pwl(0 0 2050n 0 2051n {vdd} 2150n {vdd} 2151n 0 2350n 0 2351n {vdd} 2450n {vdd}
+ 2451n 0 3450n 0 3451n {vdd} 3950n {vdd} 3951n 0 4050n 0 4051n {vdd} 4350n {vdd} 4351n 0
+ 5350n 0 5351n {vdd} 5850n {vdd} 5851n 0 5950n 0 5951n {vdd} 6150n {vdd} 6151n 0 7750n 0
+ 7751n {vdd} 7850n {vdd} 7851n 0 8150n 0 8151n {vdd} 8250n {vdd} 8251n 0 8450n 0 8451n {vdd}
+ 8650n {vdd} 8651n 0 9150n 0 9151n {vdd} 9250n {vdd} 9251n 0 10250n 0 10251n {vdd} 10750n {vdd}
+ 10751n 0 10850n 0 10851n {vdd} 11050n {vdd} 11051n 0 12650n 0 12651n {vdd} 12750n {vdd}
+ 12751n 0 14550n 0 14551n {vdd} 14650n {vdd} 14651n 0 14850n 0 14851n {vdd} 14950n {vdd}
+ 14951n 0 15950n 0 15951n {vdd} 16450n {vdd} 16451n 0 16550n 0 16551n {vdd} 16850n {vdd}
+ 16851n 0 17050n 0 17051n {vdd} 17150n {vdd} 17151n 0)
vsd6 sd6 0 pwl(0 0 2150n 0 2151n {vdd} 2250n {vdd} 2251n 0 2350n 0 2351n {vdd} 2450n {vdd}
+ 2451n 0 3450n 0 3451n {vdd} 4050n {vdd} 4051n 0 4150n 0 4151n {vdd} 4250n {vdd} 4251n 0
+ 5950n 0 5951n {vdd} 6050n {vdd} 6051n 0 6150n 0 6151n {vdd} 6250n {vdd} 6251n 0 7250n 0
+ 7251n {vdd} 7850n {vdd} 7851n 0 7950n 0 7951n {vdd} 8050n {vdd} 8051n 0 8150n 0 8151n {vdd}
+ 8250n {vdd} 8251n 0 8450n 0 8451n {vdd} 8550n {vdd} 8551n 0 8650n 0 8651n {vdd} 8750n {vdd}
+ 8751n 0 9150n 0 9151n {vdd} 9250n {vdd} 9251n 0 10250n 0 10251n {vdd} 10850n {vdd} 10851n 0
+ 10950n 0 10951n {vdd} 11050n {vdd} 11051n 0 12750n 0 12751n {vdd} 12850n {vdd} 12851n 0
+ 12950n 0 12951n {vdd} 13050n {vdd} 13051n 0 14050n 0 14051n {vdd} 14650n {vdd} 14651n 0
+ 14750n 0 14751n {vdd} 14850n {vdd} 14851n 0 16550n 0 16551n {vdd} 16650n {vdd} 16651n 0
+ 16750n 0 16751n {vdd} 16850n {vdd} 16851n 0 16950n 0 16951n {vdd} 17050n {vdd} 17051n 0)
vsd7 sd7 0 pwl(0 0 2250n 0 2251n {vdd} 2450n {vdd} 2451n 0 3450n 0 3451n {vdd} 4150n {vdd}
+ 4151n 0 6050n 0 6051n {vdd} 6250n {vdd} 6251n 0 7250n 0 7251n {vdd} 7950n {vdd} 7951n 0
+ 8150n 0 8151n {vdd} 8250n {vdd} 8251n 0 8450n 0 8451n {vdd} 8550n {vdd} 8551n 0 8650n 0
+ 8651n {vdd} 8750n {vdd} 8751n 0 9150n 0 9151n {vdd} 9250n {vdd} 9251n 0 10250n 0 10251n {vdd}
+ 10950n {vdd} 10951n 0 12850n 0 12851n {vdd} 13050n {vdd} 13051n 0 14050n 0 14051n {vdd}
+ 14750n {vdd} 14751n 0 16650n 0 16651n {vdd} 16850n {vdd} 16851n 0 16950n 0 16951n {vdd}
+ 17050n {vdd} 17051n 0)
vse se 0 pwl(0 0 490n 0 491n {vdd} 550n {vdd} 551n 0 1590n 0 1591n {vdd} 1650n {vdd} 1651n 0
+ 1690n 0 1691n {vdd} 1750n {vdd} 1751n 0 1790n 0 1791n {vdd} 1850n {vdd} 1851n 0 1890n 0
+ 1891n {vdd} 1950n {vdd} 1951n 0 1990n 0 1991n {vdd} 2050n {vdd} 2051n 0 2090n 0 2091n {vdd}
+ 2150n {vdd} 2151n 0 2190n 0 2191n {vdd} 2250n {vdd} 2251n 0 2290n 0 2291n {vdd} 2350n {vdd}
+ 2351n 0 2390n 0 2391n {vdd} 2450n {vdd} 2451n 0 3490n 0 3491n {vdd} 3550n {vdd} 3551n 0
+ 3590n 0 3591n {vdd} 3650n {vdd} 3651n 0 3690n 0 3691n {vdd} 3750n {vdd} 3751n 0 3790n 0
+ 3791n {vdd} 3850n {vdd} 3851n 0 3890n 0 3891n {vdd} 3950n {vdd} 3951n 0 3990n 0 3991n {vdd}
+ 4050n {vdd} 4051n 0 4090n 0 4091n {vdd} 4150n {vdd} 4151n 0 4190n 0 4191n {vdd} 4250n {vdd}
+ 4251n 0 4290n 0 4291n {vdd} 4350n {vdd} 4351n 0 5390n 0 5391n {vdd} 5450n {vdd} 5451n 0
+ 5490n 0 5491n {vdd} 5550n {vdd} 5551n 0 5590n 0 5591n {vdd} 5650n {vdd} 5651n 0 5690n 0
+ 5691n {vdd} 5750n {vdd} 5751n 0 5790n 0 5791n {vdd} 5850n {vdd} 5851n 0 5890n 0 5891n {vdd}
+ 5950n {vdd} 5951n 0 5990n 0 5991n {vdd} 6050n {vdd} 6051n 0 6090n 0 6091n {vdd} 6150n {vdd}
+ 6151n 0 6190n 0 6191n {vdd} 6250n {vdd} 6251n 0 7290n 0 7291n {vdd} 7350n {vdd} 7351n 0
+ 7390n 0 7391n {vdd} 7450n {vdd} 7451n 0 7490n 0 7491n {vdd} 7550n {vdd} 7551n 0 7590n 0
+ 7591n {vdd} 7650n {vdd} 7651n 0 7690n 0 7691n {vdd} 7750n {vdd} 7751n 0 7790n 0 7791n {vdd}
+ 7850n {vdd} 7851n 0 7890n 0 7891n {vdd} 7950n {vdd} 7951n 0 7990n 0 7991n {vdd} 8050n {vdd}
+ 8051n 0 8090n 0 8091n {vdd} 8150n {vdd} 8151n 0 8190n 0 8191n {vdd} 8250n {vdd} 8251n 0
+ 8290n 0 8291n {vdd} 8350n {vdd} 8351n 0 8390n 0 8391n {vdd} 8450n {vdd} 8451n 0 8490n 0
+ 8491n {vdd} 8550n {vdd} 8551n 0 8590n 0 8591n {vdd} 8650n {vdd} 8651n 0 8690n 0 8691n {vdd}
+ 8750n {vdd} 8751n 0 9190n 0 9191n {vdd} 9250n {vdd} 9251n 0 10290n 0 10291n {vdd} 10350n {vdd}
+ 10351n 0 10390n 0 10391n {vdd} 10450n {vdd} 10451n 0 10490n 0 10491n {vdd} 10550n {vdd}
+ 10551n 0 10590n 0 10591n {vdd} 10650n {vdd} 10651n 0 10690n 0 10691n {vdd} 10750n {vdd}
+ 10751n 0 10790n 0 10791n {vdd} 10850n {vdd} 10851n 0 10890n 0 10891n {vdd} 10950n {vdd}
+ 10951n 0 10990n 0 10991n {vdd} 11050n {vdd} 11051n 0 11090n 0 11091n {vdd} 11150n {vdd}
+ 11151n 0 12190n 0 12191n {vdd} 12250n {vdd} 12251n 0 12290n 0 12291n {vdd} 12350n {vdd}
+ 12351n 0 12390n 0 12391n {vdd} 12450n {vdd} 12451n 0 12490n 0 12491n {vdd} 12550n {vdd}
+ 12551n 0 12590n 0 12591n {vdd} 12650n {vdd} 12651n 0 12690n 0 12691n {vdd} 12750n {vdd}
+ 12751n 0 12790n 0 12791n {vdd} 12850n {vdd} 12851n 0 12890n 0 12891n {vdd} 12950n {vdd}
+ 12951n 0 12990n 0 12991n {vdd} 13050n {vdd} 13051n 0 14090n 0 14091n {vdd} 14150n {vdd}
+ 14151n 0 14190n 0 14191n {vdd} 14250n {vdd} 14251n 0 14290n 0 14291n {vdd} 14350n {vdd}
+ 14351n 0 14390n 0 14391n {vdd} 14450n {vdd} 14451n 0 14490n 0 14491n {vdd} 14550n {vdd}
+ 14551n 0 14590n 0 14591n {vdd} 14650n {vdd} 14651n 0 14690n 0 14691n {vdd} 14750n {vdd}
+ 14751n 0 14790n 0 14791n {vdd} 14850n {vdd} 14851n 0 14890n 0 14891n {vdd} 14950n {vdd}
+ 14951n 0 15990n 0 15991n {vdd} 16050n {vdd} 16051n 0 16090n 0 16091n {vdd} 16150n {vdd}
+ 16151n 0 16190n 0 16191n {vdd} 16250n {vdd} 16251n 0 16290n 0 16291n {vdd} 16350n {vdd}
+ 16351n 0 16390n 0 16391n {vdd} 16450n {vdd} 16451n 0 16490n 0 16491n {vdd} 16550n {vdd}
+ 16551n 0 16590n 0 16591n {vdd} 16650n {vdd} 16651n 0 16690n 0 16691n {vdd} 16750n {vdd}
+ 16751n 0 16790n 0 16791n {vdd} 16850n {vdd} 16851n 0 16890n 0 16891n {vdd} 16950n {vdd}
+ 16951n 0 16990n 0 16991n {vdd} 17050n {vdd} 17051n 0 17090n 0 17091n {vdd} 17150n {vdd}
+ 17151n 0)
vpre_n pre_n 0 pwl(0 0 490n 0 491n {vdd} 550n {vdd} 551n 0 1590n 0 1591n {vdd} 1650n {vdd}
+ 1651n 0 1690n 0 1691n {vdd} 1750n {vdd} 1751n 0 1790n 0 1791n {vdd} 1850n {vdd} 1851n 0
+ 1890n 0 1891n {vdd} 1950n {vdd} 1951n 0 1990n 0 1991n {vdd} 2050n {vdd} 2051n 0 2090n 0
+ 2091n {vdd} 2150n {vdd} 2151n 0 2190n 0 2191n {vdd} 2250n {vdd} 2251n 0 2290n 0 2291n {vdd}
+ 2350n {vdd} 2351n 0 2390n 0 2391n {vdd} 2450n {vdd} 2451n 0 3490n 0 3491n {vdd} 3550n {vdd}
+ 3551n 0 3590n 0 3591n {vdd} 3650n {vdd} 3651n 0 3690n 0 3691n {vdd} 3750n {vdd} 3751n 0
+ 3790n 0 3791n {vdd} 3850n {vdd} 3851n 0 3890n 0 3891n {vdd} 3950n {vdd} 3951n 0 3990n 0
+ 3991n {vdd} 4050n {vdd} 4051n 0 4090n 0 4091n {vdd} 4150n {vdd} 4151n 0 4190n 0 4191n {vdd}
+ 4250n {vdd} 4251n 0 4290n 0 4291n {vdd} 4350n {vdd} 4351n 0 5390n 0 5391n {vdd} 5450n {vdd}
+ 5451n 0 5490n 0 5491n {vdd} 5550n {vdd} 5551n 0 5590n 0 5591n {vdd} 5650n {vdd} 5651n 0
+ 5690n 0 5691n {vdd} 5750n {vdd} 5751n 0 5790n 0 5791n {vdd} 5850n {vdd} 5851n 0 5890n 0
+ 5891n {vdd} 5950n {vdd} 5951n 0 5990n 0 5991n {vdd} 6050n {vdd} 6051n 0 6090n 0 6091n {vdd}
+ 6150n {vdd} 6151n 0 6190n 0 6191n {vdd} 6250n {vdd} 6251n 0 7290n 0 7291n {vdd} 7350n {vdd}
+ 7351n 0 7390n 0 7391n {vdd} 7450n {vdd} 7451n 0 7490n 0 7491n {vdd} 7550n {vdd} 7551n 0
+ 7590n 0 7591n {vdd} 7650n {vdd} 7651n 0 7690n 0 7691n {vdd} 7750n {vdd} 7751n 0 7790n 0
+ 7791n {vdd} 7850n {vdd} 7851n 0 7890n 0 7891n {vdd} 7950n {vdd} 7951n 0 7990n 0 7991n {vdd}
+ 8050n {vdd} 8051n 0 8090n 0 8091n {vdd} 8150n {vdd} 8151n 0 8190n 0 8191n {vdd} 8250n {vdd}
+ 8251n 0 8290n 0 8291n {vdd} 8350n {vdd} 8351n 0 8390n 0 8391n {vdd} 8450n {vdd} 8451n 0
+ 8490n 0 8491n {vdd} 8550n {vdd} 8551n 0 8590n 0 8591n {vdd} 8650n {vdd} 8651n 0 8690n 0
+ 8691n {vdd} 8750n {vdd} 8751n 0 9190n 0 9191n {vdd} 9250n {vdd} 9251n 0 10290n 0 10291n {vdd}
+ 10350n {vdd} 10351n 0 10390n 0 10391n {vdd} 10450n {vdd} 10451n 0 10490n 0 10491n {vdd}
+ 10550n {vdd} 10551n 0 10590n 0 10591n {vdd} 10650n {vdd} 10651n 0 10690n 0 10691n {vdd}
+ 10750n {vdd} 10751n 0 10790n 0 10791n {vdd} 10850n {vdd} 10851n 0 10890n 0 10891n {vdd}
+ 10950n {vdd} 10951n 0 10990n 0 10991n {vdd} 11050n {vdd} 11051n 0 11090n 0 11091n {vdd}
+ 11150n {vdd} 11151n 0 12190n 0 12191n {vdd} 12250n {vdd} 12251n 0 12290n 0 12291n {vdd}
+ 12350n {vdd} 12351n 0 12390n 0 12391n {vdd} 12450n {vdd} 12451n 0 12490n 0 12491n {vdd}
+ 12550n {vdd} 12551n 0 12590n 0 12591n {vdd} 12650n {vdd} 12651n 0 12690n 0 12691n {vdd}
+ 12750n {vdd} 12751n 0 12790n 0 12791n {vdd} 12850n {vdd} 12851n 0 12890n 0 12891n {vdd}
+ 12950n {vdd} 12951n 0 12990n 0 12991n {vdd} 13050n {vdd} 13051n 0 14090n 0 14091n {vdd}
+ 14150n {vdd} 14151n 0 14190n 0 14191n {vdd} 14250n {vdd} 14251n 0 14290n 0 14291n {vdd}
+ 14350n {vdd} 14351n 0 14390n 0 14391n {vdd} 14450n {vdd} 14451n 0 14490n 0 14491n {vdd}
+ 14550n {vdd} 14551n 0 14590n 0 14591n {vdd} 14650n {vdd} 14651n 0 14690n 0 14691n {vdd}
+ 14750n {vdd} 14751n 0 14790n 0 14791n {vdd} 14850n {vdd} 14851n 0 14890n 0 14891n {vdd}
+ 14950n {vdd} 14951n 0 15990n 0 15991n {vdd} 16050n {vdd} 16051n 0 16090n 0 16091n {vdd}
+ 16150n {vdd} 16151n 0 16190n 0 16191n {vdd} 16250n {vdd} 16251n 0 16290n 0 16291n {vdd}
+ 16350n {vdd} 16351n 0 16390n 0 16391n {vdd} 16450n {vdd} 16451n 0 16490n 0 16491n {vdd}
+ 16550n {vdd} 16551n 0 16590n 0 16591n {vdd} 16650n {vdd} 16651n 0 16690n 0 16691n {vdd}
+ 16750n {vdd} 16751n 0 16790n 0 16791n {vdd} 16850n {vdd} 16851n 0 16890n 0 16891n {vdd}
+ 16950n {vdd} 16951n 0 16990n 0 16991n {vdd} 17050n {vdd} 17051n 0 17090n 0 17091n {vdd}
+ 17150n {vdd} 17151n 0)
vlat lat 0 pwl(0 0 520n 0 521n {vdd} 545n {vdd} 546n 0 1620n 0 1621n {vdd} 1645n {vdd} 1646n 0
+ 1720n 0 1721n {vdd} 1745n {vdd} 1746n 0 1820n 0 1821n {vdd} 1845n {vdd} 1846n 0 1920n 0
+ 1921n {vdd} 1945n {vdd} 1946n 0 2020n 0 2021n {vdd} 2045n {vdd} 2046n 0 2120n 0 2121n {vdd}
+ 2145n {vdd} 2146n 0 2220n 0 2221n {vdd} 2245n {vdd} 2246n 0 2320n 0 2321n {vdd} 2345n {vdd}
+ 2346n 0 2420n 0 2421n {vdd} 2445n {vdd} 2446n 0 3520n 0 3521n {vdd} 3545n {vdd} 3546n 0
+ 3620n 0 3621n {vdd} 3645n {vdd} 3646n 0 3720n 0 3721n {vdd} 3745n {vdd} 3746n 0 3820n 0
+ 3821n {vdd} 3845n {vdd} 3846n 0 3920n 0 3921n {vdd} 3945n {vdd} 3946n 0 4020n 0 4021n {vdd}
+ 4045n {vdd} 4046n 0 4120n 0 4121n {vdd} 4145n {vdd} 4146n 0 4220n 0 4221n {vdd} 4245n {vdd}
+ 4246n 0 4320n 0 4321n {vdd} 4345n {vdd} 4346n 0 5420n 0 5421n {vdd} 5445n {vdd} 5446n 0
+ 5520n 0 5521n {vdd} 5545n {vdd} 5546n 0 5620n 0 5621n {vdd} 5645n {vdd} 5646n 0 5720n 0
+ 5721n {vdd} 5745n {vdd} 5746n 0 5820n 0 5821n {vdd} 5845n {vdd} 5846n 0 5920n 0 5921n {vdd}
+ 5945n {vdd} 5946n 0 6020n 0 6021n {vdd} 6045n {vdd} 6046n 0 6120n 0 6121n {vdd} 6145n {vdd}
+ 6146n 0 6220n 0 6221n {vdd} 6245n {vdd} 6246n 0 7320n 0 7321n {vdd} 7345n {vdd} 7346n 0
+ 7420n 0 7421n {vdd} 7445n {vdd} 7446n 0 7520n 0 7521n {vdd} 7545n {vdd} 7546n 0 7620n 0
+ 7621n {vdd} 7645n {vdd} 7646n 0 7720n 0 7721n {vdd} 7745n {vdd} 7746n 0 7820n 0 7821n {vdd}
+ 7845n {vdd} 7846n 0 7920n 0 7921n {vdd} 7945n {vdd} 7946n 0 8020n 0 8021n {vdd} 8045n {vdd}
+ 8046n 0 8120n 0 8121n {vdd} 8145n {vdd} 8146n 0 8220n 0 8221n {vdd} 8245n {vdd} 8246n 0
+ 8320n 0 8321n {vdd} 8345n {vdd} 8346n 0 8420n 0 8421n {vdd} 8445n {vdd} 8446n 0 8520n 0
+ 8521n {vdd} 8545n {vdd} 8546n 0 8620n 0 8621n {vdd} 8645n {vdd} 8646n 0 8720n 0 8721n {vdd}
+ 8745n {vdd} 8746n 0 9220n 0 9221n {vdd} 9245n {vdd} 9246n 0 10320n 0 10321n {vdd} 10345n {vdd}
+ 10346n 0 10420n 0 10421n {vdd} 10445n {vdd} 10446n 0 10520n 0 10521n {vdd} 10545n {vdd}
+ 10546n 0 10620n 0 10621n {vdd} 10645n {vdd} 10646n 0 10720n 0 10721n {vdd} 10745n {vdd}
+ 10746n 0 10820n 0 10821n {vdd} 10845n {vdd} 10846n 0 10920n 0 10921n {vdd} 10945n {vdd}
+ 10946n 0 11020n 0 11021n {vdd} 11045n {vdd} 11046n 0 11120n 0 11121n {vdd} 11145n {vdd}
+ 11146n 0 12220n 0 12221n {vdd} 12245n {vdd} 12246n 0 12320n 0 12321n {vdd} 12345n {vdd}
+ 12346n 0 12420n 0 12421n {vdd} 12445n {vdd} 12446n 0 12520n 0 12521n {vdd} 12545n {vdd}
+ 12546n 0 12620n 0 12621n {vdd} 12645n {vdd} 12646n 0 12720n 0 12721n {vdd} 12745n {vdd}
+ 12746n 0 12820n 0 12821n {vdd} 12845n {vdd} 12846n 0 12920n 0 12921n {vdd} 12945n {vdd}
+ 12946n 0 13020n 0 13021n {vdd} 13045n {vdd} 13046n 0 14120n 0 14121n {vdd} 14145n {vdd}
+ 14146n 0 14220n 0 14221n {vdd} 14245n {vdd} 14246n 0 14320n 0 14321n {vdd} 14345n {vdd}
+ 14346n 0 14420n 0 14421n {vdd} 14445n {vdd} 14446n 0 14520n 0 14521n {vdd} 14545n {vdd}
+ 14546n 0 14620n 0 14621n {vdd} 14645n {vdd} 14646n 0 14720n 0 14721n {vdd} 14745n {vdd}
+ 14746n 0 14820n 0 14821n {vdd} 14845n {vdd} 14846n 0 14920n 0 14921n {vdd} 14945n {vdd}
+ 14946n 0 16020n 0 16021n {vdd} 16045n {vdd} 16046n 0 16120n 0 16121n {vdd} 16145n {vdd}
+ 16146n 0 16220n 0 16221n {vdd} 16245n {vdd} 16246n 0 16320n 0 16321n {vdd} 16345n {vdd}
+ 16346n 0 16420n 0 16421n {vdd} 16445n {vdd} 16446n 0 16520n 0 16521n {vdd} 16545n {vdd}
+ 16546n 0 16620n 0 16621n {vdd} 16645n {vdd} 16646n 0 16720n 0 16721n {vdd} 16745n {vdd}
+ 16746n 0 16820n 0 16821n {vdd} 16845n {vdd} 16846n 0 16920n 0 16921n {vdd} 16945n {vdd}
+ 16946n 0 17020n 0 17021n {vdd} 17045n {vdd} 17046n 0 17120n 0 17121n {vdd} 17145n {vdd}
+ 17146n 0)
vevt evt 0 pwl(0 0 546n 0 547n {vdd} 586n {vdd} 587n 0 1646n 0 1647n {vdd} 1686n {vdd} 1687n 0
+ 1746n 0 1747n {vdd} 1786n {vdd} 1787n 0 1846n 0 1847n {vdd} 1886n {vdd} 1887n 0 1946n 0
+ 1947n {vdd} 1986n {vdd} 1987n 0 2046n 0 2047n {vdd} 2086n {vdd} 2087n 0 2146n 0 2147n {vdd}
+ 2186n {vdd} 2187n 0 2246n 0 2247n {vdd} 2286n {vdd} 2287n 0 2346n 0 2347n {vdd} 2386n {vdd}
+ 2387n 0 2446n 0 2447n {vdd} 2486n {vdd} 2487n 0 3546n 0 3547n {vdd} 3586n {vdd} 3587n 0
+ 3646n 0 3647n {vdd} 3686n {vdd} 3687n 0 3746n 0 3747n {vdd} 3786n {vdd} 3787n 0 3846n 0
+ 3847n {vdd} 3886n {vdd} 3887n 0 3946n 0 3947n {vdd} 3986n {vdd} 3987n 0 4046n 0 4047n {vdd}
+ 4086n {vdd} 4087n 0 4146n 0 4147n {vdd} 4186n {vdd} 4187n 0 4246n 0 4247n {vdd} 4286n {vdd}
+ 4287n 0 4346n 0 4347n {vdd} 4386n {vdd} 4387n 0 5446n 0 5447n {vdd} 5486n {vdd} 5487n 0
+ 5546n 0 5547n {vdd} 5586n {vdd} 5587n 0 5646n 0 5647n {vdd} 5686n {vdd} 5687n 0 5746n 0
+ 5747n {vdd} 5786n {vdd} 5787n 0 5846n 0 5847n {vdd} 5886n {vdd} 5887n 0 5946n 0 5947n {vdd}
+ 5986n {vdd} 5987n 0 6046n 0 6047n {vdd} 6086n {vdd} 6087n 0 6146n 0 6147n {vdd} 6186n {vdd}
+ 6187n 0 6246n 0 6247n {vdd} 6286n {vdd} 6287n 0 7346n 0 7347n {vdd} 7386n {vdd} 7387n 0
+ 7446n 0 7447n {vdd} 7486n {vdd} 7487n 0 7546n 0 7547n {vdd} 7586n {vdd} 7587n 0 7646n 0
+ 7647n {vdd} 7686n {vdd} 7687n 0 7746n 0 7747n {vdd} 7786n {vdd} 7787n 0 7846n 0 7847n {vdd}
+ 7886n {vdd} 7887n 0 7946n 0 7947n {vdd} 7986n {vdd} 7987n 0 8046n 0 8047n {vdd} 8086n {vdd}
+ 8087n 0 8146n 0 8147n {vdd} 8186n {vdd} 8187n 0 8246n 0 8247n {vdd} 8286n {vdd} 8287n 0
+ 8346n 0 8347n {vdd} 8386n {vdd} 8387n 0 9246n 0 9247n {vdd} 9286n {vdd} 9287n 0 10346n 0
+ 10347n {vdd} 10386n {vdd} 10387n 0 10446n 0 10447n {vdd} 10486n {vdd} 10487n 0 10546n 0
+ 10547n {vdd} 10586n {vdd} 10587n 0 10646n 0 10647n {vdd} 10686n {vdd} 10687n 0 10746n 0
+ 10747n {vdd} 10786n {vdd} 10787n 0 10846n 0 10847n {vdd} 10886n {vdd} 10887n 0 10946n 0
+ 10947n {vdd} 10986n {vdd} 10987n 0 11046n 0 11047n {vdd} 11086n {vdd} 11087n 0 11146n 0
+ 11147n {vdd} 11186n {vdd} 11187n 0 12246n 0 12247n {vdd} 12286n {vdd} 12287n 0 12346n 0
+ 12347n {vdd} 12386n {vdd} 12387n 0 12446n 0 12447n {vdd} 12486n {vdd} 12487n 0 12546n 0
+ 12547n {vdd} 12586n {vdd} 12587n 0 12646n 0 12647n {vdd} 12686n {vdd} 12687n 0 12746n 0
+ 12747n {vdd} 12786n {vdd} 12787n 0 12846n 0 12847n {vdd} 12886n {vdd} 12887n 0 12946n 0
+ 12947n {vdd} 12986n {vdd} 12987n 0 13046n 0 13047n {vdd} 13086n {vdd} 13087n 0 14146n 0
+ 14147n {vdd} 14186n {vdd} 14187n 0 14246n 0 14247n {vdd} 14286n {vdd} 14287n 0 14346n 0
+ 14347n {vdd} 14386n {vdd} 14387n 0 14446n 0 14447n {vdd} 14486n {vdd} 14487n 0 14546n 0
+ 14547n {vdd} 14586n {vdd} 14587n 0 14646n 0 14647n {vdd} 14686n {vdd} 14687n 0 14746n 0
+ 14747n {vdd} 14786n {vdd} 14787n 0 14846n 0 14847n {vdd} 14886n {vdd} 14887n 0 14946n 0
+ 14947n {vdd} 14986n {vdd} 14987n 0 16046n 0 16047n {vdd} 16086n {vdd} 16087n 0 16146n 0
+ 16147n {vdd} 16186n {vdd} 16187n 0 16246n 0 16247n {vdd} 16286n {vdd} 16287n 0 16346n 0
+ 16347n {vdd} 16386n {vdd} 16387n 0 16446n 0 16447n {vdd} 16486n {vdd} 16487n 0 16546n 0
+ 16547n {vdd} 16586n {vdd} 16587n 0 16646n 0 16647n {vdd} 16686n {vdd} 16687n 0 16746n 0
+ 16747n {vdd} 16786n {vdd} 16787n 0)

.control
set num_threads=1
tran 5n 17250n
set wr_singlescale
set wr_vecnames
wrdata search.txt v(match0) v(match1) v(match2) v(match3) v(xdut.v1) i(viout) i(vmeas) v(vdd)
.endc
.end
