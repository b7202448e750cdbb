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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=X dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Z dir=out}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {CCII+} 0 25 0 0 0.18 0.18 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {GND} 0 40 0 0 0.15 0.15 {hcenter=true}
T {IBIAS} -75 -26 0 0 0.15 0.15 {}
T {VREF} -75 -6 0 0 0.15 0.15 {}
T {X} -75 14 0 0 0.15 0.15 {}
T {Z} 75 -6 0 1 0.15 0.15 {}
