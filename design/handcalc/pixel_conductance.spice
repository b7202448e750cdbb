* Selected pixel's conductance at the column line, pixel at the reset level
.include netlist/pixel_tile.spice
.include netlist/pixel.spice
VVDD VDD 0 {vdd}
VVRESET VRESET 0 {vreset}
VRST RST 0 {vdd}
VSEL0 SEL0 0 0
VSELBN SELBN 0 {vdd}
VCOL COL0 0 {vcol}
VREF VREF 0 {vcol}
xtile VDD 0 VRESET RST RST RST RST SEL0 SELBN SELBN SELBN COL0 VREF VREF VREF pixel_tile
.control
set num_threads=1

* step the column line 2 mV about vcol
op
let column = v(col0)
let below = column - 1m
let above = column + 1m
set below_value = $&below
set above_value = $&above
dc vcol $below_value $above_value 2m
let g_pixel_us = (i(vcol)[0] - i(vcol)[1]) / 2m * 1e6
echo g_pixel_us = $&g_pixel_us
.endc
.end
