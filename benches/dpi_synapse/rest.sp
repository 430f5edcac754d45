* dpi_synapse rest bench, written by sadel.dpi.benches (python -m sadel.dpi.benches)
.param iw=1.2e-08 itau=8e-13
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
vsyn syn_in 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* nanosecond edges a second into the run need more than ten digits of time
set numdgt=15
tran 100u 0.05 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata rest.txt iout syn
.endc
.end
