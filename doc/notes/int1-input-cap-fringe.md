# INT1's input capacitor gained 9 % in layout against 2.6 % on the ladder units

The first layout drew cin1 as 100 trim DAC units of 1.6 um, as the ladder table had it, and
every other ladder capacitor in 3 um units. Magic's C-only extraction put 37.5 fF between rp
and lp in parallel with cin1's 409.6 fF (9.2 %), against 9.5 fF on cd1's 363.5 fF (2.6 %).
The extra capacitance is the fringe of the TopMetal1 strip and of the MIM contact edges to
the metal5 bottom plate, about 0.37 fF for every unit whatever its size, so it weighs three
times more on a 4.1 fF unit than on a 14 fF one. The extracted INT1 read a DC gain of 1.192
against the ladder's cin1/cd1 of 1.127 (+5.8 %), which would have moved the passband gain by
about +0.5 dB.

Fix: `tools/ladder.py` still scales INT1's input to 100 trim DAC units, then rounds it to whole
ladder units like every other capacitor: 29 units, 405.4 fF (1 % less). All ladder
capacitors of INT1 now gain 2.0 to 2.7 % in extraction, and the extracted DC gain reads 1.110
against 29/26 = 1.1154 (bench int1, tt). The trim DAC's step at the output grows by the same
1 % (1.2625 mV a code); the trim DAC schematic was not changed.
