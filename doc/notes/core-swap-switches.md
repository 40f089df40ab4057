# Comparator input switches held on from power-up

In the first core the four sw_boot switches in front of the strongarm were selected by swap
and its inverse, so two of them were on from power-up and for the whole search. Their
bootstrap capacitors never charged: at ss, 1.08 V, -40 C the gate sat at 0.99 V, the
comparator inputs floated, and a shortened top run took a wrong decision.

Fix: each pair closes only in a cycle with comp_en high (AND2 of comp_en with swap or its
inverse), so its capacitor recharges in every other cycle, no switch is held on for long, and
the comparator's kickback stays off the filter output between strobes.
