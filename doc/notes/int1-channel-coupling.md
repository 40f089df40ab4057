# Phase tracks beside rp and rn gave INT1 a 55 mV output offset

The first wiring channel took its tracks in the order in which the nets first appeared along
the row. The track of rp ended up beside p1eb and that of rn beside p2, with 25.8 and 26.8 fF
of coupling over some 200 um, each on one side only. At the edges of p1eb and p2 this put a
different charge on each side of cin1 every cycle. Bench int1 at tt read the output 293 mV
and -183 mV for +-0.2 V at the input: a 55 mV output offset (the schematic: 0.02 mV).

Fix: the script sets the track order. Phases, logic and bootstrap nodes take the bottom of the
channel; every differential pair lies between two vss shield tracks, so both of its nets see
the same neighbours. No phase now couples more than 1 fF to rp or rn, and the same bench
reads 2.2 mV of output offset. The shields cost 22 tracks (11 um of height).
