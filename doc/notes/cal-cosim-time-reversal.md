The first top bench gave the logic's outputs a 10 ps d_cosim delay. Under signoff with
ngspice's default integration (trapezoidal), Icarus stopped the run's validity at six clock
edges with "time reversal ... in Icarus Shim VPI" errors. Where an output event came later
than that delay after the input that caused it, d_cosim cut the time step back to the event,
ngspice then shortened the step further, to a time Icarus had already passed, and Icarus can't
go back. With method=gear and reltol=1e-4 the same deck ran clean, by chance of step sizes.

Fix: the d_cosim delay is 1 ns, which stands for the logic's clock-to-output and wiring and is
longer than the time steps taken across a clock edge, so outputs are scheduled without cutting
the step. The bench with a stand-in core then ran clean under both integration methods
(step2_mv = 10 mV, third strobe in the expected cycle).
