* lif_neuron membrane voltage against vthr where the amplifier output first rises through 0.5 V, Iinj = 5 nA
xdut vmem vout vthr vpb vpw vrfr vddn 0 lif_neuron
vdd vdd 0 dc {vdd}
vmeas vdd vddn dc 0

* bias diodes at the design sizes, the pmos one on the neuron's vdd
xdpb vpb vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
ipb vpb 0 dc 50n
xdpw vpw vpw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
ipw vdd vpw dc 100n
xdrf vrfr vrfr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
irf vdd vrfr dc {irfr}
vthr vthr 0 dc 1.2

.param irfr=50n
iinj 0 vmem pwl(0 0 1u 0 2u 5n)

.control
set num_threads=1
tran 0.5u 0.5m
meas tran t_trip when v(xdut.aout)=0.5 rise=1
meas tran vmem_trip find v(vmem) at=t_trip
let offset_mv = (vmem_trip - v(vthr)[0]) * 1000
print offset_mv
.endc
.end
