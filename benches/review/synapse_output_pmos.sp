* synapse output pmos current at a small and a nominal source-gate voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
vs s 0 3.3
vd d 0 1.2
vg g 0 3.2
.control
set num_threads=1
op
print -i(vd)
alter vg 2.53
op
print -i(vd)
.endc
.end
