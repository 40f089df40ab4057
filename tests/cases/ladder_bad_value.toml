# Ladder specification read by tools/ladder.py

[filter]
order = 5
ripple_db = 0.2
stopband_db = 50.0
cutoff_hz = "fast"
clock_hz = 25e6

[scaling]
peak_gain = 1.0          # V1..V4 peak, relative to the input, for the largest swing
input_units = 100        # INT1 input capacitor in trim DAC units, 1.25 mV a code at the output

[caps]
dac_unit_um = 1.6        # side of the trim DAC's square unit
unit_um = 3.0            # side of the ladder's square unit
min_units = 8            # smallest ladder capacitor, for kT/C
area_ff_um2 = 1.5        # cap_cmim at typical
edge_ff_um = 0.04

[loads]
adc_ff = 500             # ADC sampling capacitor on the output in p1, per side
comparator_ff = 10       # strongarm input gate
cmfb_ff = 100            # CMFB sense and switched capacitors on each output
