set results $::env(LUNWL_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# slack at the repaired corners, power at the typical one
define_corners slow fast typ
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(LUNWL_FLOW)/lunwl_ctrl.sdc

puts "check_setup"
check_setup -verbose

# recovery and removal come out as the asynchronous group
foreach corner {slow fast} {
    puts "slack $corner setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "slack $corner hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# the counts need the violator report first, or the fanout count crashes
puts "electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"

puts "power typ"
report_power -scene typ -digits 6

foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -fields {slew cap fanout} -digits 3
}
