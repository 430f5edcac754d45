* dpi_synapse supply bench, written by sadel.dpi.benches (python -m sadel.dpi.benches)
.param iw=1.2e-08 itau=1e-12 on_d100=1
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
vsyn_d100 syn_in 0 pwl(0 0 0.002 0 0.002000001 {vdd*on_d100} 0.002000041 {vdd*on_d100}
+ 0.002000042 0 0.012 0 0.012000001 {vdd*on_d100} 0.012000041 {vdd*on_d100} 0.012000042 0
+ 0.022 0 0.022000001 {vdd*on_d100} 0.022000041 {vdd*on_d100} 0.022000042 0 0.032 0
+ 0.032000001 {vdd*on_d100} 0.032000041 {vdd*on_d100} 0.032000042 0 0.042 0
+ 0.042000001 {vdd*on_d100} 0.042000041 {vdd*on_d100} 0.042000042 0 0.052 0
+ 0.052000001 {vdd*on_d100} 0.052000041 {vdd*on_d100} 0.052000042 0 0.062 0
+ 0.062000001 {vdd*on_d100} 0.062000041 {vdd*on_d100} 0.062000042 0 0.072 0
+ 0.072000001 {vdd*on_d100} 0.072000041 {vdd*on_d100} 0.072000042 0 0.082 0
+ 0.082000001 {vdd*on_d100} 0.082000041 {vdd*on_d100} 0.082000042 0 0.092 0
+ 0.092000001 {vdd*on_d100} 0.092000041 {vdd*on_d100} 0.092000042 0 0.102 0
+ 0.102000001 {vdd*on_d100} 0.102000041 {vdd*on_d100} 0.102000042 0 0.112 0
+ 0.112000001 {vdd*on_d100} 0.112000041 {vdd*on_d100} 0.112000042 0 0.122 0
+ 0.122000001 {vdd*on_d100} 0.122000041 {vdd*on_d100} 0.122000042 0 0.132 0
+ 0.132000001 {vdd*on_d100} 0.132000041 {vdd*on_d100} 0.132000042 0 0.142 0
+ 0.142000001 {vdd*on_d100} 0.142000041 {vdd*on_d100} 0.142000042 0 0.152 0
+ 0.152000001 {vdd*on_d100} 0.152000041 {vdd*on_d100} 0.152000042 0 0.162 0
+ 0.162000001 {vdd*on_d100} 0.162000041 {vdd*on_d100} 0.162000042 0 0.172 0
+ 0.172000001 {vdd*on_d100} 0.172000041 {vdd*on_d100} 0.172000042 0 0.182 0
+ 0.182000001 {vdd*on_d100} 0.182000041 {vdd*on_d100} 0.182000042 0 0.192 0
+ 0.192000001 {vdd*on_d100} 0.192000041 {vdd*on_d100} 0.192000042 0 0.202 0
+ 0.202000001 {vdd*on_d100} 0.202000041 {vdd*on_d100} 0.202000042 0 0.212 0
+ 0.212000001 {vdd*on_d100} 0.212000041 {vdd*on_d100} 0.212000042 0 0.222 0
+ 0.222000001 {vdd*on_d100} 0.222000041 {vdd*on_d100} 0.222000042 0 0.232 0
+ 0.232000001 {vdd*on_d100} 0.232000041 {vdd*on_d100} 0.232000042 0 0.242 0
+ 0.242000001 {vdd*on_d100} 0.242000041 {vdd*on_d100} 0.242000042 0 0.252 0
+ 0.252000001 {vdd*on_d100} 0.252000041 {vdd*on_d100} 0.252000042 0 0.262 0
+ 0.262000001 {vdd*on_d100} 0.262000041 {vdd*on_d100} 0.262000042 0 0.272 0
+ 0.272000001 {vdd*on_d100} 0.272000041 {vdd*on_d100} 0.272000042 0 0.282 0
+ 0.282000001 {vdd*on_d100} 0.282000041 {vdd*on_d100} 0.282000042 0 0.292 0
+ 0.292000001 {vdd*on_d100} 0.292000041 {vdd*on_d100} 0.292000042 0 0.302 0
+ 0.302000001 {vdd*on_d100} 0.302000041 {vdd*on_d100} 0.302000042 0 0.312 0
+ 0.312000001 {vdd*on_d100} 0.312000041 {vdd*on_d100} 0.312000042 0 0.322 0
+ 0.322000001 {vdd*on_d100} 0.322000041 {vdd*on_d100} 0.322000042 0 0.332 0
+ 0.332000001 {vdd*on_d100} 0.332000041 {vdd*on_d100} 0.332000042 0 0.342 0
+ 0.342000001 {vdd*on_d100} 0.342000041 {vdd*on_d100} 0.342000042 0 0.352 0
+ 0.352000001 {vdd*on_d100} 0.352000041 {vdd*on_d100} 0.352000042 0 0.362 0
+ 0.362000001 {vdd*on_d100} 0.362000041 {vdd*on_d100} 0.362000042 0 0.372 0
+ 0.372000001 {vdd*on_d100} 0.372000041 {vdd*on_d100} 0.372000042 0 0.382 0
+ 0.382000001 {vdd*on_d100} 0.382000041 {vdd*on_d100} 0.382000042 0 0.392 0
+ 0.392000001 {vdd*on_d100} 0.392000041 {vdd*on_d100} 0.392000042 0 0.402 0
+ 0.402000001 {vdd*on_d100} 0.402000041 {vdd*on_d100} 0.402000042 0 0.412 0
+ 0.412000001 {vdd*on_d100} 0.412000041 {vdd*on_d100} 0.412000042 0 0.422 0
+ 0.422000001 {vdd*on_d100} 0.422000041 {vdd*on_d100} 0.422000042 0 0.432 0
+ 0.432000001 {vdd*on_d100} 0.432000041 {vdd*on_d100} 0.432000042 0 0.442 0
+ 0.442000001 {vdd*on_d100} 0.442000041 {vdd*on_d100} 0.442000042 0 0.452 0
+ 0.452000001 {vdd*on_d100} 0.452000041 {vdd*on_d100} 0.452000042 0 0.462 0
+ 0.462000001 {vdd*on_d100} 0.462000041 {vdd*on_d100} 0.462000042 0 0.472 0
+ 0.472000001 {vdd*on_d100} 0.472000041 {vdd*on_d100} 0.472000042 0 0.482 0
+ 0.482000001 {vdd*on_d100} 0.482000041 {vdd*on_d100} 0.482000042 0 0.492 0
+ 0.492000001 {vdd*on_d100} 0.492000041 {vdd*on_d100} 0.492000042 0 0.502 0
+ 0.502000001 {vdd*on_d100} 0.502000041 {vdd*on_d100} 0.502000042 0 0.512 0
+ 0.512000001 {vdd*on_d100} 0.512000041 {vdd*on_d100} 0.512000042 0 0.522 0
+ 0.522000001 {vdd*on_d100} 0.522000041 {vdd*on_d100} 0.522000042 0 0.532 0
+ 0.532000001 {vdd*on_d100} 0.532000041 {vdd*on_d100} 0.532000042 0 0.542 0
+ 0.542000001 {vdd*on_d100} 0.542000041 {vdd*on_d100} 0.542000042 0 0.552 0
+ 0.552000001 {vdd*on_d100} 0.552000041 {vdd*on_d100} 0.552000042 0 0.562 0
+ 0.562000001 {vdd*on_d100} 0.562000041 {vdd*on_d100} 0.562000042 0 0.572 0
+ 0.572000001 {vdd*on_d100} 0.572000041 {vdd*on_d100} 0.572000042 0 0.582 0
+ 0.582000001 {vdd*on_d100} 0.582000041 {vdd*on_d100} 0.582000042 0 0.592 0
+ 0.592000001 {vdd*on_d100} 0.592000041 {vdd*on_d100} 0.592000042 0 0.602 0
+ 0.602000001 {vdd*on_d100} 0.602000041 {vdd*on_d100} 0.602000042 0 0.612 0
+ 0.612000001 {vdd*on_d100} 0.612000041 {vdd*on_d100} 0.612000042 0 0.622 0
+ 0.622000001 {vdd*on_d100} 0.622000041 {vdd*on_d100} 0.622000042 0 0.632 0
+ 0.632000001 {vdd*on_d100} 0.632000041 {vdd*on_d100} 0.632000042 0 0.642 0
+ 0.642000001 {vdd*on_d100} 0.642000041 {vdd*on_d100} 0.642000042 0 0.652 0
+ 0.652000001 {vdd*on_d100} 0.652000041 {vdd*on_d100} 0.652000042 0 0.662 0
+ 0.662000001 {vdd*on_d100} 0.662000041 {vdd*on_d100} 0.662000042 0 0.672 0
+ 0.672000001 {vdd*on_d100} 0.672000041 {vdd*on_d100} 0.672000042 0 0.682 0
+ 0.682000001 {vdd*on_d100} 0.682000041 {vdd*on_d100} 0.682000042 0 0.692 0
+ 0.692000001 {vdd*on_d100} 0.692000041 {vdd*on_d100} 0.692000042 0 0.702 0
+ 0.702000001 {vdd*on_d100} 0.702000041 {vdd*on_d100} 0.702000042 0 0.712 0
+ 0.712000001 {vdd*on_d100} 0.712000041 {vdd*on_d100} 0.712000042 0 0.722 0
+ 0.722000001 {vdd*on_d100} 0.722000041 {vdd*on_d100} 0.722000042 0 0.732 0
+ 0.732000001 {vdd*on_d100} 0.732000041 {vdd*on_d100} 0.732000042 0 0.742 0
+ 0.742000001 {vdd*on_d100} 0.742000041 {vdd*on_d100} 0.742000042 0 0.752 0
+ 0.752000001 {vdd*on_d100} 0.752000041 {vdd*on_d100} 0.752000042 0 0.762 0
+ 0.762000001 {vdd*on_d100} 0.762000041 {vdd*on_d100} 0.762000042 0 0.772 0
+ 0.772000001 {vdd*on_d100} 0.772000041 {vdd*on_d100} 0.772000042 0 0.782 0
+ 0.782000001 {vdd*on_d100} 0.782000041 {vdd*on_d100} 0.782000042 0 0.792 0
+ 0.792000001 {vdd*on_d100} 0.792000041 {vdd*on_d100} 0.792000042 0 0.802 0
+ 0.802000001 {vdd*on_d100} 0.802000041 {vdd*on_d100} 0.802000042 0 0.812 0
+ 0.812000001 {vdd*on_d100} 0.812000041 {vdd*on_d100} 0.812000042 0 0.822 0
+ 0.822000001 {vdd*on_d100} 0.822000041 {vdd*on_d100} 0.822000042 0 0.832 0
+ 0.832000001 {vdd*on_d100} 0.832000041 {vdd*on_d100} 0.832000042 0 0.842 0
+ 0.842000001 {vdd*on_d100} 0.842000041 {vdd*on_d100} 0.842000042 0 0.852 0
+ 0.852000001 {vdd*on_d100} 0.852000041 {vdd*on_d100} 0.852000042 0 0.862 0
+ 0.862000001 {vdd*on_d100} 0.862000041 {vdd*on_d100} 0.862000042 0 0.872 0
+ 0.872000001 {vdd*on_d100} 0.872000041 {vdd*on_d100} 0.872000042 0 0.882 0
+ 0.882000001 {vdd*on_d100} 0.882000041 {vdd*on_d100} 0.882000042 0 0.892 0
+ 0.892000001 {vdd*on_d100} 0.892000041 {vdd*on_d100} 0.892000042 0 0.902 0
+ 0.902000001 {vdd*on_d100} 0.902000041 {vdd*on_d100} 0.902000042 0 0.912 0
+ 0.912000001 {vdd*on_d100} 0.912000041 {vdd*on_d100} 0.912000042 0 0.922 0
+ 0.922000001 {vdd*on_d100} 0.922000041 {vdd*on_d100} 0.922000042 0 0.932 0
+ 0.932000001 {vdd*on_d100} 0.932000041 {vdd*on_d100} 0.932000042 0 0.942 0
+ 0.942000001 {vdd*on_d100} 0.942000041 {vdd*on_d100} 0.942000042 0 0.952 0
+ 0.952000001 {vdd*on_d100} 0.952000041 {vdd*on_d100} 0.952000042 0 0.962 0
+ 0.962000001 {vdd*on_d100} 0.962000041 {vdd*on_d100} 0.962000042 0 0.972 0
+ 0.972000001 {vdd*on_d100} 0.972000041 {vdd*on_d100} 0.972000042 0 0.982 0
+ 0.982000001 {vdd*on_d100} 0.982000041 {vdd*on_d100} 0.982000042 0 0.992 0
+ 0.992000001 {vdd*on_d100} 0.992000041 {vdd*on_d100} 0.992000042 0 1.002 0
+ 1.002000001 {vdd*on_d100} 1.002000041 {vdd*on_d100} 1.002000042 0 1.012 0
+ 1.012000001 {vdd*on_d100} 1.012000041 {vdd*on_d100} 1.012000042 0 1.022 0
+ 1.022000001 {vdd*on_d100} 1.022000041 {vdd*on_d100} 1.022000042 0 1.032 0
+ 1.032000001 {vdd*on_d100} 1.032000041 {vdd*on_d100} 1.032000042 0 1.042 0
+ 1.042000001 {vdd*on_d100} 1.042000041 {vdd*on_d100} 1.042000042 0 1.052 0
+ 1.052000001 {vdd*on_d100} 1.052000041 {vdd*on_d100} 1.052000042 0 1.062 0
+ 1.062000001 {vdd*on_d100} 1.062000041 {vdd*on_d100} 1.062000042 0 1.072 0
+ 1.072000001 {vdd*on_d100} 1.072000041 {vdd*on_d100} 1.072000042 0 1.082 0
+ 1.082000001 {vdd*on_d100} 1.082000041 {vdd*on_d100} 1.082000042 0 1.092 0
+ 1.092000001 {vdd*on_d100} 1.092000041 {vdd*on_d100} 1.092000042 0 1.102 0
+ 1.102000001 {vdd*on_d100} 1.102000041 {vdd*on_d100} 1.102000042 0 1.112 0
+ 1.112000001 {vdd*on_d100} 1.112000041 {vdd*on_d100} 1.112000042 0 1.122 0
+ 1.122000001 {vdd*on_d100} 1.122000041 {vdd*on_d100} 1.122000042 0 1.132 0
+ 1.132000001 {vdd*on_d100} 1.132000041 {vdd*on_d100} 1.132000042 0 1.142 0
+ 1.142000001 {vdd*on_d100} 1.142000041 {vdd*on_d100} 1.142000042 0 1.152 0
+ 1.152000001 {vdd*on_d100} 1.152000041 {vdd*on_d100} 1.152000042 0 1.162 0
+ 1.162000001 {vdd*on_d100} 1.162000041 {vdd*on_d100} 1.162000042 0 1.172 0
+ 1.172000001 {vdd*on_d100} 1.172000041 {vdd*on_d100} 1.172000042 0 1.182 0
+ 1.182000001 {vdd*on_d100} 1.182000041 {vdd*on_d100} 1.182000042 0 1.192 0
+ 1.192000001 {vdd*on_d100} 1.192000041 {vdd*on_d100} 1.192000042 0 1.202 0
+ 1.202000001 {vdd*on_d100} 1.202000041 {vdd*on_d100} 1.202000042 0 1.212 0
+ 1.212000001 {vdd*on_d100} 1.212000041 {vdd*on_d100} 1.212000042 0 1.222 0
+ 1.222000001 {vdd*on_d100} 1.222000041 {vdd*on_d100} 1.222000042 0 1.232 0
+ 1.232000001 {vdd*on_d100} 1.232000041 {vdd*on_d100} 1.232000042 0 1.242 0
+ 1.242000001 {vdd*on_d100} 1.242000041 {vdd*on_d100} 1.242000042 0 1.252 0
+ 1.252000001 {vdd*on_d100} 1.252000041 {vdd*on_d100} 1.252000042 0 1.262 0
+ 1.262000001 {vdd*on_d100} 1.262000041 {vdd*on_d100} 1.262000042 0 1.272 0
+ 1.272000001 {vdd*on_d100} 1.272000041 {vdd*on_d100} 1.272000042 0 1.282 0
+ 1.282000001 {vdd*on_d100} 1.282000041 {vdd*on_d100} 1.282000042 0 1.292 0
+ 1.292000001 {vdd*on_d100} 1.292000041 {vdd*on_d100} 1.292000042 0 1.302 0
+ 1.302000001 {vdd*on_d100} 1.302000041 {vdd*on_d100} 1.302000042 0 1.312 0
+ 1.312000001 {vdd*on_d100} 1.312000041 {vdd*on_d100} 1.312000042 0 1.322 0
+ 1.322000001 {vdd*on_d100} 1.322000041 {vdd*on_d100} 1.322000042 0 1.332 0
+ 1.332000001 {vdd*on_d100} 1.332000041 {vdd*on_d100} 1.332000042 0 1.342 0
+ 1.342000001 {vdd*on_d100} 1.342000041 {vdd*on_d100} 1.342000042 0 1.352 0
+ 1.352000001 {vdd*on_d100} 1.352000041 {vdd*on_d100} 1.352000042 0 1.362 0
+ 1.362000001 {vdd*on_d100} 1.362000041 {vdd*on_d100} 1.362000042 0 1.372 0
+ 1.372000001 {vdd*on_d100} 1.372000041 {vdd*on_d100} 1.372000042 0 1.382 0
+ 1.382000001 {vdd*on_d100} 1.382000041 {vdd*on_d100} 1.382000042 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* nanosecond edges a second into the run need more than ten digits of time
set numdgt=15
tran 100u 1.4 0 200u
let iout = i(viout)
let syn = v(syn_in)
let ivdd = -i(vdd)
wrdata supply.txt iout syn ivdd
.endc
.end
