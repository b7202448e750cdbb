* M2 and M3 transfer with the column held at Vcol
vdd vdd 0 {vdd}
vpix pix 0 0
vcol col 0 {vcol}
vselb selb 0 0
xm2 a pix vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={m2_w} l={m2_l}
xm3 col selb a vdd sky130_fd_pr__pfet_g5v0d10v5 w={m3_w} l={m3_l}
.control
set num_threads=1
dc vpix 0 2.2 0.01
wrdata fullscale.txt i(vcol) v(a)
.endc
.end
