v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -20 0 0 {name=p3 lab=clk}
C {iopin.sym} 40 20 0 0 {name=p4 lab=vcmo}
C {opin.sym} 40 60 0 0 {name=p5 lab=p1}
C {opin.sym} 40 100 0 0 {name=p6 lab=p1e}
C {opin.sym} 40 140 0 0 {name=p7 lab=p2}
C {opin.sym} 40 180 0 0 {name=p8 lab=p2e}
C {opin.sym} 40 220 0 0 {name=p9 lab=p1b}
C {opin.sym} 40 260 0 0 {name=p10 lab=p1eb}
C {opin.sym} 40 300 0 0 {name=p11 lab=p2b}
C {opin.sym} 40 340 0 0 {name=p12 lab=p2eb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mcip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Mcip: 2u, with Mcin 1u the clock input inverter (ckb); small, the clock comes through 50 ohm} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mcin l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Mcin: 1u, see Mcip} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mckp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {Mckp: 2u, with Mckn 1u the second inverter (ck) for phase 2} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=Mckn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Mckn: 1u, see Mckp} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Ma1c l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {Ma1c, Ma1f, Mna1c, Mna1f: a1 = NOR(ckb, p2) starts phase 1 once the clock allows it and p2 is low} 2160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=Ma1f l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {Ma1c, Ma1f: 0.33u in series, a slow pull-up: the start of phase 1 lags the fall of p2 (non-overlap 0.68 ns at ff, 1.32 V, 85 C); against the 2u Mna1f the p2 input also trips low} 2660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mna1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Mna1c: 1u, ends phase 1 promptly at the clock edge} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Mna1f l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Mna1f: 2u, low trip point on p2 (see Ma1f)} 660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Mm1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {Mm1p: 4u, predriver of the p1e driver (about 70 fF of gate); strong, so p1e ends one stage after a1} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=Mm1n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1680 300 0 0 {name=l38 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1720 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Mm1n: 0.8u, weak: slows the start of p1e (non-overlap) but not its end} 1660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=Me1p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l41 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 2180 300 0 0 {name=l42 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2220 330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {Me1p, Me1n: p1e driver, 24u/12u: 0.5 pF of switch gates plus the 1.5 pF p1eb booster capacitor} 2160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=Me1n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l45 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 2680 300 0 0 {name=l46 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2720 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Me1n: see Me1p} 2660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mn1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {Mn1a, Mn1e, Mnn1a, Mnn1e: n1 = NOR(a1, p1e) = NOT p1: p1 rises with p1e and falls only after p1e is low (early lead)} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=Mn1e l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 600 0 0 {name=l54 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 720 630 0 0 {name=l55 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 720 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {Mn1a, Mn1e: 2u in series drive the p1 driver gate; their slow rise adds to the early lead (0.36 ns at ff, 85 C)} 660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mnn1a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Mnn1a: 0.8u, as weak as Mm1n so that p1 starts with p1e} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=Mnn1e l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1680 600 0 0 {name=l62 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1720 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {Mnn1e: 6u, the p1e input trips low, which lengthens the early lead} 1660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=Mp1p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l65 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2180 600 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2220 630 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {Mp1p, Mp1n: p1 driver, 24u/12u, same load as p1e} 2160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=Mp1n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l69 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2680 600 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2720 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {Mp1n: see Mp1p} 2660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=Cw1e model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l73 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 200 930 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Cw1e: wire of p1e across the filter} 160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=Cw1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l75 sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 930 0 0 {name=l76 sig_type=std_logic lab=vss}
T {Cw1: wire of p1 across the filter} 660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Ma2c l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l77 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1180 900 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 930 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {Ma2c, Ma2f, Mna2c, Mna2f: a2 = NOR(ck, p1) starts phase 2 once the clock allows it and p1 is low} 1160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=Ma2f l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 0 {name=l81 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1680 900 0 0 {name=l82 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 930 0 0 {name=l83 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1720 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {Ma2c, Ma2f: 0.33u in series, a slow pull-up: the start of phase 2 lags the fall of p1 (non-overlap 0.68 ns at ff, 1.32 V, 85 C); against the 2u Mna2f the p1 input also trips low} 1660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=Mna2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l85 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2180 900 0 0 {name=l86 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2220 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {Mna2c: 1u, ends phase 2 promptly at the clock edge} 2160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=Mna2f l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l89 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2680 900 0 0 {name=l90 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2720 930 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {Mna2f: 2u, low trip point on p1 (see Ma2f)} 2660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mm2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l93 sig_type=std_logic lab=m2}
C {lab_pin.sym} 180 1200 0 0 {name=l94 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 1230 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {Mm2p: 4u, predriver of the p2e driver (about 70 fF of gate); strong, so p2e ends one stage after a2} 160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=Mm2n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l97 sig_type=std_logic lab=m2}
C {lab_pin.sym} 680 1200 0 0 {name=l98 sig_type=std_logic lab=a2}
C {lab_pin.sym} 720 1230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {Mm2n: 0.8u, weak: slows the start of p2e (non-overlap) but not its end} 660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Me2p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l101 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 1230 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {Me2p, Me2n: p2e driver, 24u/12u: 0.5 pF of switch gates plus the 1.5 pF p2eb booster capacitor} 1160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=Me2n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 0 {name=l105 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1680 1200 0 0 {name=l106 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1720 1230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {Me2n: see Me2p} 1660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=Mn2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l109 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2180 1200 0 0 {name=l110 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2220 1230 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1200 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {Mn2a, Mn2e, Mnn2a, Mnn2e: n2 = NOR(a2, p2e) = NOT p2: p2 rises with p2e and falls only after p2e is low (early lead)} 2160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=Mn2e l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l113 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2680 1200 0 0 {name=l114 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 2720 1230 0 0 {name=l115 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2720 1200 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {Mn2a, Mn2e: 2u in series drive the p2 driver gate; their slow rise adds to the early lead (0.36 ns at ff, 85 C)} 2660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=Mnn2a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l117 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 1500 0 0 {name=l118 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 1530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {Mnn2a: 0.8u, as weak as Mm2n so that p2 starts with p2e} 160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=Mnn2e l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l121 sig_type=std_logic lab=n2}
C {lab_pin.sym} 680 1500 0 0 {name=l122 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 720 1530 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {Mnn2e: 6u, the p2e input trips low, which lengthens the early lead} 660 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mp2p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l125 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1180 1500 0 0 {name=l126 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 1530 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {Mp2p, Mp2n: p2 driver, 24u/12u, same load as p2e} 1160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1500 0 0 {name=Mp2n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 0 {name=l129 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1680 1500 0 0 {name=l130 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 1530 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
T {Mp2n: see Mp2p} 1660 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1500 0 0 {name=Cw2e model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 0 {name=l133 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 2200 1530 0 0 {name=l134 sig_type=std_logic lab=vss}
T {Cw2e: wire of p2e across the filter} 2160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1500 0 0 {name=Cw2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2700 1470 0 0 {name=l135 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2700 1530 0 0 {name=l136 sig_type=std_logic lab=vss}
T {Cw2: wire of p2 across the filter} 2660 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=Cbp1 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l137 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 200 1830 0 0 {name=l138 sig_type=std_logic lab=p1}
T {Cbp1: 32 x 32 um, 1.5 pF, bottom plate on the p1 line: p1b high 1.42 V at ss, 1.08 V, -40 C with 0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=Mprep1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l139 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 680 1800 0 0 {name=l140 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 720 1830 0 0 {name=l141 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 720 1800 0 0 {name=l142 sig_type=std_logic lab=vss}
T {Mprep1: 2u, recharges the capacitor top to vcmo while the other phase (p2b) is boosted} 660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Mpassp1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l143 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1180 1800 0 0 {name=l144 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1220 1830 0 0 {name=l145 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 1220 1800 0 0 {name=l146 sig_type=std_logic lab=nwp1}
T {Mpassp1: 6u, gate at vcmo: passes the boosted top to p1b, off while the top sits at vcmo} 1160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1800 0 0 {name=Mdnp1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 0 0 {name=l147 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1680 1800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1830 0 0 {name=l149 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 1800 0 0 {name=l150 sig_type=std_logic lab=vss}
T {Mdnp1: 4u, gate at vdd: pulls p1b down into the p1 line and precharges it from p1 at the rising edge; no device sees more than vdd on its oxide} 1660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1800 0 0 {name=Cwp1b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2200 1770 0 0 {name=l151 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2200 1830 0 0 {name=l152 sig_type=std_logic lab=vss}
T {Cwp1b: wire of p1b across the filter} 2160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1800 0 0 {name=Cbp1e model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1770 0 0 {name=l153 sig_type=std_logic lab=xp1e}
C {lab_pin.sym} 2700 1830 0 0 {name=l154 sig_type=std_logic lab=p1e}
T {Cbp1e: 32 x 32 um, 1.5 pF, bottom plate on the p1e line: p1eb high 1.42 V at ss, 1.08 V, -40 C with 0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 2660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=Mprep1e l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l155 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 180 2100 0 0 {name=l156 sig_type=std_logic lab=xp2e}
C {lab_pin.sym} 220 2130 0 0 {name=l157 sig_type=std_logic lab=xp1e}
C {lab_pin.sym} 220 2100 0 0 {name=l158 sig_type=std_logic lab=vss}
T {Mprep1e: 2u, recharges the capacitor top to vcmo while the other phase (p2eb) is boosted} 160 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=Mpassp1e l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l159 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 680 2100 0 0 {name=l160 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 720 2130 0 0 {name=l161 sig_type=std_logic lab=xp1e}
C {lab_pin.sym} 720 2100 0 0 {name=l162 sig_type=std_logic lab=nwp1e}
T {Mpassp1e: 6u, gate at vcmo: passes the boosted top to p1eb, off while the top sits at vcmo} 660 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=Mdnp1e l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l163 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1180 2100 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2130 0 0 {name=l165 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1220 2100 0 0 {name=l166 sig_type=std_logic lab=vss}
T {Mdnp1e: 4u, gate at vdd: pulls p1eb down into the p1e line and precharges it from p1e at the rising edge; no device sees more than vdd on its oxide} 1160 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2100 0 0 {name=Cwp1eb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 0 {name=l167 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1700 2130 0 0 {name=l168 sig_type=std_logic lab=vss}
T {Cwp1eb: wire of p1eb across the filter} 1660 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 2100 0 0 {name=Cbp2 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 2070 0 0 {name=l169 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 2200 2130 0 0 {name=l170 sig_type=std_logic lab=p2}
T {Cbp2: 32 x 32 um, 1.5 pF, bottom plate on the p2 line: p2b high 1.42 V at ss, 1.08 V, -40 C with 0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 2160 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2100 0 0 {name=Mprep2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 0 {name=l171 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2680 2100 0 0 {name=l172 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 2720 2130 0 0 {name=l173 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 2720 2100 0 0 {name=l174 sig_type=std_logic lab=vss}
T {Mprep2: 2u, recharges the capacitor top to vcmo while the other phase (p1b) is boosted} 2660 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=Mpassp2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l175 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 180 2400 0 0 {name=l176 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 220 2430 0 0 {name=l177 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 220 2400 0 0 {name=l178 sig_type=std_logic lab=nwp2}
T {Mpassp2: 6u, gate at vcmo: passes the boosted top to p2b, off while the top sits at vcmo} 160 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=Mdnp2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l179 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 680 2400 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2430 0 0 {name=l181 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 2400 0 0 {name=l182 sig_type=std_logic lab=vss}
T {Mdnp2: 4u, gate at vdd: pulls p2b down into the p2 line and precharges it from p2 at the rising edge; no device sees more than vdd on its oxide} 660 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=Cwp2b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l183 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1200 2430 0 0 {name=l184 sig_type=std_logic lab=vss}
T {Cwp2b: wire of p2b across the filter} 1160 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2400 0 0 {name=Cbp2e model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l185 sig_type=std_logic lab=xp2e}
C {lab_pin.sym} 1700 2430 0 0 {name=l186 sig_type=std_logic lab=p2e}
T {Cbp2e: 32 x 32 um, 1.5 pF, bottom plate on the p2e line: p2eb high 1.42 V at ss, 1.08 V, -40 C with 0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 1660 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2400 0 0 {name=Mprep2e l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=l187 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2180 2400 0 0 {name=l188 sig_type=std_logic lab=xp1e}
C {lab_pin.sym} 2220 2430 0 0 {name=l189 sig_type=std_logic lab=xp2e}
C {lab_pin.sym} 2220 2400 0 0 {name=l190 sig_type=std_logic lab=vss}
T {Mprep2e: 2u, recharges the capacitor top to vcmo while the other phase (p1eb) is boosted} 2160 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2400 0 0 {name=Mpassp2e l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2370 0 0 {name=l191 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 2680 2400 0 0 {name=l192 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2720 2430 0 0 {name=l193 sig_type=std_logic lab=xp2e}
C {lab_pin.sym} 2720 2400 0 0 {name=l194 sig_type=std_logic lab=nwp2e}
T {Mpassp2e: 6u, gate at vcmo: passes the boosted top to p2eb, off while the top sits at vcmo} 2660 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=Mdnp2e l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l195 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 180 2700 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2730 0 0 {name=l197 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 220 2700 0 0 {name=l198 sig_type=std_logic lab=vss}
T {Mdnp2e: 4u, gate at vdd: pulls p2eb down into the p2e line and precharges it from p2e at the rising edge; no device sees more than vdd on its oxide} 160 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2700 0 0 {name=Cwp2eb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 2670 0 0 {name=l199 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 700 2730 0 0 {name=l200 sig_type=std_logic lab=vss}
T {Cwp2eb: wire of p2eb across the filter} 660 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=Mwap1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=lw1 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 180 3000 0 0 {name=lw2 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 220 3030 0 0 {name=lw3 sig_type=std_logic lab=nwp1}
C {lab_pin.sym} 220 3000 0 0 {name=lw4 sig_type=std_logic lab=nwp1}
T {Mwap1: 1u, ties the well of Mpassp1 to xp1 while xp1 is the higher node} 160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3300 0 0 {name=Mwbp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3270 0 0 {name=lw5 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 680 3300 0 0 {name=lw6 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 720 3330 0 0 {name=lw7 sig_type=std_logic lab=nwp1}
C {lab_pin.sym} 720 3300 0 0 {name=lw8 sig_type=std_logic lab=nwp1}
T {Mwbp1: 1u, ties the well to p1b when the capacitor top falls first at the end of the phase; with the well on the top alone, p1b forward-biased the drain junction by up to 0.66 V at ss_cold} 660 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mwap1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=lw9 sig_type=std_logic lab=xp1e}
C {lab_pin.sym} 1180 3000 0 0 {name=lw10 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1220 3030 0 0 {name=lw11 sig_type=std_logic lab=nwp1e}
C {lab_pin.sym} 1220 3000 0 0 {name=lw12 sig_type=std_logic lab=nwp1e}
T {Mwap1e: 1u, ties the well of Mpassp1e to xp1e while xp1e is the higher node} 1160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3300 0 0 {name=Mwbp1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 3270 0 0 {name=lw13 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1680 3300 0 0 {name=lw14 sig_type=std_logic lab=xp1e}
C {lab_pin.sym} 1720 3330 0 0 {name=lw15 sig_type=std_logic lab=nwp1e}
C {lab_pin.sym} 1720 3300 0 0 {name=lw16 sig_type=std_logic lab=nwp1e}
T {Mwbp1e: 1u, ties the well to p1eb when the capacitor top falls first at the end of the phase; with the well on the top alone, p1eb forward-biased the drain junction by up to 0.66 V at ss_cold} 1660 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3000 0 0 {name=Mwap2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2970 0 0 {name=lw17 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 2180 3000 0 0 {name=lw18 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2220 3030 0 0 {name=lw19 sig_type=std_logic lab=nwp2}
C {lab_pin.sym} 2220 3000 0 0 {name=lw20 sig_type=std_logic lab=nwp2}
T {Mwap2: 1u, ties the well of Mpassp2 to xp2 while xp2 is the higher node} 2160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3300 0 0 {name=Mwbp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3270 0 0 {name=lw21 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2680 3300 0 0 {name=lw22 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 2720 3330 0 0 {name=lw23 sig_type=std_logic lab=nwp2}
C {lab_pin.sym} 2720 3300 0 0 {name=lw24 sig_type=std_logic lab=nwp2}
T {Mwbp2: 1u, ties the well to p2b when the capacitor top falls first at the end of the phase; with the well on the top alone, p2b forward-biased the drain junction by up to 0.66 V at ss_cold} 2660 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3000 0 0 {name=Mwap2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2970 0 0 {name=lw25 sig_type=std_logic lab=xp2e}
C {lab_pin.sym} 3180 3000 0 0 {name=lw26 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 3220 3030 0 0 {name=lw27 sig_type=std_logic lab=nwp2e}
C {lab_pin.sym} 3220 3000 0 0 {name=lw28 sig_type=std_logic lab=nwp2e}
T {Mwap2e: 1u, ties the well of Mpassp2e to xp2e while xp2e is the higher node} 3160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 3300 0 0 {name=Mwbp2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 3270 0 0 {name=lw29 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 3680 3300 0 0 {name=lw30 sig_type=std_logic lab=xp2e}
C {lab_pin.sym} 3720 3330 0 0 {name=lw31 sig_type=std_logic lab=nwp2e}
C {lab_pin.sym} 3720 3300 0 0 {name=lw32 sig_type=std_logic lab=nwp2e}
T {Mwbp2e: 1u, ties the well to p2eb when the capacitor top falls first at the end of the phase; with the well on the top alone, p2eb forward-biased the drain junction by up to 0.66 V at ss_cold} 3660 3360 0 0 0.2 0.2 {}
