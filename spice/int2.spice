* Second integrator (L2): transfers in p1

.subckt int2 vdd vss outp outn v1p v1n v3p v3n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm
* AMPLIFIER
xota vdd vss sp sn outp outn cmc vbp vcasp vcasn vbn ota
xcmfb vdd vss outp outn cmc vcmo vbcm p1b p2b cmfb
xcfp sn outp cap_cmim w={cf2_w} l={cf2_l}
xcfn sp outn cap_cmim w={cf2_w} l={cf2_l}

* LADDER BRANCHES
xb12 vdd vss v1p v1n sn sp vcmo vcmi p2 p2eb p1 scbranch w={c12_w} l={c12_l}
xb32 vdd vss v3p v3n sp sn vcmo vcmi p2 p2eb p1 scbranch w={c32_w} l={c32_l}

* WIRING
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwsp sp vss cparasitic c=5f
xwsn sn vss cparasitic c=5f
.ends int2
