# Ladder table: the prototype's sixth digit moved from host to host

A clean-clone CI on an 8-core AMD EPYC host (numpy 2.4.6 dispatching x86-64-v3, the pinned
scipy 1.17.1) failed `tests/test_ladder.py::test_generated_files_are_current`: the regenerated
`spice/ladder_table.json` read C1 = 3.894120486 against the committed 3.894133289 (3.3e-6),
with C5, the swing scales and the continuous capacitors moved by the same order. The SPICE
table and the decks' starts were the same to the byte: no quantised capacitor changed.

Cause: `prototype()` fitted the five free elements to the elliptic magnitude by least squares
from four starting points and kept the smallest error. All four ended at 1.85e-9 dB with C1
and C5 up to 4e-6 apart, and which one won, and where each stopped, fell to the last bits of
numpy's SIMD paths and OpenBLAS's kernel: the same host gave C1 = 3.894120486 as it is,
3.894118510 with numpy held to its x86-64-v2 baseline, and 3.894130210 with OpenBLAS's
Prescott kernel. The problem, not the fit, is at fault. A doubly terminated lossless ladder
passes full power at its reflection zeros, so there the response does not move to first order
with any element (Orchard's argument for its low sensitivity); matching the response, or even
the five poles to the last bit (tried here: from the four starts the elements still spread by
1e-6), fixes the elements only to about the square root of the arithmetic's error. The earlier
fix for the mirror twin (ladder-mirror-twin.md) chose between two solutions; it could not
make either one sharp.

Fix: no fit. `prototype()` now synthesises the ladder as Darlington's method does. Feldtkeller's
equation gives F(s) F(-s) = D(s) D(-s) - N(s) N(-s), and with u = s^2 that product is
-u (u + a)^2 (u + b)^2; a + b and ab are read from its three leading coefficients, so the
double reflection zeros come from sums and products and never from a root finder. The input
admittance (D - F) / (D + F) then yields C1 by partial removal at the higher transmission
zero, the L2 C2 tank by its residue there, C3 and L4 C4 the same way at the lower zero, and
C5 beside a load that comes out at 1 ohm to 1e-13. Each step checks its remainder, its sign
and that the element is real, and the finished ladder must give the elliptic response to
1e-9 (complex, over the old fit grid); anything else is a SpecError.

Figures of the change (this host):
- elements against the committed fit: C1 -9.2e-7, C5 +1.09e-6, L2, C2, L4, C4 within 4e-8,
  C3 3e-9; ladder_caps.spice, tone_start.spice and stopband_start.spice unchanged to the byte;
- poles perturbed by 1e-15 relative move the elements by at most 1e-13;
- the generated json is byte-identical as it is, with numpy held to its baseline, and with
  OpenBLAS's Prescott, Sandybridge and Zen kernels (each by test_generated_files_are_current).

The test `test_prototype_does_not_depend_on_the_host` runs `prototype()` with numpy on its
baseline paths and with the Prescott kernel and compares within 1e-12; against the old fit it
failed (C1 3.894118510 against 3.894120486). What was not run: a second physical host.
