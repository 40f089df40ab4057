# stopband_windows: droop and rejection within 0.2 dB between the windows from 8 and 9 us

Project row on stopband.window_shift_db (signoff/ullscf.toml): the largest change of droop or
rejection between two 150-clock windows of one record, from 8.03 and 9.03 us. It holds at tt
and ff_hot and was missed at ss_cold.

| attempt | what was changed | figure | run |
|---|---|---|---|
| 1 | record 15.1 us, windows from 8 and 9 us, stopband tones 0.4 Vppd, passband tones 0.1 Vppd | tt 0.12, ss_cold 1.12 (missed), ff_hot 0.11 dB | clean-clone CI of c954a0b, extracted int1 (first cut) |
| 2 | a 20.1 us record at ss_cold, to read windows from 8 to 13 us and see where the figures settle | no figure: ngspice had not ended after the bench's 90 min time-out with seven other runs on the machine (the tones' series SIN sources, found later, doc/notes/stopband-source-stack.md) | `signoff sim ... stopband --corner ss_cold`, extracted int1, on 1e26bf5 |
| 3 | sw_boot C1 14 um and M2 2 um with its wiring estimates (doc/notes/sw-boot-node-wiring.md): the extracted int1's input switches had been short of gate drive at ss_cold, which also distorted the tone (X3) | met: tt 0.115, ss_cold 0.124, ff_hot 0.122 dB | see below |

Attempt 3's figure: the clean-clone CI run of d39238e (sw_boot C1 14 um, M2 3 um) did not end
its stopband runs: their tones came from SIN sources in series, which made each run six times
slower (doc/notes/stopband-source-stack.md). With one B source a side and reltol 1e-3, on the
same circuit, `signoff sim signoff/ullscf.toml stopband` read 0.124 dB at ss_cold and 0.122 at
ff_hot (extracted int1, `--corner ss_cold,ff_hot`), and a hand run of the same deck at tt 0.115
dB. The clean-clone CI of 2e00dae read the same 0.115, 0.124 and 0.122 dB; the same deck at tt
at reltol 2e-4 (a hand run) read 0.122 dB. The row is met at every corner and is off
signoff/pending.
