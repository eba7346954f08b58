# Worst slacks of the routed nowra_ctrl with one Liberty corner loaded, 5% derate
#   openroad -exit -no_init -threads 1 flow/slack.tcl
# reads NOWRA_ODB, NOWRA_SDC, NOWRA_LIB and NOWRA_RCX from the environment

foreach name {NOWRA_ODB NOWRA_SDC NOWRA_LIB NOWRA_RCX} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "slack.tcl: $name is unset or names no readable file"
        exit 1
    }
}

read_liberty $::env(NOWRA_LIB)
read_db $::env(NOWRA_ODB)
read_sdc $::env(NOWRA_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# derate set here as well, whatever the SDC holds
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NOWRA_RCX)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# unconstrained endpoints would leave a slack meaningless
check_setup -verbose

puts "nowra_slack setup [worst_slack -max]"
puts "nowra_slack hold [worst_slack -min]"
