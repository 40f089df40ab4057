# Times the routed ullscf_cal at each corner with the 5 % derate and its extracted parasitics;
# flow/figures.py reads what this prints.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
source $::env(PLATFORM_DIR)/derate.tcl
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
