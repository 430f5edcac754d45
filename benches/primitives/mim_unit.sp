* capacitance between the plates of the 0.1 pF MIM unit
xunit top bottom cap_mim_m3_1_w6p92_l6p92
vtop top 0 dc 0 ac 1
vbottom bottom 0 dc 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_ff = imag(i(vbottom)) / (2 * pi * 1e6) * 1e15
print unit_ff
.endc
.end
