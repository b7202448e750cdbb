** tb_settle: netlisted by xschem 3.4.7 with scripts/netlist.sh from xschem/tb_settle.sch and design/params.tcl
.param design_digest=160770621735441
**.subckt tb_settle
xtile VDD 0 VRESET RST0 RST1 RST1 RST1 SEL0 SEL1 SELBN SELBN COL0 VREF VREF VREF pixel_tile
VIPIX COL0 X 0
xcv CVDD 0 IBIAS VREF X Z conveyor
VVDD VDD 0 {vdd}
VCVDD CVDD 0 {vdd}
VVRESET VRESET 0 pwl(0 {vdd-vreset_drop} 1u {vdd-vreset_drop} 1.01u 0)
VVREF VREF 0 {vdd-vcol_drop}
VRST0 RST0 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
VSEL0 SEL0 0 dc {vdd} pwl(0 0 3u 0 3.01u {vdd})
VSELBN SELBN 0 {vdd}
VRST1 RST1 0 {vdd}
VSEL1 SEL1 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.01u 0)
VIBIAS IBSUP 0 {vdd}
IIBIAS IBSUP IBIAS {ibias}
VZ Z 0 {vz}
CCOL X 0 {ccol} m=1
**** begin user architecture code

.param vdd=3.3 vcol_drop=0.3 vreset_drop=1.682
+ ibias=2.5e-07 vz=1.5 ccol=1p
.options reltol=1e-5 abstol=1e-15


.control
set num_threads=1

* Take the standing current first. op reads each source's dc value, which holds
* every SELB high, while tran follows the pwl waveforms.
op
let i_standing = i(vz)

* move the select from r0c0 at the reset level to r1c0 at 0 V
tran 5n 13u
let ipix = i(vz) - op1.i_standing
meas tran before avg ipix from=2.8u to=3u
meas tran final avg ipix from=12.5u to=13u
let outside = abs(ipix - final) - 0.005 * final
meas tran leaves when outside=0 cross=last

* print only a rise that stays in its band through the final average
if length(before) > 0 & length(final) > 0 & length(leaves) > 0
  if final > before & leaves < 12.5e-6
    let t_settle_us = (leaves - 3e-6) * 1e6
    echo t_settle_us = $&t_settle_us
  end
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
XMB IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT2 TAIL IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT1 TAIL IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMX MIR X TAIL GND sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=16.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMV OUT1 VREF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=16.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML1 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD GATE OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=8.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC3 GATE OUT1 sky130_fd_pr__cap_mim_m3_1 W=11.94 L=27.5 MF=1 m=1
XC2 GATE OUT1 sky130_fd_pr__cap_mim_m3_1 W=11.94 L=27.5 MF=1 m=1
XC1 GATE OUT1 sky130_fd_pr__cap_mim_m3_1 W=11.94 L=27.5 MF=1 m=1
XMK6 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK5 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK4 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK3 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK2 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK1 GATE IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMF Z GATE X VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS3 X PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2 X PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1 X PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=2.48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf *
+ 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMG PBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  pixel.sym # of pins=6
.subckt pixel VDD GND VRESET RST SELB COL
*.iopin VDD
*.iopin GND
*.ipin VRESET
*.ipin RST
*.ipin SELB
*.opin COL
XMR PIX RST VRESET GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 A PIX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.37 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 COL SELB A VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XD1 GND PIX sky130_fd_pr__diode_pw2nd_05v5 area=171.478 perim=52.38
.ends

.end
