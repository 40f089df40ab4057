* Fourth integrator (L4): transfers in p1

.subckt int4 vdd vss outp outn v3p v3n v5p v5n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm
* AMPLIFIER
xota vdd vss sp sn outp outn cmc vbp vcasp vcasn vbn ota
xcmfb vdd vss outp outn cmc vcmo vbcm p1b p2b cmfb
xcfp sn outp cap_cmim w={cf4_w} l={cf4_l}
xcfn sp outn cap_cmim w={cf4_w} l={cf4_l}

* LADDER BRANCHES
xb34 vdd vss v3p v3n sn sp vcmo vcmi p2 p2eb p1 scbranch w={c34_w} l={c34_l}
xb54 vdd vss v5p v5n sp sn vcmo vcmi p2 p2eb p1 scbranch w={c54_w} l={c54_l}

* WIRING
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwsp sp vss cparasitic c=5f
xwsn sn vss cparasitic c=5f
.ends int4
