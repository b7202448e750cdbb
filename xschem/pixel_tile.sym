v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=GND dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VRESET dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST[0:3] dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SELB[0:3] dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=COL[0:3] dir=out}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {4 x 4 pixels} 0 -10 0 0 0.18 0.18 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.15 0.15 {hcenter=true}
T {GND} 0 60 0 0 0.15 0.15 {hcenter=true}
T {VRESET} -75 -46 0 0 0.15 0.15 {}
T {RST[0:3]} -75 -6 0 0 0.15 0.15 {}
T {SELB[0:3]} -75 34 0 0 0.15 0.15 {}
T {COL[0:3]} 75 -6 0 1 0.15 0.15 {}
