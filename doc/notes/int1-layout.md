# int1 layout: floorplan and matching

INT1 (OTA, CMFB, the switches of its three branches, the short-mux logic and its capacitors)
is drawn by `layout/int1.tcl` in Magic and written to `build/layout/int1.gds` by `make layout`.
The block is 485 x 141 um (the first cut was 451 x 137 um, the second 469 x 145 um). `doc/int1_layout.png` is made from the GDS by
`layout/int1_png.py`.

## Floorplan

We use three bands, from the bottom, and a switch band beside the array:

- One row of devices, left to right: the three kit cells of the short mux, the input branch,
  the damping branch, the INT2 branch, the OTA, the CMFB. Each branch is an NMOS region
  (its switches on the left plates and the NMOS of its sw_boot cells; the switches on its
  right plates stand in the switch band) followed by one n-well for the sw_boot
  PMOS on vdd and one floating n-well per sw_boot for the two PMOS on its boosted node y.
  The OTA has a vdd n-well, an n-well of its own for the input pair (body on tail), an NMOS
  region and the two rppd zero resistors. Every region has its body tap along its bottom;
  a source strip on the region's body net is joined to the tap in metal1 and needs no stub.
- A wiring channel of metal3 tracks, one per net. Every other device terminal rises to its
  track on a metal2 stub, every capacitor terminal falls to it on a metal4 stub, with one
  via where they meet. Phases, logic and bootstrap nodes take the bottom tracks. Each
  differential pair (inp/inn, the left plates, v2, v3, the OTA's inner nodes, sp/sn,
  outp/outn) lies between two vss shield tracks, so both nets of a pair see the same
  neighbours; sp/sn and outp/outn have an empty track on each side as well. The shields
  are tied to vss by a metal4 strap at the left end. The right plates (rp/rn, drp/drn,
  erp/ern) have no track, and sp/sn have short ones: from the OTA's input pair (x = 311 and
  328 um) to where they fall from their straps beside the array (363 and 364 um).
- The capacitor array: MIM columns on metal5 bottom plates with TopMetal1 strips joining
  the top plates (see below). Every ladder column's top plate is a right plate or a
  summing node (cin1, cd1, c21: rp/rn, drp/drn, erp/ern; cf1, cb31: sn/sp); its bottom
  plate, on the driven side, falls to the channel as before. Each top plate joins its net's
  TopMetal2 strap through one TopVia2 on its TopMetal1 strip. The eight straps run across
  the array, 2 um wide, to the switch band; both nets of a pair run over the same length.
  Their heights over the lowest unit: drp 0.7, sp 5.0, sn 9.2, drn 13.5, erp 17.7, rp 21.9,
  rn 26.45, ern 30.65 um. Each net of a pair has one neighbour besides its mate, the same
  distance off as the other's (sp: drp, sn: drn; rp: erp, rn: ern, all 4.2 um, 4.55 between
  rp and rn). drp, sp, sn and drn are low enough for the short columns (cb31 4 units, cd1 5
  units), the others for 9 units. Each TopVia2 pad has both edges inside a unit, since
  TopMetal1 must keep 0.6 um from a MIM edge outside it (MIM.e); this fixed the heights.
- The switch band: one NMOS region at the right end of the array, at the height of its
  bottom dummy row, holding the twelve switches on the right plates (xrp, xrn, xsp, xsn,
  then the damping and INT2 branches' alike, drawn by `sw_n` and `sw_sum` as in the row).
  A right plate is thus its columns' TopMetal1, its strap, two metal2 risers and two
  switches, and never enters the channel. Each plate or summing-node pin rises on metal2
  to a via stack (via2 to TopVia2) under its strap; vcmo, p1eb, p2 and vss fall below the
  band and on to the channel on metal4, as a capacitor terminal does, so they cross the
  OTA's metal2 stubs without touching them. sp and sn leave their straps beside the band,
  on a via stack and a metal4 stub, for their short tracks.

Devices are drawn with vertical fingers, source/drain strips contacted over their whole
width, and a poly bar joining the gates above the diffusion (and a second bar below where
a pair has two gate nets). Sizes are those of the schematics; the OTA's RZ and CC, the
CMFB and bootstrap capacitors are set at the top of the script. The finger counts of the
OTA's output pairs differ from the schematic's ng (MP15/MP16 16 fingers of 10 um, MN13/MN14
8 of 10.625 um, for the pattern below); the total W and L are the schematic's, and LVS
compares parallel fingers as one device.

## Matching

- OTA pairs (MP1/MP2, MN3/MN4, MP9/MP10, MP15/MP16, MN13/MN14), drawn by `pair`: one
  diffusion with the common source on both ends; each drain strip serves the two fingers
  beside it, and these finger pairs run A B B A A B B A ..., so both centroids sit at the
  middle (the script refuses a finger count that is not a multiple of 4, where this cannot
  be exact). A's drains are joined by a metal1 bar and B's by a metal2 bar above the
  diffusion, each rising once to its track. At each end of the diffusion stands a real
  dummy transistor, sharing the end source strip, with its gate and outer strip on the
  source (which is also the body), so it is off and carries no current. The other devices
  (switches, the tail, cascodes and CMFB, each on its own diffusion) keep a field poly line
  at both ends; the cascodes MN5/MN6 and MP7/MP8 are side by side, not common centroid.
- The dummies are in the LVS netlist: `spice/int1_dummies.spice` lists them and
  `make build/drawn/int1.spice` puts each into its subcircuit (the OTA's, or int1's). They
  stay out of the simulated netlists: they change nothing electrically, and a cap_cmim line
  would draw a mismatch sample and move the seeded Monte Carlo runs. The sign-off compare
  drops any device whose terminals are all one net, on both sides, so these lines record
  the drawing; LVS would match without them.
- Ladder capacitors are whole 3 um cap_cmim units (13.98 fF), as `tools/ladder.py` counts
  them: cf1 127, c21 37, cd1 26, cin1 29, cb31 12 a side, in columns of at most 12 units
  standing on a common bottom row: cf1 six columns of 12 and five of 11, c21 10 9 9 9,
  cd1 12 9 5, cin1 10 10 9, cb31 8 4. The 46 columns and a middle dummy column follow
  `set order` in the script, which is mirror-symmetric about the middle column: each column's
  mirror holds the same capacitor and units on the other side. With P at distance d on
  one side and N at -d, a half's centroid is the middle column when the sum of units x d,
  signed by the side P takes, is zero for each capacitor. The order is the output of
  `tools/int1_cap_order.py`, a seeded search on these sums (seed 20261223), copied into the
  script; a test holds the two equal.
  So every half of every ladder capacitor has its centroid exactly on the middle column,
  and P and N have the same columns, hence the same height. cin1 and cd1, whose ratio sets
  INT1's gain, share the x centroid exactly; their mean heights differ by 0.037 unit pitch
  (0.13 um: 4.345 against 4.308 unit pitches), because 29 units in three columns and 26 in
  three can't give equal means (with 26 x cin1's sum equal to 29 x cd1's, cin1 would need
  four columns, 12 8 7 2, and cd1 11 8 7). A linear gradient g then moves the ratio by
  g x 0.13 um.
- Why a middle column: a mirror pair's distances are half-integers when the middle falls
  between two columns, and then the signed sum can vanish only for an even number of units;
  cf1, c21 and cin1 have odd counts. With a column in the middle the distances are whole.
  cb31 takes two columns a side, of 8 and 4 units (at distances 8 and 16: 8 x 8 = 4 x 16),
  since one column a side can't share a centroid with its mirror, nor can two equal ones.
- No cf1 P column stands next to a cf1 N column, so sp and sn do not face each other in the
  array.
- The dummy ring around the ladder array: a row of units along the bottom, under all 49
  columns, the full end columns and the middle column (12 units and one on top each), all on
  vss (88 units). The bottom row has its own metal5 and TopMetal1 strips, tied to vss through
  the three vss columns. The bottom row's units stand 2.04 um from the lowest ladder unit
  (0.6 um between units of a column, 1.8 um between columns), as the TopMetal1 spacing
  between the column's strip and the row's strip (1.64 um) and the row's own contact require
  (the second drawing took each top plate across this row on TopMetal2 and down to the
  channel; the top plates now leave on their straps over the array). Along the top, each column carries a
  shorted unit (both plates on the column's bottom-plate net) 1.7 um above its last unit;
  these are not on vss, which would take a metal5 island of their own beside the column's
  plate, and the columns' heights differ, so the top edge is not straight.
- Each ladder column's TopMetal1 strip is 1.64 um wide, the least width (it was 2.6 um):
  less coupling to the next column and less fringe to its own bottom plate.
- `tests/test_int1_units.py` holds the counts in `spice/int1.spice` and `layout/int1.tcl` to
  `spice/ladder_table.json`, checks from `set order` that every half sits on the middle
  column, that P and N have the same height, and that cin1 and cd1 agree within 0.05 unit
  pitch (a moved column and a P/N swap must be caught, a garbled order must fail), and that
  `set order` is what `tools/int1_cap_order.py` prints.

## Right plates and summing nodes off the channel

Each right plate is held at vcmo (0.55 V) in p1 and joins a summing node in p2, so its
capacitance to nets that do not follow it pumps the summing node's common mode up by about
0.25 V x Cp / (Cp + Cs), Cs = 1.42 pF a side. In the second drawing every right plate ran
the whole channel on metal3 beside its mate, with a stub from each switch and each column.
The third drawing (this one) takes them out of the channel (Floorplan: the straps and the
switch band). Extracted capacitance, the sum of every `Cw` element on the net (as below);
"second" is `signoff extract signoff/int1.toml int1` on the GDS of commit 092dd74, "third"
is `build/signoff/int1/netlists/int1.spice` of `signoff run signoff/int1.toml` on this
drawing (the same figures as `signoff extract` on it). "Pumping" leaves out the couplings
among the eight nets rp, rn, drp, drn, erp, ern, sp, sn, which carry no common-mode charge
(a right plate and any other of these are both at vcmo in p1 and both at a summing node in
p2, or the coupling is across the closed switch), and the coupling to the plate's own bottom
plate, which acts as part of its capacitor:

| net | second drawing, total | third drawing, total | second, pumping | third, pumping |
|---|---|---|---|---|
| rp | 120.3 fF | 57.5 fF | 61.7 fF | 10.0 fF |
| rn | 123.7 fF | 57.6 fF | 65.2 fF | 10.1 fF |
| drp | 95.5 fF | 53.3 fF | 53.2 fF | 17.7 fF |
| drn | 99.0 fF | 60.5 fF | 56.6 fF | 10.3 fF |
| erp | 104.1 fF | 67.8 fF | 56.2 fF | 13.7 fF |
| ern | 103.6 fF | 63.7 fF | 55.6 fF | 22.5 fF |
| sp | 172.4 fF | 145.9 fF | | |
| sn | 172.4 fF | 144.9 fF | | |
| outp | 284.4 fF | 280.8 fF | | |
| outn | 282.3 fF | 279.0 fF | | |

The aim was at most 30 fF on each right plate in total; that is not met (53 to 68 fF). What
is left is the straps: in the third drawing rp has 12.5 fF to rn and 12.3 fF to erp (the
neighbouring straps, 2.2 um apart over some 200 um), 6.8 and 6.5 fF to sn and sp (the
TopMetal1 strips of the cf1 and cb31 columns it crosses), 5.9 fF to vss and 5.5 fF to its
own bottom plate lp. TopMetal2's least space is 2 um and eight straps must land on columns of
4 to 12 units, so they cannot be spread further over the array; with the right plates'
columns spread over 24 to 32 column pitches by the common-centroid order, a strap is at least
115 to 155 um long. Two other drawings were extracted and dropped: the six right-plate straps
on TopMetal1 under the bottom dummy row, 4.5 um apart, sp and sn over the array (block 27 um
taller; right plates 60 to 76 fF, 10 to 29 fF of it to vss, the substrate under the straps),
and rp, rn, erp, ern on TopMetal2 over the array 9 um apart with sp, drp, drn, sn on
TopMetal1 under the row (right plates 47 to 63 fF). The pumping parts
are the figure the common mode follows: 41.4 fF on the side that joins sp (rn, drp, erp)
and 42.8 fF on sn's (rp, drn, ern), against 174.5 and 173.9 fF in the second drawing. The
edge straps (drp at the bottom, ern at the top) take 7 to 9 fF more than their mates, from
the bottom dummy row and from the substrate beside the array; the two sides differ by 1.4 fF.
By the formula the summing nodes should sit 7 mV above vcmi (31 mV in the second drawing).

Summing-node common mode, dac bench on the extraction (`signoff sim signoff/ullscf.toml dac
--corner C --out build/signoff/dac_C`, from this worktree after `make netlists layout`,
6.1 to 6.7 min a corner, one ngspice thread each); the second drawing's figures are the same
bench run on a copy of commit 092dd74:

| corner | second drawing | third drawing | largest distance from 0.30 V, third |
|---|---|---|---|
| tt | 0.3369 V at code 32 | 0.3195 to 0.3218 V | 21.8 mV (read from the stopped run) |
| ss_cold | 0.3324 V | 0.3146 to 0.3183 V | 18.3 mV (read from the stopped run) |
| ff_hot | 0.3396 V | 0.3222 to 0.3229 V (0.3224 at code 32) | 22.9 mV |

The aim of at most 20 mV is met at ss_cold only. At tt and ss_cold the bench stops before its
figures with its own check: the first segment's last clock moves the output by 0.00502 and
0.00821 mV (limit 0.005; the second drawing: 0.0025 and 0.0041). The third column there is
read from the bench's `meas` lines of each segment's summing-node mean, which ngspice printed
before the stop; they are not the bench's printed figure. The first segment starts from
equal outputs, and ends at -1.63 mV at tt (the second drawing: -0.97 mV). Moving drp 1.1 um
lower (its side's pumping +2.9 fF) made it worse (-1.81 mV, creep 0.0080 mV at tt), so the
pumping balance is not what sets it; the cause is not found. With the formula's 7 mV the
summing nodes would read about 0.307 V if vcmi were 0.30 V at the node; they read 0.32 V, so
some 15 mV come from elsewhere (the switches' charge and junctions are not in the figures
above); not looked into.

The int1 bench on this extraction (`signoff run signoff/int1.toml`, SIGNOFF PASS, 13.3 min)
reads a DC gain of 1.1106, 1.1114 and 1.1092 (tt, ss_cold, ff_hot; limits 1.0931 to 1.1377)
and an output offset of -0.94, -0.84 and -1.07 mV (the mean of the outputs held at +0.2 and
-0.2 V input); no right plate couples to a phase by more than 0.17 fF and the summing nodes take 0.35 fF
from p2 (2.64 fF in the second drawing); the pairs' couplings to p2 and p1eb agree within
0.03 fF, and the right plates take 0.9 fF from vcmo (13.8 fF in the second drawing).

## What the second drawing's extraction showed

Wiring capacitance on the summing nodes and outputs: the sum of every `Cw` element on the
net in the C-only extraction that `signoff run signoff/int1.toml` leaves in
`build/signoff/int1/netlists/int1.spice`:

    awk -v n=sp '$1 ~ /^Cw/ && ($2 == n || $3 == n) { s += $4 } END { print s * 1e15 }' \
        build/signoff/int1/netlists/int1.spice

| net | before | after | largest parts after |
|---|---|---|---|
| sp | 293 fF | 172 fF | vss 53, outn 28 (cf1's own fringe), sn 15, ern 12, drp 10 |
| sn | 301 fF | 172 fF | vss 57, outp 28 (cf1's own fringe), sp 15, erp 12, drn 10 |
| outp | 519 fF | 288 fF | vss 95, sn 28 (cf1's own fringe), vdd 28, outn 23, dlp 19 |
| outn | 487 fF | 286 fF | vss 94, sp 28 (cf1's own fringe), vdd 27, outp 23, dln 20 |

"Before" is the layout of the first cut (block 451 x 137 um), "after" this one, both from
`signoff run signoff/int1.toml` at tt. The part between cf1's plates (28 fF, 1.6 % of cf1;
it was 37 fF with the wider TopMetal1) is in parallel with cf1 and moves its value, not the
node's load. What cut the rest, from separate extractions of each step:

- sources joined to the body taps and the pairs' drains strapped with one stub each,
  extracted together with the new array (outputs 519 to 357 fF, summing nodes 293 to
  291 fF): the output pairs had 21 stubs of 60 um each, outp and outn beside vdd and vss;
- an empty track beside sp, sn, outp and outn (sp-sn 44 to 15 fF, outp-outn 54 to 22 fF);
  as a hand check, Magic's metal3 sidewall term, 37.7 aF/um / (s - 0.045 um), gives
  0.15 fF/um at 0.3 um and 0.05 fF/um at 0.8 um, so about 38 and 13 fF over the 258 um of
  sp's track;
- the switches onto the summing nodes with the node on their middle strip and the plate's
  stub beside the device (sp 205 to 172 fF: each summing-node stub had run 60 um between two
  plate stubs), the N side's switch drawn mirrored (see Symmetry);
- the narrower TopMetal1 strips (sp 291 to 273 fF at that step).

In that drawing the tracks were still long: sp and sn ran from the input branch (x = 84 to
88 um) to the OTA's input pair (350 and 367 um); outp and outn still run from the first
ladder columns to the CMFB, because one channel serves the whole row. The ladder caps' ratios hold as before: the fringe in
parallel is 1.6 % on cf1 P and N alike. The DC gain of INT1 with its damping branch (bench
int1, extracted, `signoff run signoff/int1.toml`) reads 1.1114, 1.1114 and 1.1100 at tt,
ss_cold and ff_hot against cin1/cd1 = 1.1154 from the ladder (the first cut: 1.1100, 1.1089,
1.1083); the record window one clock earlier reads 1.1110, 1.1110 and 1.1097.

## Symmetry

The first extraction of this drawing had the summing-node switches of both sides drawn
alike: the P side's plate riser stood 0.5 um from the gate pad of the N side's switch, which
is p2. That gave rp, drp and erp 2.9 fF each from p2 against 0.1 fF on rn, drn and ern, and
the int1 bench read an output offset of +12.1, +10.5 and +13.8 mV (tt, ss_cold, ff_hot)
against -2.2 to -2.5 mV in the first cut; its gain row still passed (1.1113, 1.1116, 1.1099).
The N side's switch is now mirrored (its gate pad on its outer side, its plate riser 2 um from
the P side's). In the extraction, each net of a pair against its mate, no coupling to a phase
now differs by more than 0.3 fF between the sides, but for the CMFB's switched-capacitor
nodes: b1 takes 0.93 fF from p1b and b2 0.01 fF, as in the first cut (1.02 fF); not changed.
With the mirrored switch the int1 bench reads an output offset of +2.3, +2.0 and +2.5 mV
(tt, ss_cold, ff_hot; the mean of the outputs held at +0.2 and -0.2 V input).

## Not done

- The OTA's loops (stb bench) are not run with the extracted loads; the stb bench still
  builds its own integrator from the schematic. As an estimate on the first cut we ran it
  once, outside CI, with INT1's output load raised by 480 fF and its summing-node capacitance
  by 290 fF a side (that cut's extracted wiring, lumped to ground): INT1's worst differential
  phase margin fell to 69.4 deg and its common-mode one to 50.5 deg (ff_hot, -40 C; limits
  55 and 45 deg), and to 70.1 and 54.6 deg at ss_cold, -40 C. The loads are now 281 and
  146 fF; that run was not repeated.
- Right plates at most 30 fF each: not met (53 to 68 fF). Sharing one right plate a side
  among the three branches (rp, drn, ern are at the same voltage in both phases, so are rn,
  drp, erp) would need one strap a side and one pair of switches, but changes spice/int1.spice;
  not done.
- The dac bench on this extraction stops at tt and ss_cold on its first segment's settling
  check (above); the whole-core configuration's dac rows are therefore not measured there on
  this drawing.
- A second row, or the OTA placed in the middle of the row beside the array, would shorten
  the output and summing-node tracks further; not done.
- The top edge of the array has shorted units on the columns' nets, not vss units, and the
  devices outside the OTA pairs keep field poly dummies.
- `signoff run signoff/ullscf.toml`, which simulates this extraction in every whole-core
  bench, was not run on this layout (only its dac bench, above); the whole-core figures in the
  README are from the first cut.
