* nfet threshold from the model's operating point
* the size and the drain bias of the device table's body-effect sweep, with the bulk 2 V below the source
.param vsb=2.0
vg g 0 2
vb b 0 {-vsb}
vd d 0 0.05
xn d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.control
set num_threads=1
op
let vth = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo vth = $&vth
.endc
.end
