* Fifth integrator (C5): the output, held through p1; transfers in p2

.subckt int5 vdd vss outp outn v3p v3n v4p v4n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm
* AMPLIFIER
xota vdd vss sp sn outp outn cmc vbp vcasp vcasn vbn ota
xcmfb vdd vss outp outn cmc vcmo vbcm p1b p2b cmfb
xcfp sn outp cap_cmim w={cf5_w} l={cf5_l}
xcfn sp outn cap_cmim w={cf5_w} l={cf5_l}

* LADDER BRANCHES
xb45 vdd vss v4p v4n sn sp vcmo vcmi p1 p1eb p2 scbranch w={c45_w} l={c45_l}
xbd5 vdd vss outp outn sp sn vcmo vcmi p1 p1eb p2 scbranch w={cd5_w} l={cd5_l}
xbb35p sp v3p cap_cmim w={cb35_w} l={cb35_l}
xbb35n sn v3n cap_cmim w={cb35_w} l={cb35_l}

* WIRING
xwop outp vss cparasitic c=40f         $ output pins and the comparator, estimated
xwon outn vss cparasitic c=40f
xwsp sp vss cparasitic c=5f
xwsn sn vss cparasitic c=5f
.ends int5
