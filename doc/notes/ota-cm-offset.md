# Output common mode off by up to 14 mV at the corners

The SC CMFB only level-shifts cmc by vcmo - vbcm, so the output common mode lands at
vcmo + (cmc the OTA needs - vbcm). Any current-ratio error between the OTA and the bias cell
shows up there directly. Two were found with the stability bench's operating point:

- The CM mirror's diode (MP12) sat at Vsd ~0.6 V while its copies (MP9, MP10) sat at ~0.25 V at
  ss_cold, so the copies gave less than twice its current: the output common mode read 14 mV
  high at ss_cold.
- The CM input device (MN11) sat at Vds ~0.8 V against ~0.35 V on its replica diode in the bias
  cell: 9.4 mV low at ff_hot.

Fix: a PMOS cascode (MP17, gate vcasp) under MP12, an NMOS cascode (MN18, gate vcasn) over MN11,
an exact copy of MN11 and MN18 in the bias cell for vbcm (MB12, MB16), and cascodes on the
bias cell's vbp copies that feed vbn and vbcm (MB17, MB18). The operating-point output common
mode then reads 0.5468 V at tt, 0.5502 V at ss_cold, 0.5466 V at ff_hot and 0.5427 V at ff,
-40 C (worst). What is left is mostly the OTA tail's Vsd differing from its copies in the bias
cell. No mismatch sample has been run.
