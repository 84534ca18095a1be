# ---------------------------------------------------------------------------
# ready_gate.tcl  CMP_READY clock gate sized ahead of the clock tree
# ---------------------------------------------------------------------------
# The gate is clock network, which timing repair leaves at the size that
# synthesis gave it.  At drive 1 it takes 0.3 ns into its seven registers.

set driver [get_pins -of_objects [get_nets decision_clock] -filter "direction == output"]
if { [llength $driver] != 1 } {
  error "decision_clock has [llength $driver] drivers"
}
set gate   [get_cells -of_objects $driver]
set master [get_property $gate ref_name]
if { $master != "sg13g2_and2_1" } {
  error "decision_clock is driven by $master, not by sg13g2_and2_1"
}
replace_cell $gate sg13g2_and2_2
