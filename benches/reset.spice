** tb_reset: netlisted by xschem 3.4.7 with scripts/netlist.sh from xschem/tb_reset.sch and design/params.tcl
.param design_digest=160770621735441
**.subckt tb_reset
xdut VDD 0 VRESET RST0 RSTN RSTN RSTN SELB SELB SELB SELB COL COL COL COL pixel_tile
VVDD VDD 0 {vdd}
VVRESET VRESET 0 pwl(0 0 1u 0 1.005u {vdd-vreset_drop} 3.2u {vdd-vreset_drop} 3.21u {vdd-vreset_drop+dv} 4.2u {vdd-vreset_drop+dv}
+ 4.21u {vdd-vreset_drop} 5.1u {vdd-vreset_drop} 5.11u {vdd-vreset_drop+dv})
VRST0 RST0 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 4.25u 0 4.255u {vdd})
VRSTN RSTN 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
VSELB SELB 0 {vdd}
VCOL COL 0 {vdd-vcol_drop}
**** begin user architecture code

.param vdd=3.3 vcol_drop=0.3 vreset_drop=1.682 dv=0.05


.control
set num_threads=1
tran 1n 6.1u 0 2n

* Every pixel starts at 0 V (VRESET low under reset) and gets 1 us at the
* reset level before RST falls, so the reset from full scale is part of range_v.

* sample Vpix of the corner pixels 1 us after release
meas tran vpix_r0c0 find v(xdut.xr0c0.PIX) at=3.005u
meas tran vpix_r0c3 find v(xdut.xr0c3.PIX) at=3.005u
meas tran vpix_r3c0 find v(xdut.xr3c0.PIX) at=3.005u
meas tran vpix_r3c3 find v(xdut.xr3c3.PIX) at=3.005u

* step VRESET with every RST low
meas tran i_off avg i(vvreset) from=3.1u to=3.19u
meas tran q_off integ i(vvreset) from=3.15u to=4.15u
meas tran dv_off pp v(vreset) from=3.15u to=4.15u

* step VRESET with row 0 reset
meas tran i_on avg i(vvreset) from=5.0u to=5.09u
meas tran q_on integ i(vvreset) from=5.05u to=6.05u
meas tran dv_on pp v(vreset) from=5.05u to=6.05u

* print only what was measured
if length(vpix_r0c0) > 0
  echo range_v = $&vpix_r0c0
end
if length(vpix_r0c3) > 0
  echo range_v = $&vpix_r0c3
end
if length(vpix_r3c0) > 0
  echo range_v = $&vpix_r3c0
end
if length(vpix_r3c3) > 0
  echo range_v = $&vpix_r3c3
end

* take Cpix from the two charges, each less its standing current over the 1 us window.
* The source current is negative while it charges the tile.
if length(i_off) > 0 & length(q_off) > 0 & length(dv_off) > 0 & length(i_on) > 0 & length(q_on) > 0 & length(dv_on) > 0
  let c_off = (i_off * 1u - q_off) / dv_off
  let c_on = (i_on * 1u - q_on) / dv_on
  let cpix_ff = (c_on - c_off) / 4 * 1e15
  echo cpix_ff = $&cpix_ff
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
