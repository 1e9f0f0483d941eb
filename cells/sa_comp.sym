v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
L 4 -120 0 -100 0 {}
T {CLK} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
L 4 -120 20 -100 20 {}
T {EN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=INP dir=in}
L 4 -120 40 -100 40 {}
T {INP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INN dir=in}
L 4 -120 60 -100 60 {}
T {INN} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
L 4 100 0 120 0 {}
T {Q} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=QB dir=out}
L 4 100 20 120 20 {}
T {QB} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=CLKD dir=out}
L 4 100 40 120 40 {}
T {CLKD} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=CLKU dir=out}
L 4 100 60 120 60 {}
T {CLKU} 95 54 0 1 0.2 0.2 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
T {VDD} -17 -40 0 0 0.2 0.2 {}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
T {VSS} 23 120 0 0 0.2 0.2 {}
T {@symname} -90 85 0 0 0.25 0.25 {}
T {@name} 90 -40 0 1 0.25 0.25 {}
