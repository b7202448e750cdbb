* look-up interpolation points at tt
.options gmin=1e-18
vdd vdd 0 3.3
.save v(vdd)

* nfet at W = 4 um in saturation and in triode
vgn1 gn1 0 1.25
vdn1 dn1 0 1.2
xn1 dn1 gn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gn1) v(dn1) i(vdn1) @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
vgn2 gn2 0 1.25
vdn2 dn2 0 1.2
xn2 dn2 gn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gn2) v(dn2) i(vdn2) @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
vgn3 gn3 0 1.25
vdn3 dn3 0 1.2
xn3 dn3 gn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gn3) v(dn3) i(vdn3) @m.xn3.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn3.msky130_fd_pr__nfet_g5v0d10v5[gds]
vgn4 gn4 0 2.45
vdn4 dn4 0 0.15
xn4 dn4 gn4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gn4) v(dn4) i(vdn4) @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[gds]
vgn5 gn5 0 2.45
vdn5 dn5 0 0.15
xn5 dn5 gn5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gn5) v(dn5) i(vdn5) @m.xn5.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn5.msky130_fd_pr__nfet_g5v0d10v5[gds]
vgn6 gn6 0 2.45
vdn6 dn6 0 0.15
xn6 dn6 gn6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gn6) v(dn6) i(vdn6) @m.xn6.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn6.msky130_fd_pr__nfet_g5v0d10v5[gds]

* pfet at W = 4 um in saturation and in triode
vgp1 gp1 0 2.05
vdp1 dp1 0 2.1
xp1 dp1 gp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gp1) v(dp1) i(vdp1) @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gds]
vgp2 gp2 0 2.05
vdp2 dp2 0 2.1
xp2 dp2 gp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gp2) v(dp2) i(vdp2) @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[gds]
vgp3 gp3 0 2.05
vdp3 dp3 0 2.1
xp3 dp3 gp3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gp3) v(dp3) i(vdp3) @m.xp3.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp3.msky130_fd_pr__pfet_g5v0d10v5[gds]
vgp4 gp4 0 0.85
vdp4 dp4 0 3.15
xp4 dp4 gp4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gp4) v(dp4) i(vdp4) @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[gds]
vgp5 gp5 0 0.85
vdp5 dp5 0 3.15
xp5 dp5 gp5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gp5) v(dp5) i(vdp5) @m.xp5.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp5.msky130_fd_pr__pfet_g5v0d10v5[gds]
vgp6 gp6 0 0.85
vdp6 dp6 0 3.15
xp6 dp6 gp6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save v(gp6) v(dp6) i(vdp6) @m.xp6.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp6.msky130_fd_pr__pfet_g5v0d10v5[gds]

* pfet at the pixel's bias, full scale and reset level
vgt1 gt1 0 0
vdt1 dt1 0 3.02
xt1 dt1 gt1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.46 l=0.68 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0.630435 nrs=0.630435
.save v(gt1) v(dt1) i(vdt1)
vgt2 gt2 0 0
vdt2 dt2 0 3.02
xt2 dt2 gt2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.74 l=2.6 nf=1 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nrd=0.391892 nrs=0.391892
.save v(gt2) v(dt2) i(vdt2)
vgt3 gt3 0 0
vdt3 dt3 0 3.02
xt3 dt3 gt3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=10 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232
.save v(gt3) v(dt3) i(vdt3)
vgt4 gt4 0 1.62
vdt4 dt4 0 3.02
xt4 dt4 gt4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.46 l=0.68 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0.630435 nrs=0.630435
.save v(gt4) v(dt4) i(vdt4)
vgt5 gt5 0 1.62
vdt5 dt5 0 3.02
xt5 dt5 gt5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.74 l=2.6 nf=1 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nrd=0.391892 nrs=0.391892
.save v(gt5) v(dt5) i(vdt5)
vgt6 gt6 0 1.62
vdt6 dt6 0 3.02
xt6 dt6 gt6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=10 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232
.save v(gt6) v(dt6) i(vdt6)

.op
.end
