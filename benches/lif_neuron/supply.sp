* lif_neuron mean supply current at Iinj = 5 nA over the intervals between spikes 2 and 5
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
tran 0.5u 2m
let half = 0.5 * v(vdd)[0]
meas tran t_first when v(vout)=$&half rise=2
meas tran t_last when v(vout)=$&half rise=5
meas tran ivdd avg i(vmeas) from=t_first to=t_last
let ivdd_na = ivdd * 1e9
print ivdd_na
.endc
.end
