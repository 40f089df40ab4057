v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -60 0 0 {name=p1 lab=a}
C {iopin.sym} 40 -20 0 0 {name=p2 lab=b}
C {ipin.sym} 40 20 0 0 {name=p3 lab=g}
C {iopin.sym} 40 60 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {M1: 4u/0.13u, 2 fingers: Ron 730 ohm on a 0.3 V node with a 1.08 V gate
and 640 ohm on a 0.55 V node with the 1.38 V boosted phase (ss, 1.08 V, -40 C)} 260 -20 0 0 0.2 0.2 {}
