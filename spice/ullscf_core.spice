* ullscf analog core: phases, bias, five integrators, trim DAC, comparator with its input swap

.include ladder_caps.spice
.include scbranch.spice
.include int1.spice
.include int2.spice
.include int3.spice
.include int4.spice
.include int5.spice
.include compsel.spice

.subckt ullscf_core vdd vss inp inn outp outn clk vcmo vcmi ibias t0 t1 t2 t3 t4 t5
+ short_in swap comp_en q
* CLOCKS AND BIAS
xphase vdd vss clk vcmo p1 p1e p2 p2e p1b p1eb p2b p2eb phasegen
xbias vdd vss ibias vbp vcasp vcasn vbn vbcm bias

* LADDER
xint1 vdd vss inp inn short_in v1p v1n v2p v2n v3p v3n s1p s1n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int1
xint2 vdd vss v2p v2n v1p v1n v3p v3n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int2
xint3 vdd vss v3p v3n v1p v1n v2p v2n v4p v4n outp outn vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int3
xint4 vdd vss v4p v4n v3p v3n outp outn vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int4
xint5 vdd vss outp outn v3p v3n v4p v4n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int5

* TRIM DAC
* dp takes the set bits' x groups and the y reference; on INT1's sn it acts as a positive
* input, so a higher code raises the output.
xdac vdd vss t0 t1 t2 t3 t4 t5 s1n s1p vcmo vcmi p1 p1e p2 p2e p1b p2b trimdac

* COMPARATOR
xcomp vdd vss outp outn clk p1e swap comp_en q compsel

* REFERENCE DECOUPLING
* The series rsil damps the capacitor: the cap_cmim model's own 55 mohm alone with 10 pF gives
* a 0.55 ps time constant on the node every sampling switch kicks.
xrdo vcmo vcmo_d vss rsil w=10u l=5u   $ about 4 ohm, 40 ps with the capacitor
xdco vcmo_d vss cap_cmim w=80u l=80u   $ about 10 pF: holds vcmo through each phase's kick
xrdi vcmi vcmi_d vss rsil w=10u l=5u
xdci vcmi_d vss cap_cmim w=80u l=80u
.ends ullscf_core
