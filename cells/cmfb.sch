v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -220 0 0 {name=p3 lab=outp}
C {ipin.sym} -1100 -180 0 0 {name=p4 lab=outn}
C {opin.sym} -1100 -140 0 0 {name=p5 lab=cmc}
C {ipin.sym} -1100 -100 0 0 {name=p6 lab=vcmo}
C {ipin.sym} -1100 -60 0 0 {name=p7 lab=vbcm}
C {ipin.sym} -1100 -20 0 0 {name=p8 lab=p1b}
C {ipin.sym} -1100 20 0 0 {name=p9 lab=p2b}
T {cmfb: switched-capacitor common-mode feedback of one OTA
CC1, CC2 sense the output common mode onto cmc; in p1 (p1b high) CS1, CS2 charge to vcmo - vbcm,
in p2 (p2b high) they sit across CC1, CC2 and move cmc toward vbcm + (output cm - vcmo).
vdd is a port of the cell only; no device here uses it.
Switch figures (op tt 27C): ngspice .op at tt, 1.2 V, 27 C, driven as in benches/ota.sp (the OTA,
this cell and the bias cell), gate of the closed switch at 1.75 V (the bench's boosted phase),
Ron = 1/gds at zero Vds; nodes there: outp, outn 0.55 V, cmc 0.40 V, vbcm 0.41 V, vcmo 0.55 V.} -1100 -520 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -650 -160 1 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -650 -180 1 0 {name=l1 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -650 -140 3 0 {name=l2 sig_type=std_logic lab=vss}
N -680 -140 -760 -140 {}
C {lab_pin.sym} -760 -140 0 0 {name=l3 sig_type=std_logic lab=vcmo}
T {MS1 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p1: Ron 2.9k (a1 at 0.55 V)} -760 -100 0 0 0.2 0.2 {}
N -620 -140 -500 -140 {}
N -500 -140 -380 -140 {}
C {lab_wire.sym} -500 -140 0 0 {name=l4 sig_type=std_logic lab=a1}

C {sg13g2_pr/sg13_lv_nmos.sym} -350 -160 3 1 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -350 -180 1 0 {name=l5 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -350 -140 3 0 {name=l6 sig_type=std_logic lab=vss}
T {MS3 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p2: Ron 2.8k (outp 0.55 V)} -460 -100 0 0 0.2 0.2 {}
N -320 -140 -200 -140 {}
N -200 -140 -200 -200 {}
C {lab_pin.sym} -200 -200 1 0 {name=l7 sig_type=std_logic lab=outp}

C {sg13g2_pr/cap_cmim.sym} -500 0 2 0 {name=CS1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X hide_texts=true}
N -500 -140 -500 -30 {}
N -500 30 -500 140 {}
T {CS1 cap_cmim 7u x 7u:
~75 fF: half of CC, error
shrinks 3x a cycle, small
output load} -700 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -200 0 2 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X hide_texts=true}
N -200 -140 -200 -30 {}
N -200 30 -200 140 {}
T {CC1 cap_cmim 10u x 10u:
~150 fF sense cap; top plate
on cmc, 4x the gate load there} -180 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -650 120 1 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -650 100 1 0 {name=l8 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -650 140 3 0 {name=l9 sig_type=std_logic lab=vss}
N -680 140 -760 140 {}
C {lab_pin.sym} -760 140 0 0 {name=l10 sig_type=std_logic lab=vbcm}
T {MS2 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p1: Ron 2.3k (b1 at 0.41 V)} -760 180 0 0 0.2 0.2 {}
N -620 140 -500 140 {}
N -500 140 -380 140 {}
C {lab_wire.sym} -500 140 0 0 {name=l11 sig_type=std_logic lab=b1}

C {sg13g2_pr/sg13_lv_nmos.sym} -350 120 3 1 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -350 100 1 0 {name=l12 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -350 140 3 0 {name=l13 sig_type=std_logic lab=vss}
T {MS4 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p2: Ron 2.3k (cmc 0.40 V)} -460 180 0 0 0.2 0.2 {}
N -320 140 -200 140 {}
N -200 140 0 140 {}
N 0 140 200 140 {}
N 200 140 320 140 {}
C {lab_pin.sym} 0 140 1 0 {name=l14 sig_type=std_logic lab=cmc}
N 0 140 0 190 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 250 3 0 {name=l15 sig_type=std_logic lab=vss}
T {cmc wire} 60 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 650 -160 3 1 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 650 -180 1 0 {name=l16 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 650 -140 3 0 {name=l17 sig_type=std_logic lab=vss}
N 680 -140 760 -140 {}
C {lab_pin.sym} 760 -140 0 1 {name=l18 sig_type=std_logic lab=vcmo}
T {MS5 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p1: Ron 2.9k (a2 at 0.55 V)} 540 -100 0 0 0.2 0.2 {}
N 620 -140 500 -140 {}
N 500 -140 380 -140 {}
C {lab_wire.sym} 500 -140 0 0 {name=l19 sig_type=std_logic lab=a2}

C {sg13g2_pr/sg13_lv_nmos.sym} 350 -160 1 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 350 -180 1 0 {name=l20 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 350 -140 3 0 {name=l21 sig_type=std_logic lab=vss}
T {MS7 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p2: Ron 2.8k (outn 0.55 V)} 240 -100 0 0 0.2 0.2 {}
N 320 -140 200 -140 {}
N 200 -140 200 -200 {}
C {lab_pin.sym} 200 -200 1 0 {name=l22 sig_type=std_logic lab=outn}

C {sg13g2_pr/cap_cmim.sym} 500 0 2 0 {name=CS2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X hide_texts=true}
N 500 -140 500 -30 {}
N 500 30 500 140 {}
T {CS2 cap_cmim 7u x 7u:
same as CS1} 520 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 200 0 2 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X hide_texts=true}
N 200 -140 200 -30 {}
N 200 30 200 140 {}
T {CC2 cap_cmim 10u x 10u:
same as CC1} 220 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 650 120 3 1 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 650 100 1 0 {name=l23 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 650 140 3 0 {name=l24 sig_type=std_logic lab=vss}
N 680 140 760 140 {}
C {lab_pin.sym} 760 140 0 1 {name=l25 sig_type=std_logic lab=vbcm}
T {MS6 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p1: Ron 2.3k (b2 at 0.41 V)} 540 180 0 0 0.2 0.2 {}
N 620 140 500 140 {}
N 500 140 380 140 {}
C {lab_wire.sym} 500 140 0 0 {name=l26 sig_type=std_logic lab=b2}

C {sg13g2_pr/sg13_lv_nmos.sym} 350 120 1 0 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 350 100 1 0 {name=l27 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 350 140 3 0 {name=l28 sig_type=std_logic lab=vss}
T {MS8 w=0.3u l=0.13u: small: ~1 ns
with 75 fF at the boosted gate; 1 um
gave +9 mV of CM offset from charge
injection
op tt 27C, p2: Ron 2.3k (cmc 0.40 V)} 240 180 0 0 0.2 0.2 {}
