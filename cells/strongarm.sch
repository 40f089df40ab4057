v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -1300 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -1300 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} -1300 -140 0 0 {name=p5 lab=clk}
C {opin.sym} -1300 -100 0 0 {name=p6 lab=q}
T {strongarm: StrongARM latch (clk high evaluates, clk low resets) and output SR latch
Figures: op tt 27C = ngspice .op at tt, 1.2 V, 27 C, inputs at 0.55 V (the filter output cm);
clk low: reset devices on; clk high with equal inputs: the latch's metastable point.
tran tt 27C = the same cell with clk rising 0 to 1.2 V in 0.2 ns and inputs at 0.55 V +-1 mV,
read 0.1 ns after the clock's mid-edge; q follows that edge by 0.55 ns.} -1300 -520 0 0 0.3 0.3 {}

T {RESETS} -800 -360 0 0 0.3 0.3 {}
T {CROSS-COUPLED PAIR} -150 -360 0 0 0.3 0.3 {}
T {RESETS} 680 -360 0 0 0.3 0.3 {}
T {INPUT PAIR} -80 -30 0 0 0.3 0.3 {}
T {OUTPUT SR LATCH} -110 360 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -780 -220 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -760 -250 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 -220 0 0 {name=l2 sig_type=std_logic lab=clk}
N -760 -220 -700 -220 {}
C {lab_pin.sym} -700 -220 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {reset of dp: clears the input pair's
memory of the last decision
op tt 27C, clk low: Ron 1.9k,
dp at 1.2 V} -1080 -250 0 0 0.2 0.2 {}
N -760 -190 -760 -40 {}
N -760 -40 -300 -40 {}
C {lab_wire.sym} -500 -40 0 0 {name=l4 sig_type=std_logic lab=dp}

C {sg13g2_pr/sg13_lv_pmos.sym} -560 -220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -250 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -220 0 0 {name=l6 sig_type=std_logic lab=clk}
N -540 -220 -480 -220 {}
C {lab_pin.sym} -480 -220 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {reset: 1u recharges lat_n well
inside the 20 ns reset half
op tt 27C, clk low: Ron 1.9k,
lat_n at 1.2 V} -620 -160 0 0 0.2 0.2 {}
N -540 -190 -540 -170 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -280 -220 0 1 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -250 1 0 {name=l8 sig_type=std_logic lab=vdd}
N -300 -220 -360 -220 {}
C {lab_pin.sym} -360 -220 0 0 {name=l9 sig_type=std_logic lab=vdd}
N -260 -220 -240 -220 {}
T {PMOS latch: L 0.3u, its Vth
mismatch referred to the input
estimated under 1 mV
op tt 27C, metastable: Id 30u
gm 0.17m, Vsd 0.71} -220 -262 0 0 0.2 0.2 {}
N -300 -190 -300 -170 {}
N -300 -170 -300 -130 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -280 -100 0 1 {name=M3 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 -100 -360 -100 {}
C {lab_pin.sym} -360 -100 0 0 {name=l10 sig_type=std_logic lab=vss}
N -260 -100 -240 -100 {}
T {NMOS latch: WL 0.9 um2,
estimated 2 mV sigma referred
to the input
op tt 27C, metastable: Id 30u
gm 0.34m, lat_n 0.49 V} -220 -138 0 0 0.2 0.2 {}
N -300 -70 -300 -40 {}
N -300 -40 -300 -10 {}

N -240 -220 -240 -150 {}
N -240 -150 -240 -100 {}
N -640 -170 -540 -170 {}
N -540 -170 -300 -170 {}
N -300 -170 240 -170 {}
C {lab_wire.sym} -420 -170 0 0 {name=l11 sig_type=std_logic lab=lat_n}

C {sg13g2_pr/sg13_lv_nmos.sym} -320 20 0 0 {name=M1 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 20 0 0 {name=l12 sig_type=std_logic lab=inp}
N -300 20 -240 20 {}
C {lab_pin.sym} -240 20 0 1 {name=l13 sig_type=std_logic lab=vss}
T {input pair: WL 5 um2 for 2.5 mV
sigma (3.9 mV um a device), L 0.5u
for a lower Vth at 0.55 V
tran tt 27C, 0.1 ns into evaluation:
Id 145u gm 1.23m, Vds 0.70 Vdsat 0.20} -610 -10 0 0 0.2 0.2 {}
N -300 50 -300 80 {}
N -300 80 0 80 {}
N 0 80 300 80 {}
N 300 80 300 50 {}
C {lab_wire.sym} 0 80 0 0 {name=l14 sig_type=std_logic lab=tail}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 140 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 170 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 140 0 0 {name=l16 sig_type=std_logic lab=clk}
N 0 140 60 140 {}
C {lab_pin.sym} 60 140 0 1 {name=l17 sig_type=std_logic lab=vss}
N 0 110 0 80 {}
T {tail: wide and short so the pair
evaluates in under 1 ns at ss_cold
tran tt 27C: Id 341u 0.1 ns into
evaluation; op clk high: Ron 170} 110 116 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 280 -220 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -250 1 0 {name=l18 sig_type=std_logic lab=vdd}
N 300 -220 360 -220 {}
C {lab_pin.sym} 360 -220 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 260 -220 240 -220 {}
T {PMOS latch: same as M5
op tt 27C, metastable: Id 30u
gm 0.17m, Vsd 0.71} 20 -250 0 0 0.2 0.2 {}
N 300 -190 300 -150 {}
N 300 -150 300 -130 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M4 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -100 360 -100 {}
C {lab_pin.sym} 360 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
N 260 -100 240 -100 {}
T {NMOS latch: same as M3
op tt 27C, metastable: Id 30u
gm 0.34m, lat_p 0.49 V} 20 -126 0 0 0.2 0.2 {}
N 300 -70 300 -40 {}
N 300 -40 300 -10 {}

N 240 -220 240 -170 {}
N 240 -170 240 -100 {}
N -240 -150 300 -150 {}
N 300 -150 540 -150 {}
N 540 -150 640 -150 {}
C {lab_wire.sym} 440 -150 0 0 {name=l21 sig_type=std_logic lab=lat_p}

C {sg13g2_pr/sg13_lv_nmos.sym} 320 20 0 1 {name=M2 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 20 0 1 {name=l22 sig_type=std_logic lab=inn}
N 300 20 240 20 {}
C {lab_pin.sym} 240 20 0 0 {name=l23 sig_type=std_logic lab=vss}
T {input pair: same as M1, a separate
instance for its own mismatch draw
tran tt 27C: Id 145u gm 1.23m
0.1 ns into evaluation} 400 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 560 -220 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -250 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -220 0 1 {name=l25 sig_type=std_logic lab=clk}
N 540 -220 480 -220 {}
C {lab_pin.sym} 480 -220 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {reset: same as M7
op tt 27C, clk low: Ron 1.9k,
lat_p at 1.2 V} 420 -126 0 0 0.2 0.2 {}
N 540 -190 540 -150 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 780 -220 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -250 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -220 0 1 {name=l28 sig_type=std_logic lab=clk}
N 760 -220 700 -220 {}
C {lab_pin.sym} 700 -220 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {reset of dn: same as M9
op tt 27C, clk low: Ron 1.9k,
dn at 1.2 V} 870 -250 0 0 0.2 0.2 {}
N 760 -190 760 -40 {}
N 760 -40 300 -40 {}
C {lab_wire.sym} 500 -40 0 0 {name=l30 sig_type=std_logic lab=dn}

N -640 -170 -640 100 {}
N -640 100 -640 280 {}
N -640 280 -600 280 {}
N -640 100 -700 100 {}
C {sg13g2_pr/cap_cpara.sym} -700 130 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -700 160 3 0 {name=l31 sig_type=std_logic lab=vss}
T {lat_n wire to the SR latch} -940 120 0 0 0.2 0.2 {}

N 640 -150 640 100 {}
N 640 100 640 460 {}
N 640 460 600 460 {}
N 640 100 700 100 {}
C {sg13g2_pr/cap_cpara.sym} 700 130 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 160 3 0 {name=l32 sig_type=std_logic lab=vss}
T {lat_p wire to the SR latch} 760 120 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 280 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
T {kit inverter x1: fixed load on lat_n} -640 320 0 0 0.2 0.2 {}
N -520 280 -200 280 {}
N -200 280 -60 280 {}
C {lab_wire.sym} -200 280 0 0 {name=l33 sig_type=std_logic lab=set}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 460 0 1 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
T {kit inverter x1: same as x3} 470 500 0 0 0.2 0.2 {}
N 520 460 200 460 {}
N 200 460 60 460 {}
C {lab_wire.sym} 200 460 0 0 {name=l34 sig_type=std_logic lab=rst}

C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
T {kit NOR2 x1: same as x1} -20 232 0 0 0.2 0.2 {}
N 60 300 120 300 {}
N 120 300 120 420 {}
N 120 420 60 420 {}
C {lab_wire.sym} 120 360 0 0 {name=l35 sig_type=std_logic lab=qb}

C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 440 2 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {kit NOR2 x1: q set when lat_n falls} -100 500 0 0 0.2 0.2 {}
N -60 440 -120 440 {}
N -120 440 -120 320 {}
N -120 320 -60 320 {}
N -120 440 -180 440 {}
N -180 440 -260 440 {}
C {lab_pin.sym} -260 440 0 0 {name=l36 sig_type=std_logic lab=q}
N -180 440 -180 470 {}
C {sg13g2_pr/cap_cpara.sym} -180 500 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -180 530 3 0 {name=l37 sig_type=std_logic lab=vss}
T {q wire out of the cell} -400 500 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 270 1 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 400 330 3 0 {name=l39 sig_type=std_logic lab=vss}
T {strobe wire to five gates} 420 320 0 0 0.2 0.2 {}
