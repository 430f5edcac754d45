* ratio Cfb / (Cfb + Cmem) of the neuron's MIM array
xarray vmem vout vss mim_array_cmem9_cfb1_cr2_w6p92_l6p92
vmem vmem 0 dc 0 ac 1
vout vout 0 dc 0
vss vss 0 dc 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let cfb_ff = imag(i(vout)) / (2 * pi * 1e6) * 1e15
let total_ff = -imag(i(vmem)) / (2 * pi * 1e6) * 1e15
let ratio = cfb_ff / total_ff
let ratio_error_pct = abs(ratio / 0.1 - 1) * 100
print cfb_ff total_ff ratio ratio_error_pct
.endc
.end
