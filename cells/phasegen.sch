v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 120 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 140 0 0 0 {name=p3 lab=clk}
C {iopin.sym} 120 -220 0 0 {name=p4 lab=vcmo}
C {opin.sym} 1700 600 0 0 {name=p5 lab=p1}
C {opin.sym} 1700 0 0 0 {name=p6 lab=p1e}
C {opin.sym} 1700 1900 0 0 {name=p7 lab=p2}
C {opin.sym} 1700 1300 0 0 {name=p8 lab=p2e}
C {opin.sym} 2100 20 2 0 {name=p9 lab=p1b}
C {opin.sym} 2100 1320 2 0 {name=p10 lab=p1eb}
C {opin.sym} 3380 20 0 0 {name=p11 lab=p2b}
C {opin.sym} 3380 1320 0 0 {name=p12 lab=p2eb}
T {phasegen: non-overlapping two-phase generator. The clock sets phase 1 (clk high) and phase 2 (clk low); each phase
starts only once the other phase's plain line is low (NOR latch), drives its early line (p1e, p2e) first and its plain
line (p1, p2) from the early line, and has a boosted copy of each line (p1b, p1eb, p2b, p2eb) for the bootstrapped switches.} 100 -620 0 0 0.3 0.3 {}
T {tran tt 27C, 1.2 V, 25 MHz clock with 0.45 pF on each plain line and 0.27 pF on each boosted line (the filter's load):
non-overlap 0.96 ns at vdd/2 both ways, early lead (p1 fall after p1e fall) 0.50 ns; phase lines 1.20 V high, 0 V low.} 100 -530 0 0 0.25 0.25 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 2 1 {name=Mcip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=Mcin l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 0 220 0 {}
N 220 -80 220 0 {}
N 220 0 220 60 {}
N 260 -50 260 0 {}
N 260 0 260 30 {}
N 260 -80 260 -110 {}
N 260 -110 260 -130 {}
C {lab_pin.sym} 260 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 260 60 260 90 {}
N 260 90 260 110 {}
C {lab_pin.sym} 260 110 0 1 {name=l2 sig_type=std_logic lab=vss}
N 260 0 320 0 {}
C {lab_wire.sym} 320 0 0 0 {name=l3 sig_type=std_logic lab=ckb}
N 320 0 380 0 {}
N 380 0 620 0 {}
N 380 0 380 600 {}
T {Mcip: 2u, with Mcin 1u the clock input
inverter (ckb); small, the clock comes
through 50 ohm} 100 150 0 0 0.2 0.2 {}
T {Mcin: 1u, see Mcip} 100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 2 1 {name=Mckp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 660 0 0 {name=Mckn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 600 420 600 {}
N 420 520 420 600 {}
N 420 600 420 660 {}
N 460 550 460 600 {}
N 460 600 460 630 {}
N 460 520 460 490 {}
N 460 490 460 470 {}
C {lab_pin.sym} 460 470 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 460 660 460 690 {}
N 460 690 460 710 {}
C {lab_pin.sym} 460 710 0 1 {name=l5 sig_type=std_logic lab=vss}
N 460 600 560 600 {}
C {lab_wire.sym} 560 600 0 0 {name=l6 sig_type=std_logic lab=ck}
N 560 600 620 600 {}
N 620 600 620 1130 {}
T {Mckp: 2u, with Mckn 1u the second
inverter (ck) for phase 2} 380 750 0 0 0.2 0.2 {}
T {Mckn: 1u, see Mckp} 380 785 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -170 2 1 {name=Ma1c l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 2 1 {name=Ma1f l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Mna1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=Mna1f l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -170 620 0 {}
N 620 0 620 60 {}
N 620 -170 680 -170 {}
N 620 60 680 60 {}
N 720 -170 720 -200 {}
N 720 -200 720 -220 {}
C {lab_pin.sym} 720 -220 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 720 -140 720 -110 {}
C {lab_wire.sym} 720 -110 0 0 {name=l8 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 680 -80 0 0 {name=l9 sig_type=std_logic lab=p2}
N 720 -80 800 -80 {}
C {lab_pin.sym} 800 -80 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 720 -50 720 0 {}
N 720 0 720 30 {}
N 720 30 880 30 {}
N 720 60 720 90 {}
N 720 90 720 110 {}
C {lab_pin.sym} 720 110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 60 0 0 {name=l12 sig_type=std_logic lab=p2}
N 880 60 880 90 {}
N 880 90 880 110 {}
C {lab_pin.sym} 880 110 0 1 {name=l13 sig_type=std_logic lab=vss}
N 720 0 800 0 {}
C {lab_wire.sym} 800 0 0 0 {name=l14 sig_type=std_logic lab=a1}
N 800 0 1000 0 {}
N 1000 0 1080 0 {}
T {Ma1c, Ma1f, Mna1c, Mna1f: a1 = NOR(ckb, p2) starts phase 1
once the clock allows it and p2 is low} 600 -370 0 0 0.2 0.2 {}
T {Ma1c, Ma1f: 0.33u in series, a slow pull-up: the start of
phase 1 lags the fall of p2 (non-overlap 0.68 ns at ff, 1.32 V,
85 C); against the 2u Mna1f the p2 input also trips low} 600 -330 0 0 0.2 0.2 {}
T {Mna1c: 1u, ends phase 1 promptly at the clock edge} 640 150 0 0 0.2 0.2 {}
T {Mna1f: 2u, low trip point on p2 (see Ma1f)} 640 170 0 0 0.2 0.2 {}
T {tran tt 27C: sa1 0.76 V while p2 is high} 740 -135 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 2 1 {name=Mm1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=Mm1n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 -80 1080 0 {}
N 1080 0 1080 60 {}
N 1120 -80 1120 -110 {}
N 1120 -110 1120 -130 {}
C {lab_pin.sym} 1120 -130 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1120 -50 1120 0 {}
N 1120 0 1120 30 {}
N 1120 60 1120 90 {}
N 1120 90 1120 110 {}
C {lab_pin.sym} 1120 110 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1120 0 1200 0 {}
C {lab_wire.sym} 1200 0 0 0 {name=l17 sig_type=std_logic lab=m1}
N 1200 0 1440 0 {}
T {Mm1p: 4u, predriver of the p1e driver
(about 70 fF of gate); strong, so p1e
ends one stage after a1} 1040 -250 0 0 0.2 0.2 {}
T {Mm1n: 0.8u, weak: slows the start of
p1e (non-overlap) but not its end} 1040 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -80 2 1 {name=Me1p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=Me1n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 -80 1440 0 {}
N 1440 0 1440 60 {}
N 1480 -80 1480 -110 {}
N 1480 -110 1480 -130 {}
C {lab_pin.sym} 1480 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1480 -50 1480 0 {}
N 1480 0 1480 30 {}
N 1480 60 1480 90 {}
N 1480 90 1480 110 {}
C {lab_pin.sym} 1480 110 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1480 0 1600 0 {}
N 1600 0 1700 0 {}
C {sg13g2_pr/cap_cpara.sym} 1600 30 0 0 {name=Cw1e model=cparasitic C=30f spiceprefix=X}
N 1600 60 1600 80 {}
C {lab_pin.sym} 1600 80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Me1p, Me1n: p1e driver, 24u/12u: 0.5 pF of
switch gates plus the 1.5 pF p1eb booster
capacitor} 1400 -250 0 0 0.2 0.2 {}
T {Me1n: see Me1p} 1400 150 0 0 0.2 0.2 {}
T {Cw1e: wire of p1e
across the filter} 1640 100 0 0 0.2 0.2 {}
T {tran tt 27C: p1e rises 0.30 ns,
falls 0.18 ns (10-90 %), 1.76 ns
after the clock rises} 1500 -200 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 430 2 1 {name=Mn1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 2 1 {name=Mn1e l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 0 {name=Mnn1a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=Mnn1e l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 0 1000 430 {}
N 1000 430 1000 660 {}
N 1000 430 1080 430 {}
N 1000 660 1080 660 {}
N 1120 430 1120 400 {}
N 1120 400 1120 380 {}
C {lab_pin.sym} 1120 380 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1120 460 1120 490 {}
C {lab_wire.sym} 1120 490 0 0 {name=l22 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1080 520 0 0 {name=l23 sig_type=std_logic lab=p1e}
N 1120 520 1200 520 {}
C {lab_pin.sym} 1200 520 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1120 550 1120 600 {}
N 1120 600 1120 630 {}
N 1120 630 1280 630 {}
N 1120 660 1120 690 {}
N 1120 690 1120 710 {}
C {lab_pin.sym} 1120 710 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 660 0 0 {name=l26 sig_type=std_logic lab=p1e}
N 1280 660 1280 690 {}
N 1280 690 1280 710 {}
C {lab_pin.sym} 1280 710 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1120 600 1200 600 {}
C {lab_wire.sym} 1200 600 0 0 {name=l28 sig_type=std_logic lab=n1}
N 1200 600 1440 600 {}
T {Mn1a, Mn1e, Mnn1a, Mnn1e: n1 = NOR(a1, p1e) = NOT p1:
p1 rises with p1e and falls only after p1e is low (early lead)} 1040 260 0 0 0.2 0.2 {}
T {Mn1a, Mn1e: 2u in series drive the p1 driver gate; their
slow rise adds to the early lead (0.36 ns at ff, 85 C)} 1040 300 0 0 0.2 0.2 {}
T {Mnn1a: 0.8u, as weak as Mm1n
so that p1 starts with p1e} 1040 750 0 0 0.2 0.2 {}
T {Mnn1e: 6u, the p1e input trips
low, which lengthens the early lead} 1040 785 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 2 1 {name=Mp1p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=Mp1n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 520 1440 600 {}
N 1440 600 1440 660 {}
N 1480 520 1480 490 {}
N 1480 490 1480 470 {}
C {lab_pin.sym} 1480 470 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1480 550 1480 600 {}
N 1480 600 1480 630 {}
N 1480 660 1480 690 {}
N 1480 690 1480 710 {}
C {lab_pin.sym} 1480 710 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1480 600 1600 600 {}
N 1600 600 1700 600 {}
C {sg13g2_pr/cap_cpara.sym} 1600 630 0 0 {name=Cw1 model=cparasitic C=30f spiceprefix=X}
N 1600 660 1600 680 {}
C {lab_pin.sym} 1600 680 0 1 {name=l31 sig_type=std_logic lab=vss}
T {Mp1p, Mp1n: p1 driver, 24u/12u,
same load as p1e} 1420 400 0 0 0.2 0.2 {}
T {Mp1n: see Mp1p} 1420 750 0 0 0.2 0.2 {}
T {Cw1: wire of p1
across the filter} 1640 700 0 0 0.2 0.2 {}
T {tran tt 27C: p1 falls 0.50 ns
after p1e; p2e rises 0.96 ns
after p1 falls} 1500 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1130 2 1 {name=Ma2c l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1220 2 1 {name=Ma2f l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1360 0 0 {name=Mna2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1360 0 0 {name=Mna2f l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1130 620 1360 {}
N 620 1130 680 1130 {}
N 620 1360 680 1360 {}
N 720 1130 720 1100 {}
N 720 1100 720 1080 {}
C {lab_pin.sym} 720 1080 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 720 1160 720 1190 {}
C {lab_wire.sym} 720 1190 0 0 {name=l108 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 680 1220 0 0 {name=l109 sig_type=std_logic lab=p1}
N 720 1220 800 1220 {}
C {lab_pin.sym} 800 1220 0 1 {name=l110 sig_type=std_logic lab=vdd}
N 720 1250 720 1300 {}
N 720 1300 720 1330 {}
N 720 1330 880 1330 {}
N 720 1360 720 1390 {}
N 720 1390 720 1410 {}
C {lab_pin.sym} 720 1410 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1360 0 0 {name=l112 sig_type=std_logic lab=p1}
N 880 1360 880 1390 {}
N 880 1390 880 1410 {}
C {lab_pin.sym} 880 1410 0 1 {name=l113 sig_type=std_logic lab=vss}
N 720 1300 800 1300 {}
C {lab_wire.sym} 800 1300 0 0 {name=l114 sig_type=std_logic lab=a2}
N 800 1300 1000 1300 {}
N 1000 1300 1080 1300 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1220 2 1 {name=Mm2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1360 0 0 {name=Mm2n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 1220 1080 1300 {}
N 1080 1300 1080 1360 {}
N 1120 1220 1120 1190 {}
N 1120 1190 1120 1170 {}
C {lab_pin.sym} 1120 1170 0 1 {name=l115 sig_type=std_logic lab=vdd}
N 1120 1250 1120 1300 {}
N 1120 1300 1120 1330 {}
N 1120 1360 1120 1390 {}
N 1120 1390 1120 1410 {}
C {lab_pin.sym} 1120 1410 0 1 {name=l116 sig_type=std_logic lab=vss}
N 1120 1300 1200 1300 {}
C {lab_wire.sym} 1200 1300 0 0 {name=l117 sig_type=std_logic lab=m2}
N 1200 1300 1440 1300 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1220 2 1 {name=Me2p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1360 0 0 {name=Me2n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 1220 1440 1300 {}
N 1440 1300 1440 1360 {}
N 1480 1220 1480 1190 {}
N 1480 1190 1480 1170 {}
C {lab_pin.sym} 1480 1170 0 1 {name=l118 sig_type=std_logic lab=vdd}
N 1480 1250 1480 1300 {}
N 1480 1300 1480 1330 {}
N 1480 1360 1480 1390 {}
N 1480 1390 1480 1410 {}
C {lab_pin.sym} 1480 1410 0 1 {name=l119 sig_type=std_logic lab=vss}
N 1480 1300 1600 1300 {}
N 1600 1300 1700 1300 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1330 0 0 {name=Cw2e model=cparasitic C=30f spiceprefix=X}
N 1600 1360 1600 1380 {}
C {lab_pin.sym} 1600 1380 0 1 {name=l120 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1730 2 1 {name=Mn2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1820 2 1 {name=Mn2e l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1960 0 0 {name=Mnn2a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1960 0 0 {name=Mnn2e l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 1300 1000 1730 {}
N 1000 1730 1000 1960 {}
N 1000 1730 1080 1730 {}
N 1000 1960 1080 1960 {}
N 1120 1730 1120 1700 {}
N 1120 1700 1120 1680 {}
C {lab_pin.sym} 1120 1680 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 1120 1760 1120 1790 {}
C {lab_wire.sym} 1120 1790 0 0 {name=l122 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1080 1820 0 0 {name=l123 sig_type=std_logic lab=p2e}
N 1120 1820 1200 1820 {}
C {lab_pin.sym} 1200 1820 0 1 {name=l124 sig_type=std_logic lab=vdd}
N 1120 1850 1120 1900 {}
N 1120 1900 1120 1930 {}
N 1120 1930 1280 1930 {}
N 1120 1960 1120 1990 {}
N 1120 1990 1120 2010 {}
C {lab_pin.sym} 1120 2010 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1960 0 0 {name=l126 sig_type=std_logic lab=p2e}
N 1280 1960 1280 1990 {}
N 1280 1990 1280 2010 {}
C {lab_pin.sym} 1280 2010 0 1 {name=l127 sig_type=std_logic lab=vss}
N 1120 1900 1200 1900 {}
C {lab_wire.sym} 1200 1900 0 0 {name=l128 sig_type=std_logic lab=n2}
N 1200 1900 1440 1900 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1820 2 1 {name=Mp2p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1960 0 0 {name=Mp2n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 1820 1440 1900 {}
N 1440 1900 1440 1960 {}
N 1480 1820 1480 1790 {}
N 1480 1790 1480 1770 {}
C {lab_pin.sym} 1480 1770 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 1480 1850 1480 1900 {}
N 1480 1900 1480 1930 {}
N 1480 1960 1480 1990 {}
N 1480 1990 1480 2010 {}
C {lab_pin.sym} 1480 2010 0 1 {name=l130 sig_type=std_logic lab=vss}
N 1480 1900 1600 1900 {}
N 1600 1900 1700 1900 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1930 0 0 {name=Cw2 model=cparasitic C=30f spiceprefix=X}
N 1600 1960 1600 1980 {}
C {lab_pin.sym} 1600 1980 0 1 {name=l131 sig_type=std_logic lab=vss}
T {Ma2c, Ma2f, Mna2c, Mna2f: a2 = NOR(ck, p1) starts phase 2
once the clock allows it and p1 is low} 600 930 0 0 0.2 0.2 {}
T {Ma2c, Ma2f: 0.33u in series, a slow pull-up: the start of
phase 2 lags the fall of p1 (non-overlap 0.68 ns at ff, 1.32 V,
85 C); against the 2u Mna2f the p1 input also trips low} 600 970 0 0 0.2 0.2 {}
T {Mna2c: 1u, ends phase 2 promptly at the clock edge} 640 1450 0 0 0.2 0.2 {}
T {Mna2f: 2u, low trip point on p1 (see Ma2f)} 640 1470 0 0 0.2 0.2 {}
T {tran tt 27C: sa2 0.76 V while p1 is high} 740 1165 0 0 0.2 0.2 {layer=8}
T {Mm2p: 4u, predriver of the p2e driver
(about 70 fF of gate); strong, so p2e
ends one stage after a2} 1040 1050 0 0 0.2 0.2 {}
T {Mm2n: 0.8u, weak: slows the start of
p2e (non-overlap) but not its end} 1040 1450 0 0 0.2 0.2 {}
T {Me2p, Me2n: p2e driver, 24u/12u: 0.5 pF of
switch gates plus the 1.5 pF p2eb booster
capacitor} 1400 1050 0 0 0.2 0.2 {}
T {Me2n: see Me2p} 1400 1450 0 0 0.2 0.2 {}
T {Cw2e: wire of p2e
across the filter} 1640 1400 0 0 0.2 0.2 {}
T {tran tt 27C: p2e rises 0.30 ns,
falls 0.18 ns (10-90 %), 1.75 ns
after the clock falls} 1500 1100 0 0 0.2 0.2 {layer=8}
T {Mn2a, Mn2e, Mnn2a, Mnn2e: n2 = NOR(a2, p2e) = NOT p2:
p2 rises with p2e and falls only after p2e is low (early lead)} 1040 1560 0 0 0.2 0.2 {}
T {Mn2a, Mn2e: 2u in series drive the p2 driver gate; their
slow rise adds to the early lead (0.36 ns at ff, 85 C)} 1040 1600 0 0 0.2 0.2 {}
T {Mnn2a: 0.8u, as weak as Mm2n
so that p2 starts with p2e} 1040 2050 0 0 0.2 0.2 {}
T {Mnn2e: 6u, the p2e input trips
low, which lengthens the early lead} 1040 2085 0 0 0.2 0.2 {}
T {Mp2p, Mp2n: p2 driver, 24u/12u,
same load as p2e} 1420 1700 0 0 0.2 0.2 {}
T {Mp2n: see Mp2p} 1420 2050 0 0 0.2 0.2 {}
T {Cw2: wire of p2
across the filter} 1640 2000 0 0 0.2 0.2 {}
T {tran tt 27C: p2 falls 0.50 ns
after p2e; p1e rises 0.96 ns
after p2 falls} 1500 1730 0 0 0.2 0.2 {layer=8}
T {BOOSTED PHASES: each line's capacitor top is charged to vcmo while the other phase is boosted, then lifted by its line;
Mpassp passes the top to the boosted output, Mdn pulls the output down into the line when the phase ends.} 2100 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -200 0 1 {name=Mprep1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -200 0 0 {name=Mprep2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 -230 2640 -250 {}
C {lab_pin.sym} 2640 -250 0 0 {name=l201 sig_type=std_logic lab=vcmo}
N 2840 -230 2840 -250 {}
C {lab_pin.sym} 2840 -250 0 1 {name=l202 sig_type=std_logic lab=vcmo}
N 2640 -200 2560 -200 {}
C {lab_pin.sym} 2560 -200 0 0 {name=l203 sig_type=std_logic lab=vss}
N 2840 -200 2920 -200 {}
C {lab_pin.sym} 2920 -200 0 1 {name=l204 sig_type=std_logic lab=vss}
N 2680 -200 2800 -140 {}
N 2800 -200 2680 -140 {}
N 2640 -140 2680 -140 {}
N 2800 -140 2840 -140 {}
C {lab_wire.sym} 2640 -140 0 0 {name=l205 sig_type=std_logic lab=xp1}
C {lab_wire.sym} 2840 -140 0 1 {name=l206 sig_type=std_logic lab=xp2}
N 2640 -170 2640 -140 {}
N 2640 -140 2640 -120 {}
N 2640 -120 2640 -10 {}
N 2640 -10 2640 60 {}
N 2260 -120 2500 -120 {}
N 2500 -120 2640 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -50 2 1 {name=Mpassp1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 -80 2260 -120 {}
N 2260 -20 2260 20 {}
C {lab_pin.sym} 2220 -50 0 0 {name=l207 sig_type=std_logic lab=vcmo}
N 2260 -50 2400 -50 {}
N 2400 -50 2500 -50 {}
C {lab_wire.sym} 2400 -50 0 0 {name=l208 sig_type=std_logic lab=nwp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -90 0 1 {name=Mwap1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -10 2 0 {name=Mwbp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2500 -90 2500 -60 {}
N 2500 -60 2500 -50 {}
N 2500 -50 2500 -40 {}
N 2500 -40 2500 -10 {}
C {lab_pin.sym} 2540 -90 0 1 {name=l209 sig_type=std_logic lab=p1b}
N 2540 -10 2640 -10 {}
N 2260 20 2400 20 {}
N 2400 20 2500 20 {}
N 2260 20 2180 20 {}
N 2180 20 2100 20 {}
C {sg13g2_pr/cap_cpara.sym} 2180 50 0 0 {name=Cwp1b model=cparasitic C=30f spiceprefix=X}
N 2180 80 2180 100 {}
C {lab_pin.sym} 2180 100 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 90 0 0 {name=Mdnp1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 60 2400 20 {}
C {lab_pin.sym} 2360 90 0 0 {name=l211 sig_type=std_logic lab=vdd}
N 2400 90 2480 90 {}
C {lab_pin.sym} 2480 90 0 1 {name=l212 sig_type=std_logic lab=vss}
N 2400 120 2400 140 {}
C {lab_pin.sym} 2400 140 0 1 {name=l213 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cmim.sym} 2640 90 0 0 {name=Cbp1 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
N 2640 120 2640 140 {}
C {lab_pin.sym} 2640 140 0 1 {name=l214 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cmim.sym} 2840 90 0 0 {name=Cbp2 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
N 2840 120 2840 140 {}
C {lab_pin.sym} 2840 140 0 1 {name=l215 sig_type=std_logic lab=p2}
N 2840 -170 2840 -140 {}
N 2840 -140 2840 -120 {}
N 2840 -120 2840 -10 {}
N 2840 -10 2840 60 {}
N 2840 -120 2980 -120 {}
N 2980 -120 3220 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -50 2 0 {name=Mpassp2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 -80 3220 -120 {}
N 3220 -20 3220 20 {}
C {lab_pin.sym} 3260 -50 0 1 {name=l216 sig_type=std_logic lab=vcmo}
N 3220 -50 3080 -50 {}
N 3080 -50 2980 -50 {}
C {lab_wire.sym} 3080 -50 0 1 {name=l217 sig_type=std_logic lab=nwp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -90 0 0 {name=Mwap2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -10 2 1 {name=Mwbp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2980 -90 2980 -60 {}
N 2980 -60 2980 -50 {}
N 2980 -50 2980 -40 {}
N 2980 -40 2980 -10 {}
C {lab_pin.sym} 2940 -90 0 0 {name=l218 sig_type=std_logic lab=p2b}
N 2940 -10 2840 -10 {}
N 2980 20 3080 20 {}
N 3080 20 3220 20 {}
N 3220 20 3300 20 {}
N 3300 20 3380 20 {}
C {sg13g2_pr/cap_cpara.sym} 3300 50 0 0 {name=Cwp2b model=cparasitic C=30f spiceprefix=X}
N 3300 80 3300 100 {}
C {lab_pin.sym} 3300 100 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 90 0 1 {name=Mdnp2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3080 60 3080 20 {}
C {lab_pin.sym} 3120 90 0 1 {name=l220 sig_type=std_logic lab=vdd}
N 3080 90 3000 90 {}
C {lab_pin.sym} 3000 90 0 0 {name=l221 sig_type=std_logic lab=vss}
N 3080 120 3080 140 {}
C {lab_pin.sym} 3080 140 0 1 {name=l222 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1100 0 1 {name=Mprep1e l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1100 0 0 {name=Mprep2e l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 1070 2640 1050 {}
C {lab_pin.sym} 2640 1050 0 0 {name=l301 sig_type=std_logic lab=vcmo}
N 2840 1070 2840 1050 {}
C {lab_pin.sym} 2840 1050 0 1 {name=l302 sig_type=std_logic lab=vcmo}
N 2640 1100 2560 1100 {}
C {lab_pin.sym} 2560 1100 0 0 {name=l303 sig_type=std_logic lab=vss}
N 2840 1100 2920 1100 {}
C {lab_pin.sym} 2920 1100 0 1 {name=l304 sig_type=std_logic lab=vss}
N 2680 1100 2800 1160 {}
N 2800 1100 2680 1160 {}
N 2640 1160 2680 1160 {}
N 2800 1160 2840 1160 {}
C {lab_wire.sym} 2640 1160 0 0 {name=l305 sig_type=std_logic lab=xp1e}
C {lab_wire.sym} 2840 1160 0 1 {name=l306 sig_type=std_logic lab=xp2e}
N 2640 1130 2640 1160 {}
N 2640 1160 2640 1180 {}
N 2640 1180 2640 1290 {}
N 2640 1290 2640 1360 {}
N 2260 1180 2500 1180 {}
N 2500 1180 2640 1180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1250 2 1 {name=Mpassp1e l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 1220 2260 1180 {}
N 2260 1280 2260 1320 {}
C {lab_pin.sym} 2220 1250 0 0 {name=l307 sig_type=std_logic lab=vcmo}
N 2260 1250 2400 1250 {}
N 2400 1250 2500 1250 {}
C {lab_wire.sym} 2400 1250 0 0 {name=l308 sig_type=std_logic lab=nwp1e}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1210 0 1 {name=Mwap1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1290 2 0 {name=Mwbp1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2500 1210 2500 1240 {}
N 2500 1240 2500 1250 {}
N 2500 1250 2500 1260 {}
N 2500 1260 2500 1290 {}
C {lab_pin.sym} 2540 1210 0 1 {name=l309 sig_type=std_logic lab=p1eb}
N 2540 1290 2640 1290 {}
N 2260 1320 2400 1320 {}
N 2400 1320 2500 1320 {}
N 2260 1320 2180 1320 {}
N 2180 1320 2100 1320 {}
C {sg13g2_pr/cap_cpara.sym} 2180 1350 0 0 {name=Cwp1eb model=cparasitic C=30f spiceprefix=X}
N 2180 1380 2180 1400 {}
C {lab_pin.sym} 2180 1400 0 1 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1390 0 0 {name=Mdnp1e l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 1360 2400 1320 {}
C {lab_pin.sym} 2360 1390 0 0 {name=l311 sig_type=std_logic lab=vdd}
N 2400 1390 2480 1390 {}
C {lab_pin.sym} 2480 1390 0 1 {name=l312 sig_type=std_logic lab=vss}
N 2400 1420 2400 1440 {}
C {lab_pin.sym} 2400 1440 0 1 {name=l313 sig_type=std_logic lab=p1e}
C {sg13g2_pr/cap_cmim.sym} 2640 1390 0 0 {name=Cbp1e model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
N 2640 1420 2640 1440 {}
C {lab_pin.sym} 2640 1440 0 1 {name=l314 sig_type=std_logic lab=p1e}
C {sg13g2_pr/cap_cmim.sym} 2840 1390 0 0 {name=Cbp2e model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
N 2840 1420 2840 1440 {}
C {lab_pin.sym} 2840 1440 0 1 {name=l315 sig_type=std_logic lab=p2e}
N 2840 1130 2840 1160 {}
N 2840 1160 2840 1180 {}
N 2840 1180 2840 1290 {}
N 2840 1290 2840 1360 {}
N 2840 1180 2980 1180 {}
N 2980 1180 3220 1180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1250 2 0 {name=Mpassp2e l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 1220 3220 1180 {}
N 3220 1280 3220 1320 {}
C {lab_pin.sym} 3260 1250 0 1 {name=l316 sig_type=std_logic lab=vcmo}
N 3220 1250 3080 1250 {}
N 3080 1250 2980 1250 {}
C {lab_wire.sym} 3080 1250 0 1 {name=l317 sig_type=std_logic lab=nwp2e}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1210 0 0 {name=Mwap2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1290 2 1 {name=Mwbp2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2980 1210 2980 1240 {}
N 2980 1240 2980 1250 {}
N 2980 1250 2980 1260 {}
N 2980 1260 2980 1290 {}
C {lab_pin.sym} 2940 1210 0 0 {name=l318 sig_type=std_logic lab=p2eb}
N 2940 1290 2840 1290 {}
N 2980 1320 3080 1320 {}
N 3080 1320 3220 1320 {}
N 3220 1320 3300 1320 {}
N 3300 1320 3380 1320 {}
C {sg13g2_pr/cap_cpara.sym} 3300 1350 0 0 {name=Cwp2eb model=cparasitic C=30f spiceprefix=X}
N 3300 1380 3300 1400 {}
C {lab_pin.sym} 3300 1400 0 1 {name=l319 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1390 0 1 {name=Mdnp2e l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3080 1360 3080 1320 {}
C {lab_pin.sym} 3120 1390 0 1 {name=l320 sig_type=std_logic lab=vdd}
N 3080 1390 3000 1390 {}
C {lab_pin.sym} 3000 1390 0 0 {name=l321 sig_type=std_logic lab=vss}
N 3080 1420 3080 1440 {}
C {lab_pin.sym} 3080 1440 0 1 {name=l322 sig_type=std_logic lab=p2e}
T {Mprep1: 2u, recharges the capacitor top to vcmo while the other phase (p2b) is boosted} 2100 180 0 0 0.2 0.2 {}
T {Mpassp1: 6u, gate at vcmo: passes the boosted top to p1b, off while the top sits at vcmo} 2100 200 0 0 0.2 0.2 {}
T {Mwap1: 1u, ties the well of Mpassp1 to xp1 while xp1 is the higher node} 2100 220 0 0 0.2 0.2 {}
T {Mwbp1: 1u, ties the well to p1b when the capacitor top falls first at the end of the phase; with the
well on the top alone, p1b forward-biased the drain junction by up to 0.66 V at ss_cold} 2100 240 0 0 0.2 0.2 {}
T {Mdnp1: 4u, gate at vdd: pulls p1b down into the p1 line and precharges it from p1 at the rising edge;
no device sees more than vdd on its oxide} 2100 275 0 0 0.2 0.2 {}
T {Cbp1: 32 x 32 um, 1.5 pF, bottom plate on the p1 line: p1b high 1.42 V at ss, 1.08 V, -40 C with
0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 2100 310 0 0 0.2 0.2 {}
T {Cwp1b: wire of p1b across the filter} 2100 345 0 0 0.2 0.2 {}
T {tran tt 27C: xp1 0.55 V (vcmo) in phase 2, 1.52 V in phase 1; p1b 0 V / 1.52 V,
10 % to 1.3 V in 0.58 ns; well nwp1 0.55 V / 1.74 V} 2100 375 0 0 0.2 0.2 {layer=8}
T {Mprep2: 2u, recharges the capacitor top to vcmo while the other phase (p1b) is boosted} 2800 180 0 0 0.2 0.2 {}
T {Mpassp2: 6u, gate at vcmo: passes the boosted top to p2b, off while the top sits at vcmo} 2800 200 0 0 0.2 0.2 {}
T {Mwap2: 1u, ties the well of Mpassp2 to xp2 while xp2 is the higher node} 2800 220 0 0 0.2 0.2 {}
T {Mwbp2: 1u, ties the well to p2b when the capacitor top falls first at the end of the phase; with the
well on the top alone, p2b forward-biased the drain junction by up to 0.66 V at ss_cold} 2800 240 0 0 0.2 0.2 {}
T {Mdnp2: 4u, gate at vdd: pulls p2b down into the p2 line and precharges it from p2 at the rising edge;
no device sees more than vdd on its oxide} 2800 275 0 0 0.2 0.2 {}
T {Cbp2: 32 x 32 um, 1.5 pF, bottom plate on the p2 line: p2b high 1.42 V at ss, 1.08 V, -40 C with
0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 2800 310 0 0 0.2 0.2 {}
T {Cwp2b: wire of p2b across the filter} 2800 345 0 0 0.2 0.2 {}
T {tran tt 27C: xp2 0.55 V (vcmo) in phase 1, 1.52 V in phase 2; p2b 0 V / 1.52 V;
well nwp2 0.55 V / 1.73 V} 2800 375 0 0 0.2 0.2 {layer=8}
T {Mprep1e: 2u, recharges the capacitor top to vcmo while the other phase (p2eb) is boosted} 2100 1480 0 0 0.2 0.2 {}
T {Mpassp1e: 6u, gate at vcmo: passes the boosted top to p1eb, off while the top sits at vcmo} 2100 1500 0 0 0.2 0.2 {}
T {Mwap1e: 1u, ties the well of Mpassp1e to xp1e while xp1e is the higher node} 2100 1520 0 0 0.2 0.2 {}
T {Mwbp1e: 1u, ties the well to p1eb when the capacitor top falls first at the end of the phase; with the
well on the top alone, p1eb forward-biased the drain junction by up to 0.66 V at ss_cold} 2100 1540 0 0 0.2 0.2 {}
T {Mdnp1e: 4u, gate at vdd: pulls p1eb down into the p1e line and precharges it from p1e at the rising edge;
no device sees more than vdd on its oxide} 2100 1575 0 0 0.2 0.2 {}
T {Cbp1e: 32 x 32 um, 1.5 pF, bottom plate on the p1e line: p1eb high 1.42 V at ss, 1.08 V, -40 C with
0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 2100 1610 0 0 0.2 0.2 {}
T {Cwp1eb: wire of p1eb across the filter} 2100 1645 0 0 0.2 0.2 {}
T {tran tt 27C: xp1e 0.55 V (vcmo) in phase 2, 1.52 V in phase 1; p1eb 0 V / 1.52 V;
well nwp1e 0.55 V / 1.74 V} 2100 1675 0 0 0.2 0.2 {layer=8}
T {Mprep2e: 2u, recharges the capacitor top to vcmo while the other phase (p1eb) is boosted} 2800 1480 0 0 0.2 0.2 {}
T {Mpassp2e: 6u, gate at vcmo: passes the boosted top to p2eb, off while the top sits at vcmo} 2800 1500 0 0 0.2 0.2 {}
T {Mwap2e: 1u, ties the well of Mpassp2e to xp2e while xp2e is the higher node} 2800 1520 0 0 0.2 0.2 {}
T {Mwbp2e: 1u, ties the well to p2eb when the capacitor top falls first at the end of the phase; with the
well on the top alone, p2eb forward-biased the drain junction by up to 0.66 V at ss_cold} 2800 1540 0 0 0.2 0.2 {}
T {Mdnp2e: 4u, gate at vdd: pulls p2eb down into the p2e line and precharges it from p2e at the rising edge;
no device sees more than vdd on its oxide} 2800 1575 0 0 0.2 0.2 {}
T {Cbp2e: 32 x 32 um, 1.5 pF, bottom plate on the p2e line: p2eb high 1.42 V at ss, 1.08 V, -40 C with
0.3 pF of switch gates (sw_n on 0.55 V: 490 ohm), at most 1.83 V unloaded at ff, 1.32 V, 85 C} 2800 1610 0 0 0.2 0.2 {}
T {Cwp2eb: wire of p2eb across the filter} 2800 1645 0 0 0.2 0.2 {}
T {tran tt 27C: xp2e 0.55 V (vcmo) in phase 1, 1.52 V in phase 2; p2eb 0 V / 1.52 V;
well nwp2e 0.55 V / 1.73 V} 2800 1675 0 0 0.2 0.2 {layer=8}
