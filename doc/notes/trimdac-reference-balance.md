# trimdac left 0.17 fC at code 32

In the 50-MOS DAC (one shared bottom node for all 95 units, bits selected on the top plates)
the first reference group reached dn through one 1u NMOS, while group 5 reaches dp through two
1u NMOS in series (Mt5 on p2, Mb5 on bit 5). The two paths injected and settled differently,
and code 32 left a differential charge of 0.17 fC (0.16 of a 1.02 fC step) at tt, with dp and
dn held at 0.3 V and the phases from phasegen.

Fix: Mbr, a 1u NMOS with its gate at vdd, in series with the reference switch, so both paths are
the same. Code 32 now leaves 0.0009 fC at tt, 0.0004 fC at ss, 1.08 V, -40 C and 0.005 fC at
ff, 1.32 V, 85 C. The same reasoning sets the other switch widths: the charge each active group's
switches inject grows with the number of active groups, not with the code, so the groups use
near-minimum switches (0.3u for groups 0 to 3) and the code steps stay within 0.07 of a step of
their mean at tt and within 0.08 at ff, 1.32 V, 85 C (codes 0, 1, 2, 15, 16, 31, 32, 33, 47, 48, 62, 63 run).

This note concerns the first DAC. The half-unit array that replaced it keeps the same rule: each
reference path has the three switches of a group, Mb with its gate at vdd
(doc/notes/trimdac-scheme.md).
