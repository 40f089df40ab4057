v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -680 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -640 0 0 {name=p5 lab=vcasp}
C {opin.sym} -400 -600 0 0 {name=p6 lab=vcasn}
C {opin.sym} -400 -560 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 -520 0 0 {name=p8 lab=vbcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {20 uA reference diode; L=0.5u like the mirrors it feeds} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1:1 from ibias: 20 uA into the vbp diode} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MB5 l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {vbp unit: ~24 uA at Vsg ~0.5 V (MB3 sits at a higher Vds than MB1); the OTA tail is 4 of these} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MB6 l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=n6}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {vbp unit into the vbn reference} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MB17 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {cascode: holds MB6 at a low, fixed Vsd near that of the OTA tail} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB13 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=nb13}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {vbn unit, same L and finger as the OTA sinks (they are 4x)} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB14 l=0.5u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=nb13}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {same density as the OTA cascode: sets MB13 Vds equal to the sinks} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MB15 l=0.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 260 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 290 0 0 {name=l31 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 340 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {half unit, ~12 uA into the vcasn diode} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MB7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l33 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 620 260 0 0 {name=l34 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 660 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {small W: vcasn ~0.49 V, puts the OTA folding nodes near 0.18 V} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MB8 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 sig_type=std_logic lab=nb8}
C {lab_pin.sym} 940 260 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {half of MB1, ~7 uA for vcasp} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MB9 l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l41 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1260 260 0 0 {name=l42 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1300 290 0 0 {name=l43 sig_type=std_logic lab=nb8}
C {lab_pin.sym} 1300 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {keeps MB8 at the reference Vds} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MB10 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l46 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1620 290 0 0 {name=l47 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1620 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {small W: vcasp ~0.34 V, leaves ~0.3 V across the OTA top sources} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MB11 l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=n11}
C {lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {vbp unit into the vbcm replica} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MB18 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l53 sig_type=std_logic lab=n11}
C {lab_pin.sym} 300 520 0 0 {name=l54 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 340 550 0 0 {name=l55 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 340 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {cascode: holds MB11 at the Vsd of MB6} 280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MB12 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l57 sig_type=std_logic lab=nb12}
C {lab_pin.sym} 620 520 0 0 {name=l58 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 660 550 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l60 sig_type=std_logic lab=vss}
T {copy of the OTA's MN11 at its nominal unit current: vbcm is the cmc the OTA needs} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MB16 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l61 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 940 520 0 0 {name=l62 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 980 550 0 0 {name=l63 sig_type=std_logic lab=nb12}
C {lab_pin.sym} 980 520 0 0 {name=l64 sig_type=std_logic lab=vss}
T {copy of the OTA's MN18: MB12 at the Vds of MN11} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 520 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 550 0 0 {name=l66 sig_type=std_logic lab=vss}
T {bias line to five OTAs} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 520 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l67 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1600 550 0 0 {name=l68 sig_type=std_logic lab=vss}
T {bias line to five OTAs} 1560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l69 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 0 810 0 0 {name=l70 sig_type=std_logic lab=vss}
T {bias line to five OTAs} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 780 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 810 0 0 {name=l72 sig_type=std_logic lab=vss}
T {bias line to five OTAs} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 780 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l73 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 640 810 0 0 {name=l74 sig_type=std_logic lab=vss}
T {bias line to five OTAs} 600 830 0 0 0.2 0.2 {}
