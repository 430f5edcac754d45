* lif_neuron interval between spikes at Iinj = 5 nA, with a 50 mV 1 MHz square wave on vdd and without
xdut vmem vout vthr vpb vpw vrfr vddn 0 lif_neuron
vdd supply 0 dc {vdd}
vripple vdd supply pulse({-ripple/2} {ripple/2} 0 1n 1n 499n 1u)
vmeas vdd vddn dc 0

* bias diodes at the design sizes, the pmos one on the neuron's vdd
xdpb vpb vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
ipb vpb 0 dc 50n
xdpw vpw vpw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
ipw vdd vpw dc 100n
xdrf vrfr vrfr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
irf vdd vrfr dc {irfr}
vthr vthr 0 dc 1.2

.param irfr=50n ripple=50m
iinj 0 vmem pwl(0 0 1u 0 2u 5n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 1.6m
wrdata ripple_on.txt v(vout) v(vmem) v(vthr) v(vdd)
alterparam ripple = 0
reset
tran 0.5u 1.6m
wrdata ripple_off.txt v(vout) v(vmem) v(vthr) v(vdd)
.endc
.end
