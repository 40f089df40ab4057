# ullscf_cal: timing constraints for the kit's OpenROAD flow (units: ns, pF)
current_design ullscf_cal

# 25 MHz clock; benches drive it with 0.2 ns edges
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# en is asynchronous: it clears every register at once, and its release reaches the
# sequence only through the two-stage synchroniser (sync), so it has no timed path to clk
set_false_path -from [get_ports en]
set_input_transition 0.3 [get_ports en]

# q is the StrongARM's output latch. It is strobed after clk falls (strobe = NOR3(p1e,
# comp_enn, clk)); with a 48 % duty clock clk falls 19.2 ns after the rising edge, so q
# changes no earlier than 15 ns (min, with margin) and is settled by 30 ns (max: fall, phase
# and strobe delays and the latch's decision at the slow corner, with margin)
set_input_delay -clock clk -max 30.0 [get_ports q]
set_input_delay -clock clk -min 15.0 [get_ports q]
set_input_transition 0.3 [get_ports q]

# Outputs run to analog blocks. comp_en gates the strobe, which opens when clk falls
# (19.2 ns): every output must settle within 10 ns of the rising edge (max delay 30 ns);
# no output is read at the rising edge itself (min 0). Load: the gates they drive
# (trim DAC switches, swap switches, strobe NOR, input mux) and up to 200 um of wire, 50 fF.
set_output_delay -clock clk -max 30.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]
