v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@ibias @@vbp @@vcasp @@vcasn @@vbn @@vbcm bias"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 -50 70 50 70 {}
L 4 -50 -70 -50 70 {}
L 4 50 -70 50 70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=ibias dir=in}
B 5 67.5 -42.5 72.5 -37.5 {name=vbp dir=out}
B 5 67.5 -22.5 72.5 -17.5 {name=vcasp dir=out}
B 5 67.5 -2.5 72.5 2.5 {name=vcasn dir=out}
B 5 67.5 17.5 72.5 22.5 {name=vbn dir=out}
B 5 67.5 37.5 72.5 42.5 {name=vbcm dir=out}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -70 0 -50 0 {}
L 4 50 -40 70 -40 {}
L 4 50 -20 70 -20 {}
L 4 50 0 70 0 {}
L 4 50 20 70 20 {}
L 4 50 40 70 40 {}
T {vdd} -9 -66 0 0 0.15 0.15 {}
T {vss} -9 56 0 0 0.15 0.15 {}
T {ibias} -46 -6 0 0 0.15 0.15 {}
T {vbp} 46 -46 0 1 0.15 0.15 {}
T {vcasp} 46 -26 0 1 0.15 0.15 {}
T {vcasn} 46 -6 0 1 0.15 0.15 {}
T {vbn} 46 14 0 1 0.15 0.15 {}
T {vbcm} 46 34 0 1 0.15 0.15 {}
T {@name} 55 -85 0 0 0.2 0.2 {}
T {bias} -16 -50 0 0 0.3 0.3 {}
