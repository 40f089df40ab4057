* Dummy devices of int1's layout (layout/int1.tcl), for its LVS netlist only.
* `make build/drawn/int1.spice` puts each line below into the subcircuit named before its colon.
* Every dummy has all its terminals on one net, so it carries no current and adds no capacitor
* to the circuit; that is also why the simulated netlists (spice/int1.spice, cells/ota.sch) leave
* them out: a cap_cmim would draw a mismatch sample and shift the seeded Monte Carlo runs.
* The sign-off's compare drops a device whose terminals are all one net, on both sides, so these
* lines record what is drawn; they are not what makes LVS match.
*
* OTA: a dummy finger at each end of each common-centroid pair's diffusion, gate and outer
* strip on the pair's source (= its body), so it is off and both end fingers of the pair see a
* finger beside them.
ota: XMDT tail tail tail tail sg13_lv_pmos w=6u l=0.5u ng=1 m=2         $ beside MP1/MP2, on tail
ota: XMDCS vdd vdd vdd vdd sg13_lv_pmos w=2.5u l=0.3u ng=1 m=2         $ beside MP9/MP10
ota: XMDOP vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.15u ng=1 m=2         $ beside MP15/MP16
ota: XMDSN vss vss vss vss sg13_lv_nmos w=10u l=1u ng=1 m=2            $ beside MN3/MN4
ota: XMDON vss vss vss vss sg13_lv_nmos w=10.625u l=0.2u ng=1 m=2      $ beside MN13/MN14
*
* Ladder array: the vss ring (the bottom row under all 49 columns, the two end columns and the
* middle column, 12 units and one on top each) and the shorted unit on top of each ladder
* column, on that column's bottom plate.
int1: xdring vss vss cap_cmim w=3u l=3u m=88
int1: xdtcfp outp outp cap_cmim w=3u l=3u m=11
int1: xdtcfn outn outn cap_cmim w=3u l=3u m=11
int1: xdtc2p elp elp cap_cmim w=3u l=3u m=4
int1: xdtc2n eln eln cap_cmim w=3u l=3u m=4
int1: xdtcdp dlp dlp cap_cmim w=3u l=3u m=3
int1: xdtcdn dln dln cap_cmim w=3u l=3u m=3
int1: xdtcip lp lp cap_cmim w=3u l=3u m=3
int1: xdtcin ln ln cap_cmim w=3u l=3u m=3
int1: xdtcbp v3p v3p cap_cmim w=3u l=3u m=2
int1: xdtcbn v3n v3n cap_cmim w=3u l=3u m=2
