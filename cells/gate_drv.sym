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
L 4 60 -10 60 220 {}
L 4 60 220 -60 220 {}
L 4 -60 220 -60 -10 {}
T {gate_drv} -50 -30 0 0 0.3 0.3 {}
T {@name} -50 225 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=D7 dir=in}
L 7 -80 10 -60 10 {}
T {D7} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=D6 dir=in}
L 7 -80 30 -60 30 {}
T {D6} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=D5 dir=in}
L 7 -80 50 -60 50 {}
T {D5} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=D4 dir=in}
L 7 -80 70 -60 70 {}
T {D4} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=D3 dir=in}
L 7 -80 90 -60 90 {}
T {D3} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=D2 dir=in}
L 7 -80 110 -60 110 {}
T {D2} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=D1 dir=in}
L 7 -80 130 -60 130 {}
T {D1} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=D0 dir=in}
L 7 -80 150 -60 150 {}
T {D0} -55 144 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=G7 dir=out}
L 7 60 10 80 10 {}
T {G7} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=G6 dir=out}
L 7 60 30 80 30 {}
T {G6} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=G5 dir=out}
L 7 60 50 80 50 {}
T {G5} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=G4 dir=out}
L 7 60 70 80 70 {}
T {G4} 55 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=G3 dir=out}
L 7 60 90 80 90 {}
T {G3} 55 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=G2 dir=out}
L 7 60 110 80 110 {}
T {G2} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=G1 dir=out}
L 7 60 130 80 130 {}
T {G1} 55 124 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=G0 dir=out}
L 7 60 150 80 150 {}
T {G0} 55 144 0 1 0.2 0.2 {}
B 5 77.5 167.5 82.5 172.5 {name=VDD dir=inout}
L 7 60 170 80 170 {}
T {VDD} 55 164 0 1 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=VSS dir=inout}
L 7 60 190 80 190 {}
T {VSS} 55 184 0 1 0.2 0.2 {}
