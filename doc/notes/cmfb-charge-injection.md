# CMFB switches shifted the output common mode by +9 mV

With 1 um wide switches the CMFB's channel charge and gate overlap kicked cmc and the switched
caps on every edge. A transient with the phases running (OTA, CMFB and bias cell in a
capacitive feedback loop, started from both rails) showed the output common mode 9 mV above its
operating-point value at tt and 10.3 mV above 0.55 V at ff_hot, with 19 to 25 mV of ripple.

Fix: 0.3 um switches (about 1 ns with the 75 fF sample caps at the boosted gate). The same
transient then settled at 0.5496 V (tt), 0.5522 V (ss_cold) and 0.5504 V (ff_hot), with 6 to
8 mV of ripple, and recovered from either rail within 0.4 us.
