v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Column current conveyor (CCII+)} 20 -1330 0 0 0.5 0.5 {}
T {Sizes and unit counts from design/params.tcl, a unit above its count is not netlisted} 20 -1290 0 0 0.3 0.3 {}
T {bias} 200 -560 0 0 0.4 0.4 {}
T {first stage} 620 -1040 0 0 0.4 0.4 {}
T {second stage} 1000 -1040 0 0 0.4 0.4 {}
T {feedback and standing current} 1340 -1040 0 0 0.4 0.4 {}
T {units 2 and up of each bank} 20 -60 0 0 0.4 0.4 {}
T {tail units MT2 to MT8 (cv_tail_n)} 20 -10 0 0 0.3 0.3 {}
T {sink units MK2 to MK8 (cv_sink_n)} 20 190 0 0 0.3 0.3 {}
T {standing units MS2 to MS8 (cv_std_n)} 20 390 0 0 0.3 0.3 {}
T {Miller units C2 to C6 (cv_cc_n)} 20 590 0 0 0.3 0.3 {}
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
N 2260 -10 2300 -10 {lab=TAIL}
N 2260 20 2300 20 {lab=GND}
N 2260 50 2300 50 {lab=GND}
N 2220 20 2180 20 {lab=IBIAS}
N 1980 -10 2020 -10 {lab=TAIL}
N 1980 20 2020 20 {lab=GND}
N 1980 50 2020 50 {lab=GND}
N 1940 20 1900 20 {lab=IBIAS}
N 1700 -10 1740 -10 {lab=TAIL}
N 1700 20 1740 20 {lab=GND}
N 1700 50 1740 50 {lab=GND}
N 1660 20 1620 20 {lab=IBIAS}
N 1420 -10 1460 -10 {lab=TAIL}
N 1420 20 1460 20 {lab=GND}
N 1420 50 1460 50 {lab=GND}
N 1380 20 1340 20 {lab=IBIAS}
N 1140 -10 1180 -10 {lab=TAIL}
N 1140 20 1180 20 {lab=GND}
N 1140 50 1180 50 {lab=GND}
N 1100 20 1060 20 {lab=IBIAS}
N 860 -10 900 -10 {lab=TAIL}
N 860 20 900 20 {lab=GND}
N 860 50 900 50 {lab=GND}
N 820 20 780 20 {lab=IBIAS}
N 580 -10 620 -10 {lab=TAIL}
N 580 20 620 20 {lab=GND}
N 580 50 620 50 {lab=GND}
N 540 20 500 20 {lab=IBIAS}
N 2260 190 2300 190 {lab=GATE}
N 2260 220 2300 220 {lab=GND}
N 2260 250 2300 250 {lab=GND}
N 2220 220 2180 220 {lab=IBIAS}
N 1980 190 2020 190 {lab=GATE}
N 1980 220 2020 220 {lab=GND}
N 1980 250 2020 250 {lab=GND}
N 1940 220 1900 220 {lab=IBIAS}
N 1700 190 1740 190 {lab=GATE}
N 1700 220 1740 220 {lab=GND}
N 1700 250 1740 250 {lab=GND}
N 1660 220 1620 220 {lab=IBIAS}
N 1420 190 1460 190 {lab=GATE}
N 1420 220 1460 220 {lab=GND}
N 1420 250 1460 250 {lab=GND}
N 1380 220 1340 220 {lab=IBIAS}
N 1140 190 1180 190 {lab=GATE}
N 1140 220 1180 220 {lab=GND}
N 1140 250 1180 250 {lab=GND}
N 1100 220 1060 220 {lab=IBIAS}
N 860 190 900 190 {lab=GATE}
N 860 220 900 220 {lab=GND}
N 860 250 900 250 {lab=GND}
N 820 220 780 220 {lab=IBIAS}
N 580 190 620 190 {lab=GATE}
N 580 220 620 220 {lab=GND}
N 580 250 620 250 {lab=GND}
N 540 220 500 220 {lab=IBIAS}
N 2260 390 2300 390 {lab=VDD}
N 2260 420 2300 420 {lab=VDD}
N 2260 450 2300 450 {lab=X}
N 2220 420 2180 420 {lab=PBIAS}
N 1980 390 2020 390 {lab=VDD}
N 1980 420 2020 420 {lab=VDD}
N 1980 450 2020 450 {lab=X}
N 1940 420 1900 420 {lab=PBIAS}
N 1700 390 1740 390 {lab=VDD}
N 1700 420 1740 420 {lab=VDD}
N 1700 450 1740 450 {lab=X}
N 1660 420 1620 420 {lab=PBIAS}
N 1420 390 1460 390 {lab=VDD}
N 1420 420 1460 420 {lab=VDD}
N 1420 450 1460 450 {lab=X}
N 1380 420 1340 420 {lab=PBIAS}
N 1140 390 1180 390 {lab=VDD}
N 1140 420 1180 420 {lab=VDD}
N 1140 450 1180 450 {lab=X}
N 1100 420 1060 420 {lab=PBIAS}
N 860 390 900 390 {lab=VDD}
N 860 420 900 420 {lab=VDD}
N 860 450 900 450 {lab=X}
N 820 420 780 420 {lab=PBIAS}
N 580 390 620 390 {lab=VDD}
N 580 420 620 420 {lab=VDD}
N 580 450 620 450 {lab=X}
N 540 420 500 420 {lab=PBIAS}
N 1680 590 1720 590 {lab=GATE}
N 1680 650 1720 650 {lab=OUT1}
N 1400 590 1440 590 {lab=GATE}
N 1400 650 1440 650 {lab=OUT1}
N 1120 590 1160 590 {lab=GATE}
N 1120 650 1160 650 {lab=OUT1}
N 840 590 880 590 {lab=GATE}
N 840 650 880 650 {lab=OUT1}
N 560 590 600 590 {lab=GATE}
N 560 650 600 650 {lab=OUT1}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 20 0 0 {name=MT8
spice_ignore="tcleval([expr $cv_tail_n<8])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -10 0 1 {name=l28 lab=TAIL}
C {devices/lab_pin.sym} 2300 20 0 1 {name=l29 lab=GND}
C {devices/lab_pin.sym} 2300 50 0 1 {name=l30 lab=GND}
C {devices/lab_pin.sym} 2180 20 0 0 {name=l31 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 20 0 0 {name=MT7
spice_ignore="tcleval([expr $cv_tail_n<7])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l32 lab=TAIL}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l33 lab=GND}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l34 lab=GND}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l35 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 20 0 0 {name=MT6
spice_ignore="tcleval([expr $cv_tail_n<6])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -10 0 1 {name=l36 lab=TAIL}
C {devices/lab_pin.sym} 1740 20 0 1 {name=l37 lab=GND}
C {devices/lab_pin.sym} 1740 50 0 1 {name=l38 lab=GND}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l39 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 20 0 0 {name=MT5
spice_ignore="tcleval([expr $cv_tail_n<5])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -10 0 1 {name=l40 lab=TAIL}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l41 lab=GND}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l42 lab=GND}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l43 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 20 0 0 {name=MT4
spice_ignore="tcleval([expr $cv_tail_n<4])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -10 0 1 {name=l44 lab=TAIL}
C {devices/lab_pin.sym} 1180 20 0 1 {name=l45 lab=GND}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l46 lab=GND}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l47 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 20 0 0 {name=MT3
spice_ignore="tcleval([expr $cv_tail_n<3])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l48 lab=TAIL}
C {devices/lab_pin.sym} 900 20 0 1 {name=l49 lab=GND}
C {devices/lab_pin.sym} 900 50 0 1 {name=l50 lab=GND}
C {devices/lab_pin.sym} 780 20 0 0 {name=l51 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 20 0 0 {name=MT2
spice_ignore="tcleval([expr $cv_tail_n<2])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l52 lab=TAIL}
C {devices/lab_pin.sym} 620 20 0 1 {name=l53 lab=GND}
C {devices/lab_pin.sym} 620 50 0 1 {name=l54 lab=GND}
C {devices/lab_pin.sym} 500 20 0 0 {name=l55 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -300 0 0 {name=MT1
spice_ignore="tcleval([expr $cv_tail_n<1])"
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 620 0 0 {name=C6
spice_ignore="tcleval([expr $cv_cc_n<6])"
model=cap_mim_m3_1
W="tcleval($cv_cc_w)"
L="tcleval($cv_cc_l)"
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l112 lab=GATE}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l113 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 620 0 0 {name=C5
spice_ignore="tcleval([expr $cv_cc_n<5])"
model=cap_mim_m3_1
W="tcleval($cv_cc_w)"
L="tcleval($cv_cc_l)"
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 590 0 1 {name=l114 lab=GATE}
C {devices/lab_pin.sym} 1440 650 0 1 {name=l115 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 620 0 0 {name=C4
spice_ignore="tcleval([expr $cv_cc_n<4])"
model=cap_mim_m3_1
W="tcleval($cv_cc_w)"
L="tcleval($cv_cc_l)"
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 590 0 1 {name=l116 lab=GATE}
C {devices/lab_pin.sym} 1160 650 0 1 {name=l117 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 620 0 0 {name=C3
spice_ignore="tcleval([expr $cv_cc_n<3])"
model=cap_mim_m3_1
W="tcleval($cv_cc_w)"
L="tcleval($cv_cc_l)"
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 880 590 0 1 {name=l118 lab=GATE}
C {devices/lab_pin.sym} 880 650 0 1 {name=l119 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 620 0 0 {name=C2
spice_ignore="tcleval([expr $cv_cc_n<2])"
model=cap_mim_m3_1
W="tcleval($cv_cc_w)"
L="tcleval($cv_cc_l)"
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 590 0 1 {name=l120 lab=GATE}
C {devices/lab_pin.sym} 600 650 0 1 {name=l121 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 1 0 {name=C1
spice_ignore="tcleval([expr $cv_cc_n<1])"
model=cap_mim_m3_1
W="tcleval($cv_cc_w)"
L="tcleval($cv_cc_l)"
MF=1
spiceprefix=X
}
C {devices/lab_wire.sym} 1120 -420 0 1 {name=l17 lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 220 0 0 {name=MK8
spice_ignore="tcleval([expr $cv_sink_n<8])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 190 0 1 {name=l56 lab=GATE}
C {devices/lab_pin.sym} 2300 220 0 1 {name=l57 lab=GND}
C {devices/lab_pin.sym} 2300 250 0 1 {name=l58 lab=GND}
C {devices/lab_pin.sym} 2180 220 0 0 {name=l59 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 220 0 0 {name=MK7
spice_ignore="tcleval([expr $cv_sink_n<7])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l60 lab=GATE}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l61 lab=GND}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l62 lab=GND}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l63 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 220 0 0 {name=MK6
spice_ignore="tcleval([expr $cv_sink_n<6])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 190 0 1 {name=l64 lab=GATE}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l65 lab=GND}
C {devices/lab_pin.sym} 1740 250 0 1 {name=l66 lab=GND}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l67 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 220 0 0 {name=MK5
spice_ignore="tcleval([expr $cv_sink_n<5])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l68 lab=GATE}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l69 lab=GND}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l70 lab=GND}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l71 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 220 0 0 {name=MK4
spice_ignore="tcleval([expr $cv_sink_n<4])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 190 0 1 {name=l72 lab=GATE}
C {devices/lab_pin.sym} 1180 220 0 1 {name=l73 lab=GND}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l74 lab=GND}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l75 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 220 0 0 {name=MK3
spice_ignore="tcleval([expr $cv_sink_n<3])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 900 190 0 1 {name=l76 lab=GATE}
C {devices/lab_pin.sym} 900 220 0 1 {name=l77 lab=GND}
C {devices/lab_pin.sym} 900 250 0 1 {name=l78 lab=GND}
C {devices/lab_pin.sym} 780 220 0 0 {name=l79 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 220 0 0 {name=MK2
spice_ignore="tcleval([expr $cv_sink_n<2])"
W="tcleval($cv_bias_w)"
L="tcleval($cv_bias_l)"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 1 {name=l80 lab=GATE}
C {devices/lab_pin.sym} 620 220 0 1 {name=l81 lab=GND}
C {devices/lab_pin.sym} 620 250 0 1 {name=l82 lab=GND}
C {devices/lab_pin.sym} 500 220 0 0 {name=l83 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -300 0 0 {name=MK1
spice_ignore="tcleval([expr $cv_sink_n<1])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 420 0 0 {name=MS8
spice_ignore="tcleval([expr $cv_std_n<8])"
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 390 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2300 420 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l86 lab=X}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l87 lab=PBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 420 0 0 {name=MS7
spice_ignore="tcleval([expr $cv_std_n<7])"
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l90 lab=X}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l91 lab=PBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 420 0 0 {name=MS6
spice_ignore="tcleval([expr $cv_std_n<6])"
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 390 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1740 420 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1740 450 0 1 {name=l94 lab=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l95 lab=PBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 420 0 0 {name=MS5
spice_ignore="tcleval([expr $cv_std_n<5])"
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l98 lab=X}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l99 lab=PBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 420 0 0 {name=MS4
spice_ignore="tcleval([expr $cv_std_n<4])"
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1180 420 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l102 lab=X}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l103 lab=PBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 420 0 0 {name=MS3
spice_ignore="tcleval([expr $cv_std_n<3])"
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 900 390 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 900 420 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 900 450 0 1 {name=l106 lab=X}
C {devices/lab_pin.sym} 780 420 0 0 {name=l107 lab=PBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 420 0 0 {name=MS2
spice_ignore="tcleval([expr $cv_std_n<2])"
W="tcleval($cv_std_w)"
L="tcleval($cv_std_l)"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 390 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 620 420 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 620 450 0 1 {name=l110 lab=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l111 lab=PBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -800 0 1 {name=MS1
spice_ignore="tcleval([expr $cv_std_n<1])"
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
