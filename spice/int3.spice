* Third integrator (C3): bridged to the first and fifth for the elliptic zeros; transfers in p2

.subckt int3 vdd vss outp outn v1p v1n v2p v2n v4p v4n v5p v5n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm
* AMPLIFIER
xota vdd vss sp sn outp outn cmc vbp vcasp vcasn vbn ota
xcmfb vdd vss outp outn cmc vcmo vbcm p1b p2b cmfb
xcfp sn outp cap_cmim w={cf3_w} l={cf3_l}
xcfn sp outn cap_cmim w={cf3_w} l={cf3_l}

* LADDER BRANCHES
xb23 vdd vss v2p v2n sn sp vcmo vcmi p1 p1eb p2 scbranch w={c23_w} l={c23_l}
xb43 vdd vss v4p v4n sp sn vcmo vcmi p1 p1eb p2 scbranch w={c43_w} l={c43_l}
xbb13p sp v1p cap_cmim w={cb13_w} l={cb13_l}
xbb13n sn v1n cap_cmim w={cb13_w} l={cb13_l}
xbb53p sp v5p cap_cmim w={cb53_w} l={cb53_l}
xbb53n sn v5n cap_cmim w={cb53_w} l={cb53_l}

* WIRING
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwsp sp vss cparasitic c=5f
xwsn sn vss cparasitic c=5f
.ends int3
