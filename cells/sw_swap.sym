v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@ph @@a @@b sw_swap"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 -20 40 20 40 {}
L 4 -20 -40 -20 40 {}
L 4 20 -40 20 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=ph dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=b dir=inout}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 20 -20 20 {}
L 4 -40 -20 -20 -20 {}
L 4 20 -20 40 -20 {}
T {a} -17 -26 0 0 0.15 0.15 {}
T {b} 10 -26 0 0 0.15 0.15 {}
T {ph} -17 14 0 0 0.15 0.15 {}
T {@name} 25 -55 0 0 0.2 0.2 {}
T {sw_swap} -18 -5 0 0 0.2 0.2 {}
