read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER)"
puts "liberty [file tail $::env(LIBERTY)]"

# registers on the gated clock
set registers [llength [all_registers]]
set clocked [llength [all_registers -clock gated_clk]]
puts "registers $registers clocked $clocked"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
