# ullscf_cal through the kit's OpenROAD flow

`flow/run.sh` (bench `flow`) takes rtl/ullscf_cal.sv (default parameters) through
OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2, in $SIGNOFF_DIR/flow or build/flow,
then times the routed block with flow/report.tcl and prints its figures with flow/figures.py
(tests: tests/test_flow_figures.py on excerpts of one run in tests/cases/flow).

Settings (flow/config.mk, flow/ullscf_cal.sdc): 40 ns clock on clk; CORNERS = slow fast
(sg13g2_stdcell slow 1.08 V 125 C, fast 1.32 V -40 C); 5 % derate on cell and net delays,
early 0.95 and late 1.05 (flow/derate.tcl, sourced by the flow after each read_sdc from a
run-time platform folder of links; write_sdc carries it into 6_final.sdc); HOLD_SLACK_MARGIN
0.1 ns; CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100; tracks 0.48 x 0.42 um on Metal1 to Metal5;
global-route layer adjustment 0.3; FILL_CELLS fill_1 and fill_2 only; OR_SEED 42; die 160 um
square, core 120 um; NUM_CORES 2 (FLOW_CORES). en is a false path (asynchronous clear, released
into the sequence only through the two-stage synchroniser); q has input delays 15 ns (min) and
30 ns (max) after the rising edge, as the strobe opens when clk falls; outputs 30 ns max and 0
min output delay, 50 fF each. The SDC says why.

Figures (`signoff sim signoff/ullscf.toml flow --corner tt --out /tmp/flow_sim -j 1`, routed
layout with OpenRCX parasitics): setup slack 7.514 ns slow, 8.848 ns fast; hold slack 0.518 ns
slow, 0.088 ns fast; 0 violations after detailed routing (23, 19, then 0 over the router's
iterations). 315 cells, 32 of them sg13g2_dfrbp. 1 min 14 s wall, 1 min 17 s user CPU.

Cross-checks: the same routed block timed with the derate removed from the SDC gives 7.647,
8.903, 0.553 and 0.102 ns, so the derate is applied. Setup at slow: 10 ns left after the q
input delay of 30 ns, less 0.2 ns uncertainty and about 2.3 ns of logic, agrees with 7.5 ns.

Not done: no KLayout DRC or LVS of the flow's GDS (`make lvs` fails as installed); the flow's
GDS and netlist are not used by any other bench; no planted fault for the flow.
