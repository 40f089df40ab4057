# trimdac steps spread with the switch widths

The first netlist of the half-unit DAC switched every group's top plate out on p2, the same
phase and the same 0.3 V source voltage as xix, which drives x to vcmi. y reaches vcmo through
sw_n on the boosted p2b. At tt, p2 crosses 0.7 V (a 0.3 V source's threshold) at the same
instant for Mt and xix, while p2b crosses 0.95 V (a 0.55 V source's threshold) 0.2 ns later. So
at the end of p2 the x groups were cut off with x being released at the same moment, the y
groups with y still driven, and their turn-off charge split differently between the top plate
and the summing node. What was left over did not cancel between dp and dn and grew with the
top-plate switch width of the set groups, not with their capacitance.

On the DAC bench at tt the steps read 1.341 mV (0 to 1), 1.253 (15 to 16), 1.278 (31 to 32) and
1.325 (62 to 63): each carry that trades narrow switches for one wider group lost about 0.06 mV
for each 1 um of top-plate switch width. The 15 to 16 step was 3 uV above the 1.25 mV floor.
A charge bench with the summing nodes held at 0.3 V by sources read the same 15 to 16 step,
1.017 fC or 1.253 mV at the output.

Fix: the top-plate switches Mt of every group and of both references run on p2e, which crosses
0.7 V 0.5 ns before p2 does at tt. Each top plate is then cut off while x and y are both still driven, and the
x and y groups of a bit inject alike. The same charge bench then read 1.320, 1.305, 1.312 and
1.310 mV for those four steps, and a mean step of 1.314 mV over codes 0 to 63, the hand figure
(2.132 fF x 0.5 V / cin1 x 0.49976).

These figures were taken before the hold switches came back
(doc/notes/trimdac-clear-group-leakage.md), with clear groups floating. With both fixes the
DAC bench reads 1.311 to 1.317 mV for the four steps at tt.
