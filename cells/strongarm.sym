v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@inp @@inn @@clk @@q strongarm"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=inp dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=inn dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=clk dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=q dir=out}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 30 -50 30 {}
L 4 50 0 70 0 {}
L 4 -50 22 -42 30 {}
L 4 -50 38 -42 30 {}
T {vdd} -9 -46 0 0 0.15 0.15 {}
T {vss} -9 36 0 0 0.15 0.15 {}
T {inp} -46 -26 0 0 0.15 0.15 {}
T {inn} -46 -6 0 0 0.15 0.15 {}
T {clk} -38 24 0 0 0.15 0.15 {}
T {q} 46 -6 0 1 0.15 0.15 {}
T {@name} 55 -65 0 0 0.2 0.2 {}
T {strongarm} -30 -32 0 0 0.2 0.2 {}
