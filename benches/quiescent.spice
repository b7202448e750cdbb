** tb_quiescent: netlisted by xschem 3.4.7 with scripts/netlist.sh from xschem/tb_quiescent.sch and design/params.tcl
.param design_digest=160770621735441
**.subckt tb_quiescent
xtile VDD 0 VRESET RST RST RST RST SELB SELB SELB SELB COL0 VREF VREF VREF pixel_tile
VIPIX COL0 X 0
xcv CVDD 0 IBIAS VREF X Z conveyor
VVDD VDD 0 {vdd}
VCVDD CVDD 0 {vdd}
VVRESET VRESET 0 {vdd-vreset_drop}
VVREF VREF 0 {vdd-vcol_drop}
VRST RST 0 {vdd}
VSELB SELB 0 {vdd}
VIBIAS IBSUP 0 {vdd}
IIBIAS IBSUP IBIAS {ibias}
VZ Z 0 {vz}
**** begin user architecture code

.param vdd=3.3 vcol_drop=0.3 vreset_drop=1.682
+ ibias=2.5e-07 vz=1.5


.control
set num_threads=1
op

* sum the conveyor supply and IBIAS currents, which the sources report as negative
let iq_ua = -(i(vcvdd) + i(vibias)) * 1e6
if length(iq_ua) > 0
  echo iq_ua = $&iq_ua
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
