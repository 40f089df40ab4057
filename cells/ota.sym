v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@inp @@inn @@outp @@outn @@cmc @@vbp @@vcasp @@vcasn @@vbn ota"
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
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=cmc dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vcasp dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vcasn dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=vbn dir=in}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
T {vdd} -9 -86 0 0 0.15 0.15 {}
T {vss} -9 76 0 0 0.15 0.15 {}
T {inp} -56 -66 0 0 0.15 0.15 {}
T {inn} -56 -46 0 0 0.15 0.15 {}
T {outp} 56 -26 0 1 0.15 0.15 {}
T {outn} 56 14 0 1 0.15 0.15 {}
T {cmc} -56 -6 0 0 0.15 0.15 {}
T {vbp} -56 14 0 0 0.15 0.15 {}
T {vcasp} -56 34 0 0 0.15 0.15 {}
T {vcasn} -56 54 0 0 0.15 0.15 {}
T {vbn} -56 74 0 0 0.15 0.15 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
T {ota} -12 -25 0 0 0.3 0.3 {}
