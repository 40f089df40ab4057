v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@outp @@outn @@cmc @@vcmo @@vbcm @@p1b @@p2b cmfb"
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
B 5 -72.5 -52.5 -67.5 -47.5 {name=outp dir=in}
B 5 -72.5 -32.5 -67.5 -27.5 {name=outn dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=cmc dir=out}
B 5 -72.5 -2.5 -67.5 2.5 {name=vcmo dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=vbcm dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=p1b dir=in}
B 5 -72.5 57.5 -67.5 62.5 {name=p2b dir=in}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -70 -50 -50 -50 {}
L 4 -70 -30 -50 -30 {}
L 4 50 0 70 0 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 -70 40 -50 40 {}
L 4 -70 60 -50 60 {}
T {vdd} -9 -66 0 0 0.15 0.15 {}
T {vss} -9 56 0 0 0.15 0.15 {}
T {outp} -46 -56 0 0 0.15 0.15 {}
T {outn} -46 -36 0 0 0.15 0.15 {}
T {cmc} 46 -6 0 1 0.15 0.15 {}
T {vcmo} -46 -6 0 0 0.15 0.15 {}
T {vbcm} -46 14 0 0 0.15 0.15 {}
T {p1b} -46 34 0 0 0.15 0.15 {}
T {p2b} -46 54 0 0 0.15 0.15 {}
T {@name} 55 -85 0 0 0.2 0.2 {}
T {cmfb} -16 -30 0 0 0.3 0.3 {}
