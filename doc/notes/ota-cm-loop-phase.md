# OTA common-mode loop had 16 degrees of phase margin

The first cut drove the top current sources of the folded stage (MP9, MP10) from a PMOS mirror
with L = 1 um. The mirror node carried about 0.35 pF of gate, so its pole sat near 130 MHz,
close to the common-mode crossover (about 80 MHz). The stability bench (tt) read
pm_cm_deg = 16.

Fix: L = 0.3 um on MP9, MP10 and MP12 at the same current, which moves the pole near 1 GHz.
The same bench then read pm_cm_deg = 61 at tt. With the cascodes added later for the common
mode offset (ota-cm-offset.md), and the common-mode probe injected into one configuration at a
time, it reads 61.9 at tt and at least 53.8 (ff, -40 C) at every corner and temperature tried
(tt at -40, 27 and 85 C; ss and ff at -40 and 85 C).
