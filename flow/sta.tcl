# One corner of the routed logic in OpenSTA: worst slacks, and power where a VCD is given

set results $::env(FLOW_RESULTS)

read_liberty $::env(STA_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc flow/habchop_ctrl.sdc
set_propagated_clock [all_clocks]

# the reset pins are timed too
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

if { [info exists ::env(STA_VCD)] } {
    read_vcd -scope power_tb/dut $::env(STA_VCD)
    report_activity_annotation
    report_power -digits 6
}
