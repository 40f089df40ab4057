v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1560 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1560 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -1560 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -1560 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -1560 -140 0 0 {name=p5 lab=outp}
C {opin.sym} -1560 -100 0 0 {name=p6 lab=outn}
C {ipin.sym} -1560 -60 0 0 {name=p7 lab=cmc}
C {ipin.sym} -1560 -20 0 0 {name=p8 lab=vbp}
C {ipin.sym} -1560 20 0 0 {name=p9 lab=vcasp}
C {ipin.sym} -1560 60 0 0 {name=p10 lab=vcasn}
C {ipin.sym} -1560 100 0 0 {name=p11 lab=vbn}
T {ota: two-stage Miller OTA, folded PMOS input pair, fully differential
Operating points (op tt 27C): ngspice .op at tt, 1.2 V, 27 C, driven as in benches/ota.sp
(ota with its cmfb and the bias cell, 20 uA ibias, inputs at 0.3 V, outputs held at 0.55 V,
p2b high). Nodes there: tail 0.75 V, f 0.18 V, x 0.41 V, t 0.88 V, cmg 0.64 V, out 0.55 V.
Vds margin = Vds - Vdsat (magnitudes for PMOS).} -1560 -560 0 0 0.3 0.3 {}

T {INPUT PAIR} -60 -400 0 0 0.3 0.3 {}
T {FOLDING CASCODES} -640 -400 0 0 0.3 0.3 {}
T {FOLDING CASCODES} 430 -400 0 0 0.3 0.3 {}
T {SECOND STAGE} -1180 -400 0 0 0.3 0.3 {}
T {SECOND STAGE} 1020 -400 0 0 0.3 0.3 {}
T {COMPENSATION} -1060 -170 0 0 0.3 0.3 {}
T {COMPENSATION} 900 -170 0 0 0.3 0.3 {}
T {CMFB INPUT (CM MIRROR)} 1400 -400 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -20 -220 0 0 {name=MPT l=0.5u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -250 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -220 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 0 -220 60 -220 {}
C {lab_pin.sym} 60 -220 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4x the vbp unit: ~95 uA tail; wide for a
low Vdsat, ~0.27 V left at ss_cold
op tt 27C: Id 95u gm 1.11m
Vsd 0.45 Vdsat 0.17, margin 0.28} 110 -270 0 0 0.2 0.2 {}
N 0 -190 0 -170 {}
N -120 -170 -60 -170 {}
N -60 -170 0 -170 {}
N 0 -170 60 -170 {}
N 60 -170 120 -170 {}
C {lab_wire.sym} 0 -170 0 0 {name=l3 sig_type=std_logic lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} -140 -100 0 0 {name=MP1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 -130 -120 -170 {}
C {lab_pin.sym} -160 -100 0 0 {name=l6 sig_type=std_logic lab=inp}
N -120 -100 -60 -100 {}
N -60 -100 -60 -170 {}
T {gm/Id ~15 for gm 0.7 mS; L>=0.5u
for a low Vth at 0.3 V input cm;
bulk on tail
op tt 27C: Id 48u gm 0.69m
Vsd 0.57 Vdsat 0.15, margin 0.43} -410 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 1 {name=MP2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -130 120 -170 {}
C {lab_pin.sym} 160 -100 0 1 {name=l10 sig_type=std_logic lab=inn}
N 120 -100 60 -100 {}
N 60 -100 60 -170 {}
T {same as MP1 (matched pair)
op tt 27C: Id 48u gm 0.69m
Vsd 0.57 Vdsat 0.15, margin 0.43} 200 -70 0 0 0.2 0.2 {}

N -120 -70 -120 100 {}
N -520 100 -320 100 {}
N -320 100 -120 100 {}
C {lab_wire.sym} -320 100 0 0 {name=l7 sig_type=std_logic lab=f1}
N 120 -70 120 100 {}
N 120 100 320 100 {}
N 320 100 520 100 {}
C {lab_wire.sym} 320 100 0 0 {name=l11 sig_type=std_logic lab=f2}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -220 0 1 {name=MP9 l=0.3u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -250 1 0 {name=l37 sig_type=std_logic lab=vdd}
N -520 -220 -580 -220 {}
C {lab_pin.sym} -580 -220 0 0 {name=l40 sig_type=std_logic lab=vdd}
N -480 -220 -460 -220 {}
N -460 -220 -460 -320 {}
T {2x MP12: ~46 uA set by the CM loop;
short L keeps the CM mirror pole
near 1 GHz
op tt 27C: Id 46u gm 0.43m
Vsd 0.32 Vdsat 0.20, margin 0.12} -820 -276 0 0 0.2 0.2 {}
N -520 -190 -520 -160 {}
N -520 -160 -520 -130 {}
C {lab_wire.sym} -520 -160 0 0 {name=l39 sig_type=std_logic lab=t1}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 1 {name=MP7 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -100 0 1 {name=l30 sig_type=std_logic lab=vcasp}
N -520 -100 -580 -100 {}
C {lab_pin.sym} -580 -100 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {cascode; ~50 uA at Vsg ~0.45
op tt 27C: Id 46u gm 0.57m
Vsd 0.47 Vdsat 0.16, margin 0.31} -820 -130 0 0 0.2 0.2 {}
N -520 -70 -520 -30 {}
N -520 -30 -520 10 {}
C {lab_wire.sym} -520 -30 0 0 {name=l31 sig_type=std_logic lab=x1}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 40 0 1 {name=MN5 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 40 0 1 {name=l22 sig_type=std_logic lab=vcasn}
N -520 40 -580 40 {}
C {lab_pin.sym} -580 40 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wide for a low Vdsat under x1 (~0.41 V)
op tt 27C: Id 46u gm 0.94m
Vds 0.23 Vdsat 0.12, margin 0.10} -820 10 0 0 0.2 0.2 {}
N -520 70 -520 100 {}
N -520 100 -520 130 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 160 0 1 {name=MN3 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 160 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -520 190 3 0 {name=l15 sig_type=std_logic lab=vss}
N -520 160 -580 160 {}
C {lab_pin.sym} -580 160 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4x the vbn unit: ~100 uA; long L for
output resistance
op tt 27C: Id 93u gm 1.61m
Vds 0.18 Vdsat 0.14, margin 0.05} -820 136 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MP10 l=0.3u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -250 1 0 {name=l41 sig_type=std_logic lab=vdd}
N 520 -220 580 -220 {}
C {lab_pin.sym} 580 -220 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 480 -220 460 -220 {}
N 460 -220 460 -320 {}
T {same as MP9
op tt 27C: Id 46u gm 0.43m
Vsd 0.32 Vdsat 0.20, margin 0.12} 630 -250 0 0 0.2 0.2 {}
N 520 -190 520 -160 {}
N 520 -160 520 -130 {}
C {lab_wire.sym} 520 -160 0 0 {name=l43 sig_type=std_logic lab=t2}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP8 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l34 sig_type=std_logic lab=vcasp}
N 520 -100 580 -100 {}
C {lab_pin.sym} 580 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {same as MP7
op tt 27C: Id 46u gm 0.57m
Vsd 0.47 Vdsat 0.16, margin 0.31} 630 -130 0 0 0.2 0.2 {}
N 520 -70 520 -30 {}
N 520 -30 520 10 {}
C {lab_wire.sym} 520 -30 0 0 {name=l35 sig_type=std_logic lab=x2}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MN6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 40 0 0 {name=l26 sig_type=std_logic lab=vcasn}
N 520 40 580 40 {}
C {lab_pin.sym} 580 40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {same as MN5
op tt 27C: Id 46u gm 0.94m
Vds 0.23 Vdsat 0.12, margin 0.10} 630 10 0 0 0.2 0.2 {}
N 520 70 520 100 {}
N 520 100 520 130 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MN4 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 190 3 0 {name=l19 sig_type=std_logic lab=vss}
N 520 160 580 160 {}
C {lab_pin.sym} 580 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same as MN3
op tt 27C: Id 93u gm 1.61m
Vds 0.18 Vdsat 0.14, margin 0.05} 630 136 0 0 0.2 0.2 {}

N -460 -320 0 -320 {}
N 0 -320 460 -320 {}
N 460 -320 1400 -320 {}
C {lab_wire.sym} 0 -320 0 0 {name=l38 sig_type=std_logic lab=cmg}

C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -220 0 1 {name=MP15 l=0.15u w=160u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1100 -250 1 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1060 -220 0 1 {name=l70 sig_type=std_logic lab=vbp}
N -1100 -220 -1160 -220 {}
C {lab_pin.sym} -1160 -220 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {~0.5 mA from vbp; short L keeps its
drain cap small
op tt 27C: Id 509u gm 7.2m
Vsd 0.65 Vdsat 0.16, margin 0.50} -1400 -270 0 0 0.2 0.2 {}
N -1100 -190 -1100 -30 {}
N -1100 -30 -1100 110 {}
N -1100 110 -1100 130 {}
N -1100 -30 -1200 -30 {}
N -1200 -30 -1260 -30 {}
C {lab_pin.sym} -1260 -30 0 0 {name=l71 sig_type=std_logic lab=outp}

C {sg13g2_pr/sg13_lv_nmos.sym} -1080 160 0 1 {name=MN13 l=0.2u w=85u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 190 3 0 {name=l63 sig_type=std_logic lab=vss}
N -1100 160 -1160 160 {}
C {lab_pin.sym} -1160 160 0 0 {name=l64 sig_type=std_logic lab=vss}
T {gm ~7.6 mS at ~0.5 mA: p2 well above
GBW into 2 pF
op tt 27C: Id 509u gm 7.6m
Vds 0.55 Vdsat 0.14, margin 0.41} -1400 136 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -1200 30 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N -1200 -30 -1200 0 {}
C {lab_pin.sym} -1200 60 3 0 {name=l86 sig_type=std_logic lab=vss}
T {output wire} -1300 20 0 0 0.2 0.2 {}

N -520 -30 -860 -30 {}
N -860 -30 -960 -30 {}
N -860 -30 -860 160 {}
N -860 160 -1060 160 {}
C {sg13g2_pr/rppd.sym} -960 0 0 0 {name=RZ1 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
N -960 30 -960 50 {}
C {lab_wire.sym} -960 50 0 0 {name=l78 sig_type=std_logic lab=z1}
C {sg13g2_pr/cap_cmim.sym} -960 80 2 0 {name=CC1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X hide_texts=true}
N -960 110 -1100 110 {}
T {RZ1 rppd w=1u l=4.6u: ~1.2 kohm:
zero in the LHP near p2; 4.6u with
CC 16u for 55 deg at ff, -40 C} -1080 -140 0 0 0.2 0.2 {}
T {CC1 cap_cmim 16u x 16u: Miller
~0.39 pF: GBW ~230 MHz at gm 0.7 mS;
16u for 55 deg at ff, -40 C} -1080 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -860 220 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
N -860 160 -860 190 {}
C {lab_pin.sym} -860 250 3 0 {name=l90 sig_type=std_logic lab=vss}
T {Miller node wire} -980 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -220 0 0 {name=MP16 l=0.15u w=160u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -250 1 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -220 0 0 {name=l74 sig_type=std_logic lab=vbp}
N 1100 -220 1160 -220 {}
C {lab_pin.sym} 1160 -220 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {same as MP15
op tt 27C: Id 509u gm 7.2m
Vsd 0.65 Vdsat 0.16, margin 0.50} 1210 -250 0 0 0.2 0.2 {}
N 1100 -190 1100 -30 {}
N 1100 -30 1100 110 {}
N 1100 110 1100 130 {}
N 1100 -30 1200 -30 {}
N 1200 -30 1260 -30 {}
C {lab_pin.sym} 1260 -30 0 1 {name=l75 sig_type=std_logic lab=outn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MN14 l=0.2u w=85u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 3 0 {name=l67 sig_type=std_logic lab=vss}
N 1100 160 1160 160 {}
C {lab_pin.sym} 1160 160 0 1 {name=l68 sig_type=std_logic lab=vss}
T {same as MN13
op tt 27C: Id 509u gm 7.6m
Vds 0.55 Vdsat 0.14, margin 0.41} 1210 136 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1200 30 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 1200 -30 1200 0 {}
C {lab_pin.sym} 1200 60 3 0 {name=l88 sig_type=std_logic lab=vss}
T {output wire} 1260 80 0 0 0.2 0.2 {}

N 520 -30 860 -30 {}
N 860 -30 960 -30 {}
N 860 -30 860 160 {}
N 860 160 1060 160 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RZ2 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
N 960 30 960 50 {}
C {lab_wire.sym} 960 50 0 0 {name=l80 sig_type=std_logic lab=z2}
C {sg13g2_pr/cap_cmim.sym} 960 80 2 0 {name=CC2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X hide_texts=true}
N 960 110 1100 110 {}
T {RZ2 rppd w=1u l=4.6u: same as RZ1} 880 -140 0 0 0.2 0.2 {}
T {CC2 cap_cmim 16u x 16u: same as CC1} 880 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 220 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
N 860 160 860 190 {}
C {lab_pin.sym} 860 250 3 0 {name=l92 sig_type=std_logic lab=vss}
T {Miller node wire} 900 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -220 0 0 {name=MP12 l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -250 1 0 {name=l53 sig_type=std_logic lab=vdd}
N 1520 -220 1580 -220 {}
C {lab_pin.sym} 1580 -220 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1480 -220 1400 -220 {}
T {CM mirror input: inverts the CM path so
the loop is negative
op tt 27C: Id 23u gm 0.22m
Vsd 0.31 Vdsat 0.20, margin 0.12} 1630 -270 0 0 0.2 0.2 {}
N 1520 -190 1520 -160 {}
N 1520 -160 1520 -130 {}
C {lab_wire.sym} 1520 -160 0 0 {name=l55 sig_type=std_logic lab=tm}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP17 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l58 sig_type=std_logic lab=vcasp}
N 1520 -100 1580 -100 {}
C {lab_pin.sym} 1580 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {half of MP7: holds MP12 at the Vsd of
MP9, so the 2:1 copy does not drift at
ss_cold
op tt 27C: Id 23u gm 0.28m
Vsd 0.25 Vdsat 0.16, margin 0.08} 1630 -130 0 0 0.2 0.2 {}
N 1520 -70 1520 -30 {}
N 1520 -30 1520 10 {}
N 1520 -30 1400 -30 {}
N 1400 -30 1400 -220 {}
N 1400 -220 1400 -320 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MN18 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 40 0 0 {name=l50 sig_type=std_logic lab=vcasn}
N 1520 40 1580 40 {}
C {lab_pin.sym} 1580 40 0 1 {name=l52 sig_type=std_logic lab=vss}
T {holds MN11 at the Vds of its copy in the
bias cell
op tt 27C: Id 23u gm 0.38m
Vds 0.49 Vdsat 0.13, margin 0.36} 1630 10 0 0 0.2 0.2 {}
N 1520 70 1520 100 {}
N 1520 100 1520 130 {}
C {lab_wire.sym} 1520 100 0 0 {name=l51 sig_type=std_logic lab=cm1}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=MN11 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 160 0 0 {name=l46 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1520 190 3 0 {name=l47 sig_type=std_logic lab=vss}
N 1520 160 1580 160 {}
C {lab_pin.sym} 1580 160 0 1 {name=l48 sig_type=std_logic lab=vss}
T {CM input, ~23 uA; its copy in the bias
cell sets vbcm; L=1u for low lambda
op tt 27C: Id 23u gm 0.24m, cmc 0.40
Vds 0.15 Vdsat 0.18: at the triode edge} 1630 136 0 0 0.2 0.2 {}
