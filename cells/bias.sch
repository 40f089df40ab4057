v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1500 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -1500 -220 0 0 {name=p3 lab=ibias}
C {opin.sym} -1500 -180 0 0 {name=p4 lab=vbp}
C {opin.sym} -1500 -140 0 0 {name=p5 lab=vcasp}
C {opin.sym} -1500 -100 0 0 {name=p6 lab=vcasn}
C {opin.sym} -1500 -60 0 0 {name=p7 lab=vbn}
C {opin.sym} -1500 -20 0 0 {name=p8 lab=vbcm}
T {bias: mirrors from one 20 uA reference into the OTA biases vbp, vcasp, vcasn, vbn and vbcm
Operating points (op tt 27C): ngspice .op at tt, 1.2 V, 27 C, driven as in benches/ota.sp (20 uA into
ibias, this cell loaded by one OTA and its cmfb). Nodes there: ibias 0.37 V, vbp 0.70 V, vcasp 0.34 V,
vcasn 0.49 V, vbn 0.29 V, vbcm 0.41 V. Vds margin = Vds - Vdsat (magnitudes for PMOS).
The cascode gates take vcasp and vcasn by label; the mirror gates vbp and ibias are wired.} -1500 -560 0 0 0.3 0.3 {}

T {vbp} -1040 -400 0 0 0.3 0.3 {}
T {ibias} -840 -400 0 0 0.3 0.3 {}
T {vcasp} -440 -400 0 0 0.3 0.3 {}
T {vcasn} -40 -400 0 0 0.3 0.3 {}
T {vbn} 410 -400 0 0 0.3 0.3 {}
T {vbcm (copy of the OTA CM input)} 720 -400 0 0 0.3 0.3 {}

N -940 -320 -500 -320 {}
N -500 -320 -60 -320 {}
N -60 -320 380 -320 {}
N 380 -320 780 -320 {}
N 780 -320 1200 -320 {}
C {lab_wire.sym} -500 -320 0 0 {name=l1 sig_type=std_logic lab=vbp}

C {sg13g2_pr/sg13_lv_pmos.sym} -980 -220 0 1 {name=MB5 l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 -250 1 0 {name=l2 sig_type=std_logic lab=vdd}
N -1000 -220 -1060 -220 {}
C {lab_pin.sym} -1060 -220 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -960 -220 -940 -220 {}
N -940 -320 -940 -220 {}
N -940 -220 -940 -170 {}
N -1000 -170 -940 -170 {}
N -1000 -190 -1000 -170 {}
N -1000 -170 -1000 110 {}
T {vbp unit: ~24 uA at Vsg ~0.5 V
(MB3 sits at a higher Vds than
MB1); the OTA tail is 4 of these
op tt 27C: Id 24u gm 0.28m
diode, Vsg 0.50 Vdsat 0.17} -1290 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -980 140 0 1 {name=MB3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1000 170 3 0 {name=l4 sig_type=std_logic lab=vss}
N -1000 140 -1060 140 {}
C {lab_pin.sym} -1060 140 0 0 {name=l5 sig_type=std_logic lab=vss}
N -960 140 -860 140 {}
T {1:1 from ibias: 20 uA into the
vbp diode
op tt 27C: Id 24u gm 0.32m
Vds 0.70 Vdsat 0.15, margin 0.55} -1290 116 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -820 140 0 0 {name=MB1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 170 3 0 {name=l6 sig_type=std_logic lab=vss}
N -800 140 -740 140 {}
C {lab_pin.sym} -740 140 0 1 {name=l7 sig_type=std_logic lab=vss}
N -800 110 -800 80 {}
N -800 80 -860 80 {}
N -860 80 -860 140 {}
N -860 140 -840 140 {}
N -800 80 -800 0 {}
C {lab_pin.sym} -800 0 1 0 {name=l8 sig_type=std_logic lab=ibias}
N -800 80 -460 80 {}
N -460 80 -460 140 {}
N -460 140 -440 140 {}
T {20 uA reference diode; L=0.5u
like the mirrors it feeds
op tt 27C: Id 20u gm 0.28m
diode, Vgs 0.37 Vdsat 0.15} -690 116 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -420 -220 0 0 {name=MB10 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -250 1 0 {name=l9 sig_type=std_logic lab=vdd}
N -400 -220 -340 -220 {}
C {lab_pin.sym} -340 -220 0 1 {name=l10 sig_type=std_logic lab=vdd}
N -400 -190 -400 -170 {}
N -400 -170 -460 -170 {}
N -460 -170 -460 -220 {}
N -460 -220 -440 -220 {}
N -400 -170 -400 -10 {}
C {lab_wire.sym} -400 -170 0 0 {name=l11 sig_type=std_logic lab=vcasp}
T {small W: vcasp ~0.34 V, leaves
~0.3 V across the OTA top sources
op tt 27C: Id 7.2u gm 27u
diode, Vsg 0.86 Vdsat 0.41} -290 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -420 20 0 0 {name=MB9 l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 20 0 0 {name=l12 sig_type=std_logic lab=vcasn}
N -400 20 -340 20 {}
C {lab_pin.sym} -340 20 0 1 {name=l13 sig_type=std_logic lab=vss}
T {keeps MB8 at the reference Vds
op tt 27C: Id 7.2u gm 0.15m
Vds 0.17 Vdsat 0.12, margin 0.04} -290 -10 0 0 0.2 0.2 {}
N -400 50 -400 80 {}
N -400 80 -400 110 {}
C {lab_wire.sym} -400 80 0 0 {name=l14 sig_type=std_logic lab=nb8}

C {sg13g2_pr/sg13_lv_nmos.sym} -420 140 0 0 {name=MB8 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 170 3 0 {name=l15 sig_type=std_logic lab=vss}
N -400 140 -340 140 {}
C {lab_pin.sym} -340 140 0 1 {name=l16 sig_type=std_logic lab=vss}
T {half of MB1, ~7 uA for vcasp
op tt 27C: Id 7.2u gm 0.11m
Vds 0.18 Vdsat 0.14, margin 0.04} -290 116 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -20 -220 0 0 {name=MB15 l=0.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -250 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 0 -220 60 -220 {}
C {lab_pin.sym} 60 -220 0 1 {name=l18 sig_type=std_logic lab=vdd}
N -60 -320 -60 -220 {}
N -60 -220 -40 -220 {}
N 0 -190 0 80 {}
N 0 80 0 110 {}
C {lab_wire.sym} 0 80 0 0 {name=l19 sig_type=std_logic lab=vcasn}
T {half unit, ~12 uA into the vcasn
diode
op tt 27C: Id 12.7u gm 0.15m
Vsd 0.71 Vdsat 0.17, margin 0.55} 110 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 140 0 0 {name=MB7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 170 3 0 {name=l20 sig_type=std_logic lab=vss}
N 0 140 60 140 {}
C {lab_pin.sym} 60 140 0 1 {name=l21 sig_type=std_logic lab=vss}
N 0 80 -60 80 {}
N -60 80 -60 140 {}
N -60 140 -40 140 {}
T {small W: vcasn ~0.49 V, puts the
OTA folding nodes near 0.18 V
op tt 27C: Id 12.7u gm 0.11m
diode, Vgs 0.49 Vdsat 0.20} 110 116 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 420 -220 0 0 {name=MB6 l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -250 1 0 {name=l22 sig_type=std_logic lab=vdd}
N 440 -220 500 -220 {}
C {lab_pin.sym} 500 -220 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 380 -320 380 -220 {}
N 380 -220 400 -220 {}
T {vbp unit into the vbn reference
op tt 27C: Id 23u gm 0.27m
Vsd 0.31 Vdsat 0.17, margin 0.14} 550 -250 0 0 0.2 0.2 {}
N 440 -190 440 -160 {}
N 440 -160 440 -130 {}
C {lab_wire.sym} 440 -160 0 0 {name=l24 sig_type=std_logic lab=n6}

C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=MB17 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -100 0 0 {name=l25 sig_type=std_logic lab=vcasp}
N 440 -100 500 -100 {}
C {lab_pin.sym} 500 -100 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {cascode: holds MB6 at a low, fixed
Vsd near that of the OTA tail
op tt 27C: Id 23u gm 0.29m
Vsd 0.60 Vdsat 0.16, margin 0.44} 550 -150 0 0 0.2 0.2 {}
N 440 -70 440 -40 {}
N 440 -40 440 -10 {}
N 440 -40 340 -40 {}
N 340 -40 340 140 {}
N 340 140 400 140 {}
C {lab_wire.sym} 440 -40 0 0 {name=l27 sig_type=std_logic lab=vbn}

C {sg13g2_pr/sg13_lv_nmos.sym} 420 20 0 0 {name=MB14 l=0.5u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 20 0 0 {name=l28 sig_type=std_logic lab=vcasn}
N 440 20 500 20 {}
C {lab_pin.sym} 500 20 0 1 {name=l29 sig_type=std_logic lab=vss}
T {same density as the OTA cascode:
sets MB13 Vds equal to the sinks
op tt 27C: Id 23u gm 0.43m
Vds 0.12 Vdsat 0.13: at the edge} 550 -10 0 0 0.2 0.2 {}
N 440 50 440 80 {}
N 440 80 440 110 {}
C {lab_wire.sym} 440 80 0 0 {name=l30 sig_type=std_logic lab=nb13}

C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=MB13 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 3 0 {name=l31 sig_type=std_logic lab=vss}
N 440 140 500 140 {}
C {lab_pin.sym} 500 140 0 1 {name=l32 sig_type=std_logic lab=vss}
T {vbn unit, same L and finger as
the OTA sinks (they are 4x)
op tt 27C: Id 23u gm 0.40m
Vds 0.17 Vdsat 0.14, margin 0.04} 550 116 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 0 {name=MB11 l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -250 1 0 {name=l33 sig_type=std_logic lab=vdd}
N 840 -220 900 -220 {}
C {lab_pin.sym} 900 -220 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 780 -320 780 -220 {}
N 780 -220 800 -220 {}
T {vbp unit into the vbcm replica
op tt 27C: Id 23u gm 0.27m
Vsd 0.31 Vdsat 0.17, margin 0.14} 950 -250 0 0 0.2 0.2 {}
N 840 -190 840 -160 {}
N 840 -160 840 -130 {}
C {lab_wire.sym} 840 -160 0 0 {name=l35 sig_type=std_logic lab=n11}

C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 0 {name=MB18 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -100 0 0 {name=l36 sig_type=std_logic lab=vcasp}
N 840 -100 900 -100 {}
C {lab_pin.sym} 900 -100 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {cascode: holds MB11 at the Vsd
of MB6
op tt 27C: Id 23u gm 0.28m
Vsd 0.48 Vdsat 0.16, margin 0.32} 950 -150 0 0 0.2 0.2 {}
N 840 -70 840 -40 {}
N 840 -40 840 -10 {}
N 840 -40 740 -40 {}
N 740 -40 740 140 {}
N 740 140 800 140 {}
C {lab_wire.sym} 840 -40 0 0 {name=l38 sig_type=std_logic lab=vbcm}

C {sg13g2_pr/sg13_lv_nmos.sym} 820 20 0 0 {name=MB16 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l39 sig_type=std_logic lab=vcasn}
N 840 20 900 20 {}
C {lab_pin.sym} 900 20 0 1 {name=l40 sig_type=std_logic lab=vss}
T {copy of the OTA's MN18: MB12 at
the Vds of MN11
op tt 27C: Id 23u gm 0.39m
Vds 0.27 Vdsat 0.14, margin 0.14} 950 -10 0 0 0.2 0.2 {}
N 840 50 840 80 {}
N 840 80 840 110 {}
C {lab_wire.sym} 840 80 0 0 {name=l41 sig_type=std_logic lab=nb12}

C {sg13g2_pr/sg13_lv_nmos.sym} 820 140 0 0 {name=MB12 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 3 0 {name=l42 sig_type=std_logic lab=vss}
N 840 140 900 140 {}
C {lab_pin.sym} 900 140 0 1 {name=l43 sig_type=std_logic lab=vss}
T {copy of the OTA's MN11 at its
nominal unit current: vbcm is the
cmc the OTA needs
op tt 27C: Id 23u gm 0.24m, Vds
0.13 Vdsat 0.18, as MN11: triode edge} 950 106 0 0 0.2 0.2 {}

N 1200 -320 1200 -250 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -220 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 -190 3 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 -220 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1320 -250 1 0 {name=l45 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1320 -190 3 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 -220 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1440 -250 1 0 {name=l47 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1440 -190 3 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 -220 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1560 -250 1 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1560 -190 3 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -220 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1680 -250 1 0 {name=l51 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1680 -190 3 0 {name=l52 sig_type=std_logic lab=vss}
T {CW1 to CW5: each bias line to five OTAs} 1200 -130 0 0 0.2 0.2 {}
