* MR's leak into a discharged pixel
.options gmin=1e-18
VVRESET VRESET 0 {vreset}
VRST RST 0 0
VPIX PIX 0 0

* MR as the pixel draws it, with its drain on the reset level and PIX held at 0 V
XMR PIX RST VRESET 0 sky130_fd_pr__nfet_g5v0d10v5 L={mr_l} W={mr_w} nf=1 ad={0.29*mr_w} as={0.29*mr_w}
+ pd={2*(mr_w+0.29)} ps={2*(mr_w+0.29)} nrd={0.29/mr_w} nrs={0.29/mr_w}

.control
set num_threads=1
op
let i_leak_pa = i(vpix) * 1e12
echo i_leak_pa = $&i_leak_pa
.endc
.end
