** pixel_tile: netlisted by xschem 3.4.7 with scripts/netlist.sh from xschem/pixel_tile.sch and design/params.tcl
.subckt pixel_tile VDD GND VRESET RST[0] RST[1] RST[2] RST[3] SELB[0] SELB[1] SELB[2] SELB[3] COL[0] COL[1] COL[2] COL[3]
*.PININFO VDD:B GND:B VRESET:I RST[0:3]:I SELB[0:3]:I COL[0:3]:O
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
*.PININFO VDD:B GND:B VRESET:I RST:I SELB:I COL:O
XMR PIX RST VRESET GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 A PIX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.37 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 COL SELB A VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XD1 GND PIX sky130_fd_pr__diode_pw2nd_05v5 area=171.478 perim=52.38
.ends

