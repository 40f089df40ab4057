v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@inp @@inn @@outp @@outn @@clk @@vcmo @@vcmi @@ibias @@t0 @@t1 @@t2 @@t3 @@t4 @@t5 @@short_in @@swap @@comp_en @@q ullscf_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 -120 200 120 200 {}
L 4 -120 -200 -120 200 {}
L 4 120 -200 120 200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 -142.5 -182.5 -137.5 -177.5 {name=inp dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=inn dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=outp dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
B 5 -142.5 -122.5 -137.5 -117.5 {name=clk dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=vcmo dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vcmi dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ibias dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=t0 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=t1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=t2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=t3 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=t4 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=t5 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=short_in dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=swap dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=comp_en dir=in}
B 5 137.5 157.5 142.5 162.5 {name=q dir=out}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
L 4 -140 -180 -120 -180 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
L 4 -140 180 -120 180 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 160 140 160 {}
T {vdd} -8 -196 0 0 0.15 0.15 {}
T {vss} -8 184 0 0 0.15 0.15 {}
T {inp} -116 -186 0 0 0.15 0.15 {}
T {inn} -116 -166 0 0 0.15 0.15 {}
T {clk} -116 -126 0 0 0.15 0.15 {}
T {vcmo} -116 -96 0 0 0.15 0.15 {}
T {vcmi} -116 -76 0 0 0.15 0.15 {}
T {ibias} -116 -46 0 0 0.15 0.15 {}
T {t0} -116 -6 0 0 0.15 0.15 {}
T {t1} -116 14 0 0 0.15 0.15 {}
T {t2} -116 34 0 0 0.15 0.15 {}
T {t3} -116 54 0 0 0.15 0.15 {}
T {t4} -116 74 0 0 0.15 0.15 {}
T {t5} -116 94 0 0 0.15 0.15 {}
T {short_in} -116 134 0 0 0.15 0.15 {}
T {swap} -116 154 0 0 0.15 0.15 {}
T {comp_en} -116 174 0 0 0.15 0.15 {}
T {outp} 116 -46 0 1 0.15 0.15 {}
T {outn} 116 -26 0 1 0.15 0.15 {}
T {q} 116 154 0 1 0.15 0.15 {}
T {@name} 5 -215 0 0 0.2 0.2 {}
T {ullscf_core} -45 -5 0 0 0.25 0.25 {}
