* synapse output pmos, 2/0.5, at the source-gate voltage left by a 0.1 v and a 1.3 v step of c1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
vs s 0 3.3
vd d 0 1.2
vg g 0 3.2
.control
set num_threads=1
op
print i(vd)
alter vg 2.0
op
print i(vd)
.endc
.end
