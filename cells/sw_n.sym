v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@a @@b @@g @@vss sw_n"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 -20 30 20 30 {}
L 4 -20 -30 -20 30 {}
L 4 20 -30 20 30 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=b dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=g dir=in}
B 5 37.5 17.5 42.5 22.5 {name=vss dir=inout}
L 4 -40 -20 -20 -20 {}
L 4 20 -20 40 -20 {}
L 4 -40 20 -20 20 {}
L 4 20 20 40 20 {}
T {a} -17 -26 0 0 0.15 0.15 {}
T {b} 10 -26 0 0 0.15 0.15 {}
T {g} -17 14 0 0 0.15 0.15 {}
T {vss} 2 14 0 0 0.15 0.15 {}
T {@name} -20 -45 0 0 0.2 0.2 {}
T {sw_n} -15 -5 0 0 0.2 0.2 {}
