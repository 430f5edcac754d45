* three nets on two capacitors and one to ground, for the measurement of one pair among several
.subckt mim_stub3 a b c
C0 a b 100f
C1 b c 200f
C2 a 0 50f
.ends mim_stub3
