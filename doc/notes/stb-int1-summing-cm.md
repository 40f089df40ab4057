# INT1's summing nodes sit 22 to 26 mV below vcmi

The stability bench on the real loop takes each summing node from a transient of its
integrator's own network. INT1's read 0.275 to 0.278 V at tt, 0.276 to 0.278 V at ss_cold and
0.274 to 0.275 V (end of p1) at ff_hot, at -40 and 85 C: 22 to 26 mV below vcmi, outside the
0.30 +- 0.02 V window that the bench's operating-point check (project row stb_op_inputs) holds.
The other four integrators stayed within 12 mV at tt and ss_cold.

Cause: the first trim DAC. At code 32 its switched units and its fixed 32-unit reference both
pull charge of the same sign onto INT1's summing nodes every p2, so their common mode falls
until the input branches' restoring charge balances it. A whole-core tone run at tt had read
21.8 mV below vcmi at code 32 (doc/notes/trimdac-scheme.md), which agrees with this bench.

Fix: the common-mode-free trim DAC of doc/notes/trimdac-scheme.md, which has the same ports and
drops into the bench by name. Until it lands, stb_op_inputs stands on signoff/pending. The
margins are still printed and judged, since the OTA input pair works at 0.276 V (input cm range
0.25 to 0.35 V).
