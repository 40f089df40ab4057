# 5 % on-chip variation at each corner: late paths (data for setup, capture clock for hold)
# 5 % slower, early paths 5 % faster, on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
