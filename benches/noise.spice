** tb_noise: netlisted by xschem 3.4.7 with scripts/netlist.sh from xschem/tb_noise.sch and design/params.tcl
.param design_digest=160770621735441
**.subckt tb_noise
xtile VDD 0 VRESET RST0 RSTN RSTN RSTN SEL0 SELBN SELBN SELBN COL0 VREF VREF VREF pixel_tile
VIPIX COL0 X 0
xcv CVDD 0 IBIAS VREF X Z conveyor
CCOL X 0 {ccol} m=1
VVDD VDD 0 {vdd}
VCVDD CVDD 0 {vdd}
VVRESET VRESET 0 dc {vdd-vreset_drop} pwl(0 0 1.5u 0 1.51u {vdd-vreset_drop} 2.5u {vdd-vreset_drop} 2.51u {vdd-vreset_drop+dv} 3.5u
+ {vdd-vreset_drop+dv} 3.51u {vdd-vreset_drop} 5.5u {vdd-vreset_drop} 5.51u {vdd-vreset_drop+dv} 6.5u {vdd-vreset_drop+dv} 6.51u {vdd-vreset_drop})
VVREF VREF 0 dc {vdd-vcol_drop} ac 1
VRST0 RST0 0 dc {vdd} pwl(0 {vdd} 4u {vdd} 4.005u 0)
VRSTN RSTN 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
VSEL0 SEL0 0 0
VSELBN SELBN 0 {vdd}
VIBIAS IBSUP 0 {vdd}
IIBIAS IBSUP IBIAS {ibias}
VZ Z 0 {vz}
HNZ NZ 0 VZ 1
BTK TK 0 V = temper + 273.15 m=1
**** begin user architecture code

.param vdd=3.3 vcol_drop=0.3 vreset_drop=1.682
+ ibias=2.5e-07 vz=1.5 ccol=1p dv=0.05


.control
set num_threads=1

* take G_pix at the reset level, RST high
op
let top = v(vreset)
let tk = v(tk)
let i_top = i(vz)
set top_value = $&top
set tk_value = $&tk
set i_top_value = $&i_top
let above = top + 0.01
set above_value = $&above
alter vvreset dc = $above_value
op
let g_reset = abs(i(vz) - $i_top_value) / 0.01
set g_reset_value = $&g_reset

* add up the noise at Z at the reset level
alter vvreset dc = $top_value
noise v(nz) vvref dec 20 10 10meg 1
let zn_all = onoise_total
set zn_all_value = $&zn_all

* take G_pix at full scale through MR held on
alter vvreset dc = 0
op
let i_zero = i(vz)
set i_zero_value = $&i_zero
alter vvreset dc = 0.01
op
let g_fs = abs($i_zero_value - i(vz)) / 0.01
set g_fs_value = $&g_fs

* open MR with VRESET at 0 V, which leaves PIX at 0 V, and add up the noise at Z
* A fully-on MR reads negative thermal noise in the kit's model, so RST is low here.
alter vvreset dc = 0
alter vrst0 dc = 0
noise v(nz) vvref dec 20 10 10meg 1
let zn_fs = onoise_total
set zn_fs_value = $&zn_fs

* run the dark transient with a tiny gmin, because the default gmin reads as dark current
option gmin=1e-18
tran 10n 1.02m 0 2u
meas tran i_on avg i(vvreset) from=2.4u to=2.49u
meas tran q_on integ i(vvreset) from=2.5u to=3.45u
meas tran dv_on pp v(vreset) from=2.45u to=3.45u
meas tran range_v find v(xtile.xr0c0.pix) at=5u
meas tran i_off avg i(vvreset) from=5.4u to=5.49u
meas tran q_off integ i(vvreset) from=5.5u to=6.45u
meas tran dv_off pp v(vreset) from=5.45u to=6.45u
meas tran top_start find v(xtile.xr0c0.pix) at=20u
meas tran top_end find v(xtile.xr0c0.pix) at=1.02m
meas tran bottom_start find v(xtile.xr1c0.pix) at=20u
meas tran bottom_end find v(xtile.xr1c0.pix) at=1.02m

* print only what every measurement defined
if length(i_on) > 0 & length(q_on) > 0 & length(dv_on) > 0 & length(i_off) > 0 & length(q_off) > 0 & length(dv_off) > 0 & length(range_v) > 0 & length(top_start) > 0 & length(top_end) > 0 & length(bottom_start) > 0 & length(bottom_end) > 0

  * take Cpix from row 0's four pixels, each charge less its standing current
  let cpix = ((i_on * 0.95u - q_on) / dv_on - (i_off * 0.95u - q_off) / dv_off) / 4
  let ktc = 1.380649e-23 * $tk_value / cpix

  * take the dark current from the released pixel's slope
  let slope_top = (top_start - top_end) / 1m
  let slope_bottom = (bottom_end - bottom_start) / 1m
  let idark = slope_top * cpix
  let dark_v = (abs(slope_top) + abs(slope_bottom)) * 33m

  * Take MR's share out at the reset level as G_pix^2 kT/C, the whole of its noise at PIX,
  * because the extracted netlist renumbers MR and its own term cannot be named.
  let zn_reset = sqrt(max($zn_all_value^2 - ($g_reset_value)^2 * ktc, 0))

  * refer the noise at Z to PIX and add kT/C
  let readout_fs = $zn_fs_value / $g_fs_value
  let readout_reset = zn_reset / $g_reset_value
  let vn_in = sqrt(readout_fs^2 + ktc)
  let vn_reset = sqrt(readout_reset^2 + ktc)

  * take the swing after t_int in the dark over the dark noise floor
  let swing = range_v - dark_v
  let floor = sqrt(ktc + 1.602177e-19 * abs(idark) * 33m / cpix^2 + readout_reset^2)
  let dr_db = 0
  if swing > floor
    let dr_db = 20 * log10(swing / floor)
  end

  let vn_in_mv = vn_in * 1e3
  let vn_reset_mv = vn_reset * 1e3
  let ktc_mv = sqrt(ktc) * 1e3
  let idark_fa = idark * 1e15
  let cpix_ff = cpix * 1e15
  let zn_fs_na = $zn_fs_value * 1e9
  let zn_reset_na = zn_reset * 1e9
  let gpix_fs_ua_v = $g_fs_value * 1e6
  let gpix_reset_ua_v = $g_reset_value * 1e6
  let dark_mv = dark_v * 1e3
  echo vn_in_mv = $&vn_in_mv
  echo vn_reset_mv = $&vn_reset_mv
  echo dr_db = $&dr_db
  echo idark_fa = $&idark_fa
  echo cpix_ff = $&cpix_ff
  echo ktc_mv = $&ktc_mv
  echo zn_fs_na = $&zn_fs_na
  echo zn_reset_na = $&zn_reset_na
  echo gpix_fs_ua_v = $&gpix_fs_ua_v
  echo gpix_reset_ua_v = $&gpix_reset_ua_v
  echo dark_mv = $&dark_mv
end
.endc

**** end user architecture code
**.ends

* expanding   symbol:  pixel_tile.sym # of pins=6
.subckt pixel_tile VDD GND VRESET RST[0] RST[1] RST[2] RST[3] SELB[0] SELB[1] SELB[2] SELB[3] COL[0] COL[1] COL[2] COL[3]
*.iopin VDD
*.iopin GND
*.ipin VRESET
*.ipin RST[0],RST[1],RST[2],RST[3]
*.ipin SELB[0],SELB[1],SELB[2],SELB[3]
*.opin COL[0],COL[1],COL[2],COL[3]
xr0c0 VDD GND VRESET RST[0] SELB[0] COL[0] pixel
xr0c1 VDD GND VRESET RST[0] SELB[0] COL[1] pixel
xr0c2 VDD GND VRESET RST[0] SELB[0] COL[2] pixel
xr0c3 VDD GND VRESET RST[0] SELB[0] COL[3] pixel
xr1c0 VDD GND VRESET RST[1] SELB[1] COL[0] pixel
xr1c1 VDD GND VRESET RST[1] SELB[1] COL[1] pixel
xr1c2 VDD GND VRESET RST[1] SELB[1] COL[2] pixel
xr1c3 VDD GND VRESET RST[1] SELB[1] COL[3] pixel
xr2c0 VDD GND VRESET RST[2] SELB[2] COL[0] pixel
xr2c1 VDD GND VRESET RST[2] SELB[2] COL[1] pixel
xr2c2 VDD GND VRESET RST[2] SELB[2] COL[2] pixel
xr2c3 VDD GND VRESET RST[2] SELB[2] COL[3] pixel
xr3c0 VDD GND VRESET RST[3] SELB[3] COL[0] pixel
xr3c1 VDD GND VRESET RST[3] SELB[3] COL[1] pixel
xr3c2 VDD GND VRESET RST[3] SELB[3] COL[2] pixel
xr3c3 VDD GND VRESET RST[3] SELB[3] COL[3] pixel
.ends


* expanding   symbol:  conveyor.sym # of pins=6
.subckt conveyor VDD GND IBIAS VREF X Z
*.iopin VDD
*.iopin GND
*.ipin IBIAS
*.ipin VREF
*.ipin X
*.opin Z
XMB IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT2 TAIL IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT1 TAIL IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMX MIR X TAIL GND sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=16.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMV OUT1 VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=16.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML1 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD GATE OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=8.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC3 GATE OUT1 sky130_fd_pr__cap_mim_m3_1 W=11.94 L=27.5 MF=1 m=1
XC2 GATE OUT1 sky130_fd_pr__cap_mim_m3_1 W=11.94 L=27.5 MF=1 m=1
XC1 GATE OUT1 sky130_fd_pr__cap_mim_m3_1 W=11.94 L=27.5 MF=1 m=1
XMK6 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK5 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK4 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK3 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK2 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK1 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMF Z GATE X VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS3 X PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2 X PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1 X PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMG PBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  pixel.sym # of pins=6
.subckt pixel VDD GND VRESET RST SELB COL
*.iopin VDD
*.iopin GND
*.ipin VRESET
*.ipin RST
*.ipin SELB
*.opin COL
XMR PIX RST VRESET GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 A PIX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.37 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 COL SELB A VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XD1 GND PIX sky130_fd_pr__diode_pw2nd_05v5 area=171.478 perim=52.38
.ends

.end
