v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -10 {}
T {pmos_array} -50 -30 0 0 0.3 0.3 {}
T {@name} -50 185 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G7 dir=in}
L 7 -80 10 -60 10 {}
T {G7} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=G6 dir=in}
L 7 -80 30 -60 30 {}
T {G6} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=G5 dir=in}
L 7 -80 50 -60 50 {}
T {G5} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=G4 dir=in}
L 7 -80 70 -60 70 {}
T {G4} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=G3 dir=in}
L 7 -80 90 -60 90 {}
T {G3} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=G2 dir=in}
L 7 -80 110 -60 110 {}
T {G2} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=G1 dir=in}
L 7 -80 130 -60 130 {}
T {G1} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=G0 dir=in}
L 7 -80 150 -60 150 {}
T {G0} -55 144 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VOUT dir=inout}
L 7 60 10 80 10 {}
T {VOUT} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
L 7 60 30 80 30 {}
T {VDD} 55 24 0 1 0.2 0.2 {}
