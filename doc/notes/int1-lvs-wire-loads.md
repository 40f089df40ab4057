# int1's LVS refused the estimated wire loads of its cells

signoff's lvs check refuses a schematic with ideal elements, and the kit's cparasitic in
ota.sch (XCW1 to XCW4), cmfb.sch (XCW1) and in int1's own netlist counts as one. int1's netlist
dropped its wire loads, since its extraction stands in for them. The leaf schematics keep
theirs, because INT2 to INT5 are still simulated from them.

Fix: `make layout` writes `build/drawn/int1.spice`, int1's netlist followed by the xschem
netlists of ota, cmfb, sw_n and sw_boot, without their cparasitic lines, and
`signoff/int1.toml` takes it as int1's schematic. `signoff/ullscf.toml` keeps the netlists with
wire loads for INT2 to INT5; its extraction of int1 matched with them.

Magic also writes an rppd without its EXTBlock (111/0), so KLayout and Magic's GDS reader did
not see the OTA's two zero resistors as devices. `layout/int1_gds.py` adds EXTBlock over each
resistor, 0.25 um beyond its poly, which meets Rppd.d (0.18 um).
