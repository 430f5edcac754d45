* a plain two-port capacitor, for the measurement's failure cases
.subckt mim_stub top bottom
C0 top bottom 100f
.ends mim_stub
