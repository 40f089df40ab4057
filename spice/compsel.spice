* Comparator on the filter output: input swap, strobe gating, StrongARM

.subckt compsel vdd vss outp outn clk p1e swap comp_en q
* INPUT SWAP
* The inputs are exchanged while swap is high; ullscf_cal re-inverts q in that state. The
* switches close only in a cycle with comp_en high: their bootstrap capacitors then recharge
* in every other cycle, and the comparator's kickback stays off the output.
xswi swapn swap vdd vss sg13g2_inv_1
xsls sel_s comp_en swapn vdd vss sg13g2_and2_1
xslx sel_x comp_en swap vdd vss sg13g2_and2_1
xsw1 vdd vss sel_s outp cp sw_swap
xsw2 vdd vss sel_s outn cn sw_swap
xsw3 vdd vss sel_x outn cp sw_swap
xsw4 vdd vss sel_x outp cn sw_swap

* STROBE
* High once p1e has fallen in a comp_en cycle. comp_en follows the rising clock edge by about
* 1.25 ns, before p1e has risen, so clk holds the strobe low through the first half of the
* cycle; without it a strobe fired on the stale inputs before the select switches closed.
xeni comp_enn comp_en vdd vss sg13g2_inv_1
xstb strobe p1e comp_enn clk vdd vss sg13g2_nor3_1
xcmp vdd vss cp cn strobe q strongarm
xwcp cp vss cparasitic c=5f
xwcn cn vss cparasitic c=5f
.ends compsel
