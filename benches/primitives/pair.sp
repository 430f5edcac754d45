* pfet_g5v0d10v5 pair at 2 x 2/2 a side, 25 nA a side: gate difference for equal drain currents
xpair d1 d2 g1 g2 s vdd pfet_g5v0d10v5_pair_abba_w2_l2_f2
vdd vdd 0 dc {vdd}
itail vdd s dc 50n
vg1 g1 0 dc 1.2
vd1 d1 0 dc 0.6
vd2 d2 0 dc 0.6
* g2 moves against the difference of the drain currents until they are equal
bg2 g2 0 v = v(g1) - 1e10 * (i(vd1) - i(vd2))

.control
set num_threads=1
op
let offset_mv = (v(g2) - v(g1)) * 1000
let imbalance_pct = abs(i(vd1) / i(vd2) - 1) * 100
print offset_mv imbalance_pct
.endc
.end
