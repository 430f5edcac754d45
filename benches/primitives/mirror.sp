* 1:1 nfet_g5v0d10v5 mirror at 2/4 a side: output current against 100 nA in
xmirror in out 0 0 nfet_g5v0d10v5_mirror_w1_l4_f2_r1
vdd vdd 0 dc {vdd}
iin vdd in dc 100n
vout out 0 dc 1.0

.control
set num_threads=1
op
let iout = -i(vout)
let ratio_error_pct = abs(iout / 100n - 1) * 100
print ratio_error_pct
.endc
.end
