* dpi_synapse rate bench, written by sadel.dpi.benches (python -m sadel.dpi.benches)
.param iw=1.2e-08 itau=1e-12 on_r20=1 on_r50=0 on_r100=0 on_r200=0
xdut syn_in vw vtau vthr vext iout vdd 0 dpi_synapse
vdd vdd 0 dc {vdd}
viout iout 0 dc 1

* bias diodes, on a supply of their own
vbias vbias 0 dc {vdd}
xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
iw vbias vw dc {iw}
xdtau vtau vtau vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
itau vtau 0 dc {itau}
xdthr vthr vthr vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=100 mult=100
ithr vthr 0 dc 2.25n
xdext vext vext vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
iext vext 0 dc 8n

* strobes, one train selected per run
vsyn_r20 syn_in syn_1 pwl(0 0 0.002 0 0.002000001 {vdd*on_r20} 0.002000041 {vdd*on_r20}
+ 0.002000042 0 0.052 0 0.052000001 {vdd*on_r20} 0.052000041 {vdd*on_r20} 0.052000042 0 0.102 0
+ 0.102000001 {vdd*on_r20} 0.102000041 {vdd*on_r20} 0.102000042 0 0.152 0
+ 0.152000001 {vdd*on_r20} 0.152000041 {vdd*on_r20} 0.152000042 0 0.202 0
+ 0.202000001 {vdd*on_r20} 0.202000041 {vdd*on_r20} 0.202000042 0 0.252 0
+ 0.252000001 {vdd*on_r20} 0.252000041 {vdd*on_r20} 0.252000042 0 0.302 0
+ 0.302000001 {vdd*on_r20} 0.302000041 {vdd*on_r20} 0.302000042 0 0.352 0
+ 0.352000001 {vdd*on_r20} 0.352000041 {vdd*on_r20} 0.352000042 0 0.402 0
+ 0.402000001 {vdd*on_r20} 0.402000041 {vdd*on_r20} 0.402000042 0 0.452 0
+ 0.452000001 {vdd*on_r20} 0.452000041 {vdd*on_r20} 0.452000042 0 0.502 0
+ 0.502000001 {vdd*on_r20} 0.502000041 {vdd*on_r20} 0.502000042 0 0.552 0
+ 0.552000001 {vdd*on_r20} 0.552000041 {vdd*on_r20} 0.552000042 0 0.602 0
+ 0.602000001 {vdd*on_r20} 0.602000041 {vdd*on_r20} 0.602000042 0 0.652 0
+ 0.652000001 {vdd*on_r20} 0.652000041 {vdd*on_r20} 0.652000042 0 0.702 0
+ 0.702000001 {vdd*on_r20} 0.702000041 {vdd*on_r20} 0.702000042 0 0.752 0
+ 0.752000001 {vdd*on_r20} 0.752000041 {vdd*on_r20} 0.752000042 0 0.802 0
+ 0.802000001 {vdd*on_r20} 0.802000041 {vdd*on_r20} 0.802000042 0 0.852 0
+ 0.852000001 {vdd*on_r20} 0.852000041 {vdd*on_r20} 0.852000042 0 0.902 0
+ 0.902000001 {vdd*on_r20} 0.902000041 {vdd*on_r20} 0.902000042 0 0.952 0
+ 0.952000001 {vdd*on_r20} 0.952000041 {vdd*on_r20} 0.952000042 0 1.002 0
+ 1.002000001 {vdd*on_r20} 1.002000041 {vdd*on_r20} 1.002000042 0 1.052 0
+ 1.052000001 {vdd*on_r20} 1.052000041 {vdd*on_r20} 1.052000042 0 1.102 0
+ 1.102000001 {vdd*on_r20} 1.102000041 {vdd*on_r20} 1.102000042 0 1.152 0
+ 1.152000001 {vdd*on_r20} 1.152000041 {vdd*on_r20} 1.152000042 0 1.202 0
+ 1.202000001 {vdd*on_r20} 1.202000041 {vdd*on_r20} 1.202000042 0 1.252 0
+ 1.252000001 {vdd*on_r20} 1.252000041 {vdd*on_r20} 1.252000042 0 1.302 0
+ 1.302000001 {vdd*on_r20} 1.302000041 {vdd*on_r20} 1.302000042 0 1.352 0
+ 1.352000001 {vdd*on_r20} 1.352000041 {vdd*on_r20} 1.352000042 0 1.402 0
+ 1.402000001 {vdd*on_r20} 1.402000041 {vdd*on_r20} 1.402000042 0 1.452 0
+ 1.452000001 {vdd*on_r20} 1.452000041 {vdd*on_r20} 1.452000042 0 1.502 0
+ 1.502000001 {vdd*on_r20} 1.502000041 {vdd*on_r20} 1.502000042 0 1.552 0
+ 1.552000001 {vdd*on_r20} 1.552000041 {vdd*on_r20} 1.552000042 0 1.602 0
+ 1.602000001 {vdd*on_r20} 1.602000041 {vdd*on_r20} 1.602000042 0 1.652 0
+ 1.652000001 {vdd*on_r20} 1.652000041 {vdd*on_r20} 1.652000042 0 1.702 0
+ 1.702000001 {vdd*on_r20} 1.702000041 {vdd*on_r20} 1.702000042 0 1.752 0
+ 1.752000001 {vdd*on_r20} 1.752000041 {vdd*on_r20} 1.752000042 0 1.802 0
+ 1.802000001 {vdd*on_r20} 1.802000041 {vdd*on_r20} 1.802000042 0 1.852 0
+ 1.852000001 {vdd*on_r20} 1.852000041 {vdd*on_r20} 1.852000042 0 1.902 0
+ 1.902000001 {vdd*on_r20} 1.902000041 {vdd*on_r20} 1.902000042 0 1.952 0
+ 1.952000001 {vdd*on_r20} 1.952000041 {vdd*on_r20} 1.952000042 0 2.002 0
+ 2.002000001 {vdd*on_r20} 2.002000041 {vdd*on_r20} 2.002000042 0 2.052 0
+ 2.052000001 {vdd*on_r20} 2.052000041 {vdd*on_r20} 2.052000042 0 2.102 0
+ 2.102000001 {vdd*on_r20} 2.102000041 {vdd*on_r20} 2.102000042 0 2.152 0
+ 2.152000001 {vdd*on_r20} 2.152000041 {vdd*on_r20} 2.152000042 0 2.202 0
+ 2.202000001 {vdd*on_r20} 2.202000041 {vdd*on_r20} 2.202000042 0 2.252 0
+ 2.252000001 {vdd*on_r20} 2.252000041 {vdd*on_r20} 2.252000042 0 2.302 0
+ 2.302000001 {vdd*on_r20} 2.302000041 {vdd*on_r20} 2.302000042 0 2.352 0
+ 2.352000001 {vdd*on_r20} 2.352000041 {vdd*on_r20} 2.352000042 0 2.402 0
+ 2.402000001 {vdd*on_r20} 2.402000041 {vdd*on_r20} 2.402000042 0)
vsyn_r50 syn_1 syn_2 pwl(0 0 0.002 0 0.002000001 {vdd*on_r50} 0.002000041 {vdd*on_r50}
+ 0.002000042 0 0.022 0 0.022000001 {vdd*on_r50} 0.022000041 {vdd*on_r50} 0.022000042 0 0.042 0
+ 0.042000001 {vdd*on_r50} 0.042000041 {vdd*on_r50} 0.042000042 0 0.062 0
+ 0.062000001 {vdd*on_r50} 0.062000041 {vdd*on_r50} 0.062000042 0 0.082 0
+ 0.082000001 {vdd*on_r50} 0.082000041 {vdd*on_r50} 0.082000042 0 0.102 0
+ 0.102000001 {vdd*on_r50} 0.102000041 {vdd*on_r50} 0.102000042 0 0.122 0
+ 0.122000001 {vdd*on_r50} 0.122000041 {vdd*on_r50} 0.122000042 0 0.142 0
+ 0.142000001 {vdd*on_r50} 0.142000041 {vdd*on_r50} 0.142000042 0 0.162 0
+ 0.162000001 {vdd*on_r50} 0.162000041 {vdd*on_r50} 0.162000042 0 0.182 0
+ 0.182000001 {vdd*on_r50} 0.182000041 {vdd*on_r50} 0.182000042 0 0.202 0
+ 0.202000001 {vdd*on_r50} 0.202000041 {vdd*on_r50} 0.202000042 0 0.222 0
+ 0.222000001 {vdd*on_r50} 0.222000041 {vdd*on_r50} 0.222000042 0 0.242 0
+ 0.242000001 {vdd*on_r50} 0.242000041 {vdd*on_r50} 0.242000042 0 0.262 0
+ 0.262000001 {vdd*on_r50} 0.262000041 {vdd*on_r50} 0.262000042 0 0.282 0
+ 0.282000001 {vdd*on_r50} 0.282000041 {vdd*on_r50} 0.282000042 0 0.302 0
+ 0.302000001 {vdd*on_r50} 0.302000041 {vdd*on_r50} 0.302000042 0 0.322 0
+ 0.322000001 {vdd*on_r50} 0.322000041 {vdd*on_r50} 0.322000042 0 0.342 0
+ 0.342000001 {vdd*on_r50} 0.342000041 {vdd*on_r50} 0.342000042 0 0.362 0
+ 0.362000001 {vdd*on_r50} 0.362000041 {vdd*on_r50} 0.362000042 0 0.382 0
+ 0.382000001 {vdd*on_r50} 0.382000041 {vdd*on_r50} 0.382000042 0 0.402 0
+ 0.402000001 {vdd*on_r50} 0.402000041 {vdd*on_r50} 0.402000042 0 0.422 0
+ 0.422000001 {vdd*on_r50} 0.422000041 {vdd*on_r50} 0.422000042 0 0.442 0
+ 0.442000001 {vdd*on_r50} 0.442000041 {vdd*on_r50} 0.442000042 0 0.462 0
+ 0.462000001 {vdd*on_r50} 0.462000041 {vdd*on_r50} 0.462000042 0 0.482 0
+ 0.482000001 {vdd*on_r50} 0.482000041 {vdd*on_r50} 0.482000042 0 0.502 0
+ 0.502000001 {vdd*on_r50} 0.502000041 {vdd*on_r50} 0.502000042 0 0.522 0
+ 0.522000001 {vdd*on_r50} 0.522000041 {vdd*on_r50} 0.522000042 0 0.542 0
+ 0.542000001 {vdd*on_r50} 0.542000041 {vdd*on_r50} 0.542000042 0 0.562 0
+ 0.562000001 {vdd*on_r50} 0.562000041 {vdd*on_r50} 0.562000042 0 0.582 0
+ 0.582000001 {vdd*on_r50} 0.582000041 {vdd*on_r50} 0.582000042 0 0.602 0
+ 0.602000001 {vdd*on_r50} 0.602000041 {vdd*on_r50} 0.602000042 0 0.622 0
+ 0.622000001 {vdd*on_r50} 0.622000041 {vdd*on_r50} 0.622000042 0 0.642 0
+ 0.642000001 {vdd*on_r50} 0.642000041 {vdd*on_r50} 0.642000042 0 0.662 0
+ 0.662000001 {vdd*on_r50} 0.662000041 {vdd*on_r50} 0.662000042 0 0.682 0
+ 0.682000001 {vdd*on_r50} 0.682000041 {vdd*on_r50} 0.682000042 0 0.702 0
+ 0.702000001 {vdd*on_r50} 0.702000041 {vdd*on_r50} 0.702000042 0 0.722 0
+ 0.722000001 {vdd*on_r50} 0.722000041 {vdd*on_r50} 0.722000042 0 0.742 0
+ 0.742000001 {vdd*on_r50} 0.742000041 {vdd*on_r50} 0.742000042 0 0.762 0
+ 0.762000001 {vdd*on_r50} 0.762000041 {vdd*on_r50} 0.762000042 0 0.782 0
+ 0.782000001 {vdd*on_r50} 0.782000041 {vdd*on_r50} 0.782000042 0 0.802 0
+ 0.802000001 {vdd*on_r50} 0.802000041 {vdd*on_r50} 0.802000042 0 0.822 0
+ 0.822000001 {vdd*on_r50} 0.822000041 {vdd*on_r50} 0.822000042 0 0.842 0
+ 0.842000001 {vdd*on_r50} 0.842000041 {vdd*on_r50} 0.842000042 0 0.862 0
+ 0.862000001 {vdd*on_r50} 0.862000041 {vdd*on_r50} 0.862000042 0 0.882 0
+ 0.882000001 {vdd*on_r50} 0.882000041 {vdd*on_r50} 0.882000042 0 0.902 0
+ 0.902000001 {vdd*on_r50} 0.902000041 {vdd*on_r50} 0.902000042 0 0.922 0
+ 0.922000001 {vdd*on_r50} 0.922000041 {vdd*on_r50} 0.922000042 0 0.942 0
+ 0.942000001 {vdd*on_r50} 0.942000041 {vdd*on_r50} 0.942000042 0 0.962 0
+ 0.962000001 {vdd*on_r50} 0.962000041 {vdd*on_r50} 0.962000042 0 0.982 0
+ 0.982000001 {vdd*on_r50} 0.982000041 {vdd*on_r50} 0.982000042 0 1.002 0
+ 1.002000001 {vdd*on_r50} 1.002000041 {vdd*on_r50} 1.002000042 0 1.022 0
+ 1.022000001 {vdd*on_r50} 1.022000041 {vdd*on_r50} 1.022000042 0 1.042 0
+ 1.042000001 {vdd*on_r50} 1.042000041 {vdd*on_r50} 1.042000042 0 1.062 0
+ 1.062000001 {vdd*on_r50} 1.062000041 {vdd*on_r50} 1.062000042 0 1.082 0
+ 1.082000001 {vdd*on_r50} 1.082000041 {vdd*on_r50} 1.082000042 0 1.102 0
+ 1.102000001 {vdd*on_r50} 1.102000041 {vdd*on_r50} 1.102000042 0 1.122 0
+ 1.122000001 {vdd*on_r50} 1.122000041 {vdd*on_r50} 1.122000042 0 1.142 0
+ 1.142000001 {vdd*on_r50} 1.142000041 {vdd*on_r50} 1.142000042 0 1.162 0
+ 1.162000001 {vdd*on_r50} 1.162000041 {vdd*on_r50} 1.162000042 0 1.182 0
+ 1.182000001 {vdd*on_r50} 1.182000041 {vdd*on_r50} 1.182000042 0 1.202 0
+ 1.202000001 {vdd*on_r50} 1.202000041 {vdd*on_r50} 1.202000042 0 1.222 0
+ 1.222000001 {vdd*on_r50} 1.222000041 {vdd*on_r50} 1.222000042 0 1.242 0
+ 1.242000001 {vdd*on_r50} 1.242000041 {vdd*on_r50} 1.242000042 0 1.262 0
+ 1.262000001 {vdd*on_r50} 1.262000041 {vdd*on_r50} 1.262000042 0 1.282 0
+ 1.282000001 {vdd*on_r50} 1.282000041 {vdd*on_r50} 1.282000042 0 1.302 0
+ 1.302000001 {vdd*on_r50} 1.302000041 {vdd*on_r50} 1.302000042 0 1.322 0
+ 1.322000001 {vdd*on_r50} 1.322000041 {vdd*on_r50} 1.322000042 0 1.342 0
+ 1.342000001 {vdd*on_r50} 1.342000041 {vdd*on_r50} 1.342000042 0 1.362 0
+ 1.362000001 {vdd*on_r50} 1.362000041 {vdd*on_r50} 1.362000042 0 1.382 0
+ 1.382000001 {vdd*on_r50} 1.382000041 {vdd*on_r50} 1.382000042 0 1.402 0
+ 1.402000001 {vdd*on_r50} 1.402000041 {vdd*on_r50} 1.402000042 0 1.422 0
+ 1.422000001 {vdd*on_r50} 1.422000041 {vdd*on_r50} 1.422000042 0 1.442 0
+ 1.442000001 {vdd*on_r50} 1.442000041 {vdd*on_r50} 1.442000042 0 1.462 0
+ 1.462000001 {vdd*on_r50} 1.462000041 {vdd*on_r50} 1.462000042 0 1.482 0
+ 1.482000001 {vdd*on_r50} 1.482000041 {vdd*on_r50} 1.482000042 0 1.502 0
+ 1.502000001 {vdd*on_r50} 1.502000041 {vdd*on_r50} 1.502000042 0 1.522 0
+ 1.522000001 {vdd*on_r50} 1.522000041 {vdd*on_r50} 1.522000042 0 1.542 0
+ 1.542000001 {vdd*on_r50} 1.542000041 {vdd*on_r50} 1.542000042 0 1.562 0
+ 1.562000001 {vdd*on_r50} 1.562000041 {vdd*on_r50} 1.562000042 0)
vsyn_r100 syn_2 syn_3 pwl(0 0 0.002 0 0.002000001 {vdd*on_r100} 0.002000041 {vdd*on_r100}
+ 0.002000042 0 0.012 0 0.012000001 {vdd*on_r100} 0.012000041 {vdd*on_r100} 0.012000042 0
+ 0.022 0 0.022000001 {vdd*on_r100} 0.022000041 {vdd*on_r100} 0.022000042 0 0.032 0
+ 0.032000001 {vdd*on_r100} 0.032000041 {vdd*on_r100} 0.032000042 0 0.042 0
+ 0.042000001 {vdd*on_r100} 0.042000041 {vdd*on_r100} 0.042000042 0 0.052 0
+ 0.052000001 {vdd*on_r100} 0.052000041 {vdd*on_r100} 0.052000042 0 0.062 0
+ 0.062000001 {vdd*on_r100} 0.062000041 {vdd*on_r100} 0.062000042 0 0.072 0
+ 0.072000001 {vdd*on_r100} 0.072000041 {vdd*on_r100} 0.072000042 0 0.082 0
+ 0.082000001 {vdd*on_r100} 0.082000041 {vdd*on_r100} 0.082000042 0 0.092 0
+ 0.092000001 {vdd*on_r100} 0.092000041 {vdd*on_r100} 0.092000042 0 0.102 0
+ 0.102000001 {vdd*on_r100} 0.102000041 {vdd*on_r100} 0.102000042 0 0.112 0
+ 0.112000001 {vdd*on_r100} 0.112000041 {vdd*on_r100} 0.112000042 0 0.122 0
+ 0.122000001 {vdd*on_r100} 0.122000041 {vdd*on_r100} 0.122000042 0 0.132 0
+ 0.132000001 {vdd*on_r100} 0.132000041 {vdd*on_r100} 0.132000042 0 0.142 0
+ 0.142000001 {vdd*on_r100} 0.142000041 {vdd*on_r100} 0.142000042 0 0.152 0
+ 0.152000001 {vdd*on_r100} 0.152000041 {vdd*on_r100} 0.152000042 0 0.162 0
+ 0.162000001 {vdd*on_r100} 0.162000041 {vdd*on_r100} 0.162000042 0 0.172 0
+ 0.172000001 {vdd*on_r100} 0.172000041 {vdd*on_r100} 0.172000042 0 0.182 0
+ 0.182000001 {vdd*on_r100} 0.182000041 {vdd*on_r100} 0.182000042 0 0.192 0
+ 0.192000001 {vdd*on_r100} 0.192000041 {vdd*on_r100} 0.192000042 0 0.202 0
+ 0.202000001 {vdd*on_r100} 0.202000041 {vdd*on_r100} 0.202000042 0 0.212 0
+ 0.212000001 {vdd*on_r100} 0.212000041 {vdd*on_r100} 0.212000042 0 0.222 0
+ 0.222000001 {vdd*on_r100} 0.222000041 {vdd*on_r100} 0.222000042 0 0.232 0
+ 0.232000001 {vdd*on_r100} 0.232000041 {vdd*on_r100} 0.232000042 0 0.242 0
+ 0.242000001 {vdd*on_r100} 0.242000041 {vdd*on_r100} 0.242000042 0 0.252 0
+ 0.252000001 {vdd*on_r100} 0.252000041 {vdd*on_r100} 0.252000042 0 0.262 0
+ 0.262000001 {vdd*on_r100} 0.262000041 {vdd*on_r100} 0.262000042 0 0.272 0
+ 0.272000001 {vdd*on_r100} 0.272000041 {vdd*on_r100} 0.272000042 0 0.282 0
+ 0.282000001 {vdd*on_r100} 0.282000041 {vdd*on_r100} 0.282000042 0 0.292 0
+ 0.292000001 {vdd*on_r100} 0.292000041 {vdd*on_r100} 0.292000042 0 0.302 0
+ 0.302000001 {vdd*on_r100} 0.302000041 {vdd*on_r100} 0.302000042 0 0.312 0
+ 0.312000001 {vdd*on_r100} 0.312000041 {vdd*on_r100} 0.312000042 0 0.322 0
+ 0.322000001 {vdd*on_r100} 0.322000041 {vdd*on_r100} 0.322000042 0 0.332 0
+ 0.332000001 {vdd*on_r100} 0.332000041 {vdd*on_r100} 0.332000042 0 0.342 0
+ 0.342000001 {vdd*on_r100} 0.342000041 {vdd*on_r100} 0.342000042 0 0.352 0
+ 0.352000001 {vdd*on_r100} 0.352000041 {vdd*on_r100} 0.352000042 0 0.362 0
+ 0.362000001 {vdd*on_r100} 0.362000041 {vdd*on_r100} 0.362000042 0 0.372 0
+ 0.372000001 {vdd*on_r100} 0.372000041 {vdd*on_r100} 0.372000042 0 0.382 0
+ 0.382000001 {vdd*on_r100} 0.382000041 {vdd*on_r100} 0.382000042 0 0.392 0
+ 0.392000001 {vdd*on_r100} 0.392000041 {vdd*on_r100} 0.392000042 0 0.402 0
+ 0.402000001 {vdd*on_r100} 0.402000041 {vdd*on_r100} 0.402000042 0 0.412 0
+ 0.412000001 {vdd*on_r100} 0.412000041 {vdd*on_r100} 0.412000042 0 0.422 0
+ 0.422000001 {vdd*on_r100} 0.422000041 {vdd*on_r100} 0.422000042 0 0.432 0
+ 0.432000001 {vdd*on_r100} 0.432000041 {vdd*on_r100} 0.432000042 0 0.442 0
+ 0.442000001 {vdd*on_r100} 0.442000041 {vdd*on_r100} 0.442000042 0 0.452 0
+ 0.452000001 {vdd*on_r100} 0.452000041 {vdd*on_r100} 0.452000042 0 0.462 0
+ 0.462000001 {vdd*on_r100} 0.462000041 {vdd*on_r100} 0.462000042 0 0.472 0
+ 0.472000001 {vdd*on_r100} 0.472000041 {vdd*on_r100} 0.472000042 0 0.482 0
+ 0.482000001 {vdd*on_r100} 0.482000041 {vdd*on_r100} 0.482000042 0 0.492 0
+ 0.492000001 {vdd*on_r100} 0.492000041 {vdd*on_r100} 0.492000042 0 0.502 0
+ 0.502000001 {vdd*on_r100} 0.502000041 {vdd*on_r100} 0.502000042 0 0.512 0
+ 0.512000001 {vdd*on_r100} 0.512000041 {vdd*on_r100} 0.512000042 0 0.522 0
+ 0.522000001 {vdd*on_r100} 0.522000041 {vdd*on_r100} 0.522000042 0 0.532 0
+ 0.532000001 {vdd*on_r100} 0.532000041 {vdd*on_r100} 0.532000042 0 0.542 0
+ 0.542000001 {vdd*on_r100} 0.542000041 {vdd*on_r100} 0.542000042 0 0.552 0
+ 0.552000001 {vdd*on_r100} 0.552000041 {vdd*on_r100} 0.552000042 0 0.562 0
+ 0.562000001 {vdd*on_r100} 0.562000041 {vdd*on_r100} 0.562000042 0 0.572 0
+ 0.572000001 {vdd*on_r100} 0.572000041 {vdd*on_r100} 0.572000042 0 0.582 0
+ 0.582000001 {vdd*on_r100} 0.582000041 {vdd*on_r100} 0.582000042 0 0.592 0
+ 0.592000001 {vdd*on_r100} 0.592000041 {vdd*on_r100} 0.592000042 0 0.602 0
+ 0.602000001 {vdd*on_r100} 0.602000041 {vdd*on_r100} 0.602000042 0 0.612 0
+ 0.612000001 {vdd*on_r100} 0.612000041 {vdd*on_r100} 0.612000042 0 0.622 0
+ 0.622000001 {vdd*on_r100} 0.622000041 {vdd*on_r100} 0.622000042 0 0.632 0
+ 0.632000001 {vdd*on_r100} 0.632000041 {vdd*on_r100} 0.632000042 0 0.642 0
+ 0.642000001 {vdd*on_r100} 0.642000041 {vdd*on_r100} 0.642000042 0 0.652 0
+ 0.652000001 {vdd*on_r100} 0.652000041 {vdd*on_r100} 0.652000042 0 0.662 0
+ 0.662000001 {vdd*on_r100} 0.662000041 {vdd*on_r100} 0.662000042 0 0.672 0
+ 0.672000001 {vdd*on_r100} 0.672000041 {vdd*on_r100} 0.672000042 0 0.682 0
+ 0.682000001 {vdd*on_r100} 0.682000041 {vdd*on_r100} 0.682000042 0 0.692 0
+ 0.692000001 {vdd*on_r100} 0.692000041 {vdd*on_r100} 0.692000042 0 0.702 0
+ 0.702000001 {vdd*on_r100} 0.702000041 {vdd*on_r100} 0.702000042 0 0.712 0
+ 0.712000001 {vdd*on_r100} 0.712000041 {vdd*on_r100} 0.712000042 0 0.722 0
+ 0.722000001 {vdd*on_r100} 0.722000041 {vdd*on_r100} 0.722000042 0 0.732 0
+ 0.732000001 {vdd*on_r100} 0.732000041 {vdd*on_r100} 0.732000042 0 0.742 0
+ 0.742000001 {vdd*on_r100} 0.742000041 {vdd*on_r100} 0.742000042 0 0.752 0
+ 0.752000001 {vdd*on_r100} 0.752000041 {vdd*on_r100} 0.752000042 0 0.762 0
+ 0.762000001 {vdd*on_r100} 0.762000041 {vdd*on_r100} 0.762000042 0 0.772 0
+ 0.772000001 {vdd*on_r100} 0.772000041 {vdd*on_r100} 0.772000042 0 0.782 0
+ 0.782000001 {vdd*on_r100} 0.782000041 {vdd*on_r100} 0.782000042 0 0.792 0
+ 0.792000001 {vdd*on_r100} 0.792000041 {vdd*on_r100} 0.792000042 0 0.802 0
+ 0.802000001 {vdd*on_r100} 0.802000041 {vdd*on_r100} 0.802000042 0 0.812 0
+ 0.812000001 {vdd*on_r100} 0.812000041 {vdd*on_r100} 0.812000042 0 0.822 0
+ 0.822000001 {vdd*on_r100} 0.822000041 {vdd*on_r100} 0.822000042 0 0.832 0
+ 0.832000001 {vdd*on_r100} 0.832000041 {vdd*on_r100} 0.832000042 0 0.842 0
+ 0.842000001 {vdd*on_r100} 0.842000041 {vdd*on_r100} 0.842000042 0 0.852 0
+ 0.852000001 {vdd*on_r100} 0.852000041 {vdd*on_r100} 0.852000042 0 0.862 0
+ 0.862000001 {vdd*on_r100} 0.862000041 {vdd*on_r100} 0.862000042 0 0.872 0
+ 0.872000001 {vdd*on_r100} 0.872000041 {vdd*on_r100} 0.872000042 0 0.882 0
+ 0.882000001 {vdd*on_r100} 0.882000041 {vdd*on_r100} 0.882000042 0 0.892 0
+ 0.892000001 {vdd*on_r100} 0.892000041 {vdd*on_r100} 0.892000042 0 0.902 0
+ 0.902000001 {vdd*on_r100} 0.902000041 {vdd*on_r100} 0.902000042 0 0.912 0
+ 0.912000001 {vdd*on_r100} 0.912000041 {vdd*on_r100} 0.912000042 0 0.922 0
+ 0.922000001 {vdd*on_r100} 0.922000041 {vdd*on_r100} 0.922000042 0 0.932 0
+ 0.932000001 {vdd*on_r100} 0.932000041 {vdd*on_r100} 0.932000042 0 0.942 0
+ 0.942000001 {vdd*on_r100} 0.942000041 {vdd*on_r100} 0.942000042 0 0.952 0
+ 0.952000001 {vdd*on_r100} 0.952000041 {vdd*on_r100} 0.952000042 0 0.962 0
+ 0.962000001 {vdd*on_r100} 0.962000041 {vdd*on_r100} 0.962000042 0 0.972 0
+ 0.972000001 {vdd*on_r100} 0.972000041 {vdd*on_r100} 0.972000042 0 0.982 0
+ 0.982000001 {vdd*on_r100} 0.982000041 {vdd*on_r100} 0.982000042 0 0.992 0
+ 0.992000001 {vdd*on_r100} 0.992000041 {vdd*on_r100} 0.992000042 0 1.002 0
+ 1.002000001 {vdd*on_r100} 1.002000041 {vdd*on_r100} 1.002000042 0 1.012 0
+ 1.012000001 {vdd*on_r100} 1.012000041 {vdd*on_r100} 1.012000042 0 1.022 0
+ 1.022000001 {vdd*on_r100} 1.022000041 {vdd*on_r100} 1.022000042 0 1.032 0
+ 1.032000001 {vdd*on_r100} 1.032000041 {vdd*on_r100} 1.032000042 0 1.042 0
+ 1.042000001 {vdd*on_r100} 1.042000041 {vdd*on_r100} 1.042000042 0 1.052 0
+ 1.052000001 {vdd*on_r100} 1.052000041 {vdd*on_r100} 1.052000042 0 1.062 0
+ 1.062000001 {vdd*on_r100} 1.062000041 {vdd*on_r100} 1.062000042 0 1.072 0
+ 1.072000001 {vdd*on_r100} 1.072000041 {vdd*on_r100} 1.072000042 0 1.082 0
+ 1.082000001 {vdd*on_r100} 1.082000041 {vdd*on_r100} 1.082000042 0 1.092 0
+ 1.092000001 {vdd*on_r100} 1.092000041 {vdd*on_r100} 1.092000042 0 1.102 0
+ 1.102000001 {vdd*on_r100} 1.102000041 {vdd*on_r100} 1.102000042 0 1.112 0
+ 1.112000001 {vdd*on_r100} 1.112000041 {vdd*on_r100} 1.112000042 0 1.122 0
+ 1.122000001 {vdd*on_r100} 1.122000041 {vdd*on_r100} 1.122000042 0 1.132 0
+ 1.132000001 {vdd*on_r100} 1.132000041 {vdd*on_r100} 1.132000042 0 1.142 0
+ 1.142000001 {vdd*on_r100} 1.142000041 {vdd*on_r100} 1.142000042 0 1.152 0
+ 1.152000001 {vdd*on_r100} 1.152000041 {vdd*on_r100} 1.152000042 0 1.162 0
+ 1.162000001 {vdd*on_r100} 1.162000041 {vdd*on_r100} 1.162000042 0 1.172 0
+ 1.172000001 {vdd*on_r100} 1.172000041 {vdd*on_r100} 1.172000042 0 1.182 0
+ 1.182000001 {vdd*on_r100} 1.182000041 {vdd*on_r100} 1.182000042 0 1.192 0
+ 1.192000001 {vdd*on_r100} 1.192000041 {vdd*on_r100} 1.192000042 0 1.202 0
+ 1.202000001 {vdd*on_r100} 1.202000041 {vdd*on_r100} 1.202000042 0 1.212 0
+ 1.212000001 {vdd*on_r100} 1.212000041 {vdd*on_r100} 1.212000042 0 1.222 0
+ 1.222000001 {vdd*on_r100} 1.222000041 {vdd*on_r100} 1.222000042 0 1.232 0
+ 1.232000001 {vdd*on_r100} 1.232000041 {vdd*on_r100} 1.232000042 0 1.242 0
+ 1.242000001 {vdd*on_r100} 1.242000041 {vdd*on_r100} 1.242000042 0 1.252 0
+ 1.252000001 {vdd*on_r100} 1.252000041 {vdd*on_r100} 1.252000042 0 1.262 0
+ 1.262000001 {vdd*on_r100} 1.262000041 {vdd*on_r100} 1.262000042 0 1.272 0
+ 1.272000001 {vdd*on_r100} 1.272000041 {vdd*on_r100} 1.272000042 0 1.282 0
+ 1.282000001 {vdd*on_r100} 1.282000041 {vdd*on_r100} 1.282000042 0 1.292 0
+ 1.292000001 {vdd*on_r100} 1.292000041 {vdd*on_r100} 1.292000042 0 1.302 0
+ 1.302000001 {vdd*on_r100} 1.302000041 {vdd*on_r100} 1.302000042 0 1.312 0
+ 1.312000001 {vdd*on_r100} 1.312000041 {vdd*on_r100} 1.312000042 0 1.322 0
+ 1.322000001 {vdd*on_r100} 1.322000041 {vdd*on_r100} 1.322000042 0 1.332 0
+ 1.332000001 {vdd*on_r100} 1.332000041 {vdd*on_r100} 1.332000042 0 1.342 0
+ 1.342000001 {vdd*on_r100} 1.342000041 {vdd*on_r100} 1.342000042 0 1.352 0
+ 1.352000001 {vdd*on_r100} 1.352000041 {vdd*on_r100} 1.352000042 0 1.362 0
+ 1.362000001 {vdd*on_r100} 1.362000041 {vdd*on_r100} 1.362000042 0 1.372 0
+ 1.372000001 {vdd*on_r100} 1.372000041 {vdd*on_r100} 1.372000042 0 1.382 0
+ 1.382000001 {vdd*on_r100} 1.382000041 {vdd*on_r100} 1.382000042 0)
vsyn_r200 syn_3 0 pwl(0 0 0.002 0 0.002000001 {vdd*on_r200} 0.002000041 {vdd*on_r200}
+ 0.002000042 0 0.007 0 0.007000001 {vdd*on_r200} 0.007000041 {vdd*on_r200} 0.007000042 0
+ 0.012 0 0.012000001 {vdd*on_r200} 0.012000041 {vdd*on_r200} 0.012000042 0 0.017 0
+ 0.017000001 {vdd*on_r200} 0.017000041 {vdd*on_r200} 0.017000042 0 0.022 0
+ 0.022000001 {vdd*on_r200} 0.022000041 {vdd*on_r200} 0.022000042 0 0.027 0
+ 0.027000001 {vdd*on_r200} 0.027000041 {vdd*on_r200} 0.027000042 0 0.032 0
+ 0.032000001 {vdd*on_r200} 0.032000041 {vdd*on_r200} 0.032000042 0 0.037 0
+ 0.037000001 {vdd*on_r200} 0.037000041 {vdd*on_r200} 0.037000042 0 0.042 0
+ 0.042000001 {vdd*on_r200} 0.042000041 {vdd*on_r200} 0.042000042 0 0.047 0
+ 0.047000001 {vdd*on_r200} 0.047000041 {vdd*on_r200} 0.047000042 0 0.052 0
+ 0.052000001 {vdd*on_r200} 0.052000041 {vdd*on_r200} 0.052000042 0 0.057 0
+ 0.057000001 {vdd*on_r200} 0.057000041 {vdd*on_r200} 0.057000042 0 0.062 0
+ 0.062000001 {vdd*on_r200} 0.062000041 {vdd*on_r200} 0.062000042 0 0.067 0
+ 0.067000001 {vdd*on_r200} 0.067000041 {vdd*on_r200} 0.067000042 0 0.072 0
+ 0.072000001 {vdd*on_r200} 0.072000041 {vdd*on_r200} 0.072000042 0 0.077 0
+ 0.077000001 {vdd*on_r200} 0.077000041 {vdd*on_r200} 0.077000042 0 0.082 0
+ 0.082000001 {vdd*on_r200} 0.082000041 {vdd*on_r200} 0.082000042 0 0.087 0
+ 0.087000001 {vdd*on_r200} 0.087000041 {vdd*on_r200} 0.087000042 0 0.092 0
+ 0.092000001 {vdd*on_r200} 0.092000041 {vdd*on_r200} 0.092000042 0 0.097 0
+ 0.097000001 {vdd*on_r200} 0.097000041 {vdd*on_r200} 0.097000042 0 0.102 0
+ 0.102000001 {vdd*on_r200} 0.102000041 {vdd*on_r200} 0.102000042 0 0.107 0
+ 0.107000001 {vdd*on_r200} 0.107000041 {vdd*on_r200} 0.107000042 0 0.112 0
+ 0.112000001 {vdd*on_r200} 0.112000041 {vdd*on_r200} 0.112000042 0 0.117 0
+ 0.117000001 {vdd*on_r200} 0.117000041 {vdd*on_r200} 0.117000042 0 0.122 0
+ 0.122000001 {vdd*on_r200} 0.122000041 {vdd*on_r200} 0.122000042 0 0.127 0
+ 0.127000001 {vdd*on_r200} 0.127000041 {vdd*on_r200} 0.127000042 0 0.132 0
+ 0.132000001 {vdd*on_r200} 0.132000041 {vdd*on_r200} 0.132000042 0 0.137 0
+ 0.137000001 {vdd*on_r200} 0.137000041 {vdd*on_r200} 0.137000042 0 0.142 0
+ 0.142000001 {vdd*on_r200} 0.142000041 {vdd*on_r200} 0.142000042 0 0.147 0
+ 0.147000001 {vdd*on_r200} 0.147000041 {vdd*on_r200} 0.147000042 0 0.152 0
+ 0.152000001 {vdd*on_r200} 0.152000041 {vdd*on_r200} 0.152000042 0 0.157 0
+ 0.157000001 {vdd*on_r200} 0.157000041 {vdd*on_r200} 0.157000042 0 0.162 0
+ 0.162000001 {vdd*on_r200} 0.162000041 {vdd*on_r200} 0.162000042 0 0.167 0
+ 0.167000001 {vdd*on_r200} 0.167000041 {vdd*on_r200} 0.167000042 0 0.172 0
+ 0.172000001 {vdd*on_r200} 0.172000041 {vdd*on_r200} 0.172000042 0 0.177 0
+ 0.177000001 {vdd*on_r200} 0.177000041 {vdd*on_r200} 0.177000042 0 0.182 0
+ 0.182000001 {vdd*on_r200} 0.182000041 {vdd*on_r200} 0.182000042 0 0.187 0
+ 0.187000001 {vdd*on_r200} 0.187000041 {vdd*on_r200} 0.187000042 0 0.192 0
+ 0.192000001 {vdd*on_r200} 0.192000041 {vdd*on_r200} 0.192000042 0 0.197 0
+ 0.197000001 {vdd*on_r200} 0.197000041 {vdd*on_r200} 0.197000042 0 0.202 0
+ 0.202000001 {vdd*on_r200} 0.202000041 {vdd*on_r200} 0.202000042 0 0.207 0
+ 0.207000001 {vdd*on_r200} 0.207000041 {vdd*on_r200} 0.207000042 0 0.212 0
+ 0.212000001 {vdd*on_r200} 0.212000041 {vdd*on_r200} 0.212000042 0 0.217 0
+ 0.217000001 {vdd*on_r200} 0.217000041 {vdd*on_r200} 0.217000042 0 0.222 0
+ 0.222000001 {vdd*on_r200} 0.222000041 {vdd*on_r200} 0.222000042 0 0.227 0
+ 0.227000001 {vdd*on_r200} 0.227000041 {vdd*on_r200} 0.227000042 0 0.232 0
+ 0.232000001 {vdd*on_r200} 0.232000041 {vdd*on_r200} 0.232000042 0 0.237 0
+ 0.237000001 {vdd*on_r200} 0.237000041 {vdd*on_r200} 0.237000042 0 0.242 0
+ 0.242000001 {vdd*on_r200} 0.242000041 {vdd*on_r200} 0.242000042 0 0.247 0
+ 0.247000001 {vdd*on_r200} 0.247000041 {vdd*on_r200} 0.247000042 0 0.252 0
+ 0.252000001 {vdd*on_r200} 0.252000041 {vdd*on_r200} 0.252000042 0 0.257 0
+ 0.257000001 {vdd*on_r200} 0.257000041 {vdd*on_r200} 0.257000042 0 0.262 0
+ 0.262000001 {vdd*on_r200} 0.262000041 {vdd*on_r200} 0.262000042 0 0.267 0
+ 0.267000001 {vdd*on_r200} 0.267000041 {vdd*on_r200} 0.267000042 0 0.272 0
+ 0.272000001 {vdd*on_r200} 0.272000041 {vdd*on_r200} 0.272000042 0 0.277 0
+ 0.277000001 {vdd*on_r200} 0.277000041 {vdd*on_r200} 0.277000042 0 0.282 0
+ 0.282000001 {vdd*on_r200} 0.282000041 {vdd*on_r200} 0.282000042 0 0.287 0
+ 0.287000001 {vdd*on_r200} 0.287000041 {vdd*on_r200} 0.287000042 0 0.292 0
+ 0.292000001 {vdd*on_r200} 0.292000041 {vdd*on_r200} 0.292000042 0 0.297 0
+ 0.297000001 {vdd*on_r200} 0.297000041 {vdd*on_r200} 0.297000042 0 0.302 0
+ 0.302000001 {vdd*on_r200} 0.302000041 {vdd*on_r200} 0.302000042 0 0.307 0
+ 0.307000001 {vdd*on_r200} 0.307000041 {vdd*on_r200} 0.307000042 0 0.312 0
+ 0.312000001 {vdd*on_r200} 0.312000041 {vdd*on_r200} 0.312000042 0 0.317 0
+ 0.317000001 {vdd*on_r200} 0.317000041 {vdd*on_r200} 0.317000042 0 0.322 0
+ 0.322000001 {vdd*on_r200} 0.322000041 {vdd*on_r200} 0.322000042 0 0.327 0
+ 0.327000001 {vdd*on_r200} 0.327000041 {vdd*on_r200} 0.327000042 0 0.332 0
+ 0.332000001 {vdd*on_r200} 0.332000041 {vdd*on_r200} 0.332000042 0 0.337 0
+ 0.337000001 {vdd*on_r200} 0.337000041 {vdd*on_r200} 0.337000042 0 0.342 0
+ 0.342000001 {vdd*on_r200} 0.342000041 {vdd*on_r200} 0.342000042 0 0.347 0
+ 0.347000001 {vdd*on_r200} 0.347000041 {vdd*on_r200} 0.347000042 0 0.352 0
+ 0.352000001 {vdd*on_r200} 0.352000041 {vdd*on_r200} 0.352000042 0 0.357 0
+ 0.357000001 {vdd*on_r200} 0.357000041 {vdd*on_r200} 0.357000042 0 0.362 0
+ 0.362000001 {vdd*on_r200} 0.362000041 {vdd*on_r200} 0.362000042 0 0.367 0
+ 0.367000001 {vdd*on_r200} 0.367000041 {vdd*on_r200} 0.367000042 0 0.372 0
+ 0.372000001 {vdd*on_r200} 0.372000041 {vdd*on_r200} 0.372000042 0 0.377 0
+ 0.377000001 {vdd*on_r200} 0.377000041 {vdd*on_r200} 0.377000042 0 0.382 0
+ 0.382000001 {vdd*on_r200} 0.382000041 {vdd*on_r200} 0.382000042 0 0.387 0
+ 0.387000001 {vdd*on_r200} 0.387000041 {vdd*on_r200} 0.387000042 0 0.392 0
+ 0.392000001 {vdd*on_r200} 0.392000041 {vdd*on_r200} 0.392000042 0 0.397 0
+ 0.397000001 {vdd*on_r200} 0.397000041 {vdd*on_r200} 0.397000042 0 0.402 0
+ 0.402000001 {vdd*on_r200} 0.402000041 {vdd*on_r200} 0.402000042 0 0.407 0
+ 0.407000001 {vdd*on_r200} 0.407000041 {vdd*on_r200} 0.407000042 0 0.412 0
+ 0.412000001 {vdd*on_r200} 0.412000041 {vdd*on_r200} 0.412000042 0 0.417 0
+ 0.417000001 {vdd*on_r200} 0.417000041 {vdd*on_r200} 0.417000042 0 0.422 0
+ 0.422000001 {vdd*on_r200} 0.422000041 {vdd*on_r200} 0.422000042 0 0.427 0
+ 0.427000001 {vdd*on_r200} 0.427000041 {vdd*on_r200} 0.427000042 0 0.432 0
+ 0.432000001 {vdd*on_r200} 0.432000041 {vdd*on_r200} 0.432000042 0 0.437 0
+ 0.437000001 {vdd*on_r200} 0.437000041 {vdd*on_r200} 0.437000042 0 0.442 0
+ 0.442000001 {vdd*on_r200} 0.442000041 {vdd*on_r200} 0.442000042 0 0.447 0
+ 0.447000001 {vdd*on_r200} 0.447000041 {vdd*on_r200} 0.447000042 0 0.452 0
+ 0.452000001 {vdd*on_r200} 0.452000041 {vdd*on_r200} 0.452000042 0 0.457 0
+ 0.457000001 {vdd*on_r200} 0.457000041 {vdd*on_r200} 0.457000042 0 0.462 0
+ 0.462000001 {vdd*on_r200} 0.462000041 {vdd*on_r200} 0.462000042 0 0.467 0
+ 0.467000001 {vdd*on_r200} 0.467000041 {vdd*on_r200} 0.467000042 0 0.472 0
+ 0.472000001 {vdd*on_r200} 0.472000041 {vdd*on_r200} 0.472000042 0 0.477 0
+ 0.477000001 {vdd*on_r200} 0.477000041 {vdd*on_r200} 0.477000042 0 0.482 0
+ 0.482000001 {vdd*on_r200} 0.482000041 {vdd*on_r200} 0.482000042 0 0.487 0
+ 0.487000001 {vdd*on_r200} 0.487000041 {vdd*on_r200} 0.487000042 0 0.492 0
+ 0.492000001 {vdd*on_r200} 0.492000041 {vdd*on_r200} 0.492000042 0 0.497 0
+ 0.497000001 {vdd*on_r200} 0.497000041 {vdd*on_r200} 0.497000042 0 0.502 0
+ 0.502000001 {vdd*on_r200} 0.502000041 {vdd*on_r200} 0.502000042 0 0.507 0
+ 0.507000001 {vdd*on_r200} 0.507000041 {vdd*on_r200} 0.507000042 0 0.512 0
+ 0.512000001 {vdd*on_r200} 0.512000041 {vdd*on_r200} 0.512000042 0 0.517 0
+ 0.517000001 {vdd*on_r200} 0.517000041 {vdd*on_r200} 0.517000042 0 0.522 0
+ 0.522000001 {vdd*on_r200} 0.522000041 {vdd*on_r200} 0.522000042 0 0.527 0
+ 0.527000001 {vdd*on_r200} 0.527000041 {vdd*on_r200} 0.527000042 0 0.532 0
+ 0.532000001 {vdd*on_r200} 0.532000041 {vdd*on_r200} 0.532000042 0 0.537 0
+ 0.537000001 {vdd*on_r200} 0.537000041 {vdd*on_r200} 0.537000042 0 0.542 0
+ 0.542000001 {vdd*on_r200} 0.542000041 {vdd*on_r200} 0.542000042 0 0.547 0
+ 0.547000001 {vdd*on_r200} 0.547000041 {vdd*on_r200} 0.547000042 0 0.552 0
+ 0.552000001 {vdd*on_r200} 0.552000041 {vdd*on_r200} 0.552000042 0 0.557 0
+ 0.557000001 {vdd*on_r200} 0.557000041 {vdd*on_r200} 0.557000042 0 0.562 0
+ 0.562000001 {vdd*on_r200} 0.562000041 {vdd*on_r200} 0.562000042 0 0.567 0
+ 0.567000001 {vdd*on_r200} 0.567000041 {vdd*on_r200} 0.567000042 0 0.572 0
+ 0.572000001 {vdd*on_r200} 0.572000041 {vdd*on_r200} 0.572000042 0 0.577 0
+ 0.577000001 {vdd*on_r200} 0.577000041 {vdd*on_r200} 0.577000042 0 0.582 0
+ 0.582000001 {vdd*on_r200} 0.582000041 {vdd*on_r200} 0.582000042 0 0.587 0
+ 0.587000001 {vdd*on_r200} 0.587000041 {vdd*on_r200} 0.587000042 0 0.592 0
+ 0.592000001 {vdd*on_r200} 0.592000041 {vdd*on_r200} 0.592000042 0 0.597 0
+ 0.597000001 {vdd*on_r200} 0.597000041 {vdd*on_r200} 0.597000042 0 0.602 0
+ 0.602000001 {vdd*on_r200} 0.602000041 {vdd*on_r200} 0.602000042 0 0.607 0
+ 0.607000001 {vdd*on_r200} 0.607000041 {vdd*on_r200} 0.607000042 0 0.612 0
+ 0.612000001 {vdd*on_r200} 0.612000041 {vdd*on_r200} 0.612000042 0 0.617 0
+ 0.617000001 {vdd*on_r200} 0.617000041 {vdd*on_r200} 0.617000042 0 0.622 0
+ 0.622000001 {vdd*on_r200} 0.622000041 {vdd*on_r200} 0.622000042 0 0.627 0
+ 0.627000001 {vdd*on_r200} 0.627000041 {vdd*on_r200} 0.627000042 0 0.632 0
+ 0.632000001 {vdd*on_r200} 0.632000041 {vdd*on_r200} 0.632000042 0 0.637 0
+ 0.637000001 {vdd*on_r200} 0.637000041 {vdd*on_r200} 0.637000042 0 0.642 0
+ 0.642000001 {vdd*on_r200} 0.642000041 {vdd*on_r200} 0.642000042 0 0.647 0
+ 0.647000001 {vdd*on_r200} 0.647000041 {vdd*on_r200} 0.647000042 0 0.652 0
+ 0.652000001 {vdd*on_r200} 0.652000041 {vdd*on_r200} 0.652000042 0 0.657 0
+ 0.657000001 {vdd*on_r200} 0.657000041 {vdd*on_r200} 0.657000042 0 0.662 0
+ 0.662000001 {vdd*on_r200} 0.662000041 {vdd*on_r200} 0.662000042 0 0.667 0
+ 0.667000001 {vdd*on_r200} 0.667000041 {vdd*on_r200} 0.667000042 0 0.672 0
+ 0.672000001 {vdd*on_r200} 0.672000041 {vdd*on_r200} 0.672000042 0 0.677 0
+ 0.677000001 {vdd*on_r200} 0.677000041 {vdd*on_r200} 0.677000042 0 0.682 0
+ 0.682000001 {vdd*on_r200} 0.682000041 {vdd*on_r200} 0.682000042 0 0.687 0
+ 0.687000001 {vdd*on_r200} 0.687000041 {vdd*on_r200} 0.687000042 0 0.692 0
+ 0.692000001 {vdd*on_r200} 0.692000041 {vdd*on_r200} 0.692000042 0 0.697 0
+ 0.697000001 {vdd*on_r200} 0.697000041 {vdd*on_r200} 0.697000042 0 0.702 0
+ 0.702000001 {vdd*on_r200} 0.702000041 {vdd*on_r200} 0.702000042 0 0.707 0
+ 0.707000001 {vdd*on_r200} 0.707000041 {vdd*on_r200} 0.707000042 0 0.712 0
+ 0.712000001 {vdd*on_r200} 0.712000041 {vdd*on_r200} 0.712000042 0 0.717 0
+ 0.717000001 {vdd*on_r200} 0.717000041 {vdd*on_r200} 0.717000042 0 0.722 0
+ 0.722000001 {vdd*on_r200} 0.722000041 {vdd*on_r200} 0.722000042 0 0.727 0
+ 0.727000001 {vdd*on_r200} 0.727000041 {vdd*on_r200} 0.727000042 0 0.732 0
+ 0.732000001 {vdd*on_r200} 0.732000041 {vdd*on_r200} 0.732000042 0 0.737 0
+ 0.737000001 {vdd*on_r200} 0.737000041 {vdd*on_r200} 0.737000042 0 0.742 0
+ 0.742000001 {vdd*on_r200} 0.742000041 {vdd*on_r200} 0.742000042 0 0.747 0
+ 0.747000001 {vdd*on_r200} 0.747000041 {vdd*on_r200} 0.747000042 0 0.752 0
+ 0.752000001 {vdd*on_r200} 0.752000041 {vdd*on_r200} 0.752000042 0 0.757 0
+ 0.757000001 {vdd*on_r200} 0.757000041 {vdd*on_r200} 0.757000042 0 0.762 0
+ 0.762000001 {vdd*on_r200} 0.762000041 {vdd*on_r200} 0.762000042 0 0.767 0
+ 0.767000001 {vdd*on_r200} 0.767000041 {vdd*on_r200} 0.767000042 0 0.772 0
+ 0.772000001 {vdd*on_r200} 0.772000041 {vdd*on_r200} 0.772000042 0 0.777 0
+ 0.777000001 {vdd*on_r200} 0.777000041 {vdd*on_r200} 0.777000042 0 0.782 0
+ 0.782000001 {vdd*on_r200} 0.782000041 {vdd*on_r200} 0.782000042 0 0.787 0
+ 0.787000001 {vdd*on_r200} 0.787000041 {vdd*on_r200} 0.787000042 0 0.792 0
+ 0.792000001 {vdd*on_r200} 0.792000041 {vdd*on_r200} 0.792000042 0 0.797 0
+ 0.797000001 {vdd*on_r200} 0.797000041 {vdd*on_r200} 0.797000042 0 0.802 0
+ 0.802000001 {vdd*on_r200} 0.802000041 {vdd*on_r200} 0.802000042 0 0.807 0
+ 0.807000001 {vdd*on_r200} 0.807000041 {vdd*on_r200} 0.807000042 0 0.812 0
+ 0.812000001 {vdd*on_r200} 0.812000041 {vdd*on_r200} 0.812000042 0 0.817 0
+ 0.817000001 {vdd*on_r200} 0.817000041 {vdd*on_r200} 0.817000042 0 0.822 0
+ 0.822000001 {vdd*on_r200} 0.822000041 {vdd*on_r200} 0.822000042 0 0.827 0
+ 0.827000001 {vdd*on_r200} 0.827000041 {vdd*on_r200} 0.827000042 0 0.832 0
+ 0.832000001 {vdd*on_r200} 0.832000041 {vdd*on_r200} 0.832000042 0 0.837 0
+ 0.837000001 {vdd*on_r200} 0.837000041 {vdd*on_r200} 0.837000042 0 0.842 0
+ 0.842000001 {vdd*on_r200} 0.842000041 {vdd*on_r200} 0.842000042 0 0.847 0
+ 0.847000001 {vdd*on_r200} 0.847000041 {vdd*on_r200} 0.847000042 0 0.852 0
+ 0.852000001 {vdd*on_r200} 0.852000041 {vdd*on_r200} 0.852000042 0 0.857 0
+ 0.857000001 {vdd*on_r200} 0.857000041 {vdd*on_r200} 0.857000042 0 0.862 0
+ 0.862000001 {vdd*on_r200} 0.862000041 {vdd*on_r200} 0.862000042 0 0.867 0
+ 0.867000001 {vdd*on_r200} 0.867000041 {vdd*on_r200} 0.867000042 0 0.872 0
+ 0.872000001 {vdd*on_r200} 0.872000041 {vdd*on_r200} 0.872000042 0 0.877 0
+ 0.877000001 {vdd*on_r200} 0.877000041 {vdd*on_r200} 0.877000042 0 0.882 0
+ 0.882000001 {vdd*on_r200} 0.882000041 {vdd*on_r200} 0.882000042 0 0.887 0
+ 0.887000001 {vdd*on_r200} 0.887000041 {vdd*on_r200} 0.887000042 0 0.892 0
+ 0.892000001 {vdd*on_r200} 0.892000041 {vdd*on_r200} 0.892000042 0 0.897 0
+ 0.897000001 {vdd*on_r200} 0.897000041 {vdd*on_r200} 0.897000042 0 0.902 0
+ 0.902000001 {vdd*on_r200} 0.902000041 {vdd*on_r200} 0.902000042 0 0.907 0
+ 0.907000001 {vdd*on_r200} 0.907000041 {vdd*on_r200} 0.907000042 0 0.912 0
+ 0.912000001 {vdd*on_r200} 0.912000041 {vdd*on_r200} 0.912000042 0 0.917 0
+ 0.917000001 {vdd*on_r200} 0.917000041 {vdd*on_r200} 0.917000042 0 0.922 0
+ 0.922000001 {vdd*on_r200} 0.922000041 {vdd*on_r200} 0.922000042 0 0.927 0
+ 0.927000001 {vdd*on_r200} 0.927000041 {vdd*on_r200} 0.927000042 0 0.932 0
+ 0.932000001 {vdd*on_r200} 0.932000041 {vdd*on_r200} 0.932000042 0 0.937 0
+ 0.937000001 {vdd*on_r200} 0.937000041 {vdd*on_r200} 0.937000042 0 0.942 0
+ 0.942000001 {vdd*on_r200} 0.942000041 {vdd*on_r200} 0.942000042 0 0.947 0
+ 0.947000001 {vdd*on_r200} 0.947000041 {vdd*on_r200} 0.947000042 0 0.952 0
+ 0.952000001 {vdd*on_r200} 0.952000041 {vdd*on_r200} 0.952000042 0 0.957 0
+ 0.957000001 {vdd*on_r200} 0.957000041 {vdd*on_r200} 0.957000042 0 0.962 0
+ 0.962000001 {vdd*on_r200} 0.962000041 {vdd*on_r200} 0.962000042 0 0.967 0
+ 0.967000001 {vdd*on_r200} 0.967000041 {vdd*on_r200} 0.967000042 0 0.972 0
+ 0.972000001 {vdd*on_r200} 0.972000041 {vdd*on_r200} 0.972000042 0 0.977 0
+ 0.977000001 {vdd*on_r200} 0.977000041 {vdd*on_r200} 0.977000042 0 0.982 0
+ 0.982000001 {vdd*on_r200} 0.982000041 {vdd*on_r200} 0.982000042 0 0.987 0
+ 0.987000001 {vdd*on_r200} 0.987000041 {vdd*on_r200} 0.987000042 0 0.992 0
+ 0.992000001 {vdd*on_r200} 0.992000041 {vdd*on_r200} 0.992000042 0 0.997 0
+ 0.997000001 {vdd*on_r200} 0.997000041 {vdd*on_r200} 0.997000042 0 1.002 0
+ 1.002000001 {vdd*on_r200} 1.002000041 {vdd*on_r200} 1.002000042 0 1.007 0
+ 1.007000001 {vdd*on_r200} 1.007000041 {vdd*on_r200} 1.007000042 0 1.012 0
+ 1.012000001 {vdd*on_r200} 1.012000041 {vdd*on_r200} 1.012000042 0 1.017 0
+ 1.017000001 {vdd*on_r200} 1.017000041 {vdd*on_r200} 1.017000042 0 1.022 0
+ 1.022000001 {vdd*on_r200} 1.022000041 {vdd*on_r200} 1.022000042 0 1.027 0
+ 1.027000001 {vdd*on_r200} 1.027000041 {vdd*on_r200} 1.027000042 0 1.032 0
+ 1.032000001 {vdd*on_r200} 1.032000041 {vdd*on_r200} 1.032000042 0 1.037 0
+ 1.037000001 {vdd*on_r200} 1.037000041 {vdd*on_r200} 1.037000042 0 1.042 0
+ 1.042000001 {vdd*on_r200} 1.042000041 {vdd*on_r200} 1.042000042 0 1.047 0
+ 1.047000001 {vdd*on_r200} 1.047000041 {vdd*on_r200} 1.047000042 0 1.052 0
+ 1.052000001 {vdd*on_r200} 1.052000041 {vdd*on_r200} 1.052000042 0 1.057 0
+ 1.057000001 {vdd*on_r200} 1.057000041 {vdd*on_r200} 1.057000042 0 1.062 0
+ 1.062000001 {vdd*on_r200} 1.062000041 {vdd*on_r200} 1.062000042 0 1.067 0
+ 1.067000001 {vdd*on_r200} 1.067000041 {vdd*on_r200} 1.067000042 0 1.072 0
+ 1.072000001 {vdd*on_r200} 1.072000041 {vdd*on_r200} 1.072000042 0 1.077 0
+ 1.077000001 {vdd*on_r200} 1.077000041 {vdd*on_r200} 1.077000042 0 1.082 0
+ 1.082000001 {vdd*on_r200} 1.082000041 {vdd*on_r200} 1.082000042 0 1.087 0
+ 1.087000001 {vdd*on_r200} 1.087000041 {vdd*on_r200} 1.087000042 0 1.092 0
+ 1.092000001 {vdd*on_r200} 1.092000041 {vdd*on_r200} 1.092000042 0 1.097 0
+ 1.097000001 {vdd*on_r200} 1.097000041 {vdd*on_r200} 1.097000042 0 1.102 0
+ 1.102000001 {vdd*on_r200} 1.102000041 {vdd*on_r200} 1.102000042 0 1.107 0
+ 1.107000001 {vdd*on_r200} 1.107000041 {vdd*on_r200} 1.107000042 0 1.112 0
+ 1.112000001 {vdd*on_r200} 1.112000041 {vdd*on_r200} 1.112000042 0 1.117 0
+ 1.117000001 {vdd*on_r200} 1.117000041 {vdd*on_r200} 1.117000042 0 1.122 0
+ 1.122000001 {vdd*on_r200} 1.122000041 {vdd*on_r200} 1.122000042 0 1.127 0
+ 1.127000001 {vdd*on_r200} 1.127000041 {vdd*on_r200} 1.127000042 0 1.132 0
+ 1.132000001 {vdd*on_r200} 1.132000041 {vdd*on_r200} 1.132000042 0 1.137 0
+ 1.137000001 {vdd*on_r200} 1.137000041 {vdd*on_r200} 1.137000042 0 1.142 0
+ 1.142000001 {vdd*on_r200} 1.142000041 {vdd*on_r200} 1.142000042 0 1.147 0
+ 1.147000001 {vdd*on_r200} 1.147000041 {vdd*on_r200} 1.147000042 0 1.152 0
+ 1.152000001 {vdd*on_r200} 1.152000041 {vdd*on_r200} 1.152000042 0 1.157 0
+ 1.157000001 {vdd*on_r200} 1.157000041 {vdd*on_r200} 1.157000042 0 1.162 0
+ 1.162000001 {vdd*on_r200} 1.162000041 {vdd*on_r200} 1.162000042 0 1.167 0
+ 1.167000001 {vdd*on_r200} 1.167000041 {vdd*on_r200} 1.167000042 0 1.172 0
+ 1.172000001 {vdd*on_r200} 1.172000041 {vdd*on_r200} 1.172000042 0 1.177 0
+ 1.177000001 {vdd*on_r200} 1.177000041 {vdd*on_r200} 1.177000042 0 1.182 0
+ 1.182000001 {vdd*on_r200} 1.182000041 {vdd*on_r200} 1.182000042 0 1.187 0
+ 1.187000001 {vdd*on_r200} 1.187000041 {vdd*on_r200} 1.187000042 0 1.192 0
+ 1.192000001 {vdd*on_r200} 1.192000041 {vdd*on_r200} 1.192000042 0 1.197 0
+ 1.197000001 {vdd*on_r200} 1.197000041 {vdd*on_r200} 1.197000042 0 1.202 0
+ 1.202000001 {vdd*on_r200} 1.202000041 {vdd*on_r200} 1.202000042 0 1.207 0
+ 1.207000001 {vdd*on_r200} 1.207000041 {vdd*on_r200} 1.207000042 0 1.212 0
+ 1.212000001 {vdd*on_r200} 1.212000041 {vdd*on_r200} 1.212000042 0 1.217 0
+ 1.217000001 {vdd*on_r200} 1.217000041 {vdd*on_r200} 1.217000042 0 1.222 0
+ 1.222000001 {vdd*on_r200} 1.222000041 {vdd*on_r200} 1.222000042 0 1.227 0
+ 1.227000001 {vdd*on_r200} 1.227000041 {vdd*on_r200} 1.227000042 0 1.232 0
+ 1.232000001 {vdd*on_r200} 1.232000041 {vdd*on_r200} 1.232000042 0 1.237 0
+ 1.237000001 {vdd*on_r200} 1.237000041 {vdd*on_r200} 1.237000042 0 1.242 0
+ 1.242000001 {vdd*on_r200} 1.242000041 {vdd*on_r200} 1.242000042 0 1.247 0
+ 1.247000001 {vdd*on_r200} 1.247000041 {vdd*on_r200} 1.247000042 0 1.252 0
+ 1.252000001 {vdd*on_r200} 1.252000041 {vdd*on_r200} 1.252000042 0 1.257 0
+ 1.257000001 {vdd*on_r200} 1.257000041 {vdd*on_r200} 1.257000042 0 1.262 0
+ 1.262000001 {vdd*on_r200} 1.262000041 {vdd*on_r200} 1.262000042 0 1.267 0
+ 1.267000001 {vdd*on_r200} 1.267000041 {vdd*on_r200} 1.267000042 0 1.272 0
+ 1.272000001 {vdd*on_r200} 1.272000041 {vdd*on_r200} 1.272000042 0 1.277 0
+ 1.277000001 {vdd*on_r200} 1.277000041 {vdd*on_r200} 1.277000042 0 1.282 0
+ 1.282000001 {vdd*on_r200} 1.282000041 {vdd*on_r200} 1.282000042 0 1.287 0
+ 1.287000001 {vdd*on_r200} 1.287000041 {vdd*on_r200} 1.287000042 0 1.292 0
+ 1.292000001 {vdd*on_r200} 1.292000041 {vdd*on_r200} 1.292000042 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* nanosecond edges a second into the run need more than ten digits of time
set numdgt=15
tran 100u 2.5 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata rate_20.txt iout syn
alterparam iw=1.2e-08
alterparam itau=1e-12
alterparam on_r20=0
alterparam on_r50=1
alterparam on_r100=0
alterparam on_r200=0
reset
tran 100u 1.6 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata rate_50.txt iout syn
alterparam iw=1.2e-08
alterparam itau=1e-12
alterparam on_r20=0
alterparam on_r50=0
alterparam on_r100=1
alterparam on_r200=0
reset
tran 100u 1.4 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata rate_100.txt iout syn
alterparam iw=1.2e-08
alterparam itau=1e-12
alterparam on_r20=0
alterparam on_r50=0
alterparam on_r100=0
alterparam on_r200=1
reset
tran 100u 1.3 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata rate_200.txt iout syn
.endc
.end
