v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 120 -80 0 0 {name=p1 lab=a}
C {iopin.sym} 360 80 0 0 {name=p2 lab=b}
C {ipin.sym} 120 0 0 0 {name=p3 lab=g}
C {iopin.sym} 360 0 0 0 {name=p4 lab=vss}
T {sw_n: plain NMOS switch a-b, on while g is high (a plain or a boosted phase)} 40 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -80 220 -80 {}
N 220 -80 220 -30 {}
N 120 0 180 0 {}
N 220 0 360 0 {}
N 220 30 220 80 {}
N 220 80 360 80 {}
T {M1: 4u/0.13u, 2 fingers: Ron 730 ohm on a 0.3 V node with a 1.08 V gate
and 640 ohm on a 0.55 V node with the 1.38 V boosted phase (ss, 1.08 V, -40 C)} 120 130 0 0 0.2 0.2 {}
T {tran tt 27C, DC sources, 100 uA through the switch: Ron 308 ohm on a 0.3 V node with a 1.2 V gate,
282 ohm on a 0.55 V node with the 1.52 V boosted phase} 120 170 0 0 0.2 0.2 {layer=8}
