* dpi_synapse power_up bench, written by sadel.dpi.benches (python -m sadel.dpi.benches)
.param iw=1.2e-08 itau=8e-13
xdut syn_in vw vtau vthr vext iout vdd 0 dpi_synapse
vdd vdd 0 pwl(0 0 0.001 {vdd})
viout iout 0 dc 1

* bias diodes, on a supply of their own
vbias vbias 0 pwl(0 0 0.001 {vdd})
xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
iw vbias vw pwl(0 0 0.001 {iw})
xdtau vtau vtau vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
itau vtau 0 pwl(0 0 0.001 {itau})
xdthr vthr vthr vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=100 mult=100
ithr vthr 0 pwl(0 0 0.001 2.25n)
xdext vext vext vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
iext vext 0 pwl(0 0 0.001 8n)

* strobes, one train selected per run
vsyn syn_in 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* nanosecond edges a second into the run need more than ten digits of time
set numdgt=15
tran 100u 1.001 0 200u
let iout = i(viout)
let syn = v(syn_in)
wrdata power_up.txt iout syn
.endc
.end
