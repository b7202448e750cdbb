* M2 threshold sweep
vs s 0 {vdd}
vd d 0 {vdd-0.05}
vg g 0 {vdd}
xm2 d g s s sky130_fd_pr__pfet_g5v0d10v5 w={m2_w} l={m2_l}
.control
set num_threads=1
dc vg 0 3.3 0.005
wrdata vtp.txt i(vd)
.endc
.end
