v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@clk @@vcmo @@p1 @@p1e @@p2 @@p2e @@p1b @@p1eb @@p2b @@p2eb phasegen"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=vcmo dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=p1 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=p1e dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=p2 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=p2e dir=out}
B 5 77.5 7.5 82.5 12.5 {name=p1b dir=out}
B 5 77.5 27.5 82.5 32.5 {name=p1eb dir=out}
B 5 77.5 47.5 82.5 52.5 {name=p2b dir=out}
B 5 77.5 67.5 82.5 72.5 {name=p2eb dir=out}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
T {vdd} -8 -86 0 0 0.15 0.15 {}
T {vss} -8 74 0 0 0.15 0.15 {}
T {clk} -56 -36 0 0 0.15 0.15 {}
T {vcmo} -56 24 0 0 0.15 0.15 {}
T {p1} 56 -76 0 1 0.15 0.15 {}
T {p1e} 56 -56 0 1 0.15 0.15 {}
T {p2} 56 -36 0 1 0.15 0.15 {}
T {p2e} 56 -16 0 1 0.15 0.15 {}
T {p1b} 56 4 0 1 0.15 0.15 {}
T {p1eb} 56 24 0 1 0.15 0.15 {}
T {p2b} 56 44 0 1 0.15 0.15 {}
T {p2eb} 56 64 0 1 0.15 0.15 {}
T {@name} 5 -105 0 0 0.2 0.2 {}
T {phasegen} -30 -5 0 0 0.2 0.2 {}
