# Calibration: swap left high after cal_done

The first run of the logic testbench (tests/logic/cal_bench.sv, `python3 tools/logic_bench.py`)
failed every calibration on one check: swap stayed high after the twelfth decision, through
cal_done and for as long as en stayed high. The sequencer cleared short_in and comp_en at the end
but left swap set from search B, so the comparator idled with its inputs crossed, and any later
read of its decision (for test) came out inverted.

Fix: the last decision clears swap together with short_in, in the same clock edge that raises
cal_done. The timing is unchanged (W0 = 150, W = 96, twelve decisions in the same cycles, done
at cycle 1317 after en rose), and the whole-core top bench, which ends at the third decision,
sees the same sequence. After the fix the testbench reads failures = 0 over its 22 cases.
