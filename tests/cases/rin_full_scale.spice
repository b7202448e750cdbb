* Conveyor input resistance with the selected pixel at full scale
.include netlist/pixel.spice
.include netlist/pixel_tile.spice
.include netlist/conveyor.spice
xtile VDD 0 VRESET RST RST RST RST SEL0 SELBN SELBN SELBN COL0 VREF VREF VREF pixel_tile
VIPIX COL0 X 0
xcv CVDD 0 IBIAS VREF X Z conveyor
IX 0 X 0
VVDD VDD 0 {vdd}
VCVDD CVDD 0 {vdd}
VVREF VREF 0 {vcol}
VSEL0 SEL0 0 0
VSELBN SELBN 0 {vdd}
VIBIAS IBSUP 0 {vdd}
IIBIAS IBSUP IBIAS {cv_ibias*1e-6}
VZ Z 0 1.5

* hold every PIX at 0 V through MR, as the rin testbench holds it at the reset level
VVRESET VRESET 0 0
VRST RST 0 {vdd}

.control
set num_threads=1
op

* keep the pixel current of the operating point
let i_pix_ua = i(vipix) * 1e6
set i_pix_value = $&i_pix_ua

* read the small-signal resistance at X
tf v(x) ix
let rcol_ohm = output_impedance_at_v(x)
let i_pix_ua = $i_pix_value

* print only a positive resistance
if length(rcol_ohm) > 0
  if rcol_ohm > 0
    echo rcol_ohm = $&rcol_ohm
    echo i_pix_ua = $&i_pix_ua
  end
end
.endc
.end
