# ---------------------------------------------------------------------------
# timing.tcl  routed controller at the slow and fast corners
# ---------------------------------------------------------------------------

# Design and constraints
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(ROUTED_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# Sections read by measure/flow.py
# The decision registers take clk and cmp_ready through their gate, so
# multiple clocks are expected there and not listed.
puts "=== check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks

puts "=== worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

foreach corner {slow fast} {
  puts "=== setup $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3
  puts "=== hold $corner"
  report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3
}

puts "=== ready to dac slow"
report_checks -from [get_clocks cmp_ready] -to [get_ports {DAC_EN[*]}] -scenes slow \
  -format full_clock_expanded -fields {slew cap} -digits 3

puts "=== phases slow"
report_checks -to [get_ports {TRACK FLASH SAR}] -scenes slow -digits 3
