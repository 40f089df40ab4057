# Leaf schematics redrawn with wires

The leaf schematics were grids of devices joined only by net labels (cells/ota.sch had 92 label
pins and no wire). Each is now drawn as its circuit reads: wires on the signal path, labels for
supplies, biases and ports, the sizing reasons beside their devices, and operating points from
a .op or transient at tt, 1.2 V, 27 C beside the key devices (each text says which). Every leaf
cell and the core have a symbol (cells/*.sym) whose pins follow the .subckt order.

- ota: second stage, compensation, folding cascodes, input pair and tail, then the mirror half
  and the CMFB input column; cmg wired along the top.
- cmfb: outp and outn through CC1 and CC2 to cmc, the sampling capacitors between the p1b and
  p2b switch rows.
- bias: one column a bias output, the ibias and vbp mirror lines wired.
- strongarm: resets outside, cross-coupled pair, input pair, tail, output SR latch.
- phasegen: the clock buffers, then per phase the NOR, predriver, early and plain drivers, then
  the four boosters in pairs.
- sw_n, sw_boot, sw_swap: the switch with its bootstrap loop beside it.
- trimdac: one bit slice drawn in full and placed seven times in a row (bits 0 to 5 and the
  reference), on wired x, y, dp and dn buses.

The netlists did not change except in order. Each old schematic (commit de14964) and each new
one was netlisted with tools/netlist.sh, and the device lines compared:

```
diff <(grep -v -e '^\*' -e '^$' old/X.spice | sort) <(grep -v -e '^\*' -e '^$' build/X.spice | sort)
```

The output was empty for all nine cells. The only other difference is one blank line after the
.subckt line, which xschem writes once a cell has its own symbol. The planted Miller fault
(tests/faults/ota_miller_cut.patch) was rewritten for the new ota.sch; it still cuts CC1 from
16 x 16 to 5.1 x 5.1 um.
