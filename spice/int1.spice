* First integrator: input short mux, termination, trim DAC input; transfers in p2

.subckt int1 vdd vss inp inn short_in outp outn v2p v2n v3p v3n sp sn vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm
* AMPLIFIER
xota vdd vss sp sn outp outn cmc vbp vcasp vcasn vbn ota
xcmfb vdd vss outp outn cmc vcmo vbcm p1b p2b cmfb
xcfp sn outp cap_cmim w={cf1_w} l={cf1_l}
xcfn sp outn cap_cmim w={cf1_w} l={cf1_l}

* INPUT BRANCH WITH SHORT MUX
* The input is taken in p1 while short_in is low, vcmo while it is high; the gates lag p1
* by two cells, so the bottom plate still opens after the early phase.
xinv p1n p1 vdd vss sg13g2_inv_1
xnor pin p1n short_in vdd vss sg13g2_nor2_1
xand psh p1 short_in vdd vss sg13g2_and2_1
xlp vdd vss pin inp lp sw_boot
xln vdd vss pin inn ln sw_boot
xmp vdd vss psh vcmo lp sw_boot
xmn vdd vss psh vcmo ln sw_boot
xrp rp vcmo p1eb vss sw_n
xrn rn vcmo p1eb vss sw_n
xtp lp vcmi p2 vss sw_n
xtn ln vcmi p2 vss sw_n
xsp rp sn p2 vss sw_n
xsn rn sp p2 vss sw_n
xcip rp lp cap_cmim w={cin1_w} l={cin1_l}
xcin rn ln cap_cmim w={cin1_w} l={cin1_l}
xwlp lp vss cparasitic c=12f           $ input mux wiring, estimated
xwln ln vss cparasitic c=12f

* LADDER BRANCHES
xbd1 vdd vss outp outn sp sn vcmo vcmi p1 p1eb p2 scbranch w={cd1_w} l={cd1_l}
xb21 vdd vss v2p v2n sp sn vcmo vcmi p1 p1eb p2 scbranch w={c21_w} l={c21_l}
xbb31p sp v3p cap_cmim w={cb31_w} l={cb31_l}
xbb31n sn v3n cap_cmim w={cb31_w} l={cb31_l}

* WIRING
xwop outp vss cparasitic c=20f         $ output to four branches, estimated
xwon outn vss cparasitic c=20f
xwsp sp vss cparasitic c=5f
xwsn sn vss cparasitic c=5f
.ends int1
