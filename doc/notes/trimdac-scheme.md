# Trim DAC: a common-mode-free array of opposite-swing half units

## Why the first DAC changes

The first trimdac has one bottom node x for all 95 units of Cu = 4.1 fF (1.6 x 1.6 um). x sits
at vcmo in p1 and at vcmi in p2, so each unit whose top plate meets a summing node in p2 moves
-Cu x 0.25 V onto it. The code's units go to dp (INT1's sn) and a fixed 32-unit reference goes
to dn. Both charges have the same sign, so the summing-node common mode falls with the code: a
2 us tone run at tt read INT1's summing nodes 10.9 mV below vcmi at code 0 and 21.8 mV at code
32, the step was 9.46 mV (tt) and 8.83 mV (ss_cold) for 10 mV, and the span about -38/+34 mV.

One code is 1.02 fC differential, half a 4.1 fF unit a side at 0.25 V. Whole units in a
complementary group either cancel the trim or step 2.5 mV, so the new array uses half units
and two bottom nodes that swing in opposite directions.

## Scheme

- Half unit Ch = Cu / 2, about 2.05 fF. The ladder keeps cu = 4.096 fF as the code unit and
  cin1 = 100 cu, so Ch is cin1 / 200; the cell states the w and l it uses.
- Bottom node x: vcmo in p1 (sw_boot on p1, as now), vcmi in p2 (sw_n on p2). It falls by
  0.25 V into p2.
- Bottom node y: vcmi in p1 (sw_n on p1), vcmo in p2 (sw_boot on p2). It rises by 0.25 V into
  p2.
- Bit k (k = 0..5) has two groups of 2^k half units each, one on x and one on y. Each group's
  top plate is held at vcmi in p1e (as now); in p2, with the bit set, the x group meets dp and
  the y group meets dn; with the bit clear, both top plates stay at vcmi (hold switch on the
  inverted bit, as now).
- Reference: 32 half units on x meet dn in p2 and 32 half units on y meet dp in p2, every
  cycle, so that code 32 gives no differential charge.
- Charge in p2 at code k: dp gets (32 - k) x Ch x 0.25 V, dn gets (k - 32) x Ch x 0.25 V.
  Differential (dp - dn): (32 - k) x Cu x 0.25 V, as the first DAC (one code = 1.02 fC, a
  higher code raises the output). Common mode: zero at every code, to the mismatch of the
  units and of the switches.
- Each summing node meets the same number of top-plate switches at every code (the set bits'
  x groups and the y reference on dp, the set bits' y groups and the x reference on dn), so
  switch charge injection is common to both sides and does not grow differentially with the
  code.
- Inactive groups draw their charge from vcmi, not from the summing nodes; x and y draw
  opposite charges from vcmi and from vcmo, so the references see less net kick than now.
- Span unchanged: code 0 is -40 mV, code 63 is +38.75 mV, 1.25 mV a code at the output.
- Cost: 2 x 95 = 190 half units (390 fF, as the 95 units now), about 90 MOS against 50.

## Rows that hold it

The DAC bench (INT1 with the trim DAC, not the whole core) prints, at every corner, the
smallest and largest code step in mV at the output (project row: 1.25 to 1.40 mV) and the shift
of INT1's summing-node common mode at codes 0 and 63 from its value at code 32 (project row:
within 5 mV).
