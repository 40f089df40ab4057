# OTA open-loop phase margin under 55 deg at ff, -40 C

The ota bench (one OTA with its CMFB and the bias cell, 2 pF a side, outside signoff) read
54.6 deg at ff, 1.32 V, -40 C against the 55 deg budget, with a 327 MHz GBW. The fast cold
corner raises the first stage's gm more than it moves the second pole (gm of MN13/MN14 over
the 2 pF load), so the crossover walks up to that pole.

Lengthening RZ alone does not help: it lowers the compensation zero, which raises the GBW as
much as it adds lead (l = 4.8, 5.4, 6.0 um read 54.8, 54.1, 52.1 deg). A larger CC does. We
took CC1/CC2 from 15.5 x 15.5 um to 16 x 16 um (about 0.37 to 0.39 pF) and RZ1/RZ2 from
l = 4.2 um to 4.6 um (about 1.1 to 1.2 kohm), which restores the typical GBW that the larger
CC alone lowered (225 MHz with CC alone, 232 MHz with both).

| ota bench | DC gain (dB) | GBW (MHz) | PM (deg) | current (mA) |
|---|---|---|---|---|
| tt, 27 C, before | 65.2 | 234.2 | 61.8 | 1.25 |
| tt, 27 C, after | 65.2 | 232.5 | 65.7 | 1.25 |
| ff, 1.32 V, -40 C, before | 68.2 | 326.7 | 54.6 | 1.38 |
| ff, 1.32 V, -40 C, after | 68.2 | 328.6 | 58.0 | 1.38 |

The other corners after the change are in the README. The planted Miller fault now cuts the
16 um capacitor to 5.1 um.
