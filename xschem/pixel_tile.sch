v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {4 x 4 pixel tile} 20 -200 0 0 0.5 0.5 {}
T {Rows share RST and SELB, columns share COL} 20 -160 0 0 0.3 0.3 {}
N 320 10 460 10 {lab=VDD}
N 460 10 820 10 {lab=VDD}
N 820 10 1180 10 {lab=VDD}
N 1180 10 1540 10 {lab=VDD}
N 460 40 460 10 {lab=VDD}
N 820 40 820 10 {lab=VDD}
N 1180 40 1180 10 {lab=VDD}
N 1540 40 1540 10 {lab=VDD}
N 320 230 460 230 {lab=GND}
N 460 230 820 230 {lab=GND}
N 820 230 1180 230 {lab=GND}
N 1180 230 1540 230 {lab=GND}
N 460 200 460 230 {lab=GND}
N 820 200 820 230 {lab=GND}
N 1180 200 1180 230 {lab=GND}
N 1540 200 1540 230 {lab=GND}
N 320 310 460 310 {lab=VDD}
N 460 310 820 310 {lab=VDD}
N 820 310 1180 310 {lab=VDD}
N 1180 310 1540 310 {lab=VDD}
N 460 340 460 310 {lab=VDD}
N 820 340 820 310 {lab=VDD}
N 1180 340 1180 310 {lab=VDD}
N 1540 340 1540 310 {lab=VDD}
N 320 530 460 530 {lab=GND}
N 460 530 820 530 {lab=GND}
N 820 530 1180 530 {lab=GND}
N 1180 530 1540 530 {lab=GND}
N 460 500 460 530 {lab=GND}
N 820 500 820 530 {lab=GND}
N 1180 500 1180 530 {lab=GND}
N 1540 500 1540 530 {lab=GND}
N 320 610 460 610 {lab=VDD}
N 460 610 820 610 {lab=VDD}
N 820 610 1180 610 {lab=VDD}
N 1180 610 1540 610 {lab=VDD}
N 460 640 460 610 {lab=VDD}
N 820 640 820 610 {lab=VDD}
N 1180 640 1180 610 {lab=VDD}
N 1540 640 1540 610 {lab=VDD}
N 320 830 460 830 {lab=GND}
N 460 830 820 830 {lab=GND}
N 820 830 1180 830 {lab=GND}
N 1180 830 1540 830 {lab=GND}
N 460 800 460 830 {lab=GND}
N 820 800 820 830 {lab=GND}
N 1180 800 1180 830 {lab=GND}
N 1540 800 1540 830 {lab=GND}
N 320 910 460 910 {lab=VDD}
N 460 910 820 910 {lab=VDD}
N 820 910 1180 910 {lab=VDD}
N 1180 910 1540 910 {lab=VDD}
N 460 940 460 910 {lab=VDD}
N 820 940 820 910 {lab=VDD}
N 1180 940 1180 910 {lab=VDD}
N 1540 940 1540 910 {lab=VDD}
N 320 1130 460 1130 {lab=GND}
N 460 1130 820 1130 {lab=GND}
N 820 1130 1180 1130 {lab=GND}
N 1180 1130 1540 1130 {lab=GND}
N 460 1100 460 1130 {lab=GND}
N 820 1100 820 1130 {lab=GND}
N 1180 1100 1180 1130 {lab=GND}
N 1540 1100 1540 1130 {lab=GND}
C {devices/iopin.sym} 40 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -50 0 1 {name=p2 lab=GND}
C {devices/ipin.sym} 80 -20 0 0 {name=p3 lab=VRESET}
C {devices/ipin.sym} 80 10 0 0 {name=p4 lab=RST[0:3]}
C {devices/ipin.sym} 80 40 0 0 {name=p5 lab=SELB[0:3]}
C {devices/opin.sym} 40 70 0 0 {name=p6 lab=COL[0:3]}
C {devices/lab_pin.sym} 320 10 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 320 230 0 0 {name=l2 lab=GND}
C {pixel.sym} 460 120 0 0 {name=xr0c0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l3 lab=VRESET}
C {devices/lab_pin.sym} 380 120 0 0 {name=l4 lab=RST[0]}
C {devices/lab_pin.sym} 380 140 0 0 {name=l5 lab=SELB[0]}
C {devices/lab_pin.sym} 540 120 0 1 {name=l6 lab=COL[0]}
C {pixel.sym} 820 120 0 0 {name=xr0c1}
C {devices/lab_pin.sym} 740 100 0 0 {name=l7 lab=VRESET}
C {devices/lab_pin.sym} 740 120 0 0 {name=l8 lab=RST[0]}
C {devices/lab_pin.sym} 740 140 0 0 {name=l9 lab=SELB[0]}
C {devices/lab_pin.sym} 900 120 0 1 {name=l10 lab=COL[1]}
C {pixel.sym} 1180 120 0 0 {name=xr0c2}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l11 lab=VRESET}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l12 lab=RST[0]}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l13 lab=SELB[0]}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l14 lab=COL[2]}
C {pixel.sym} 1540 120 0 0 {name=xr0c3}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l15 lab=VRESET}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l16 lab=RST[0]}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l17 lab=SELB[0]}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l18 lab=COL[3]}
C {devices/lab_pin.sym} 320 310 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 530 0 0 {name=l20 lab=GND}
C {pixel.sym} 460 420 0 0 {name=xr1c0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l21 lab=VRESET}
C {devices/lab_pin.sym} 380 420 0 0 {name=l22 lab=RST[1]}
C {devices/lab_pin.sym} 380 440 0 0 {name=l23 lab=SELB[1]}
C {devices/lab_pin.sym} 540 420 0 1 {name=l24 lab=COL[0]}
C {pixel.sym} 820 420 0 0 {name=xr1c1}
C {devices/lab_pin.sym} 740 400 0 0 {name=l25 lab=VRESET}
C {devices/lab_pin.sym} 740 420 0 0 {name=l26 lab=RST[1]}
C {devices/lab_pin.sym} 740 440 0 0 {name=l27 lab=SELB[1]}
C {devices/lab_pin.sym} 900 420 0 1 {name=l28 lab=COL[1]}
C {pixel.sym} 1180 420 0 0 {name=xr1c2}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l29 lab=VRESET}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l30 lab=RST[1]}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l31 lab=SELB[1]}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l32 lab=COL[2]}
C {pixel.sym} 1540 420 0 0 {name=xr1c3}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l33 lab=VRESET}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l34 lab=RST[1]}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l35 lab=SELB[1]}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l36 lab=COL[3]}
C {devices/lab_pin.sym} 320 610 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 320 830 0 0 {name=l38 lab=GND}
C {pixel.sym} 460 720 0 0 {name=xr2c0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l39 lab=VRESET}
C {devices/lab_pin.sym} 380 720 0 0 {name=l40 lab=RST[2]}
C {devices/lab_pin.sym} 380 740 0 0 {name=l41 lab=SELB[2]}
C {devices/lab_pin.sym} 540 720 0 1 {name=l42 lab=COL[0]}
C {pixel.sym} 820 720 0 0 {name=xr2c1}
C {devices/lab_pin.sym} 740 700 0 0 {name=l43 lab=VRESET}
C {devices/lab_pin.sym} 740 720 0 0 {name=l44 lab=RST[2]}
C {devices/lab_pin.sym} 740 740 0 0 {name=l45 lab=SELB[2]}
C {devices/lab_pin.sym} 900 720 0 1 {name=l46 lab=COL[1]}
C {pixel.sym} 1180 720 0 0 {name=xr2c2}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l47 lab=VRESET}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l48 lab=RST[2]}
C {devices/lab_pin.sym} 1100 740 0 0 {name=l49 lab=SELB[2]}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l50 lab=COL[2]}
C {pixel.sym} 1540 720 0 0 {name=xr2c3}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l51 lab=VRESET}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l52 lab=RST[2]}
C {devices/lab_pin.sym} 1460 740 0 0 {name=l53 lab=SELB[2]}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l54 lab=COL[3]}
C {devices/lab_pin.sym} 320 910 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l56 lab=GND}
C {pixel.sym} 460 1020 0 0 {name=xr3c0}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l57 lab=VRESET}
C {devices/lab_pin.sym} 380 1020 0 0 {name=l58 lab=RST[3]}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l59 lab=SELB[3]}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l60 lab=COL[0]}
C {pixel.sym} 820 1020 0 0 {name=xr3c1}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l61 lab=VRESET}
C {devices/lab_pin.sym} 740 1020 0 0 {name=l62 lab=RST[3]}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l63 lab=SELB[3]}
C {devices/lab_pin.sym} 900 1020 0 1 {name=l64 lab=COL[1]}
C {pixel.sym} 1180 1020 0 0 {name=xr3c2}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l65 lab=VRESET}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=l66 lab=RST[3]}
C {devices/lab_pin.sym} 1100 1040 0 0 {name=l67 lab=SELB[3]}
C {devices/lab_pin.sym} 1260 1020 0 1 {name=l68 lab=COL[2]}
C {pixel.sym} 1540 1020 0 0 {name=xr3c3}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l69 lab=VRESET}
C {devices/lab_pin.sym} 1460 1020 0 0 {name=l70 lab=RST[3]}
C {devices/lab_pin.sym} 1460 1040 0 0 {name=l71 lab=SELB[3]}
C {devices/lab_pin.sym} 1620 1020 0 1 {name=l72 lab=COL[3]}
