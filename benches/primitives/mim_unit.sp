* capacitance of the 0.1 pF MIM unit between its plates
xunit top 0 cap_mim_m3_1_w6p92_l6p92
vtest top 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_ff = abs(imag(i(vtest))) / (2 * pi * 1e6) * 1e15
print unit_ff
.endc
.end
