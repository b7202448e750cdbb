v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Linear current-mode pixel} 20 -560 0 0 0.5 0.5 {}
T {Sizes and bias from design/params.tcl} 20 -520 0 0 0.3 0.3 {}
N 260 -330 260 -380 {lab=PIX}
N 260 -380 520 -380 {lab=PIX}
N 520 -380 520 -300 {lab=PIX}
N 520 -300 520 -230 {lab=PIX}
N 520 -300 700 -300 {lab=PIX}
N 260 -270 260 -220 {lab=VRESET}
N 260 -300 420 -300 {lab=GND}
N 520 -170 520 -120 {lab=GND}
N 740 -330 740 -380 {lab=VDD}
N 740 -300 900 -300 {lab=VDD}
N 740 -270 740 -190 {lab=A}
N 740 -160 900 -160 {lab=VDD}
N 740 -130 740 -80 {lab=COL}
C {devices/iopin.sym} 40 -440 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -410 0 1 {name=p2 lab=GND}
C {devices/ipin.sym} 80 -380 0 0 {name=p3 lab=VRESET}
C {devices/ipin.sym} 80 -350 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} 80 -320 0 0 {name=p5 lab=SELB}
C {devices/opin.sym} 40 -290 0 0 {name=p6 lab=COL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -300 0 0 {name=MR
W="tcleval($mr_w)"
L="tcleval($mr_l)"
nf="tcleval($mr_nf)"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -300 0 0 {name=M2
W="tcleval($m2_w)"
L="tcleval($m2_l)"
nf="tcleval($m2_nf)"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -160 0 0 {name=M3
W="tcleval($m3_w)"
L="tcleval($m3_l)"
nf="tcleval($m3_nf)"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 520 -200 0 0 {name=D1
model=diode_pw2nd_05v5
area="tcleval([format %.6g $d1_area])"
perim="tcleval([format %.6g $d1_perim])"
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l1 lab=RST}
C {devices/lab_pin.sym} 260 -220 0 0 {name=l2 lab=VRESET}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l3 lab=GND}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l7 lab=SELB}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l9 lab=COL}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l10 lab=A}
C {devices/lab_pin.sym} 390 -380 0 1 {name=l11 lab=PIX}
