* Pixel testbench for the prediction test
.include netlist/pixel.spice
XDUT VDD 0 VRESET RST SELB COL pixel
VVDD VDD 0 {vdd}
VVRESET VRESET 0 pwl(0 0 1u 0 1.005u {vreset} 3.2u {vreset} 3.21u {vreset+dv})
VRST RST 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 3.1u 0 3.105u {vdd})
VSELB SELB 0 0
VCOL COL 0 {vcol}
.param dv=0.05

.control
set num_threads=1

* sweep Vpix through MR held on
dc VVRESET 0 2.1 0.01
wrdata transfer.txt i(vcol)

* full scale, then release from the reset level, then a 50 mV step under reset
tran 1n 4.3u 0 2n
meas tran i_fullscale avg i(vcol) from=0.8u to=0.95u
meas tran range_v find v(xdut.pix) at=3.0u
meas tran q_step integ i(vvreset) from=3.2u to=4.2u
meas tran dv_step pp v(vreset) from=3.2u to=4.2u
if length(i_fullscale) > 0 & length(range_v) > 0 & length(q_step) > 0 & length(dv_step) > 0
  echo i_fullscale = $&i_fullscale
  echo range_v = $&range_v
  let cpix = -q_step / dv_step
  echo cpix = $&cpix
end
.endc
.end
