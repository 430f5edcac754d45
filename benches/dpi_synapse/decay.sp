* dpi_synapse decay bench, written by sadel.dpi.benches (python -m sadel.dpi.benches)
.param iw=4e-08 itau=2.5e-11 on_decay=1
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
vsyn_decay syn_in 0 pwl(0 0 0.002 0 0.002000001 {vdd*on_decay} 0.002000041 {vdd*on_decay}
+ 0.002000042 0 0.012 0 0.012000001 {vdd*on_decay} 0.012000041 {vdd*on_decay} 0.012000042 0
+ 0.022 0 0.022000001 {vdd*on_decay} 0.022000041 {vdd*on_decay} 0.022000042 0 0.032 0
+ 0.032000001 {vdd*on_decay} 0.032000041 {vdd*on_decay} 0.032000042 0 0.042 0
+ 0.042000001 {vdd*on_decay} 0.042000041 {vdd*on_decay} 0.042000042 0 0.052 0
+ 0.052000001 {vdd*on_decay} 0.052000041 {vdd*on_decay} 0.052000042 0 0.062 0
+ 0.062000001 {vdd*on_decay} 0.062000041 {vdd*on_decay} 0.062000042 0 0.072 0
+ 0.072000001 {vdd*on_decay} 0.072000041 {vdd*on_decay} 0.072000042 0 0.082 0
+ 0.082000001 {vdd*on_decay} 0.082000041 {vdd*on_decay} 0.082000042 0 0.092 0
+ 0.092000001 {vdd*on_decay} 0.092000041 {vdd*on_decay} 0.092000042 0 0.102 0
+ 0.102000001 {vdd*on_decay} 0.102000041 {vdd*on_decay} 0.102000042 0 0.112 0
+ 0.112000001 {vdd*on_decay} 0.112000041 {vdd*on_decay} 0.112000042 0 0.122 0
+ 0.122000001 {vdd*on_decay} 0.122000041 {vdd*on_decay} 0.122000042 0 0.132 0
+ 0.132000001 {vdd*on_decay} 0.132000041 {vdd*on_decay} 0.132000042 0 0.142 0
+ 0.142000001 {vdd*on_decay} 0.142000041 {vdd*on_decay} 0.142000042 0 0.152 0
+ 0.152000001 {vdd*on_decay} 0.152000041 {vdd*on_decay} 0.152000042 0 0.162 0
+ 0.162000001 {vdd*on_decay} 0.162000041 {vdd*on_decay} 0.162000042 0 0.172 0
+ 0.172000001 {vdd*on_decay} 0.172000041 {vdd*on_decay} 0.172000042 0 0.182 0
+ 0.182000001 {vdd*on_decay} 0.182000041 {vdd*on_decay} 0.182000042 0 0.192 0
+ 0.192000001 {vdd*on_decay} 0.192000041 {vdd*on_decay} 0.192000042 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* nanosecond edges a second into the run need more than ten digits of time
set numdgt=15
tran 100u 0.8 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata decay_short.txt iout syn
alterparam iw=4e-08
alterparam itau=8e-13
alterparam on_decay=1
reset
tran 100u 0.8 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata decay_long.txt iout syn
.endc
.end
