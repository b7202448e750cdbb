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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VRESET dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=RST dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SELB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=COL dir=out}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {GND} 0 40 0 0 0.15 0.15 {hcenter=true}
T {VRESET} -55 -26 0 0 0.15 0.15 {}
T {RST} -55 -6 0 0 0.15 0.15 {}
T {SELB} -55 14 0 0 0.15 0.15 {}
T {COL} 55 -6 0 1 0.15 0.15 {}
