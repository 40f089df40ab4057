v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -3600 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -3600 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -3600 220 0 0 {name=p3 lab=inp}
C {ipin.sym} -3600 280 0 0 {name=p4 lab=inn}
C {ipin.sym} -3600 340 0 0 {name=p5 lab=clk}
C {opin.sym} -3600 400 0 0 {name=p6 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -500 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2380 -470 0 0 {name=l1 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} -2380 -530 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2420 -500 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} -2380 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {reset: 1u recharges lat_n well inside the 20 ns reset half} -2340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -470 0 0 {name=l5 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 2420 -530 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -500 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2420 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {reset: same as M7} 2460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3600 -500 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3580 -470 0 0 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} -3580 -530 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3620 -500 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} -3580 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {reset of dp: clears the input pair's memory of the last decision} -3540 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -500 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -470 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3620 -530 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -500 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3620 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {reset of dn: same as M9} 3660 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -500 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -470 0 0 {name=l17 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} -1180 -530 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1220 -500 0 0 {name=l19 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} -1180 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS latch: L 0.3u, its Vth mismatch referred to the input estimated under 1 mV} -1140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 0 {name=l21 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1220 -530 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l23 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1220 -500 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS latch: same as M5} 1260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -200 0 0 {name=M3 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -230 0 0 {name=l25 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} -1180 -170 0 0 {name=l26 sig_type=std_logic lab=dp}
C {lab_pin.sym} -1220 -200 0 0 {name=l27 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} -1180 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {NMOS latch: WL 0.9 um2, estimated 2 mV sigma referred to the input} -1140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M4 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l29 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1220 -170 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 -200 0 0 {name=l31 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1220 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {NMOS latch: same as M3} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 100 0 0 {name=M1 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 70 0 0 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} -1180 130 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1220 100 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1180 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {input pair: WL 5 um2 for 2.5 mV sigma (3.9 mV um a device), L 0.5u for a lower Vth at 0.55 V} -1140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M2 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 130 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 100 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {input pair: same as M1, a separate instance for its own mismatch draw} 1260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 430 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tail: wide and short so the pair evaluates in under 1 ns at ss_cold} 60 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1200 700 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1240 700 0 0 {name=l45 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} -1160 700 0 0 {name=l46 sig_type=std_logic lab=set}
T {kit inverter x1: fixed load on lat_n} -1240 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1200 1000 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1240 1000 0 0 {name=l47 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} -1160 1000 0 0 {name=l48 sig_type=std_logic lab=rst}
T {kit inverter x1: same as x3} -1240 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 700 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 680 0 0 {name=l49 sig_type=std_logic lab=rst}
C {lab_pin.sym} -60 720 0 0 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 60 700 0 0 {name=l51 sig_type=std_logic lab=q}
T {kit NOR2 x1: q set when lat_n falls} -40 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1000 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 980 0 0 {name=l52 sig_type=std_logic lab=set}
C {lab_pin.sym} -60 1020 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 1000 0 0 {name=l54 sig_type=std_logic lab=qb}
T {kit NOR2 x1: same as x1} -40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l55 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1400 730 0 0 {name=l56 sig_type=std_logic lab=vss}
T {lat_n wire to the SR latch} 1420 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l57 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1400 1030 0 0 {name=l58 sig_type=std_logic lab=vss}
T {lat_p wire to the SR latch} 1420 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 700 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l59 sig_type=std_logic lab=q}
C {lab_pin.sym} 2400 730 0 0 {name=l60 sig_type=std_logic lab=vss}
T {q wire out of the cell} 2420 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1000 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l61 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 1030 0 0 {name=l62 sig_type=std_logic lab=vss}
T {strobe wire to five gates} 2420 990 0 0 0.2 0.2 {}
