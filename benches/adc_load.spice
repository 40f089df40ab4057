* Sampling ADC at the filter output: 0.5 pF a side, tracks while clk is high, reset to vcmo
* while clk is low, so each sample draws its charge from the output at the start of p1

.subckt adc_load vdd vss clk inp inn vcmo
* NON-OVERLAPPING SAMPLE AND RESET
xclkb clkb clk vdd vss sg13g2_inv_1
xsmp smp clkb rst vdd vss sg13g2_nor2_1
xrst rst clk smp vdd vss sg13g2_nor2_1

* SWITCHES: the tracked node is at 0.55 V, so both are bootstrapped as in the filter
xswp vdd vss smp inp cp sw_boot
xswn vdd vss smp inn cn sw_boot
xrsp vdd vss rst vcmo cp sw_boot
xrsn vdd vss rst vcmo cn sw_boot

* SAMPLING CAPACITORS
xcsp cp vss cap_cmim w=18u l=18u       $ 0.5 pF
xcsn cn vss cap_cmim w=18u l=18u
.ends adc_load
