# Stability bench operating point failed at some corners

The stb deck's operating point stalled at typical, -40 C, and later at ss_cold after a change
to the Miller network alone (gmin stepping and source stepping both failed, then the transient
operating point stopped with "timestep too small"). The deck printed its failing figures
(-1000), as it should, but the stability rows could not be judged there.

Fix: a .nodeset in each configuration on the outputs (0.55 V), summing nodes (0.3 V), cmc and
the OTA's first-stage nodes. Even so, at ff_hot dynamic and true gmin stepping both failed and
source stepping took about 7 minutes a run. `option rshunt=1e12` in the deck's control block
(1 Tohm from every node to ground, far above every impedance that matters) lets dynamic gmin
stepping finish at every point, about 40 s a run. All seven corner and temperature points
tried then converge, with and without the Miller-cut fault. The ota bench has the same
.nodeset and option.
