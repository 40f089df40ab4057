* First integrator: input short mux, termination, trim DAC input; transfers in p2
* Its capacitors are whole ladder units of 3 um (14 fF), as drawn in layout/int1.tcl; the
* counts are those of spice/ladder_table.json.
* It is drawn, so it carries no estimated wire loads: its extraction stands in for them.

.subckt int1 vdd vss inp inn short_in outp outn v2p v2n v3p v3n sp sn vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm
* AMPLIFIER
xota vdd vss sp sn outp outn cmc vbp vcasp vcasn vbn ota
xcmfb vdd vss outp outn cmc vcmo vbcm p1b p2b cmfb
xcfp sn outp cap_cmim w=3u l=3u m=127          $ cf1
xcfn sp outn cap_cmim w=3u l=3u m=127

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
xcip rp lp cap_cmim w=3u l=3u m=29            $ cin1
xcin rn ln cap_cmim w=3u l=3u m=29

* DAMPING BRANCH (spice/scbranch.spice, outputs onto the summing nodes)
xdlp vdd vss p1 outp dlp sw_boot
xdln vdd vss p1 outn dln sw_boot
xdrp drp vcmo p1eb vss sw_n
xdrn drn vcmo p1eb vss sw_n
xdtp dlp vcmi p2 vss sw_n
xdtn dln vcmi p2 vss sw_n
xdsp drp sp p2 vss sw_n
xdsn drn sn p2 vss sw_n
xdcp drp dlp cap_cmim w=3u l=3u m=26           $ cd1
xdcn drn dln cap_cmim w=3u l=3u m=26

* INT2 BRANCH (spice/scbranch.spice)
xelp vdd vss p1 v2p elp sw_boot
xeln vdd vss p1 v2n eln sw_boot
xerp erp vcmo p1eb vss sw_n
xern ern vcmo p1eb vss sw_n
xetp elp vcmi p2 vss sw_n
xetn eln vcmi p2 vss sw_n
xesp erp sp p2 vss sw_n
xesn ern sn p2 vss sw_n
xecp erp elp cap_cmim w=3u l=3u m=37           $ c21
xecn ern eln cap_cmim w=3u l=3u m=37

* BRIDGE FROM INT3
xbb31p sp v3p cap_cmim w=3u l=3u m=12          $ cb31
xbb31n sn v3n cap_cmim w=3u l=3u m=12

.ends int1
