v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist @model"
template="name=N1 model=column_tt"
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
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=GND dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VPIX dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SELB dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=X dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Z dir=out}
T {column model} 0 -60 0 0 0.22 0.22 {hcenter=true}
T {@model} 0 45 0 0 0.18 0.18 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.15 0.15 {hcenter=true}
T {GND} 0 60 0 0 0.15 0.15 {hcenter=true}
T {VPIX} -75 -46 0 0 0.15 0.15 {}
T {SELB} -75 -26 0 0 0.15 0.15 {}
T {VREF} -75 -6 0 0 0.15 0.15 {}
T {X} -75 14 0 0 0.15 0.15 {}
T {Z} 75 -6 0 1 0.15 0.15 {}
