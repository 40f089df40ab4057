v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -20 0 0 {name=p3 lab=ph}
C {iopin.sym} 40 20 0 0 {name=p4 lab=a}
C {iopin.sym} 40 60 0 0 {name=p5 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=phb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ph}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MIP, MIN: the cell inverter; strong PMOS grounds the bottom plate promptly at turn-off,} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=phb}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=ph}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {weak 0.3u NMOS lets M3 go late at turn-on, after M2 is on (bottom plate held)} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M1 main switch: 4u/0.13u, Ron 260 to 320 ohm over V(a) = 0.35 to 0.75 V (ss, 1.08 V, -40 C)} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=g}
C {lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M2: 1u, only charges the bottom plate to V(a)} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=phb}
C {lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {M3: 1u, grounds the bottom plate while off} 2160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=g}
C {lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=y}
C {lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=y}
T {M4: 1u/0.5u, recharges the cap to vdd while off; long for low leakage while held on (the PMOS leaks least at 0.5 um)} 2660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=p}
C {lab_pin.sym} 220 330 0 0 {name=l27 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 300 0 0 {name=l28 sig_type=std_logic lab=y}
T {M5: 2u, puts the cap across the gate; sets the turn-on edge} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l29 sig_type=std_logic lab=p}
C {lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=ph}
C {lab_pin.sym} 720 330 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {M7: 0.5u, ties the gate of M5 to the bottom plate while on, so M5 never sees more than vdd} 660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=p}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {M11: 0.5u, holds the gate of M5 at vdd while off; own well at vdd so its oxide sees at most vdd} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 1680 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 330 0 0 {name=l39 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1720 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M8: 0.3u, gate at vdd: pulls the gate down into ph while off, precharges it from ph at turn-on; one narrow device for the least leakage held on} 1660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l41 sig_type=std_logic lab=y}
C {lab_pin.sym} 2200 330 0 0 {name=l42 sig_type=std_logic lab=x}
T {C1: 10u x 10u, 152 fF, about 5x the gate node with its wiring, so VGS stays near 0.8 vdd} 2160 360 0 0 0.2 0.2 {}
T {sw_swap: sw_boot as first sized, for the comparator's input swap beside the comparator, where the boosted nodes stay local. The larger C1 and M2 of sw_boot (sized for int1's wiring channel) took 2.0 to 2.6 mV of swap residual at the crossings under mismatch, against 0.5 to 0.94 with these} 160 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l43 sig_type=std_logic lab=y}
C {lab_pin.sym} 2700 330 0 0 {name=l44 sig_type=std_logic lab=vss}
T {boosted cap node wire, estimated: a local loop beside the comparator} 2660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 270 0 0 {name=l45 sig_type=std_logic lab=g}
C {lab_pin.sym} 3200 330 0 0 {name=l46 sig_type=std_logic lab=vss}
T {gate node wire, estimated} 3160 360 0 0 0.2 0.2 {}
