# Ladder table: the mirror twin

On a fresh host `python3 tools/ladder.py` wrote a different capacitor table from the committed
one, so `tests/test_ladder.py::test_generated_files_are_current` would have failed there, and a
`make ladder` would have changed the filter.

Cause: with Rs = RL the doubly terminated prototype has a mirror twin (C1 and C5, L2 and L4
exchanged) with the same response. The fit tried both zero assignments and kept the smaller
error, and both fit to 1.85e-9 dB, so the choice fell to the last bits of the host's BLAS. The
twin quantises differently: its table read 83.5 dB at 2.125 MHz and 74.3 dB at 3 MHz against
the committed 59.1 and 71.4 dB, and a gain of -6.29 dB.

Fix: the higher zero goes to L2 (the committed design), and the twin is tried only if that
assignment does not fit. The json table is written to ten digits, and the test compares it
within 1e-9 and the SPICE table exactly. A test checks that the prototype puts the higher zero
on L2. The committed capacitors did not change.

The fit itself is gone: it left C1 and C5 uncertain to a few parts in 1e6 from host to host,
and the prototype is now synthesised, the higher zero first (ladder-host-digits.md).
