v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@t0 @@t1 @@t2 @@t3 @@t4 @@t5 @@dp @@dn @@vcmo @@vcmi @@p1 @@p1e @@p2 @@p2e @@p1b @@p2b trimdac"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -280 80 -280 {}
L 4 -80 280 80 280 {}
L 4 -80 -280 -80 280 {}
L 4 80 -280 80 280 {}
B 5 -42.5 -302.5 -37.5 -297.5 {name=vdd dir=inout}
L 4 -40 -300 -40 -280 {}
T {vdd} -44 -272 0 0 0.15 0.15 {}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
L 4 0 280 0 300 {}
T {vss} -8 262 0 0 0.15 0.15 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=t0 dir=in}
L 4 -100 -240 -80 -240 {}
T {t0} -74 -246 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=t1 dir=in}
L 4 -100 -200 -80 -200 {}
T {t1} -74 -206 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=t2 dir=in}
L 4 -100 -160 -80 -160 {}
T {t2} -74 -166 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=t3 dir=in}
L 4 -100 -120 -80 -120 {}
T {t3} -74 -126 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=t4 dir=in}
L 4 -100 -80 -80 -80 {}
T {t4} -74 -86 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t5 dir=in}
L 4 -100 -40 -80 -40 {}
T {t5} -74 -46 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=dp dir=inout}
L 4 80 -40 100 -40 {}
T {dp} 58 -46 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=dn dir=inout}
L 4 80 40 100 40 {}
T {dn} 58 34 0 0 0.15 0.15 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vcmo dir=inout}
L 4 0 -300 0 -280 {}
T {vcmo} -10 -272 0 0 0.15 0.15 {}
B 5 37.5 -302.5 42.5 -297.5 {name=vcmi dir=inout}
L 4 40 -300 40 -280 {}
T {vcmi} 30 -272 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p1 dir=in}
L 4 -100 40 -80 40 {}
T {p1} -74 34 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p1e dir=in}
L 4 -100 80 -80 80 {}
T {p1e} -74 74 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p2 dir=in}
L 4 -100 120 -80 120 {}
T {p2} -74 114 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=p2e dir=in}
L 4 -100 160 -80 160 {}
T {p2e} -74 154 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=p1b dir=in}
L 4 -100 200 -80 200 {}
T {p1b} -74 194 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=p2b dir=in}
L 4 -100 240 -80 240 {}
T {p2b} -74 234 0 0 0.15 0.15 {}
T {@name} 85 -300 0 0 0.2 0.2 {}
T {trimdac} -28 -8 0 0 0.25 0.25 {}
T {6-bit trim DAC} -40 14 0 0 0.15 0.15 {}
