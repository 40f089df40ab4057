# phasegen non-overlap was too short at ff, 85 C

In the first cut a phase group was released as soon as the other group's boosted line began to
fall. The loaded plain lines and the boosted lines have slow tails, so the non-overlap measured
at vdd/2 was 0.13 ns at ff, 1.32 V, 85 C, and the early lead (p1 against p1e) was 0.21 ns. That
was fixed with two kit delay cells in each feedback path and a longer one for the early lead,
which gave 0.67 ns, but cost about 100 MOS and a long chain of edges after each clock edge.

The 44-MOS cut (one NOR, one predriver and one driver per line, each phase released by the other
phase's plain line, boosters pulled down into their own line) first gave 0.30 ns at vdd/2
(0.21 ns at 0.3 V) and an early lead of 0.19 ns at ff, 85 C: with full-size gates the chain from
one phase's fall to the other's rise was too quick.

Fix, with no added stage: the NOR that starts a phase has a 0.33u series pull-up, its predriver
and the NOR that ends the plain line have 0.8u pull-downs, and the NOR inputs from the other
phase and from the early line trip low (wide NMOS). With 0.45 pF on each plain and 0.27 pF on
each boosted line and a 48 % duty clock: at ff, 1.32 V, 85 C the non-overlap is 0.68 ns at
vdd/2 and 0.54 ns at 0.3 V, the early lead 0.36 ns; at ff, 1.32 V, -40 C 0.64 ns and 0.52 ns;
at tt 0.99 ns, early lead 0.50 ns; at ss, 1.08 V, -40 C the shortest phase (p1e) is 16.81 ns
wide, non-overlap 1.63 ns, early lead 0.79 ns.
