v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -600 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=cmc}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=vcasp}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=vcasn}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT l=0.5u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {4x the vbp unit: ~95 uA tail; wide for a low Vdsat, ~0.27 V left at ss_cold} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=f1}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {gm/Id ~15 for gm 0.7 mS; L>=0.5u for a low Vth at 0.3 V input cm; bulk on tail} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=f2}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {same as MP1 (matched pair)} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN3 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4x the vbn unit: ~100 uA; long L for output resistance} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN4 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {same as MN3} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN5 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wide for a low Vdsat under x1 (~0.41 V)} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {same as MN5} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MP7 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 300 260 0 0 {name=l30 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 340 290 0 0 {name=l31 sig_type=std_logic lab=x1}
C {lab_pin.sym} 340 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {cascode; ~50 uA at Vsg ~0.45} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MP8 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l33 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 260 0 0 {name=l34 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 660 290 0 0 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 660 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {same as MP7} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MP9 l=0.3u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 260 0 0 {name=l38 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 980 290 0 0 {name=l39 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2x MP12: ~46 uA set by the CM loop; short L keeps the CM mirror pole near 1 GHz} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MP10 l=0.3u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l42 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1300 290 0 0 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1300 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {same as MP9} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MN11 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l45 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1580 260 0 0 {name=l46 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1620 290 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {CM input, ~23 uA; its copy in the bias cell sets vbcm; L=1u for low lambda} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN18 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=cmg}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {holds MN11 at the Vds of its copy in the bias cell} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MP12 l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l54 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 340 550 0 0 {name=l55 sig_type=std_logic lab=tm}
C {lab_pin.sym} 340 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {CM mirror input: inverts the CM path so the loop is negative} 280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MP17 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l57 sig_type=std_logic lab=tm}
C {lab_pin.sym} 620 520 0 0 {name=l58 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 660 550 0 0 {name=l59 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 660 520 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {half of MP7: holds MP12 at the Vsd of MP9, so the 2:1 copy does not drift at ss_cold} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MN13 l=0.2u w=85u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 520 0 0 {name=l62 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 550 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l64 sig_type=std_logic lab=vss}
T {gm ~7.6 mS at ~0.5 mA: p2 well above GBW into 2 pF} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MN14 l=0.2u w=85u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 520 0 0 {name=l66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1300 550 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l68 sig_type=std_logic lab=vss}
T {same as MN13} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MP15 l=0.15u w=160u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 550 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 520 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {~0.5 mA from vbp; short L keeps its drain cap small} 1560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP16 l=0.15u w=160u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 810 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 780 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {same as MP15} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=RZ1 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 0 {name=l77 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 810 0 0 {name=l78 sig_type=std_logic lab=z1}
T {~1.2 kohm: zero in the LHP near p2; 4.6u with CC 16u for 55 deg at ff, -40 C} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=RZ2 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 0 {name=l79 sig_type=std_logic lab=x2}
C {lab_pin.sym} 640 810 0 0 {name=l80 sig_type=std_logic lab=z2}
T {same as RZ1} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=CC1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 810 0 0 {name=l82 sig_type=std_logic lab=z1}
T {Miller ~0.39 pF: GBW ~230 MHz at gm 0.7 mS; 16u for 55 deg at ff, -40 C} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=CC2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 810 0 0 {name=l84 sig_type=std_logic lab=z2}
T {same as CC1} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 780 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 810 0 0 {name=l86 sig_type=std_logic lab=vss}
T {output wire} 1560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1070 0 0 {name=l88 sig_type=std_logic lab=vss}
T {output wire} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l89 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 1070 0 0 {name=l90 sig_type=std_logic lab=vss}
T {Miller node wire} 280 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1040 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l91 sig_type=std_logic lab=x2}
C {lab_pin.sym} 640 1070 0 0 {name=l92 sig_type=std_logic lab=vss}
T {Miller node wire} 600 1090 0 0 0.2 0.2 {}
