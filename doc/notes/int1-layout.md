# int1 layout: floorplan and matching

INT1 (OTA, CMFB, the switches of its three branches, the short-mux logic and its capacitors)
is drawn by `layout/int1.tcl` in Magic and written to `build/layout/int1.gds` by `make layout`.
The block is 451 x 137 um. `doc/int1_layout.png` is made from the GDS by
`layout/int1_png.py`.

## Floorplan

We use three bands, from the bottom:

- One row of devices, left to right: the three kit cells of the short mux, the input branch,
  the damping branch, the INT2 branch, the OTA, the CMFB. Each branch is an NMOS region
  (its switches and the NMOS of its sw_boot cells) followed by one n-well for the sw_boot
  PMOS on vdd and one floating n-well per sw_boot for the two PMOS on its boosted node y.
  The OTA has a vdd n-well, an n-well of its own for the input pair (body on tail), an NMOS
  region and the two rppd zero resistors. Every region has its body tap along its bottom.
- A wiring channel of metal3 tracks, one per net. Every device terminal rises to its
  track on a metal2 stub, every capacitor terminal falls to it on a metal4 stub, with one
  via where they meet. Phases, logic and bootstrap nodes take the bottom tracks. Each
  differential pair (inp/inn, the branch plates, v2, v3, the OTA's inner nodes, sp/sn,
  outp/outn) lies between two vss shield tracks, so both nets of a pair see the same
  neighbours. The shields are tied to vss by a metal4 strap at the left end.
- The capacitor array: MIM columns on metal5 bottom plates with TopMetal1 strips joining
  the top plates, leaving through a TopVia1 below the column.

Devices are drawn with vertical fingers, source/drain strips contacted over their whole
width, and a poly bar joining the gates above the diffusion (and a second bar below where
a pair has two gate nets). Sizes are those of the schematics; the OTA's RZ and CC, the
CMFB and bootstrap capacitors are set at the top of the script.

## Matching

- Input pair MP1/MP2 (8 fingers each, L = 0.5 um) in one diffusion on a common tail source,
  fingers ABBA ABBA ABBA ABBA, so both centroids are at its middle; MP1's gates on the top
  bar, MP2's on the bottom bar. MN3/MN4, MP9/MP10 and MP15/MP16 share a diffusion the
  same way, and MN13/MN14 with their two gate bars. A dummy poly line stands at both ends
  of every diffusion (field poly, no transistor).
- Ladder capacitors are whole 3 um cap_cmim units (13.98 fF), as `tools/ladder.py` counts
  them: cf1 127, c21 37, cd1 26, cin1 29, cb31 12 a side. Each capacitor is split into
  columns of at most 12 units. One side's 22 columns follow a fixed order that spreads cf1
  and places the small capacitors about the middle, and each column is drawn for both sides
  next to each other, P N or N P by turns, so the two sides share a centroid. A full column
  of dummy units stands at each end of the ladder array and each column carries a shorted
  dummy unit on top; the bottom of the columns has none, because the TopMetal1 strip leaves
  there.
- `tests/test_int1_units.py` holds the counts in `spice/int1.spice` and `layout/int1.tcl` to
  `spice/ladder_table.json`.

## What the extraction shows

The C-only extraction adds 2.0 to 2.7 % in parallel to every ladder capacitor (fringe of
the TopMetal1 strip to the bottom plate), so their ratios hold. The DC gain of INT1 with its
damping branch (bench int1, tt) reads 1.110 against cin1/cd1 = 1.1154 from the ladder, with
2 mV of output offset. The summing nodes carry about 300 fF and the outputs about 500 fF
of wiring each, far above the 5 and 20 fF estimated on the schematic, because every net
runs along the one channel of a 450 um row. Of that, sp-sn and outp-outn are about 78 fF
each, and 180 fF of each output is to the vss shields and the substrate.

## Not done in this first cut

- The OTA's loops (stb bench) are not run with the extracted loads; the stb bench still
  builds its own integrator from the schematic. As an estimate we ran it once, outside CI,
  with INT1's output load raised by 480 fF and its summing-node capacitance by 290 fF a side
  (the extracted wiring, lumped to ground): INT1's worst differential phase margin fell to
  69.4 deg and its common-mode one to 50.5 deg (ff_hot, -40 C; limits 55 and 45 deg), and
  to 70.1 and 54.6 deg at ss_cold, -40 C.
- The row is long and the channel holds every net. A second row, or the capacitor
  array placed beside the OTA, would shorten the output and summing-node tracks.
- No dummy capacitor row at the bottom of the array, and the shorted dummy fingers on the
  diffusions are poly only.
