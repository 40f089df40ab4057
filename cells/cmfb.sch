v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=outn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=cmc}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=vcmo}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=vbcm}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=p1b}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=p2b}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {~150 fF sense cap; top plate on cmc, 4x the gate load there} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=outn}
T {same as CC1} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CS1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=b1}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=a1}
T {~75 fF: half of CC, error shrinks 3x a cycle, small output load} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CS2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l7 sig_type=std_logic lab=b2}
C {lab_pin.sym} 960 30 0 0 {name=l8 sig_type=std_logic lab=a2}
T {same as CS1} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1260 0 0 0 {name=l10 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1300 30 0 0 {name=l11 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1300 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l21 sig_type=std_logic lab=b1}
C {lab_pin.sym} 300 260 0 0 {name=l22 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 340 290 0 0 {name=l23 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 340 260 0 0 {name=l24 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l25 sig_type=std_logic lab=a2}
C {lab_pin.sym} 620 260 0 0 {name=l26 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 660 290 0 0 {name=l27 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 660 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} 940 260 0 0 {name=l30 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 980 290 0 0 {name=l31 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 980 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l33 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 260 0 0 {name=l34 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1300 290 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l37 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1620 290 0 0 {name=l39 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1620 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {small: ~1 ns with 75 fF at the boosted gate; 1 um gave +9 mV of CM offset from charge injection} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l41 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 550 0 0 {name=l42 sig_type=std_logic lab=vss}
T {cmc wire} -40 570 0 0 0.2 0.2 {}
