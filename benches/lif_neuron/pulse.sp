* lif_neuron spike at Iinj = 5 nA as the vpw bias current is stepped through 50, 100 and 200 nA
xdut vmem vout vthr vpb vpw vrfr vddn 0 lif_neuron
vdd vdd 0 dc {vdd}
vmeas vdd vddn dc 0

* bias diodes at the design sizes, the pmos one on the neuron's vdd
xdpb vpb vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
ipb vpb 0 dc 50n
xdpw vpw vpw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
ipw vdd vpw dc {ipw}
xdrf vrfr vrfr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
irf vdd vrfr dc {irfr}
vthr vthr 0 dc 1.2

.param irfr=50n ipw=100n
iinj 0 vmem pwl(0 0 1u 0 2u 5n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach current 50 100 200
  alterparam ipw = {$current}n
  reset
  tran 0.5u 0.7m
  wrdata pulse_{$current}n.txt v(vout) v(vmem) v(vthr) v(vdd)
end
.endc
.end
