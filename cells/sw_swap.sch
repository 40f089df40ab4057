v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} 60 0 0 0 {name=p3 lab=ph}
C {iopin.sym} 1150 120 3 0 {name=p4 lab=a}
C {iopin.sym} 1360 280 0 0 {name=p5 lab=b}
T {sw_swap: bootstrapped NMOS switch a-b, on while ph is high. While off, C1 is charged to vdd (M4, M3) and the gate g is held
in ph (M8); at turn-on M7 and M5 put C1 between the bottom plate x (charged to V(a) by M2) and the gate, so VGS stays near vdd.} 40 -460 0 0 0.25 0.25 {}
T {sw_swap: sw_boot as first sized, for the comparator's input swap beside the comparator, where the boosted nodes stay local.
The larger C1 and M2 of sw_boot (sized for int1's wiring channel) took 2.0 to 2.6 mV of swap residual at the crossings
under mismatch, against 0.5 to 0.94 with these} 40 -560 0 0 0.25 0.25 {}
T {tran tt 27C, 1.2 V, ph 0/1.2 V, a held, 100 uA through the switch: g 1.40 V at V(a) = 0.35 V (Ron 225 ohm),
1.75 V at 0.75 V (Ron 282 ohm)} 40 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 2 1 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 0 140 0 {}
N 140 -60 140 0 {}
N 140 0 140 60 {}
N 180 -60 180 -90 {}
N 180 -90 180 -110 {}
C {lab_pin.sym} 180 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 180 -30 180 0 {}
N 180 0 180 30 {}
N 180 60 180 90 {}
N 180 90 180 110 {}
C {lab_pin.sym} 180 110 0 1 {name=l2 sig_type=std_logic lab=vss}
N 180 0 240 0 {}
C {lab_wire.sym} 240 0 0 0 {name=l3 sig_type=std_logic lab=phb}
N 240 0 300 0 {}
N 300 0 300 320 {}
N 300 320 540 320 {}
T {MIP, MIN: the cell inverter; strong PMOS grounds the bottom plate promptly at turn-off,} 40 150 0 0 0.2 0.2 {}
T {weak 0.3u NMOS lets M3 go late at turn-on, after M2 is on (bottom plate held)} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -160 2 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -160 460 -190 {}
N 460 -190 460 -210 {}
C {lab_pin.sym} 460 -210 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -160 0 0 {name=l5 sig_type=std_logic lab=ph}
N 460 -130 460 -90 {}
N 460 -90 460 -50 {}
N 460 -90 540 -90 {}
C {lab_wire.sym} 540 -90 0 0 {name=l6 sig_type=std_logic lab=p}
N 540 -90 600 -90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -20 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -20 0 0 {name=l7 sig_type=std_logic lab=ph}
N 460 -20 540 -20 {}
C {lab_pin.sym} 540 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
N 460 10 460 260 {}
T {M11: 0.5u, holds the gate of M5 at vdd while off;
own well at vdd so its oxide sees at most vdd} 300 -290 0 0 0.2 0.2 {}
T {M7: 0.5u, ties the gate of M5 to the bottom plate
while on, so M5 never sees more than vdd} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -90 2 1 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 -90 640 -120 {}
N 640 -120 640 -160 {}
N 640 -60 640 60 {}
N 640 60 640 90 {}
T {M5: 2u, puts the cap across
the gate; sets the turn-on edge} 560 -250 0 0 0.2 0.2 {}
N 640 -160 700 -160 {}
C {lab_wire.sym} 700 -160 0 0 {name=l9 sig_type=std_logic lab=y}
N 700 -160 760 -160 {}
N 760 -160 880 -160 {}
N 880 -160 1120 -160 {}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 760 -160 760 -30 {}
N 760 30 760 260 {}
T {C1: 10u x 10u, 152 fF, about 5x the gate node
with its wiring, so VGS stays near 0.8 vdd} 790 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 1 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -250 880 -270 {}
C {lab_pin.sym} 880 -270 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 880 -220 880 -190 {}
N 880 -190 880 -160 {}
N 920 -220 1400 -220 {}
N 1400 -220 1400 60 {}
T {M4: 1u/0.5u, recharges the cap to vdd while off; long for low
leakage while held on (the PMOS leaks least at 0.5 um)} 940 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -130 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N 1120 -100 1120 -80 {}
C {lab_pin.sym} 1120 -80 0 1 {name=l11 sig_type=std_logic lab=vss}
T {boosted cap node wire, estimated:
a local loop beside the comparator} 1040 -60 0 0 0.2 0.2 {}
N 640 60 700 60 {}
C {lab_wire.sym} 700 60 0 0 {name=l12 sig_type=std_logic lab=g}
N 700 60 820 60 {}
N 820 60 980 60 {}
N 980 60 1320 60 {}
N 1320 60 1400 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 640 150 640 170 {}
C {lab_pin.sym} 640 170 0 1 {name=l14 sig_type=std_logic lab=ph}
N 640 120 720 120 {}
C {lab_pin.sym} 720 120 0 1 {name=l15 sig_type=std_logic lab=vss}
T {M8: 0.3u, gate at vdd: pulls the gate down into ph while off,
precharges it from ph at turn-on; one narrow device for the
least leakage held on} 480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 90 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 820 120 820 140 {}
C {lab_pin.sym} 820 140 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gate node wire, estimated} 740 150 0 0 0.2 0.2 {}
N 460 260 580 260 {}
N 580 260 700 260 {}
C {lab_wire.sym} 700 260 0 0 {name=l17 sig_type=std_logic lab=x}
N 700 260 760 260 {}
N 760 260 1020 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 290 580 260 {}
N 580 320 580 350 {}
N 580 350 580 370 {}
C {lab_pin.sym} 580 370 0 1 {name=l18 sig_type=std_logic lab=vss}
T {M3: 1u, grounds the bottom plate while off} 480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 60 980 200 {}
N 1020 170 1020 120 {}
N 1020 230 1020 260 {}
N 1020 200 1100 200 {}
C {lab_pin.sym} 1100 200 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1020 120 1150 120 {}
N 1150 120 1280 120 {}
T {M2: 1u, only charges the bottom plate to V(a)} 860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 1 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 120 1280 170 {}
N 1320 60 1320 200 {}
N 1280 200 1200 200 {}
C {lab_pin.sym} 1200 200 0 0 {name=l20 sig_type=std_logic lab=vss}
N 1280 230 1280 280 {}
N 1280 280 1360 280 {}
T {M1 main switch: 4u/0.13u, Ron 260 to 320 ohm over
V(a) = 0.35 to 0.75 V (ss, 1.08 V, -40 C)} 1230 330 0 0 0.2 0.2 {}
T {tran tt 27C: VGS 1.05 V, Ron 225 ohm at
V(a) = 0.35 V; VGS 1.00 V, Ron 282 ohm at 0.75 V} 1230 370 0 0 0.2 0.2 {layer=8}
