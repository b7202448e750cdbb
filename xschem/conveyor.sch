v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Column current conveyor (CCII+)} 20 -1330 0 0 0.5 0.5 {}
T {Sizes from design/params.tcl, repeated units drawn as vector instances} 20 -1290 0 0 0.3 0.3 {}
T {bias} 200 -560 0 0 0.4 0.4 {}
T {first stage} 620 -1040 0 0 0.4 0.4 {}
T {second stage} 1000 -1040 0 0 0.4 0.4 {}
T {feedback and standing current} 1340 -1040 0 0 0.4 0.4 {}
N 160 -950 640 -950 {lab=VDD}
N 640 -950 840 -950 {lab=VDD}
N 840 -950 1120 -950 {lab=VDD}
N 1120 -950 1420 -950 {lab=VDD}
N 1420 -950 1620 -950 {lab=VDD}
N 160 -150 260 -150 {lab=GND}
N 260 -150 720 -150 {lab=GND}
N 720 -150 1120 -150 {lab=GND}
N 1120 -150 1620 -150 {lab=GND}
N 260 -270 260 -150 {lab=GND}
N 260 -330 260 -400 {lab=IBIAS}
N 220 -300 200 -300 {lab=IBIAS}
N 200 -300 200 -400 {lab=IBIAS}
N 200 -400 260 -400 {lab=IBIAS}
N 260 -400 260 -460 {lab=IBIAS}
N 260 -300 300 -300 {lab=GND}
N 720 -270 720 -150 {lab=GND}
N 680 -300 640 -300 {lab=IBIAS}
N 720 -300 760 -300 {lab=GND}
N 640 -470 640 -420 {lab=TAIL}
N 640 -420 720 -420 {lab=TAIL}
N 840 -470 840 -420 {lab=TAIL}
N 840 -420 720 -420 {lab=TAIL}
N 720 -420 720 -330 {lab=TAIL}
N 600 -500 560 -500 {lab=X}
N 640 -500 680 -500 {lab=GND}
N 840 -500 800 -500 {lab=GND}
N 880 -500 920 -500 {lab=VREF}
N 640 -830 640 -950 {lab=VDD}
N 840 -830 840 -950 {lab=VDD}
N 640 -800 600 -800 {lab=VDD}
N 840 -800 880 -800 {lab=VDD}
N 680 -800 740 -800 {lab=MIR}
N 740 -800 800 -800 {lab=MIR}
N 740 -800 740 -700 {lab=MIR}
N 740 -700 640 -700 {lab=MIR}
N 640 -770 640 -700 {lab=MIR}
N 640 -700 640 -530 {lab=MIR}
N 840 -770 840 -700 {lab=OUT1}
N 840 -700 840 -600 {lab=OUT1}
N 840 -600 840 -530 {lab=OUT1}
N 1120 -830 1120 -950 {lab=VDD}
N 1120 -800 1160 -800 {lab=VDD}
N 840 -700 1040 -700 {lab=OUT1}
N 1040 -700 1040 -800 {lab=OUT1}
N 1040 -800 1080 -800 {lab=OUT1}
N 840 -600 970 -600 {lab=OUT1}
N 1030 -600 1120 -600 {lab=GATE}
N 1120 -770 1120 -600 {lab=GATE}
N 1120 -600 1120 -500 {lab=GATE}
N 1120 -500 1120 -330 {lab=GATE}
N 1120 -270 1120 -150 {lab=GND}
N 1080 -300 1040 -300 {lab=IBIAS}
N 1120 -300 1160 -300 {lab=GND}
N 1120 -500 1380 -500 {lab=GATE}
N 1420 -500 1460 -500 {lab=VDD}
N 1420 -470 1420 -400 {lab=Z}
N 1420 -830 1420 -950 {lab=VDD}
N 1620 -830 1620 -950 {lab=VDD}
N 1420 -800 1380 -800 {lab=VDD}
N 1620 -800 1660 -800 {lab=VDD}
N 1420 -770 1420 -650 {lab=X}
N 1420 -650 1420 -530 {lab=X}
N 1420 -650 1500 -650 {lab=X}
N 1460 -800 1520 -800 {lab=PBIAS}
N 1520 -800 1580 -800 {lab=PBIAS}
N 1520 -800 1520 -720 {lab=PBIAS}
N 1520 -720 1620 -720 {lab=PBIAS}
N 1620 -770 1620 -720 {lab=PBIAS}
N 1620 -720 1620 -330 {lab=PBIAS}
N 1620 -270 1620 -150 {lab=GND}
N 1580 -300 1540 -300 {lab=IBIAS}
N 1620 -300 1660 -300 {lab=GND}
C {devices/iopin.sym} 40 -1190 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1160 0 1 {name=p2 lab=GND}
C {devices/ipin.sym} 80 -1130 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 80 -1100 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} 80 -1070 0 0 {name=p5 lab=X}
C {devices/opin.sym} 40 -1040 0 0 {name=p6 lab=Z}
C {devices/lab_pin.sym} 160 -950 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l2 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -300 0 0 {name=MB
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -460 0 1 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -300 0 0 {name=MT[2:1]
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l6 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -500 0 0 {name=MX
W="tcleval($cv_pair_w)"
L="tcleval($cv_pair_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -500 0 1 {name=MV
W="tcleval($cv_pair_w)"
L="tcleval($cv_pair_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_wire.sym} 720 -380 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l8 lab=X}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l9 lab=GND}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l11 lab=VREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -800 0 1 {name=ML1
W="tcleval($cv_load_w)"
L="tcleval($cv_load_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -800 0 0 {name=ML2
W="tcleval($cv_load_w)"
L="tcleval($cv_load_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -800 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 880 -800 0 1 {name=l13 lab=VDD}
C {devices/lab_wire.sym} 640 -620 0 0 {name=l14 lab=MIR}
C {devices/lab_wire.sym} 840 -560 0 1 {name=l15 lab=OUT1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -800 0 0 {name=MD
W="tcleval($cv_drive_w)"
L="tcleval($cv_drive_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -800 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 1 0 {name=C[3:1]
model=cap_mim_m3_1
W="tcleval($cv_cc_w)"
L="tcleval($cv_cc_l)"
MF=1
spiceprefix=X
}
C {devices/lab_wire.sym} 1120 -420 0 1 {name=l17 lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -300 0 0 {name=MK[4:1]
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l19 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=MF
W="tcleval($cv_mf_w)"
L="tcleval($cv_mf_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -500 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l21 lab=Z}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -800 0 1 {name=MS[4:1]
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -800 0 0 {name=MP
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1660 -800 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1500 -650 0 1 {name=l24 lab=X}
C {devices/lab_wire.sym} 1620 -560 0 1 {name=l25 lab=PBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MG
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l27 lab=GND}
